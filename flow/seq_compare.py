"""Routed netlist against the copy that the benches simulate."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from seq_netlist import NetlistError, read_netlist  # noqa: E402

# Differences listed by name, at most
LISTED = 10


def connections(netlist):
    """Each net as the set of instance pins and ports on it, whatever its name."""
    terminals = {}
    for port in netlist.ports:
        terminals.setdefault(port, set()).add(("port", port))
    for instance in netlist.instances:
        for pin, net in instance.pins.items():
            if net is not None:
                terminals.setdefault(net, set()).add((instance.name, pin))
    return {frozenset(items) for items in terminals.values()}


def changes(first, second):
    """Cells, ports and connections found in one netlist and not in the other."""
    found = []
    for label, netlist, other in (("only in the flow's", first, second),
                                  ("only in the kept", second, first)):
        cells = {(instance.name, instance.kind) for instance in other.instances}
        for instance in netlist.instances:
            if (instance.name, instance.kind) not in cells:
                found.append(f"{label} netlist: cell {instance.name} ({instance.kind})")
        for port in netlist.ports:
            if port not in other.ports or netlist.directions[port] != other.directions[port]:
                found.append(f"{label} netlist: port {port} ({netlist.directions[port]})")
        nets = connections(other)
        for net in sorted(connections(netlist), key=sorted):
            if net not in nets:
                pins = " ".join(f"{name}.{pin}" if name != "port" else pin for name, pin in sorted(net))
                found.append(f"{label} netlist: net joining {pins}")
    return found


def main(argv):
    if len(argv) != 3:
        print("usage: seq_compare.py FLOW.v KEPT.v", file=sys.stderr)
        return 2
    try:
        first = read_netlist(argv[1])
        second = read_netlist(argv[2])
    except NetlistError as error:
        print(f"seq_compare: {error}", file=sys.stderr)
        return 1
    if first.module != second.module:
        print(f"seq_compare: modules {first.module} and {second.module} differ", file=sys.stderr)
        return 1
    found = changes(first, second)
    for line in found[:LISTED]:
        print(f"seq_compare: {line}")
    if len(found) > LISTED:
        print(f"seq_compare: and {len(found) - LISTED} more")
    print(f"netlist_changes = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
