"""Idle current of the sequencer alone, as the kit's transistor netlists."""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
from seq_netlist import NetlistError, read_cell_pins  # noqa: E402

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
STDCELL = os.path.join(PDK, "libs.ref", "sg13g2_stdcell")
STDCELL_SPICE = os.path.join(STDCELL, "spice", "sg13g2_stdcell.spice")
STDCELL_VERILOG = os.path.join(STDCELL, "verilog", "sg13g2_stdcell.v")

INPUTS = ["clk", "rst_n", "en", "mode", "vddh_ok"]
OUTPUTS = ["bias_en", "fast", "park", "pre", "ready"]
SUPPLIES = ["vddl", "vss"]

# Timeline (ns): reset, a fast wake-up, en low with mode left high, then two windows of 20
# clock periods, the first with clk running, the second with clk held low from 2601 ns
RESET_NS = 100.0
EN_RISE_NS = 200.0
EN_FALL_NS = 1200.0
DETECTOR_ON_NS = 110.0
DETECTOR_OFF_NS = 40.0
RUNNING = (1600.0, 2600.0)
STOPPED = (3000.0, 4000.0)
CLOCK_LAST_NS = 2601.0
END_NS = 4000.0
STATE_NS = 3950.0
STEP_NS = 0.2
PERIOD_NS = 50.0

# Single cells: the state is loaded by 30 ns, the current is averaged from 60 to 100 ns
CELL_END_NS = 100.0
CELL_WINDOW = (60.0, 100.0)

STORAGE_CLOCKS = {"CLK", "GATE"}
TIMEOUT_S = 4 * 3600


class IdleError(Exception):
    pass


class MeasureError(IdleError):
    def __init__(self, name, deck):
        super().__init__(f"measure {name} failed on {deck}")
        self.name = name


def read_subckts(path):
    """Return {name: (ports, [(instance, nodes, cell)])} of a SPICE file's subcircuits.
    Resistors and capacitors are passed over: only cells have idle states."""
    subckts = {}
    current = None
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise IdleError(f"can't read {path}: {error}") from error
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if words[0].startswith("+"):
            raise IdleError(f"{path}:{number}: continuation lines are not read")
        if keyword == ".subckt":
            if current is not None:
                raise IdleError(f"{path}:{number}: .subckt inside {current}")
            current = words[1]
            subckts[current] = (words[2:], [])
        elif keyword == ".ends":
            if current is None:
                raise IdleError(f"{path}:{number}: .ends outside a subcircuit")
            current = None
        elif current is not None and keyword.startswith("x"):
            subckts[current][1].append((words[0], words[1:-1], words[-1]))
        elif current is not None and keyword[0] in "rc" and len(words) == 4:
            continue
        elif current is not None:
            raise IdleError(f"{path}:{number}: unread line in {current}: {line}")
    if current is not None:
        raise IdleError(f"{path}: subcircuit {current} has no .ends")
    return subckts


def spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = os.path.join(OSDI, name + ".osdi")
        if not os.path.isfile(path):
            raise IdleError(f"missing {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def ngspice(folder, deck_name, text):
    """Run a deck in folder; return its log."""
    deck = os.path.join(folder, deck_name)
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise IdleError(f"ngspice on {deck}: {error}") from error
    log = result.stdout + result.stderr
    with open(deck.replace(".spice", ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise IdleError(f"ngspice exited {result.returncode} on {deck}")
    failed = re.search(r"^Error: measure\s+(\w+)", log, re.M)
    if failed:
        raise MeasureError(failed.group(1), deck)
    for marker in ("Error", "error:", "Simulation interrupted", "doAnalyses: TRAN", "Timestep too small"):
        if marker in log:
            raise IdleError(f"ngspice reported '{marker}' on {deck}")
    return log


def figures(log, names, where):
    """The values of 'name = value' lines for each name, each exactly once."""
    found = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if len(values) != 1:
            raise IdleError(f"{where}: {len(values)} values of {name}")
        try:
            found[name] = float(values[0])
        except ValueError as error:
            raise IdleError(f"{where}: unread value of {name}: {values[0]}") from error
    return found


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level}" for time, level in points) + ")"


def edge(time_ns, rise_ns=2.0):
    """A PWL step of 2 ns starting at time_ns, from low to high (VDDL as 'v')."""
    return [(time_ns, "0"), (time_ns + rise_ns, "{v}")]


def clock_source():
    """clk as the harness's pulse, rising edges centred on 25 ns + k * 50 ns, then held low."""
    points = [(0.0, "0")]
    start = 24.0
    while start + PERIOD_NS / 2 + 2.0 <= CLOCK_LAST_NS:
        points += [(start, "0"), (start + 2.0, "{v}"), (start + 25.0, "{v}"), (start + 27.0, "0")]
        start += PERIOD_NS
    return pwl(points)


def sequencer_deck(netlist, ports, internal, vddl):
    """The transient of the sequencer alone, printing its current and inner node levels."""
    connections = []
    for port in ports:
        if port in SUPPLIES:
            connections.append("0" if port == "vss" else "vddl")
        else:
            connections.append(port)
    sources = {
        "clk": clock_source(),
        "rst_n": pwl([(0, "0")] + edge(RESET_NS)),
        "en": pwl([(0, "0")] + edge(EN_RISE_NS) + [(EN_FALL_NS, "{v}"), (EN_FALL_NS + 2, "0")]),
        "mode": "{v}",
        "vddh_ok": pwl([(0, "0")] + edge(EN_RISE_NS + DETECTOR_ON_NS)
                       + [(EN_FALL_NS + DETECTOR_OFF_NS, "{v}"), (EN_FALL_NS + DETECTOR_OFF_NS + 2, "0")]),
    }
    lines = [
        "Idle current of the sequencer",
        f".lib {MODELS}/cornerMOSlv.lib mos_ff",
        f".include {STDCELL_SPICE}",
        f".include {netlist}",
        ".temp 85",
        f".param v={vddl}",
        ".option method=gear reltol=1e-4",
        "",
        "* Supplies up in 20 ns; the sequencer's VDDL apart from the bench's",
        "vvddl vddl 0 pwl(0 0 20n {v})",
        "vbench vbench 0 pwl(0 0 20n {v})",
        "",
        "* Pins through kit buffers on the bench supply, clk at 20 MHz with 2 ns edges",
    ]
    for name in INPUTS:
        if name in ports:
            source = sources[name]
            lines.append(f"v{name} {name}_src 0 {source}")
            lines.append(f"xbuf_{name} {name} {name}_src vbench 0 sg13g2_buf_1")
    lines += ["", "* Outputs into kit inverters on the bench supply, as into the shifters' inputs"]
    for name in OUTPUTS:
        lines.append(f"xload_{name} {name}_b {name} vbench 0 sg13g2_inv_1")
    lines += ["", f"xseq {' '.join(connections)} rld_seq", "", ".control",
              f"save v(ready) i(vvddl) {' '.join(f'v(xseq.{node})' for node in internal)} "
              f"{' '.join(f'v({port})' for port in ports if port not in SUPPLIES)}",
              f"tran {STEP_NS}n {END_NS:g}n 0 {STEP_NS}n",
              "let t_end = time[length(time) - 1]",
              f"if t_end < {END_NS * 0.999e-9:g}",
              "  echo \"run_end = failed\"",
              "else",
              "  echo \"run_end = $&t_end\"",
              "end",
              f"meas tran t_ready when v(ready)={vddl / 2:g} rise=1",
              f"meas tran t_down when v(ready)={vddl / 2:g} fall=1",
              f"meas tran i_running avg i(vvddl) from={RUNNING[0]:g}n to={RUNNING[1]:g}n",
              f"meas tran i_stopped avg i(vvddl) from={STOPPED[0]:g}n to={STOPPED[1]:g}n"]
    for index, node in enumerate(internal):
        lines.append(f"meas tran level_{index} find v(xseq.{node}) at={STATE_NS:g}n")
    for port in ports:
        if port not in SUPPLIES:
            lines.append(f"meas tran level_{port} find v({port}) at={STATE_NS:g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def logic_level(voltage, vddl, where):
    if voltage < 0.2 * vddl:
        return 0
    if voltage > 0.8 * vddl:
        return 1
    raise IdleError(f"{where} sits at {voltage:.3f} V, between logic levels")


def instance_states(instances, levels, cell_pins):
    """[(instance, cell, {pin: level})] in IDLE; an open output's level is not needed."""
    states = []
    for name, nodes, cell in instances:
        if cell not in cell_pins:
            raise IdleError(f"instance {name}: no Verilog module for {cell}")
        pins = list(cell_pins[cell])
        if len(nodes) != len(pins) + len(SUPPLIES):
            raise IdleError(f"instance {name}: {len(nodes)} nodes for {cell}")
        state = {}
        for pin, node in zip(pins, nodes):
            if cell_pins[cell][pin] == "input" or pin.startswith("Q"):
                if node not in levels:
                    raise IdleError(f"instance {name}: no level of node {node} (pin {pin})")
                state[pin] = levels[node]
        states.append((name, cell, state))
    return states


def cell_source(pin, state, cell_pins, cell):
    """The source of one input of a single cell: a level, or the pulse that loads a storage cell."""
    storage = any(clock in cell_pins[cell] for clock in STORAGE_CLOCKS)
    level = "{v}" if state[pin] else "0"
    if not storage:
        return level
    target = state.get("Q", 0)
    if pin in STORAGE_CLOCKS:
        return pwl([(0, "0"), (10, "0"), (10.2, "{v}"), (20, "{v}"), (20.2, level)])
    if pin == "D":
        first = "{v}" if target else "0"
        return pwl([(0, first), (30, first), (30.2, level)])
    return level


def cells_deck(groups, cell_pins, vddl):
    """One instance of each cell in each state found in IDLE, each on a supply of its own."""
    lines = ["Leakage of single cells in their idle states",
             f".lib {MODELS}/cornerMOSlv.lib mos_ff",
             f".include {STDCELL_SPICE}",
             ".temp 85",
             f".param v={vddl}",
             ".option method=gear reltol=1e-4", ""]
    for index, (cell, state) in enumerate(groups):
        nodes = []
        for pin, direction in cell_pins[cell].items():
            if direction == "input":
                source = cell_source(pin, state, cell_pins, cell)
                lines.append(f"vin{index}_{pin} in{index}_{pin} 0 {source}")
                nodes.append(f"in{index}_{pin}")
            else:
                nodes.append(f"out{index}_{pin}")
        lines.append(f"vdd{index} vdd{index} 0 {{v}}")
        lines.append(f"x{index} {' '.join(nodes)} vdd{index} 0 {cell}")
    lines += [".control", f"tran 0.1n {CELL_END_NS:g}n"]
    for index, _ in enumerate(groups):
        lines.append(f"meas tran cell_{index} avg i(vdd{index}) from={CELL_WINDOW[0]:g}n "
                     f"to={CELL_WINDOW[1]:g}n")
    for index, (cell, state) in enumerate(groups):
        if "Q" in state:
            lines.append(f"meas tran q_{index} find v(out{index}_Q) at={CELL_END_NS - 1:g}n")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def state_label(state):
    return " ".join(f"{pin}={level}" for pin, level in sorted(state.items()))


def measure(netlist, vddl, folder):
    """Run the sequencer and its cells; return the figures and the parts."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    subckts = read_subckts(netlist)
    if "rld_seq" not in subckts:
        raise IdleError(f"{netlist} holds no subcircuit rld_seq")
    ports, instances = subckts["rld_seq"]
    for port in SUPPLIES + INPUTS[:4] + OUTPUTS:
        if port not in ports:
            raise IdleError(f"rld_seq in {netlist} has no port {port}")
    if not instances:
        raise IdleError(f"rld_seq in {netlist} has no instances")
    try:
        cell_pins = read_cell_pins(STDCELL_VERILOG)
    except NetlistError as error:
        raise IdleError(str(error)) from error
    internal = sorted({node for _, nodes, _ in instances for node in nodes[:-2]} - set(ports))

    # Whole sequencer
    try:
        log = ngspice(folder, "sequencer.spice", sequencer_deck(netlist, ports, internal, vddl))
    except MeasureError as error:
        if error.name in ("t_ready", "t_down"):
            raise IdleError(f"ready never rose and fell: the wake-up before IDLE did not run ({error})") \
                from error
        raise
    names = ["run_end", "t_ready", "t_down", "i_running", "i_stopped"]
    names += [f"level_{index}" for index in range(len(internal))]
    names += [f"level_{port}" for port in ports if port not in SUPPLIES]
    found = figures(log, names, os.path.join(folder, "sequencer.log"))
    if not (EN_RISE_NS * 1e-9 < found["t_ready"] < EN_FALL_NS * 1e-9 < found["t_down"]):
        raise IdleError(f"ready rose at {found['t_ready']:.4g} s and fell at {found['t_down']:.4g} s: "
                        "the wake-up before IDLE did not run")
    levels = {"vddl": 1, "vss": 0}
    for index, node in enumerate(internal):
        levels[node] = logic_level(found[f"level_{index}"], vddl, f"node {node}")
    for port in ports:
        if port not in SUPPLIES:
            levels[port] = logic_level(found[f"level_{port}"], vddl, f"port {port}")
    for port in OUTPUTS:
        if levels[port] != (1 if port == "fast" else 0):
            raise IdleError(f"{port} is {levels[port]} in IDLE with mode high")

    # Single cells at the states that IDLE holds
    states = instance_states(instances, levels, cell_pins)
    groups = []
    for _, cell, state in states:
        if (cell, state) not in groups:
            groups.append((cell, state))
    parts = []
    if groups:
        log = ngspice(folder, "cells.spice", cells_deck(groups, cell_pins, vddl))
        names = [f"cell_{index}" for index in range(len(groups))]
        names += [f"q_{index}" for index, (_, state) in enumerate(groups) if "Q" in state]
        cells = figures(log, names, os.path.join(folder, "cells.log"))
        for index, (cell, state) in enumerate(groups):
            if "Q" in state and logic_level(cells[f"q_{index}"], vddl, f"{cell} Q") != state["Q"]:
                raise IdleError(f"single {cell} did not take Q={state['Q']}")
            count = sum(1 for _, other, held in states if other == cell and held == state)
            parts.append((cell, state, count, -cells[f"cell_{index}"]))
    return -found["i_running"], -found["i_stopped"], parts


def report(netlist, vddl, running, stopped, parts):
    lines = [f"seq_idle: {netlist}, ff, 85 C, VDDL {vddl:g} V, mode high, after a fast wake-up",
             f"seq_idle: VDDL current in IDLE, clk running {running * 1e6:.3f} uA, "
             f"clk held low {stopped * 1e6:.3f} uA"]
    by_cell = {}
    for cell, state, count, current in parts:
        total_count, total = by_cell.get(cell, (0, 0.0))
        by_cell[cell] = (total_count + count, total + count * current)
    lines.append("seq_idle: single cells at their idle states, ff, 85 C (nA)")
    lines.append(f"seq_idle:   {'cell':<20} {'count':>5} {'each':>7} {'all':>8}")
    for cell, (count, total) in sorted(by_cell.items(), key=lambda item: -item[1][1]):
        lines.append(f"seq_idle:   {cell:<20} {count:>5} {total / count * 1e9:>7.2f} {total * 1e9:>8.1f}")
    summed = sum(total for _, total in by_cell.values())
    lines.append(f"seq_idle:   {'sum of the cells':<20} {sum(c for c, _ in by_cell.values()):>5} "
                 f"{'':>7} {summed * 1e9:>8.1f}, against {stopped * 1e9:.1f} with clk held low")
    lines.append("seq_idle: states of each cell (inputs and Q)")
    for cell, state, count, current in sorted(parts, key=lambda item: (item[0], -item[3])):
        lines.append(f"seq_idle:   {cell:<20} {count:>3} x {current * 1e9:6.2f} nA  {state_label(state)}")
    tag = f"{vddl * 100:.0f}"
    lines += [f"i_idle_running_{tag}_ua = {running * 1e6:.4f}",
              f"i_idle_stopped_{tag}_ua = {stopped * 1e6:.4f}",
              f"i_cells_{tag}_ua = {summed * 1e6:.4f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Idle current of the sequencer, ff, 85 C")
    parser.add_argument("--netlist", default="build/netlist/rld_seq.spice")
    parser.add_argument("--vddl", type=float, nargs="+", default=[1.32, 1.08])
    parser.add_argument("--work", default="build/seq_idle")
    arguments = parser.parse_args()
    status = 0
    for vddl in arguments.vddl:
        folder = os.path.join(arguments.work, f"vddl_{vddl:g}")
        print(f"seq_idle: VDDL {vddl:g} V, runs in {folder}", flush=True)
        try:
            running, stopped, parts = measure(os.path.abspath(arguments.netlist), vddl,
                                              os.path.abspath(folder))
        except IdleError as error:
            print(f"seq_idle: {error}", file=sys.stderr)
            status = 1
            continue
        print(report(arguments.netlist, vddl, running, stopped, parts), flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
