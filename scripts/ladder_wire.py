import re
import sys

import numpy

import rc_netlist

LADDER_LENGTH = 9.45e-6
LEG_WIDTH = 7.95e-6

# A finger of the leg width stands for the element resistance. The wire figures are differences
# against the same network with every net a single node, so they hardly depend on this value.
ELEMENT_OHM = 20e3


def value(text):
    return rc_netlist.value(text, "ladder_wire")


def net(node):
    return node.split("__")[0]


def read(path):
    resistors, fingers, tails = [], [], []
    for line in open(path):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Rr" and len(fields) >= 4:
            resistors.append((fields[1], fields[2], value(fields[3])))
        elif fields[0][0] in "Xx" and len(fields) > 6 and fields[5] == "sg13_lv_nmos":
            drain, gate, source = fields[1:4]
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            length = value(params["l"])
            width = value(params["w"])
            if net(gate) == "VDD" and abs(length - LADDER_LENGTH) < 1e-9 and net(drain) != net(source):
                conductance = width / LEG_WIDTH / ELEMENT_OHM
                fingers.append((drain, source, conductance))
            elif net(gate) == "NBIAS":
                tails += [node for node in (drain, source) if net(node) == "rung8"]
    return resistors, fingers, tails


def bit_of(finger):
    for node in finger[:2]:
        match = re.fullmatch(r"(?:top|mid|upper|lower)(\d+|end)(?:_\d+)?", net(node))
        if match:
            return ("leg", match.group(1))
    for node in finger[:2]:
        match = re.fullmatch(r"series(\d+)_\d+", net(node))
        if match:
            return ("series", match.group(1))
    raise SystemExit(f"ladder_wire: finger {finger} belongs to no element")


def driving_point_ohm(branches, size, node):
    """Resistance at NODE of a network of (node, node, conductance) branches, None being ground."""
    matrix = numpy.zeros((size, size))
    for a, b, g in branches:
        for p, q in ((a, b), (b, a)):
            if p is not None:
                matrix[p, p] += g
                if q is not None:
                    matrix[p, q] -= g
    current = numpy.zeros(size)
    current[node] = 1.0
    return numpy.linalg.solve(matrix, current)[node]


def input_ohm(resistors, fingers, inputs, wired):
    """Resistance from the input nodes, tied together, to the leg tops, tied to ground.

    Nets in WIRED keep their resistors, and every other net is one node.
    """
    input_nets = {net(node) for node in inputs}

    def node_of(node):
        name = net(node)
        if name.startswith("top"):
            return "ground"
        if node in inputs or (name not in wired and name in input_nets):
            return "input"
        return node if name in wired else name

    index = {}
    def number(node):
        node = node_of(node)
        if node == "ground":
            return None
        return index.setdefault(node, len(index))

    branches = [(drain, source, conductance) for drain, source, conductance in fingers]
    branches += [(a, b, 1.0 / max(ohm, 1e-6)) for a, b, ohm in resistors if net(a) in wired]
    numbered = [(number(a), number(b), g) for a, b, g in branches]
    return driving_point_ohm(numbered, len(index), index["input"])


def split(resistors, fingers, tails, bit, only=None):
    """Wire added to the leg of BIT and to the rest of the ladder below its rung.

    ONLY names the nets whose resistors count, by default every net.
    """
    if bit == 8:
        inputs = set(tails)
    else:
        above = [f for f in fingers if bit_of(f) == ("series", str(bit + 1))]
        inputs = {node for f in above for node in f[:2] if net(node) == f"rung{bit}"}
    lower = lambda f: bit_of(f)[1] == "end" or int(bit_of(f)[1]) < bit
    leg = [f for f in fingers if bit_of(f) == ("leg", str(bit))]
    rest = [f for f in fingers if bit_of(f) == ("series", str(bit)) or lower(f)]
    result = []
    for part in (leg, rest):
        nets = {net(node) for finger in part for node in finger[:2]}
        if only is not None:
            nets &= set(only)
        wired = input_ohm(resistors, part, inputs, nets)
        bare = input_ohm(resistors, part, inputs, set())
        result.append(wired - bare)
    return result


def tail_return_ohm(path, resistors):
    """Resistance of VSS from the sources of the tail feet, tied together, to the VSS port."""
    feet = set()
    for line in open(path):
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) > 6 and fields[5] == "sg13_lv_nmos":
            drain, gate, source = fields[1:4]
            params = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if net(gate) == "NBIAS" and abs(value(params["w"]) - 8e-6) < 1e-9:
                feet.update(node for node in (drain, source) if net(node) == "VSS" and node != "VSS")
    if not feet:
        return None
    index = {"input": 0}
    def number(node):
        if node == "VSS":
            return None
        return index.setdefault("input" if node in feet else node, len(index))
    branches = [(number(a), number(b), 1.0 / max(ohm, 1e-6)) for a, b, ohm in resistors if net(a) == "VSS"]
    return driving_point_ohm(branches, len(index), 0)


def main(path, *options):
    resistors, fingers, tails = read(path)
    if not resistors:
        raise SystemExit(f"ladder_wire: {path} holds no resistors")
    if not tails:
        raise SystemExit(f"ladder_wire: {path} has no tail on rung8")
    print(f"{path}: {len(fingers)} ladder fingers, {len(resistors)} resistors")
    print(f"{'split':>8} {'leg ohm':>9} {'rest ohm':>9} {'leg - rest':>11}")
    for bit in (8, 7):
        leg, rest = split(resistors, fingers, tails, bit)
        print(f"{'bit ' + str(bit):>8} {leg:9.1f} {rest:9.1f} {leg - rest:11.1f}")

    tail = tail_return_ohm(path, resistors)
    print(f"tail feet to the VSS port: {'no tail feet found' if tail is None else f'{tail:.1f} ohm'}")

    # Share of each net in both splits
    if "--nets" in options:
        nets = sorted({net(node) for finger in fingers for node in finger[:2]} - {"top8", "top7"})
        print(f"{'net':>12} {'leg 8':>8} {'rest 8':>8} {'leg 7':>8} {'rest 7':>8}")
        for name in nets:
            shares = split(resistors, fingers, tails, 8, [name]) + split(resistors, fingers, tails, 7, [name])
            if sum(abs(share) for share in shares) >= 0.1:
                print(f"{name:>12} " + " ".join(f"{share:8.2f}" for share in shares))


if __name__ == "__main__":
    main(*sys.argv[1:])
