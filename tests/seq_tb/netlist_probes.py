"""Probes of a routed sequencer's flops and latches for its testbench."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from seq_netlist import NetlistError, read_netlist  # noqa: E402

# Flops and latches of the kit by their clock or gate pin; any other storage cell is refused
FLOPS = {"sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dfrbp_1", "sg13g2_dfrbp_2"}
LATCHES = {"sg13g2_dlhrq_1", "sg13g2_dlhq_1", "sg13g2_dlhr_1"}
STORAGE = ("sg13g2_df", "sg13g2_dl", "sg13g2_sdf", "sg13g2_lgcp", "sg13g2_slgcp")

# Flops whose D may differ from Q while the sequencer sleeps: the first en stage and the mode
# synchroniser with fast, none of which acts before en_sync rises
UNSETTLED = {"en_meta", "mode_meta", "mode_sync", "fast"}


def register(name):
    """The RTL register that a flop instance holds: 'count[0]$_DFF_PN0_' is count[0]."""
    return name.split("$", 1)[0]


def reference(name, pin):
    """A hierarchical reference to a pin of an instance of the routed netlist."""
    if name.replace("_", "a").isalnum() and not name[0].isdigit():
        return f"dut.{name}.{pin}"
    return f"dut.\\{name} .{pin}"


def name_function(function, names):
    lines = [f"function automatic string {function}(input int index);", "  case (index)"]
    for index, name in enumerate(names):
        lines.append(f"    {index}: return \"{name}\";")
    lines += ["    default: return \"?\";", "  endcase", "endfunction"]
    return lines


def vector(kind, name, references):
    """A wire whose bit i is references[i]."""
    return f"wire [{kind}-1:0] {name} = {{{', '.join(reversed(references))}}};"


def probes(netlist, source):
    flops = []
    latches = []
    for instance in netlist.instances:
        if instance.kind in FLOPS:
            for pin in ("CLK", "D", "Q"):
                if instance.pins.get(pin) is None:
                    raise NetlistError(f"flop {instance.name}: pin {pin} is not connected")
            flops.append(instance.name)
        elif instance.kind in LATCHES:
            if instance.pins.get("GATE") is None:
                raise NetlistError(f"latch {instance.name}: GATE is not connected")
            latches.append(instance.name)
        elif instance.kind.startswith(STORAGE):
            raise NetlistError(f"instance {instance.name}: no probe for storage cell {instance.kind}")
    if not flops:
        raise NetlistError("no flop found")
    if not latches:
        raise NetlistError("no latch found")
    missing = UNSETTLED - {register(name) for name in flops}
    if missing:
        raise NetlistError(f"no flop for {' '.join(sorted(missing))}: instance names do not "
                           "follow the registers")
    settled = [name for name in flops if register(name) not in UNSETTLED]

    lines = [f"// Probes of the routed sequencer {source}, written by tests/seq_tb/netlist_probes.py", ""]
    lines += ["// Every flop's clock pin", f"localparam int ProbeClocks = {len(flops)};",
              vector("ProbeClocks", "probe_clock", [reference(name, "CLK") for name in flops]), ""]
    lines += name_function("probe_clock_name", flops) + [""]
    lines += ["// Every latch's gate", f"localparam int ProbeLatches = {len(latches)};",
              vector("ProbeLatches", "probe_latch_gate", [reference(name, "GATE") for name in latches]),
              ""]
    lines += name_function("probe_latch_name", latches) + [""]
    lines += ["// Flops whose D equals Q while asleep: all but en_meta, mode_meta, mode_sync and fast",
              f"localparam int ProbeFlops = {len(settled)};",
              vector("ProbeFlops", "probe_d", [reference(name, "D") for name in settled]),
              vector("ProbeFlops", "probe_q", [reference(name, "Q") for name in settled]), ""]
    lines += name_function("probe_flop_name", [register(name) for name in settled])
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: netlist_probes.py ROUTED.v OUT.svh", file=sys.stderr)
        return 2
    try:
        text = probes(read_netlist(argv[1]), argv[1])
    except NetlistError as error:
        print(f"netlist_probes: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
