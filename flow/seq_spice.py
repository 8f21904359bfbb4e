"""Sequencer SPICE writer."""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from seq_netlist import NetlistError, read_cell_pins, read_netlist  # noqa: E402

SUPPLIES = ["VDD", "VSS"]
SUPPLY_NETS = ["vddl", "vss"]


def read_subckt_pins(path):
    """Return {cell: [pins]} from the kit's .subckt lines."""
    pins = {}
    try:
        with open(path) as handle:
            for line in handle:
                words = line.split()
                if len(words) >= 2 and words[0].lower() == ".subckt":
                    pins[words[1]] = words[2:]
    except OSError as error:
        raise NetlistError(f"can't read {path}: {error}") from error
    if not pins:
        raise NetlistError(f"no .subckt lines in {path}")
    return pins


def spice_name(name):
    """Make a netlist name a SPICE node name."""
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist, subckt_pins, cell_pins, port_order):
    """Return the instance lines and cell counts of the subcircuit with ports in port_order."""
    if sorted(port_order) != sorted(netlist.ports) or len(set(port_order)) != len(port_order):
        raise NetlistError(f"ports {' '.join(sorted(netlist.ports))} are not "
                           f"{' '.join(sorted(port_order))}")
    # Name the nets, ports first, each SPICE name once whatever its case
    names = {}
    used = {net.lower() for net in SUPPLY_NETS}

    def name_net(net, base):
        name = base
        suffix = 1
        while name.lower() in used:
            name = f"{base}_{suffix}"
            suffix += 1
        used.add(name.lower())
        names[net] = name

    for port in netlist.ports:
        if netlist.directions[port] == "inout":
            raise NetlistError(f"port {port} is an inout")
        if spice_name(port) != port or port.lower() in used:
            raise NetlistError(f"port {port} can't keep its name in SPICE")
        name_net(port, port)

    # Type out the instances in the kit's pin order
    # An output left open (a clock tree's dummy load) gets a net of its own.
    lines = []
    cells_used = {}
    driven = {port for port in netlist.ports if netlist.directions[port] == "input"}
    loads = {port for port in netlist.ports if netlist.directions[port] == "output"}
    drivers = {}
    for instance in netlist.instances:
        kind = instance.kind
        if kind not in subckt_pins:
            raise NetlistError(f"instance {instance.name}: unknown cell {kind}")
        if kind not in cell_pins:
            raise NetlistError(f"instance {instance.name}: cell {kind} has no Verilog module in the kit")
        expected = list(cell_pins[kind]) + SUPPLIES
        if subckt_pins[kind] != expected:
            raise NetlistError(
                f"cell {kind}: SPICE pins {' '.join(subckt_pins[kind])} are not the Verilog ports "
                f"followed by VDD VSS ({' '.join(expected)})")
        for pin in instance.pins:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"instance {instance.name}: cell {kind} has no pin {pin}")
        nodes = []
        for pin, direction in cell_pins[kind].items():
            net = instance.pins.get(pin)
            if net is None:
                if direction != "output":
                    raise NetlistError(f"instance {instance.name}: input {pin} of {kind} is not connected")
                net = f"{instance.name} {pin} open"
                name_net(net, spice_name(f"{instance.name}_{pin}_open"))
            elif net not in names:
                name_net(net, spice_name(net))
            if direction == "output":
                if net in drivers:
                    raise NetlistError(f"net {net} is driven by {drivers[net]} and {instance.name}")
                if net in driven:
                    raise NetlistError(f"net {net} is an input port driven by {instance.name}")
                drivers[net] = instance.name
                driven.add(net)
            elif direction == "input":
                loads.add(net)
            else:
                raise NetlistError(f"instance {instance.name}: pin {pin} of {kind} is an inout")
            nodes.append(names[net])
        nodes += SUPPLY_NETS
        lines.append(f"x{spice_name(instance.name)} {' '.join(nodes)} {kind}")
        cells_used[kind] = cells_used.get(kind, 0) + 1

    # Check every load has a driver
    undriven = sorted(names[net] for net in loads if net not in driven)
    if undriven:
        raise NetlistError(f"nets with no driver: {' '.join(undriven)}")
    labels = [line.split()[0].lower() for line in lines]
    if len(set(labels)) != len(labels):
        raise NetlistError("two instances share one SPICE name")
    return lines, cells_used


def main(argv):
    if len(argv) < 7:
        print("usage: seq_spice.py ROUTED.v TOP KIT.spice KIT.v OUT.spice PORT...", file=sys.stderr)
        return 2
    routed, top, kit_spice, kit_verilog, out = argv[1:6]
    port_order = argv[6:]
    try:
        netlist = read_netlist(routed)
        if netlist.module != top:
            raise NetlistError(f"{routed} holds module {netlist.module}, not {top}")
        lines, cells_used = convert(
            netlist, read_subckt_pins(kit_spice), read_cell_pins(kit_verilog), port_order)
    except NetlistError as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1

    # Write the subcircuit, supplies first
    with open(out + ".tmp", "w") as handle:
        handle.write(f"* {top}: the stock flow's routed netlist ({os.path.basename(routed)}) as kit cells, "
                     "written by flow/seq_spice.py; do not edit\n")
        summary = ", ".join(f"{count} {kind}" for kind, count in sorted(cells_used.items()))
        handle.write(f"* kit cells: {summary}\n\n")
        handle.write(f".subckt {top} {' '.join(SUPPLY_NETS + port_order)}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {top}\n")
    os.replace(out + ".tmp", out)
    print(f"seq_spice: {len(lines)} instances, ports {' '.join(SUPPLY_NETS + port_order)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
