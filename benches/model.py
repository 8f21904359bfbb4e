#!/usr/bin/env python3
# Model bench: fit the real-number model to the transistors and compare their steps

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_measure as measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model", "rld_model.sv")
WAVE_TB = os.path.join(ROOT, "model", "rld_model_wave.sv")
SPICE_TIMEOUT_S = 1800
MODEL_TIMEOUT_S = 120

# Step timing, transistors (from a settled operating point) and model (from 0 V)
STEPS = {
    "fast": {"rise": 0.2e-6, "fall": 1.0e-6, "end": 1.8e-6, "tran": "0.1n", "settle": 1.5e-6},
    "lp": {"rise": 0.2e-6, "fall": 2.2e-6, "end": 4.2e-6, "tran": "0.2n", "settle": 3.0e-6},
}
V_LOW, V_HIGH = 0.8, 1.6
LEVELS = {"lo": V_LOW, "hi": V_HIGH}
FIT_ROUNDS = 14
C_LINE = 10e-12


class ToolError(Exception):
    """A tool or a simulation that failed to run."""


def progress(text):
    print(f"model: {text}", flush=True)


# Decks
# Every deck takes the corner's header and the cells from signoff, and loads the blocks as
# rld_top.spice does: the precharge switch (off) on vin and vout, and the wire loads.
def deck_head(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            ".option method=gear reltol=1e-4", ""]


def driver(tag, fast, vddh, inp, inn, out, pd="lo"):
    """Bias bank, amplifier and precharge switch of one instance, as in rld_top."""
    fast_h, fast_hb = ("hi", "lo") if fast else ("lo", "hi")
    en_h, en_hb = ("lo", "hi") if pd == "hi" else ("hi", "lo")
    return [
        f"iref_{tag} refsup iref_{tag} 10u",
        f"xbias_{tag} {vddh} 0 iref_{tag} vbp_{tag} {en_h} {en_hb} {fast_h} {fast_hb} rld_bias",
        f"xamp_{tag} {vddh} 0 {inp} {inn} {out} vbp_{tag} {pd} lo rld_amp",
        f"xpre_{tag} {vddh} 0 {inp} {out} lo hi rld_pre",
        f"cwire_vbp_{tag} vbp_{tag} 0 20f",
        f"cwire_out_{tag} {out} 0 30f",
    ]


def write_open_loop_deck(path, mode, level):
    """Open loop into 10 pF of one mode at one end of the input range, with the operating
    point's supply current and offset. Each instance has a deck of its own, so one whose
    operating point is hard to find (M9 off) holds up no other."""
    tag = f"{mode}_{level}"
    lines = deck_head(f"Open loop of the driver, {mode} mode, vin {LEVELS[level]} V")
    lines += ["vrefsup refsup 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "vddh vddh 0 {vdd}",
              f"vin vin 0 {LEVELS[level]}", "rin vin inp 1k", "cwire_in inp 0 20f", ""]

    # Loop broken at inn: 1e9 H closes it at DC, 1 F feeds the test signal
    lines += driver(tag, mode == "fast", "vddh", "inp", "inn", "out")
    lines += ["lbreak out inn 1e9", "cbreak inn test 1", "vtest test inp dc 0 ac 1",
              "cline out 0 10p", "",
              "* nz has no DC path but leakage while M9 is off, so 1 Tohm at every node keeps the",
              "* operating point solvable; it moves the margin by less than 0.01 deg",
              ".option rshunt=1e12", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let i_vddh = -i(vddh)", "let vos = v(out) - v(inp)",
              f"wrdata op_{tag}.txt i_vddh vos",
              "ac dec 50 1 1g",
              "let h_re = real(-v(out) / v(inn))", "let h_im = imag(-v(out) / v(inn))",
              f"wrdata ac_{tag}.txt h_re h_im", ".endc", ".end"]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def write_support_decks(folder):
    """Power-down current, the precharge switch's resistance and the VDDL side's currents,
    each in a deck of its own: the detector's stack of long, nearly-off devices makes a hard
    operating point, which must not hold up the others. Returns (deck, output) pairs."""
    head = ["vrefsup refsup 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", ""]
    tail = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op"]
    decks = {}

    # Powered down, the line held at mid-range
    lines = deck_head("Power-down current of the driver") + head
    lines += ["vddh_pd vddh_pd 0 {vdd}", "vin inp 0 1.2"]
    lines += driver("pd", True, "vddh_pd", "inp", "out_pd", "out_pd", pd="hi")
    lines += ["vline_pd out_pd 0 1.2", ""] + tail
    lines += ["let i_pd = -i(vddh_pd)", "wrdata support_pd.txt i_pd"]
    decks["support_pd"] = lines

    # Precharge switch closed, 1 mV across it
    lines = deck_head("Precharge switch of the driver") + head
    lines += ["vpre_a pre_a 0 1.2", "vpre_b pre_b 0 1.201",
              "xpre_on hi 0 pre_a pre_b hi lo rld_pre", ""] + tail
    lines += ["let r_pre = 1m / i(vpre_a)", "wrdata support_pre.txt r_pre"]
    decks["support_pre"] = lines

    # VDDL side: detector and four shifters, awake in fast mode and powered down
    lines = deck_head("VDDL side of the driver") + head
    for tag, levels in (("on", ("vddl_on", "vddl_on", "0", "0")), ("pd", ("0", "0", "0", "0"))):
        vddl, vddh = f"vddl_{tag}", f"vddh_ls_{tag}"
        lines += [f"{vddl} {vddl} 0 {{vddl}}", f"{vddh} {vddh} 0 {{vdd}}",
                  f"xdetect_{tag} {vddh} {vddl} 0 absent_{tag} rld_vddl_detect"]
        for name, level in zip(("en", "fast", "park", "pre"), levels):
            lines.append(f"xls_{name}_{tag} {vddh} {vddl} 0 {level} {name}_h_{tag} "
                         f"{name}_hb_{tag} absent_{tag} rld_ls")
        lines.append("")
    # 1 Tohm at every node helps the detector's stack to an operating point; over these
    # few dozen nodes it adds about 0.5 nA to currents of 24 nA and more
    lines += [".option rshunt=1e12", ""] + tail
    lines += ["let i_vddl_on = -i(vddl_on)", "let i_vddl_pd = -i(vddl_pd)",
              "let i_ls_on = -i(vddh_ls_on)", "let i_ls_pd = -i(vddh_ls_pd)",
              "wrdata support_vddl.txt i_vddl_on i_vddl_pd i_ls_on i_ls_pd"]
    decks["support_vddl"] = lines

    pairs = []
    for name, lines in decks.items():
        path = os.path.join(folder, f"{name}.spice")
        with open(path, "w") as deck:
            deck.write("\n".join(lines + [".endc", ".end"]) + "\n")
        pairs.append((path, f"{name}.txt"))
    return pairs


def write_step_deck(path, mode):
    """Unity-gain step 0.8 to 1.6 V and back through 1 kohm with 10 ns edges into 10 pF."""
    step = STEPS[mode]
    rise, fall, end = step["rise"], step["fall"], step["end"]
    lines = deck_head(f"Transistor step of the driver, {mode} mode")
    lines += ["vrefsup refsup 0 {vdd}", "vhi hi 0 {vdd}", "vlo lo 0 0", "vddh vddh 0 {vdd}"]
    lines += driver("dut", mode == "fast", "vddh", "vin", "vout", "vout")
    lines += ["cwire_in vin 0 20f", "rsrc src vin 1k", "cline vout 0 10p",
              f"vsrc src 0 pwl(0 {V_LOW} {rise:.4g} {V_LOW} {rise + 10e-9:.4g} {V_HIGH} "
              f"{fall:.4g} {V_HIGH} {fall + 10e-9:.4g} {V_LOW})", "",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(src) v(vout)", f"tran {step['tran']} {end:.4g}",
              "let source = v(src)", "let output = v(vout)",
              f"wrdata step_{mode}.txt source output", ".endc", ".end"]
    with open(path, "w") as deck:
        deck.write("\n".join(lines) + "\n")


def run(command, log, timeout):
    try:
        with open(log, "w") as log_file:
            result = subprocess.run(command, stdout=log_file, stderr=subprocess.STDOUT,
                                    timeout=timeout, cwd=os.environ["SIGNOFF_DIR"])
    except subprocess.TimeoutExpired as error:
        raise ToolError(f"{command[0]} timed out after {timeout} s, log {log}") from error
    except OSError as error:
        raise ToolError(f"can't run {command[0]}: {error}") from error
    with open(log) as log_file:
        text = log_file.read()
    if result.returncode != 0:
        raise ToolError(f"{' '.join(command)} exited {result.returncode}, log {log}")
    return text


def ngspice(deck, outputs):
    log = deck.replace(".spice", ".log")
    text = run(["ngspice", "-b", deck], log, SPICE_TIMEOUT_S)
    for marker in ("Error", "error:", "Simulation interrupted", "doAnalyses: TRAN"):
        if marker in text:
            raise ToolError(f"ngspice reported '{marker}' in {log}")
    for output in outputs:
        if not os.path.isfile(os.path.join(os.environ["SIGNOFF_DIR"], output)):
            raise ToolError(f"ngspice wrote no {output}, log {log}")


def write_spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                        "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
        path = os.path.join(osdi, name + ".osdi")
        if not os.path.isfile(path):
            raise ToolError(f"missing {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


# Model runs
def params_macro(params):
    names = sorted(params)
    body = ", \\\n  ".join(f".{name}({params[name]:.6e})" for name in names)
    return f"`define RLD_MODEL_PARAMS \\\n  {body}\n"


def write_params(path, params, corner):
    with open(path, "w") as header:
        header.write(f"// Model parameters at corner {corner}\n"
                     "// Generated by benches/model.py from transistor runs; do not edit.\n"
                     + params_macro(params))


def run_model(params, mode, tag):
    """Run the model's step in Icarus; return the figures of both edges."""
    folder = os.environ["SIGNOFF_DIR"]
    header = os.path.join(folder, f"params_{tag}.svh")
    write_params(header, params, os.environ.get("SIGNOFF_CORNER", "?"))
    binary = os.path.join(folder, f"model_{tag}.vvp")
    run(["iverilog", "-g2012", "-o", binary, header, WAVE_TB, MODEL],
        os.path.join(folder, f"iverilog_{tag}.log"), MODEL_TIMEOUT_S)
    step = STEPS[mode]
    settle_ns = step["settle"] * 1e9
    rise_ns = settle_ns
    fall_ns = settle_ns + (step["fall"] - step["rise"]) * 1e9
    end_ns = settle_ns + (step["end"] - step["rise"]) * 1e9
    levels = os.path.join(folder, f"levels_{tag}.txt")
    with open(levels, "w") as file:
        file.write(f"0 {V_LOW}\n{rise_ns} {V_HIGH}\n{fall_ns} {V_LOW}\n")
    wave = os.path.join(folder, f"model_{tag}.txt")
    text = run(["vvp", "-n", binary, f"+fast={1 if mode == 'fast' else 0}", f"+steps={levels}",
                f"+end_ns={end_ns}", f"+out={wave}"],
               os.path.join(folder, f"vvp_{tag}.log"), MODEL_TIMEOUT_S)
    if "rld_model_wave: done" not in text:
        raise ToolError(f"the model's step did not reach its end, log vvp_{tag}.log")
    data = measure.read_table(wave, ["time", "vin", "vout"])
    return edges(data["time"], data["vin"], data["vout"], rise_ns * 1e-9, fall_ns * 1e-9,
                 end_ns * 1e-9)


def edges(time, source, output, rise, fall, end):
    margin = 50e-9
    return {"rise": measure.edge_figures(time, source, output, rise - margin, fall, True),
            "fall": measure.edge_figures(time, source, output, fall - margin, end, False)}


def fit_edges(params, mode, transistor):
    """Fit each edge's slew rate to the transistors' and its recovery to their overshoot.

    The slew rate is scaled until the model's 25-75% slope equals the transistors'. The
    second stage's current I2 is bisected on a log scale between 1.05 and 1000 times the
    line's C dv/dt: a smaller I2 gives more overshoot on the rising edge and less on the
    falling one. A current that ends at a bound of its range is reported."""
    suffix = "FAST" if mode == "fast" else "LP"
    bounds = {}
    for edge in ("rise", "fall"):
        slew = transistor[edge]["slew"]
        params[f"SR_{edge.upper()}_{suffix}"] = slew
        bounds[edge] = [math.log(1.05 * C_LINE * slew), math.log(1000 * C_LINE * slew)]
        params[f"I2_{edge.upper()}_{suffix}"] = math.exp(sum(bounds[edge]) / 2)
    for _ in range(FIT_ROUNDS):
        figures = run_model(params, mode, f"{mode}_fit")
        for edge in ("rise", "fall"):
            slew = f"SR_{edge.upper()}_{suffix}"
            current = f"I2_{edge.upper()}_{suffix}"
            params[slew] *= transistor[edge]["slew"] / figures[edge]["slew"]
            low, high = bounds[edge]
            too_much = figures[edge]["overshoot"] > transistor[edge]["overshoot"]
            if too_much == (edge == "rise"):
                low = math.log(params[current])
            else:
                high = math.log(params[current])
            bounds[edge] = [low, high]
            params[current] = math.exp((low + high) / 2)
    for edge in ("rise", "fall"):
        current = params[f"I2_{edge.upper()}_{suffix}"]
        slew = params[f"SR_{edge.upper()}_{suffix}"]
        ratio = current / (C_LINE * slew)
        if ratio < 1.1 or ratio > 900:
            progress(f"{mode} {edge}: I2 at the bound of its range ({current * 1e6:.1f} uA)")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            raise ToolError(f"{name} is not set: run under signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)

    # Transistor runs
    progress(f"corner {corner}: open loop in both modes at both ends of the input range")
    tags = [f"{mode}_{level}" for mode in ("fast", "lp") for level in LEVELS]
    for tag in tags:
        mode, level = tag.split("_")
        deck = os.path.join(folder, f"open_loop_{tag}.spice")
        write_open_loop_deck(deck, mode, level)
        ngspice(deck, [f"op_{tag}.txt", f"ac_{tag}.txt"])
    progress("power-down, precharge switch and VDDL currents")
    for deck, output in write_support_decks(folder):
        ngspice(deck, [output])
    progress("transistor steps, fast and low-power")
    for mode in ("fast", "lp"):
        write_step_deck(os.path.join(folder, f"step_{mode}.spice"), mode)
        ngspice(os.path.join(folder, f"step_{mode}.spice"), [f"step_{mode}.txt"])

    # Operating point and open loop
    op = {}
    for output, names in (("support_pd.txt", ["i_pd"]), ("support_pre.txt", ["r_pre"]),
                          ("support_vddl.txt", ["i_vddl_on", "i_vddl_pd", "i_ls_on", "i_ls_pd"])):
        table = measure.read_table(os.path.join(folder, output), names, min_rows=1)
        op.update({name: values[0] for name, values in table.items()})
    ac = {}
    for tag in tags:
        point = measure.read_table(os.path.join(folder, f"op_{tag}.txt"), ["i_vddh", "vos"],
                                   min_rows=1)
        op[f"i_{tag}"], op[f"vos_{tag}"] = point["i_vddh"][0], point["vos"][0]
        ac[tag] = measure.read_table(os.path.join(folder, f"ac_{tag}.txt"),
                                     ["frequency", "h_re", "h_im"])
    # VDDH currents of the amplifier, bank and switch, with the shifters' and detector's
    params = {
        "I_VDDH_FAST": (op["i_fast_lo"] + op["i_fast_hi"]) / 2 + op["i_ls_on"],
        "I_VDDH_LP": (op["i_lp_lo"] + op["i_lp_hi"]) / 2 + op["i_ls_on"],
        "VOS_FAST": (op["vos_fast_lo"] + op["vos_fast_hi"]) / 2,
        "VOS_LP": (op["vos_lp_lo"] + op["vos_lp_hi"]) / 2,
        "I_VDDH_PD": op["i_pd"] + op["i_ls_pd"],
        "I_VDDL_ON": op["i_vddl_on"], "I_VDDL_PD": op["i_vddl_pd"],
        "R_PRE_OHM": op["r_pre"], "R_SOURCE_OHM": 1000.0, "C_LINE_F": C_LINE,
    }
    figures = {}
    unfitted = set()
    for mode, suffix in (("fast", "FAST"), ("lp", "LP")):
        margins, transistor_margins = [], []
        for level, level_name in (("lo", "LO"), ("hi", "HI")):
            tag = f"{mode}_{level}"
            frequency = ac[tag]["frequency"]
            response = [complex(re, im) for re, im in zip(ac[tag]["h_re"], ac[tag]["h_im"])]
            try:
                fit = measure.fit_open_loop(frequency, response)
            except measure.MeasureError as error:
                progress(f"{tag}: open loop not fitted: {error}")
                unfitted.add(mode)
                margins.append(None)
                transistor_margins.append(None)
                continue
            z_inverse = fit["z_inverse_s"]
            params.update({f"A0_{suffix}_{level_name}": fit["a0"],
                           f"GBW_{suffix}_{level_name}_HZ": fit["gbw_hz"],
                           f"P2_{suffix}_{level_name}_HZ": fit["p2_hz"],
                           f"Z_{suffix}_{level_name}_HZ":
                               1.0 / z_inverse if abs(z_inverse) > 1e-15 else 1e15})
            figures[f"gbw_{tag}_mhz"] = fit["gbw_hz"] / 1e6
            figures[f"p2_{tag}_mhz"] = fit["p2_hz"] / 1e6
            figures[f"fit_{tag}_rms_log"] = fit["rms_log"]
            try:
                transistor_margins.append(measure.unity_crossing(frequency, response)[1])
            except measure.MeasureError as error:
                progress(f"{tag}: transistors' margin not measured: {error}")
                transistor_margins.append(None)
            try:
                margins.append(measure.model_margin(fit["a0"], fit["gbw_hz"], fit["p2_hz"],
                                                    z_inverse)[1])
            except measure.MeasureError as error:
                progress(f"{tag}: model's margin not solved: {error}")
                margins.append(None)
        figures[f"pm_{mode}_deg"] = None if None in margins else min(margins)
        figures[f"pm_{mode}_transistor_deg"] = (None if None in transistor_margins
                                                else min(transistor_margins))

    # Steps: fit each edge, then compare the settling times
    for mode, suffix in (("fast", "FAST"), ("lp", "LP")):
        step = STEPS[mode]
        for edge in ("RISE", "FALL"):
            params[f"SR_{edge}_{suffix}"] = 1e6
            params[f"I2_{edge}_{suffix}"] = 1e-3
        if mode in unfitted:
            continue
        try:
            data = measure.read_table(os.path.join(folder, f"step_{mode}.txt"),
                                      ["time", "source", "output"])
            transistor = edges(data["time"], data["source"], data["output"], step["rise"],
                               step["fall"], step["end"])
        except measure.MeasureError as error:
            progress(f"{mode}: transistor step not measured: {error}")
            transistor = None
        if transistor is None:
            continue
        try:
            fit_edges(params, mode, transistor)
            model = run_model(params, mode, mode)
        except measure.MeasureError as error:
            progress(f"{mode}: model step not measured: {error}")
            continue
        for edge in ("rise", "fall"):
            figures[f"t_{edge}_{mode}_transistor_ns"] = transistor[edge]["settle_s"] * 1e9
            figures[f"t_{edge}_{mode}_model_ns"] = model[edge]["settle_s"] * 1e9
            figures[f"overshoot_{edge}_{mode}_transistor_mv"] = transistor[edge]["overshoot"] * 1e3
            figures[f"overshoot_{edge}_{mode}_model_mv"] = model[edge]["overshoot"] * 1e3
        error = measure.worst_edge_error(model["rise"]["settle_s"], transistor["rise"]["settle_s"],
                                         model["fall"]["settle_s"], transistor["fall"]["settle_s"])
        figures["settle_err_pct" if mode == "fast" else "settle_err_lp_pct"] = error

    # Keep the fitted parameters beside the run
    write_params(os.path.join(folder, "rld_model_params.svh"), params, corner)
    progress(f"parameters in {os.path.join(folder, 'rld_model_params.svh')}")
    for name in sorted(params):
        progress(f"{name} {params[name]:.5g}")

    # Print the figures; one that could not be measured prints as failed
    for name in ("settle_err_pct", "t_rise_fast_transistor_ns", "t_rise_fast_model_ns",
                 "t_fall_fast_transistor_ns", "t_fall_fast_model_ns", "settle_err_lp_pct",
                 "t_rise_lp_transistor_ns", "t_rise_lp_model_ns", "t_fall_lp_transistor_ns",
                 "t_fall_lp_model_ns", "overshoot_rise_fast_transistor_mv",
                 "overshoot_rise_fast_model_mv", "overshoot_fall_fast_transistor_mv",
                 "overshoot_fall_fast_model_mv", "pm_fast_deg", "pm_lp_deg",
                 "pm_fast_transistor_deg", "pm_lp_transistor_deg", "gbw_fast_lo_mhz",
                 "gbw_fast_hi_mhz", "gbw_lp_lo_mhz", "gbw_lp_hi_mhz", "p2_fast_lo_mhz",
                 "p2_fast_hi_mhz", "p2_lp_lo_mhz", "p2_lp_hi_mhz", "fit_fast_lo_rms_log",
                 "fit_fast_hi_rms_log", "fit_lp_lo_rms_log", "fit_lp_hi_rms_log"):
        value = figures.get(name)
        print(f"{name} = {'failed' if value is None else f'{value:.5g}'}")


if __name__ == "__main__":
    try:
        main()
    except (ToolError, measure.MeasureError) as error:
        print(f"model: cannot run: {error}", file=sys.stderr)
        sys.exit(1)
