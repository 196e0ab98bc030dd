import re
import sys

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", re.S | re.M)
PIN = re.compile(r"\.(\w+)\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(\S+)\s*=\s*(\S+)\s*;", re.M)
SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)
HEADER = re.compile(r"^\s*module\s+\w+\s*\((.*?)\)\s*;", re.S | re.M)


def net_name(net):
    net = net.strip()
    if net in ("1'h0", "1'b0"):
        return "vss"
    if net in ("1'h1", "1'b1"):
        return "vdd"
    return re.sub(r"[^A-Za-z0-9_]", "_", net.lstrip("\\"))


def convert(verilog, kit_spice, top):
    cells = {name.lower(): ports.split() for name, ports in SUBCKT.findall(kit_spice)}
    alias = {}
    for left, right in ASSIGN.findall(verilog):
        alias[net_name(right)] = net_name(left)

    def resolve(net):
        name = net_name(net)
        while name in alias:
            name = alias[name]
        return name

    header = HEADER.search(verilog)
    ports = [net_name(port) for port in header.group(1).split(",")] if header else []
    if not ports:
        raise SystemExit("cells_to_spice: no ports in the netlist")
    lines = [f".subckt {top} {' '.join(ports)} vdd vss"]
    count = 0
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell.lower() not in cells:
            raise SystemExit(f"cells_to_spice: {cell} is not in the kit's netlist")
        pins = {pin.upper(): resolve(net) for pin, net in PIN.findall(body)}
        pins["VDD"], pins["VSS"] = "vdd", "vss"
        order = cells[cell.lower()]
        missing = [port for port in order if port.upper() not in pins]
        if missing:
            raise SystemExit(f"cells_to_spice: {instance} leaves {' '.join(missing)} open")
        lines.append(f"x{net_name(instance)} {' '.join(pins[port.upper()] for port in order)} {cell}")
        count += 1
    if count == 0:
        raise SystemExit("cells_to_spice: no cells in the netlist")
    for left, right in ASSIGN.findall(verilog):
        if net_name(left) in ports and resolve(right) != net_name(left):
            raise SystemExit(f"cells_to_spice: port {left} is only an alias")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        print("usage: cells_to_spice.py NETLIST.v KIT.spice TOP OUT.spice", file=sys.stderr)
        return 2
    netlist, kit, top, out = arguments
    with open(netlist) as handle:
        verilog = handle.read()
    with open(kit) as handle:
        kit_spice = handle.read()
    text = convert(verilog, kit_spice, top)
    with open(out, "w") as handle:
        handle.write("* written by scripts/cells_to_spice.py from the synthesised sequencer\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
