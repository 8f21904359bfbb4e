#!/usr/bin/env python3
# Long records on the model: steps across the input range, and many frames

import argparse
import bisect
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_measure as measure  # noqa: E402

MODEL = os.path.join(ROOT, "model", "rld_model.sv")
WAVE_TB = os.path.join(ROOT, "model", "rld_model_wave.sv")
FRAMES_TB = os.path.join(ROOT, "model", "rld_model_frames.sv")
DRIVER = os.path.join(ROOT, "model", "rld_driver.sv")
RTL = os.path.join(ROOT, "rtl", "rld_seq.sv")
CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                     "sg13g2_stdcell", "verilog")
LEVELS = [round(0.8 + 0.1 * k, 1) for k in range(9)]
MODES = {"fast": {"wait_ns": 1000.0, "dump_ns": 0.2, "limit_ns": 400.0},
         "lp": {"wait_ns": 4000.0, "dump_ns": 1.0, "limit_ns": 2500.0}}
TIMEOUT_S = 3600


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        sys.exit(f"model_records: {' '.join(command[:2])} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def range_steps(params, mode, folder):
    """Step between every ordered pair of input levels; return (from, to, settle_ns)."""
    setting = MODES[mode]
    wait = setting["wait_ns"]
    lines, edges = ["0 0.8"], []
    t = 2000.0
    for start in LEVELS:
        for end in LEVELS:
            if start == end:
                continue
            lines.append(f"{t:.1f} {start}")
            lines.append(f"{t + wait:.1f} {end}")
            edges.append((start, end, (t + wait) * 1e-9))
            t += 2 * wait
    steps = os.path.join(folder, f"steps_{mode}.txt")
    with open(steps, "w") as file:
        file.write("\n".join(lines) + "\n")
    binary = os.path.join(folder, "wave.vvp")
    run(["iverilog", "-g2012", "-o", binary, params, WAVE_TB, MODEL], folder)
    wave = os.path.join(folder, f"wave_{mode}.txt")
    text = run(["vvp", "-n", binary, f"+fast={1 if mode == 'fast' else 0}", f"+steps={steps}",
                f"+out={wave}", f"+end_ns={t + wait:.1f}", f"+dump_ns={setting['dump_ns']}"],
               folder)
    if "rld_model_wave: done" not in text:
        sys.exit("model_records: the range record did not reach its end")
    data = measure.read_table(wave, ["time", "vin", "vout"])
    results = []
    for start, end, t_edge in edges:
        # Hand each edge only its own window of the record
        first = bisect.bisect_left(data["time"], t_edge - 60e-9)
        last = bisect.bisect_right(data["time"], t_edge + wait * 1e-9 + 10e-9)
        window = {name: values[first:last] for name, values in data.items()}
        figures = measure.edge_figures(window["time"], window["vin"], window["vout"],
                                       t_edge - 50e-9, t_edge + wait * 1e-9, end > start)
        results.append((start, end, figures["settle_s"] * 1e9))
    return results


def frames(params, count, folder):
    binary = os.path.join(folder, "frames.vvp")
    run(["iverilog", "-g2012", "-o", binary, "-s", "rld_model_frames", params, FRAMES_TB, DRIVER, MODEL,
         RTL, os.path.join(CELLS, "sg13g2_stdcell.v"), os.path.join(CELLS, "sg13g2_udp.v")],
        folder)
    text = run(["vvp", "-n", binary, f"+frames={count}"], folder)
    if "rld_model_frames: done" not in text:
        sys.exit("model_records: the frame record did not reach its end")
    return text


def main():
    parser = argparse.ArgumentParser(description="Long records on the model")
    parser.add_argument("params", nargs="+", help="parameter files, one for each corner")
    parser.add_argument("--frames", type=int, default=200)
    args = parser.parse_args()
    misses = 0
    for params in args.params:
        corner = os.path.basename(params).replace("rld_model_params_", "").replace(".svh", "")
        params = os.path.abspath(params)
        if not os.path.isfile(params):
            sys.exit(f"model_records: missing {params}")
        with tempfile.TemporaryDirectory(prefix="model_records.") as folder:
            for mode, setting in MODES.items():
                print(f"model_records: {corner} {mode}: steps between every pair of "
                      f"{len(LEVELS)} levels", flush=True)
                results = range_steps(params, mode, folder)
                worst = max(results, key=lambda item: item[2])
                over = [item for item in results if item[2] > setting["limit_ns"]]
                misses += len(over)
                print(f"{corner} {mode}: {len(results)} steps, worst {worst[2]:.1f} ns "
                      f"({worst[0]} to {worst[1]} V), {len(over)} over "
                      f"{setting['limit_ns']:.0f} ns", flush=True)
                for start, end, settle in over:
                    print(f"  over: {start} to {end} V in {settle:.1f} ns")
            print(f"model_records: {corner}: {args.frames} frames", flush=True)
            text = frames(params, args.frames, folder)
            for line in text.splitlines():
                if line.startswith(("frames:", "worst_", "failures", "frame ")):
                    print(f"{corner} {line}")
                if line.startswith("failures = "):
                    misses += int(line.split("=")[1])
    print(f"model_records: {misses} misses in all")


if __name__ == "__main__":
    main()
