import sys

import numpy

import rc_netlist

STRING_UNITS = 40


def value(text):
    return rc_netlist.value(text, "string_wire")


def net(node):
    return node.split("__")[0].lower()


def read(path):
    resistors, units, devices = [], [], []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Rr" and len(fields) >= 4:
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] in "Xx" and len(fields) > 4 and fields[4] == "rppd":
            units.append((fields[1], fields[2]))
        elif fields[0][0] in "Xx" and len(fields) > 5 and fields[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            devices.append((fields[5], fields[1:5]))
    return resistors, units, devices


def between(resistors, sources, sinks, probes=()):
    """Resistance from the SOURCES, tied, to the SINKS, tied, and the voltage at each probe per ampere."""
    sources, sinks = set(sources), set(sinks)
    if not sources or not sinks or sources & sinks:
        raise SystemExit(f"string_wire: bad terminals {sorted(sources)} and {sorted(sinks)}")
    index = {"source": 0}

    def number(node):
        if node in sinks:
            return None
        if node in sources:
            return 0
        return index.setdefault(node, len(index))

    branches = [(number(a), number(b), 1.0 / max(ohm, 1e-6)) for a, b, ohm in resistors]
    for probe in probes:
        number(probe)
    size = len(index)
    matrix = numpy.zeros((size, size))
    for a, b, g in branches:
        for p, q in ((a, b), (b, a)):
            if p is not None:
                matrix[p, p] += g
                if q is not None:
                    matrix[p, q] -= g
    current = numpy.zeros(size)
    current[0] = 1.0
    voltage = numpy.linalg.lstsq(matrix, current, rcond=None)[0]
    return voltage[0], [voltage[index[p]] if p in index else 0.0 for p in probes]


# Magic names either end of a channel the drain
def channel_ends(devices, kind, name, gate=None):
    return [pin for k, pins in devices if k == kind and (gate is None or net(pins[1]) == gate)
            for pin in (pins[0], pins[2]) if net(pin) == name]


def on(resistors, name):
    return [r for r in resistors if net(r[0]) == name and net(r[1]) == name]


def string_wire(resistors, units, devices):
    """Wire of the replica string: each join, the OTA tap above the first head, the last head to VSS."""
    live = [u for u in units if net(u[0]) != net(u[1])]
    chain = []
    node_net = "sense"
    while node_net != "vss":
        step = [u for u in live if node_net in (net(u[0]), net(u[1])) and u not in chain]
        if len(step) != 1:
            raise SystemExit(f"string_wire: {len(step)} units continue the string at {node_net}")
        unit = step[0]
        chain.append(unit)
        node_net = net(unit[1]) if net(unit[0]) == node_net else net(unit[0])
    if len(chain) != STRING_UNITS:
        raise SystemExit(f"string_wire: the string has {len(chain)} units, not {STRING_UNITS}")
    joins = []
    for first, second in zip(chain, chain[1:]):
        shared = ({net(n) for n in first} & {net(n) for n in second}).pop()
        a = [n for n in first if net(n) == shared]
        b = [n for n in second if net(n) == shared]
        joins.append(between(on(resistors, shared), a, b)[0])

    top = [n for n in chain[0] if net(n) == "sense"]
    feed = channel_ends(devices, "sg13_lv_pmos", "sense")
    gates = [pins[1] for kind, pins in devices if kind == "sg13_lv_pmos" and net(pins[1]) == "sense"]
    feed_ohm, gate_volts = between(on(resistors, "sense"), feed, top, gates)
    bottom = [n for n in chain[-1] if net(n) == "vss"]
    vss_ohm = between(on(resistors, "vss"), bottom, ["VSS"])[0]
    tap_ohm = max(gate_volts)
    return {"joins": joins, "feed_ohm": feed_ohm, "tap_ohm": tap_ohm, "vss_ohm": vss_ohm,
            "series_ohm": sum(joins) + tap_ohm + vss_ohm}


def replica_wire(resistors, units, devices):
    """Wire in series with xrrep and with the gate resistors, and the replica gate's tap below their heads."""
    live = [u for u in units if net(u[0]) != net(u[1])]
    rep = [u for u in live if "tapl" in (net(u[0]), net(u[1]))]
    gate_units = [u for u in live if {net(u[0]), net(u[1])} == {"vb", "replica_gate"}]
    if len(rep) != 1 or len(gate_units) != 2:
        raise SystemExit("string_wire: no replica unit or not two gate resistors")
    tapl = [n for n in rep[0] if net(n) == "tapl"]
    source_head = [n for n in rep[0] if net(n) == "source"]
    sources = channel_ends(devices, "sg13_lv_pmos", "source", "replica_gate")
    vb_heads = [n for u in gate_units for n in u if net(n) == "vb"]
    gate_heads = [n for u in gate_units for n in u if net(n) == "replica_gate"]
    sinks = channel_ends(devices, "sg13_lv_nmos", "replica_gate")
    gates = [pins[1] for kind, pins in devices if kind == "sg13_lv_pmos" and net(pins[1]) == "replica_gate"]
    sink_ohm, gate_volts = between(on(resistors, "replica_gate"), gate_heads, sinks, gates)
    return {"tapl_ohm": between(on(resistors, "tapl"), ["TAPL"], tapl)[0],
            "source_ohm": between(on(resistors, "source"), source_head, sources)[0],
            "vb_ohm": between(on(resistors, "vb"), ["VB"], vb_heads)[0],
            "sink_ohm": sink_ohm,
            "gate_tap_ohm": sink_ohm - min(gate_volts)}


def main(path):
    resistors, units, devices = read(path)
    string = string_wire(resistors, units, devices)
    joins = string["joins"]
    print(f"string joins: {len(joins)}, total {sum(joins):.3f} ohm, each {min(joins):.3f} to {max(joins):.3f} ohm")
    print(f"string top: xmref feed to the first head {string['feed_ohm']:.3f} ohm, outside the loop; "
          f"OTA tap above that head {string['tap_ohm']:.3f} ohm")
    print(f"string bottom: last head to the VSS port {string['vss_ohm']:.3f} ohm")
    print(f"string wire in series: {string['series_ohm']:.3f} ohm")
    replica = replica_wire(resistors, units, devices)
    print(f"xrrep: TAPL port to its head {replica['tapl_ohm']:.3f} ohm, "
          f"its other head to the xmrep sources {replica['source_ohm']:.3f} ohm")
    print(f"gate resistors: VB port to their heads {replica['vb_ohm']:.3f} ohm, "
          f"their other heads to the xmcas drain {replica['sink_ohm']:.3f} ohm, outside the drop; "
          f"replica gate tap below those heads {replica['gate_tap_ohm']:.3f} ohm")


if __name__ == "__main__":
    main(sys.argv[1])
