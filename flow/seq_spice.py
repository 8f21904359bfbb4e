"""Sequencer SPICE writer."""

import json
import re
import sys

SUPPLIES = ["VDD", "VSS"]
SUPPLY_NETS = ["vddl", "vss"]


class NetlistError(Exception):
    pass


def read_subckt_pins(path):
    """Return {cell: [pins]} from the kit's .subckt lines."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) >= 2 and words[0].lower() == ".subckt":
                pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def read_module_ports(path):
    """Return {module: [ports]} from the kit's Verilog module headers."""
    with open(path) as handle:
        text = handle.read()
    ports = {}
    for match in re.finditer(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;", text, re.M):
        ports[match.group(1)] = [port.strip() for port in match.group(2).split(",") if port.strip()]
    if not ports:
        raise NetlistError(f"no module headers in {path}")
    return ports


def spice_name(name):
    """Make a yosys net name a SPICE node name."""
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(design, top, subckt_pins, module_ports):
    modules = design["modules"]
    if top not in modules:
        raise NetlistError(f"top module {top} not in the netlist")
    module = modules[top]

    # Name the ports' bits
    names = {}
    port_order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        if len(bits) != 1:
            raise NetlistError(f"port {port} is {len(bits)} bits wide, expected 1")
        bit = bits[0]
        if isinstance(bit, str):
            raise NetlistError(f"port {port} is tied to constant {bit}: SPICE cannot express it")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} are one net: SPICE cannot express the alias")
        names[bit] = port
        port_order.append(port)

    # Name the other nets
    used = set(names.values()) | set(SUPPLY_NETS)
    candidates = sorted(module["netnames"].items(), key=lambda item: (item[1]["hide_name"], item[0]))
    for netname, info in candidates:
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            base = spice_name(netname) if not info["hide_name"] else f"net{bit}"
            if len(info["bits"]) > 1 and not info["hide_name"]:
                base = f"{spice_name(netname)}_{index}"
            name = base
            suffix = 1
            while name.lower() in {used_name.lower() for used_name in used}:
                name = f"{base}_{suffix}"
                suffix += 1
            names[bit] = name
            used.add(name)

    # Type out the instances in the kit's pin order
    lines = []
    cells_used = {}
    for instance, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if kind not in subckt_pins:
            raise NetlistError(f"instance {instance}: unknown cell {kind}")
        if kind not in module_ports:
            raise NetlistError(f"instance {instance}: cell {kind} has no Verilog module in the kit")
        expected = module_ports[kind] + SUPPLIES
        if subckt_pins[kind] != expected:
            raise NetlistError(
                f"cell {kind}: SPICE pins {' '.join(subckt_pins[kind])} are not the Verilog ports "
                f"followed by VDD VSS ({' '.join(expected)})")
        connections = cell["connections"]
        for pin in connections:
            if pin not in module_ports[kind]:
                raise NetlistError(f"instance {instance}: cell {kind} has no pin {pin}")
        nodes = []
        for pin in module_ports[kind]:
            if pin not in connections:
                raise NetlistError(f"instance {instance}: pin {pin} of {kind} is not connected")
            bits = connections[pin]
            if len(bits) != 1:
                raise NetlistError(f"instance {instance}: pin {pin} has {len(bits)} bits")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(
                    f"instance {instance}: pin {pin} tied to constant {bit}; map constants to tie cells")
            nodes.append(names[bit])
        nodes += SUPPLY_NETS
        label = spice_name(instance) if not cell["hide_name"] else f"u{len(lines) + 1}"
        lines.append(f"x{label} {' '.join(nodes)} {kind}")
        cells_used[kind] = cells_used.get(kind, 0) + 1

    # Check every net has a driver or is an input
    driven = {module["ports"][port]["bits"][0] for port in port_order
              if module["ports"][port]["direction"] == "input"}
    loads = set()
    for cell in module["cells"].values():
        directions = cell.get("port_directions", {})
        for pin, bits in cell["connections"].items():
            if pin not in directions:
                raise NetlistError(f"cell {cell['type']}: no direction for pin {pin}")
            if directions[pin] == "output":
                driven.update(bits)
            else:
                loads.update(bits)
    for port in port_order:
        if module["ports"][port]["direction"] == "output":
            loads.update(module["ports"][port]["bits"])
    undriven = sorted(names[bit] for bit in loads if bit not in driven)
    if undriven:
        raise NetlistError(f"nets with no driver: {' '.join(undriven)}")

    return port_order, lines, cells_used


def main(argv):
    if len(argv) != 6:
        print("usage: seq_spice.py NETLIST.json TOP KIT.spice KIT.v OUT.spice", file=sys.stderr)
        return 2
    netlist, top, kit_spice, kit_verilog, out = argv[1:]
    try:
        with open(netlist) as handle:
            design = json.load(handle)
        port_order, lines, cells_used = convert(
            design, top, read_subckt_pins(kit_spice), read_module_ports(kit_verilog))
    except (OSError, ValueError, KeyError, NetlistError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit, supplies first
    with open(out, "w") as handle:
        handle.write(f"* {top}: generated by flow/synth_seq.sh (yosys, flow/seq_spice.py) from rtl/{top}.sv; do not edit\n")
        summary = ", ".join(f"{count} {kind}" for kind, count in sorted(cells_used.items()))
        handle.write(f"* kit cells: {summary}\n\n")
        handle.write(f".subckt {top} {' '.join(SUPPLY_NETS + port_order)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {top}\n")
    print(f"seq_spice: {len(lines)} instances, ports {' '.join(SUPPLY_NETS + port_order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
