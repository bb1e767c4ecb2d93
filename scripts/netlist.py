import json
import re
import sys

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)


ORDER = (["CLK", "RST_N", "CMP"] + [f"T_IN[{i}]" for i in range(4, -1, -1)]
         + [f"DAC[{i}]" for i in range(8, -1, -1)] + [f"T[{i}]" for i in range(4, -1, -1)]
         + ["LATCH"] + [f"CODE[{i}]" for i in range(8, -1, -1)] + ["DONE"])


def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def kit_ports(path):
    ports = {}
    for line in open(path):
        match = SUBCKT.match(line.strip())
        if match:
            ports[match.group(1)] = match.group(2).split()
    return ports


def net_name(bit, names):
    if bit in ("0", "1"):
        raise SystemExit("constant net left after hilomap")
    return names.get(bit, f"n{bit}")


def main(design_json, kit_spice, out):
    design = json.load(open(design_json))
    module = design["modules"]["gr_sar"]
    ports = kit_ports(kit_spice)
    names = {}
    for name in ORDER:
        names[module["ports"][name]["bits"][0]] = clean(name)
    for name, net in module["netnames"].items():
        if not net.get("hide_name") and len(net["bits"]) == 1:
            names.setdefault(net["bits"][0], clean(name))
    lines = [f"* written by scripts/netlist.py from the synthesised gr_sar",
             f".subckt gr_sar_cells {' '.join(clean(name) for name in ORDER)} VDD VSS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise SystemExit(f"{kind} is not a kit cell")
        nets = []
        for pin in ports[kind]:
            if pin in ("VDD", "VSS"):
                nets.append(pin)
            else:
                nets.append(net_name(cell["connections"][pin][0], names))
        lines.append(f"x{index} {' '.join(nets)} {kind}")
    lines.append(".ends gr_sar_cells")
    open(out, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(*sys.argv[1:])
