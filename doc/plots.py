# Datasheet plots
import argparse
import csv
import io
import math
import re
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model_measure as measure  # noqa: E402
CONFIG = "signoff/rld.toml"
OUT = ROOT / "build" / "plots"
DOC = ROOT / "doc"
BAND = 1e-3
OFFSET_SAMPLES = 40
SETTLE_TOLERANCE = 2e-9
WIDTH, HEIGHT, DPI = 8.0, 5.0, 100

# Final-value windows of the decks, one per edge
FINAL_WINDOWS = {
    "settle_fast": ((1.75e-6, 1.85e-6), (2.45e-6, 2.55e-6)),
    "settle_lp": ((6.3e-6, 6.45e-6), (9.3e-6, 9.45e-6)),
    "wake": ((2.0e-6, 2.2e-6),),
}

# Runs, longest first: bench, corner, mismatch samples
RUNS = [
    ("settle_lp", "tt", 0),
    ("settle_lp", "ss_hot", 0),
    ("offset", "tt", OFFSET_SAMPLES),
    ("settle_fast", "tt", 0),
    ("settle_fast", "ss_hot", 0),
    ("wake", "tt", 0),
    ("loop", "tt", 0),
]


class PlotError(Exception):
    pass


def report(line):
    sys.stdout.write(line + "\n")
    sys.stdout.flush()


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


# Simulation runs

def run_folder(bench, corner):
    return OUT / f"{bench}_{corner}"


def run_dir(bench, corner):
    return run_folder(bench, corner) / "spec" / bench / corner


def simulate(bench, corner, samples):
    folder = run_folder(bench, corner)
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.parent / f"{bench}_{corner}.log"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1",
               "--samples", str(samples), "--out", str(folder.relative_to(ROOT))]
    report(f"running {' '.join(command)}")
    start = time.monotonic()
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise PlotError(f"{' '.join(command)} exited {result.returncode}, see {log}")
    report(f"done {bench} at {corner} in {time.monotonic() - start:.0f} s")


# Readers

def read_figures(path):
    figures = {}
    for line in read_text(path).splitlines():
        match = re.match(r"^([A-Za-z_]\w*) = (\S+)$", line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures and figures[name] != value:
            raise PlotError(f"{path}: {name} printed twice")
        figures[name] = value
    return figures


def printed(path, name):
    figures = read_figures(path)
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    try:
        value = float(figures[name])
    except ValueError:
        raise PlotError(f"{path}: {name} = {figures[name]}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}: {name} = {figures[name]}")
    return value


def read_wave(path):
    lines = read_text(path).splitlines()
    if not lines:
        raise PlotError(f"{path}: empty")
    names = lines[0].split()
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, {len(names)} names")
        try:
            for column, field in zip(columns, fields):
                column.append(float(field))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(columns[0]) < 2:
        raise PlotError(f"{path}: fewer than two points")
    scale = columns[0]
    if any(b < a for a, b in zip(scale, scale[1:])):
        raise PlotError(f"{path}: {names[0]} goes back")
    return dict(zip(names, columns))


ANALOG_LEAVES = ("rld_amp", "rld_bias", "rld_ls", "rld_pre", "rld_vddl_detect", "rld_vddh_detect")


def cells_view(path):
    lines = read_text(path).splitlines()
    extracted = [cell for cell in ANALOG_LEAVES if f"* {cell}, extracted by Magic" in lines]
    schematic = [cell for cell in ANALOG_LEAVES if f"* {cell}" in lines]
    if not extracted and not schematic:
        raise PlotError(f"{path}: no analog leaf")
    if not schematic:
        return "analog leaves extracted"
    if not extracted:
        return "schematic"
    return "extracted " + ", ".join(extracted) + "; schematic " + ", ".join(schematic)


def offset_samples(folder, count):
    values = []
    for index in range(1, count + 1):
        values.append(printed(folder / "spec" / "offset" / f"tt_sample_{index}" / "run.log",
                             "vos_mv"))
    extra = folder / "spec" / "offset" / f"tt_sample_{count + 1}"
    if extra.exists():
        raise PlotError(f"{extra}: more samples than {count}")
    return values


def offset_bounds(path):
    bounds = []
    with open(path, newline="") as stream:
        for row in csv.DictReader(stream):
            if row.get("row") == "offset":
                try:
                    bounds.append(float(row["value"]))
                except (TypeError, ValueError):
                    raise PlotError(f"{path}: offset value {row.get('value')}") from None
    if len(bounds) != 2:
        raise PlotError(f"{path}: {len(bounds)} offset values, not mean -/+ 3 sigma")
    return sorted(bounds)


# Measurements on the waveforms

def crossing(t, v, level, rising):
    """First crossing over the whole run, by the model bench's measure."""
    try:
        return measure.crossing(t, v, level, t[0], t[-1], rising)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def window_mean(t, v, start, stop):
    """Time-weighted mean, by the model bench's measure, as the benches' meas avg."""
    try:
        return measure.window_mean(t, v, start, stop)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def last_exit(t, error, band, start, stop):
    inside = [i for i in range(len(t)) if start <= t[i] <= stop]
    if not inside:
        raise PlotError(f"no points from {start} to {stop}")
    if abs(error[inside[-1]]) > band:
        raise PlotError(f"not within the band by {stop}")
    for i in reversed(inside[:-1]):
        a, b = abs(error[i]) - band, abs(error[i + 1]) - band
        if a > 0 >= b:
            return t[i] + (t[i + 1] - t[i]) * a / (a - b)
    raise PlotError(f"never outside the band from {start} to {stop}")


def loop_margin(frequency, gain_db, phase_deg):
    for i in range(len(frequency) - 1):
        a, b = gain_db[i], gain_db[i + 1]
        if a > 0 >= b:
            share = a / (a - b)
            ugf = 10 ** (math.log10(frequency[i])
                         + share * (math.log10(frequency[i + 1]) - math.log10(frequency[i])))
            phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
            return ugf, 180 + phase
    raise PlotError("the gain never falls through 0 dB")


def mean_sigma(values):
    if len(values) < 2:
        raise PlotError("fewer than two samples")
    return statistics.mean(values), statistics.stdev(values)


def agree(what, own, bench, tolerance):
    if abs(own - bench) > tolerance:
        raise PlotError(f"{what}: {own:.6g} from the waveform, {bench:.6g} printed")


# Plots

def footer(figure, bench, corners, view):
    figure.text(0.5, 0.008, f"Generated by doc/plots.py from signoff sim {bench} at "
                 f"{' and '.join(corners)}, {view}", ha="center", va="bottom",
                 fontsize=7, color="0.4")


def save(figure, name):
    from PIL import Image

    # Keep the file small: 64 colours are enough for a line plot
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64, method=Image.Quantize.MEDIANCUT)
    path = DOC / name
    image.save(path, optimize=True)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)", flush=True)


def plot_step(plt, bench, corners, mode, name):
    figure, axes = plt.subplots(2, 2, figsize=(WIDTH, HEIGHT), sharex="col")
    views = set()
    edges = (("rise", True, "t_rise_ns", "0.8 to 1.6 V"), ("fall", False, "t_fall_ns", "1.6 to 0.8 V"))
    curves = []
    for corner, colour in zip(corners, ("C0", "C3")):
        folder = run_dir(bench, corner)
        views.add(cells_view(folder / "cells.spice"))
        wave = read_wave(folder / f"{bench}_wave.txt")
        t, source, vout = wave["time"], wave["v(src)"], wave["v(vout)"]
        for column, (edge, rising, key, _), window in zip(range(2), edges, FINAL_WINDOWS[bench]):
            t_edge = crossing(t, source, 1.2, rising)
            final = window_mean(t, vout, *window)
            error = [v - final for v in vout]
            settle = last_exit(t, error, BAND, t_edge, window[1]) - t_edge
            agree(f"{bench} {corner} {edge}", settle, 1e-9 * printed(folder / "run.log", key),
                  SETTLE_TOLERANCE)
            curves.append((column, corner, colour, t, t_edge, source, vout, error, settle))
    span = 2e9 * max(curve[-1] for curve in curves)
    for column, corner, colour, t, t_edge, source, vout, error, settle in curves:
        keep = [i for i, x in enumerate(t) if -0.1 * span <= 1e9 * (x - t_edge) <= span]
        x = [1e9 * (t[i] - t_edge) for i in keep]
        top, bottom = axes[0][column], axes[1][column]
        if corner == corners[0]:
            top.plot(x, [source[i] for i in keep], color="0.6", lw=1, ls="--", label="source")
        top.plot(x, [vout[i] for i in keep], color=colour, lw=1.2, label=f"vout, {corner}")
        bottom.plot(x, [1e3 * error[i] for i in keep], color=colour, lw=1.2,
                    label=f"{corner}: {1e9 * settle:.1f} ns")
        bottom.axvline(1e9 * settle, color=colour, lw=0.8, ls=":")
    for column, (edge, _, _, title) in enumerate(edges):
        top, bottom = axes[0][column], axes[1][column]
        top.set_title(f"{mode}, {title} step", fontsize=10)
        top.set_ylabel("voltage (V)")
        bottom.axhspan(-1, 1, color="0.85", label="1 mV band")
        bottom.set_ylim(-5, 5)
        bottom.set_xlim(-0.1 * span, span)
        bottom.set_xlabel("time from the input's edge (ns)")
        bottom.set_ylabel("vout - final (mV)")
        top.grid(alpha=0.3)
        bottom.grid(alpha=0.3)
        top.legend(fontsize=7, loc="center right")
        bottom.legend(fontsize=7, loc="upper right", title="settled", title_fontsize=7)
    if len(views) != 1:
        raise PlotError(f"{bench}: runs of different views {sorted(views)}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, bench, corners, views.pop())
    save(figure, name)
    plt.close(figure)


def plot_loop(plt):
    folder = run_dir("loop", "tt")
    view = cells_view(folder / "cells.spice")
    wave = read_wave(folder / "loop_wave.txt")
    frequency = wave["frequency"]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(WIDTH, HEIGHT), sharex=True)
    for mode, key, colour in (("fast", "fast", "C0"), ("low-power", "lp", "C1")):
        gain, phase = wave[f"mag_{key}"], wave[f"phase_{key}"]
        ugf, margin = loop_margin(frequency, gain, phase)
        log = folder / "run.log"
        agree(f"loop {key} unity-gain frequency", ugf / 1e6, printed(log, f"ugf_{key}_mhz"),
              0.01 * ugf / 1e6)
        agree(f"loop {key} phase margin", margin, printed(log, f"pm_{key}_deg"), 0.2)
        label = f"{mode}: unity gain at {ugf / 1e6:.2f} MHz, phase margin {margin:.1f} deg"
        top.semilogx(frequency, gain, color=colour, lw=1.2, label=label)
        bottom.semilogx(frequency, phase, color=colour, lw=1.2, label=label)
        top.axvline(ugf, color=colour, lw=0.8, ls=":")
        bottom.axvline(ugf, color=colour, lw=0.8, ls=":")
        bottom.annotate("", xy=(ugf, margin - 180), xytext=(ugf, -180),
                        arrowprops={"arrowstyle": "<->", "color": colour, "lw": 1})
        side = 1.15 if key == "fast" else 1 / 1.15
        bottom.text(ugf * side, -180 + margin / 2, f"{margin:.1f} deg", color=colour,
                    fontsize=8, va="center", ha="left" if key == "fast" else "right")
    top.axhline(0, color="0.3", lw=0.8)
    bottom.axhline(-180, color="0.3", lw=0.8)
    top.set_ylabel("open-loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Open loop into 10 pF, typical corner", fontsize=10)
    bottom.set_ylim(-270, 10)
    bottom.set_yticks([-270, -225, -180, -135, -90, -45, 0])
    top.set_xlim(frequency[0], frequency[-1])
    top.grid(alpha=0.3, which="both")
    bottom.grid(alpha=0.3, which="both")
    top.legend(fontsize=8, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "loop", ["tt"], view)
    save(figure, "plot_loop_gain.png")
    plt.close(figure)


def plot_wake(plt):
    folder = run_dir("wake", "tt")
    view = cells_view(folder / "cells.spice")
    wave = read_wave(folder / "wake_wave.txt")
    log = folder / "run.log"
    t = wave["time"]
    t_en = crossing(t, wave["v(en)"], 0.6, True)
    t_ready = t_en + 1e-9 * printed(log, "t_ready_ns")
    agree("wake ready", crossing(t, wave["v(ready)"], 0.6, True), t_ready, 1e-9)
    window = FINAL_WINDOWS["wake"][0]
    final = window_mean(t, wave["v(vout)"], *window)
    error = [v - final for v in wave["v(vout)"]]
    t_wake = last_exit(t, error, BAND, t_en, window[1])
    agree("wake settling", t_wake - t_en, 1e-9 * printed(log, "t_wake_ns"), SETTLE_TOLERANCE)
    stop = 1e9 * (t_ready - t_en) + 100
    keep = [i for i, x in enumerate(t) if -50 <= 1e9 * (x - t_en) <= stop]
    x = [1e9 * (t[i] - t_en) for i in keep]
    figure, (logic, line, zoom) = plt.subplots(
        3, 1, figsize=(WIDTH, HEIGHT), sharex=True, gridspec_kw={"height_ratios": [1.3, 1, 1]})
    signals = (("en", "v(en)"), ("bias_en", "v(xdut.bias_en)"), ("park", "v(xdut.park)"),
               ("pre", "v(xdut.pre)"), ("ready", "v(ready)"))
    for row, (name, key) in enumerate(reversed(signals)):
        level = max(wave[key]) or 1
        logic.plot(x, [row * 1.5 + wave[key][i] / level for i in keep], color="C2", lw=1.2)
    logic.set_yticks([row * 1.5 + 0.5 for row in range(len(signals))])
    logic.set_yticklabels([name for name, _ in reversed(signals)], fontsize=8)
    logic.set_title("Wake-up, fast mode, typical corner: vout starts at 0 V, vin 1.6 V",
                    fontsize=10)
    line.plot(x, [wave["v(vin)"][i] for i in keep], color="0.5", lw=1, ls="--", label="vin")
    line.plot(x, [wave["v(vout)"][i] for i in keep], color="C0", lw=1.2, label="vout")
    line.set_ylabel("voltage (V)")
    line.legend(fontsize=7, loc="lower right")
    zoom.axhspan(-1, 1, color="0.85", label="1 mV band")
    zoom.plot(x, [1e3 * error[i] for i in keep], color="C0", lw=1.2, label="vout - final")
    zoom.set_ylim(-5, 5)
    zoom.set_ylabel("vout - final (mV)", fontsize=8)
    zoom.set_xlabel("time from en's rise (ns)")
    zoom.legend(fontsize=7, loc="upper right")
    for axis in (logic, line, zoom):
        axis.axvline(1e9 * (t_wake - t_en), color="C3", lw=0.8, ls=":")
        axis.axvline(1e9 * (t_ready - t_en), color="C2", lw=0.8, ls=":")
        axis.grid(alpha=0.3)
    zoom.text(1e9 * (t_wake - t_en), 4, f" within 1 mV: {1e9 * (t_wake - t_en):.0f} ns",
              color="C3", fontsize=8, va="top")
    zoom.text(1e9 * (t_ready - t_en), -4, f"ready: {1e9 * (t_ready - t_en):.0f} ns ",
              color="C2", fontsize=8, va="bottom", ha="right")
    zoom.set_xlim(-50, stop)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, "wake", ["tt"], view)
    save(figure, "plot_wake.png")
    plt.close(figure)


def plot_offset(plt):
    folder = run_folder("offset", "tt")
    views = {cells_view(path) for path in (folder / "spec" / "offset").glob("tt_sample_*/cells.spice")}
    if len(views) != 1:
        raise PlotError(f"offset: views {sorted(views)}")
    values = offset_samples(folder, OFFSET_SAMPLES)
    mean, sigma = mean_sigma(values)
    low, high = offset_bounds(folder / "spec" / "values.csv")
    agree("offset mean - 3 sigma", mean - 3 * sigma, low, 1e-3)
    agree("offset mean + 3 sigma", mean + 3 * sigma, high, 1e-3)
    figure, axis = plt.subplots(figsize=(WIDTH, HEIGHT * 0.8))
    axis.hist(values, bins=16, range=(-8, 8), color="C0", alpha=0.8, edgecolor="white",
              label=f"{len(values)} samples")
    axis.axvline(mean, color="C1", lw=1.5, label=f"mean {mean:.2f} mV")
    axis.axvline(low, color="C3", lw=1.2, ls="--",
                 label=f"mean -/+ 3 sigma: {low:.2f}, {high:.2f} mV (sigma {sigma:.2f} mV)")
    axis.axvline(high, color="C3", lw=1.2, ls="--")
    axis.set_xlim(-16, 16)
    axis.axvspan(-16, -15, color="0.85", label="beyond the 15 mV limit")
    axis.axvspan(15, 16, color="0.85")
    axis.set_xlabel("input offset, vout - vin at 1.2 V (mV)")
    axis.set_ylabel("samples")
    axis.set_title("Input offset, fast mode, typical corner, fixed-seed mismatch", fontsize=10)
    axis.set_ylim(0, 1.6 * max(axis.get_ylim()))
    axis.legend(fontsize=8, loc="upper left", framealpha=1)
    axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    footer(figure, "offset", [f"tt ({len(values)} mismatch samples)"], views.pop())
    save(figure, "plot_offset.png")
    plt.close(figure)


# Checks of the readers and measurements

def self_test():
    results = []

    def check(name, test):
        try:
            test()
            results.append(True)
            print(f"pass {name}", flush=True)
        except Exception as error:
            results.append(False)
            print(f"FAIL {name}: {error!r}", flush=True)

    def raises(call, *args):
        try:
            call(*args)
        except PlotError:
            return
        raise AssertionError(f"{call.__name__} accepted {args!r}")

    def close(value, expected, tolerance):
        assert abs(value - expected) <= tolerance, f"{value} is not {expected}"

    scratch = tempfile.TemporaryDirectory(prefix="plots_test_")
    folder = Path(scratch.name)

    def windows():
        t, v = [0.0, 1.0, 1.5, 4.0], [0.0, 0.0, 1.0, 1.0]
        close(window_mean(t, v, 0.0, 4.0), 2.75 / 4, 1e-12)
        close(window_mean(t, v, 1.25, 4.0), (0.25 * 0.75 + 2.5) / 2.75, 1e-12)
        raises(window_mean, t, v, 1.0, 5.0)

    def settling():
        tau, step = 20e-9, 0.1e-9
        t = [i * step for i in range(4001)]
        expected = tau * math.log(0.8 / BAND)
        for sign in (1, -1):
            error = [-sign * 0.8 * math.exp(-x / tau) for x in t]
            close(last_exit(t, error, BAND, 0.0, t[-1]), expected, 0.05e-9)
        ring = [0.8 * math.exp(-x / tau) * math.cos(2 * math.pi * x / 50e-9) for x in t]
        assert last_exit(t, ring, BAND, 0.0, t[-1]) < expected
        raises(last_exit, t, [0.8 * math.exp(-x / 1e-6) for x in t], BAND, 0.0, t[-1])
        raises(last_exit, t, [0.0 for x in t], BAND, 0.0, t[-1])

    def margins():
        def response(f):
            h = 1e4 / ((1 + 1j * f / 1e3) * (1 + 1j * f / 2e7))
            return 20 * math.log10(abs(h)), -math.degrees(math.atan(f / 1e3) + math.atan(f / 2e7))
        low, high = 1e6, 1e8
        for _ in range(200):
            middle = math.sqrt(low * high)
            low, high = (middle, high) if response(middle)[0] > 0 else (low, middle)
        frequency = [10 ** (i / 50) for i in range(451)]
        gain = [response(f)[0] for f in frequency]
        phase = [response(f)[1] for f in frequency]
        ugf, margin = loop_margin(frequency, gain, phase)
        close(ugf, low, 0.002 * low)
        close(margin, 180 + response(low)[1], 0.1)
        assert 55 < margin < 70
        raises(loop_margin, frequency, [g - 200 for g in gain], phase)

    def spread():
        mean, sigma = mean_sigma([1.0, 2.0, 3.0, 4.0, 10.0])
        close(mean, 4.0, 1e-12)
        close(sigma, math.sqrt(12.5), 1e-12)
        raises(mean_sigma, [1.0])

    def figures():
        log = folder / "run.log"
        log.write_text("t_en                =  2.01e-07\nt_rise_ns = 132.885\n"
                       "t_fall_ns = failed\npm_deg = nan\n")
        close(printed(log, "t_rise_ns"), 132.885, 1e-9)
        raises(printed, log, "t_fall_ns")
        raises(printed, log, "pm_deg")
        raises(printed, log, "t_en")
        raises(printed, log, "t_wake_ns")
        log.write_text("t_rise_ns = 132.885\nt_rise_ns = 140.0\n")
        raises(printed, log, "t_rise_ns")

    def waves():
        wave = folder / "wave.txt"
        wave.write_text(" time v(src) v(vout)\n 0.0 0.8 0.6\n 1e-9 0.9 0.7\n")
        assert read_wave(wave)["v(vout)"] == [0.6, 0.7]
        wave.write_text(" time v(src) v(vout)\n 0.0 0.8 0.6\n 1e-9 0.9\n")
        raises(read_wave, wave)
        wave.write_text(" time v(src) v(vout)\n 0.0 0.8 0.6\n 1e-9 0.9 x\n")
        raises(read_wave, wave)
        wave.write_text(" time v(src) v(vout)\n 0.0 0.8 0.6\n")
        raises(read_wave, wave)
        wave.write_text(" time v(src)\n 2e-9 0.8\n 1e-9 0.9\n")
        raises(read_wave, wave)
        wave.write_text("")
        raises(read_wave, wave)
        raises(read_wave, folder / "missing.txt")

    def views():
        cells = folder / "cells.spice"
        cells.write_text("* The cells of bench loop\n* rld_amp, extracted by Magic\n.subckt rld_amp\n"
                         "* rld_bias, extracted by Magic\n.subckt rld_bias\n")
        assert cells_view(cells) == "analog leaves extracted"
        cells.write_text("* The cells of bench loop\n* rld_amp\n.subckt rld_amp\n")
        assert cells_view(cells) == "schematic"
        cells.write_text("* The cells of bench loop\n* rld_amp, extracted by Magic\n.subckt rld_amp\n"
                         "* rld_bias\n.subckt rld_bias\n")
        assert cells_view(cells) == "extracted rld_amp; schematic rld_bias"
        cells.write_text("* The cells of bench frame\n* sg13g2_buf_1\n.subckt sg13g2_buf_1\n")
        raises(cells_view, cells)

    def offsets():
        base = folder / "offset"
        for index, value in enumerate(("1.5", "-0.5", "2.0"), 1):
            sample = base / "spec" / "offset" / f"tt_sample_{index}"
            sample.mkdir(parents=True)
            (sample / "run.log").write_text(f"vos_mv = {value}\n")
        assert offset_samples(base, 3) == [1.5, -0.5, 2.0]
        raises(offset_samples, base, 4)
        raises(offset_samples, base, 2)
        values = base / "values.csv"
        for order in (("7.0", "-5.5"), ("-5.5", "7.0")):
            values.write_text("row,where,value,unit,netlist\n"
                              f"offset,\"tt, 3sigma of 40 samples\",{order[0]},mV,schematic\n"
                              f"offset,\"tt, 3sigma of 40 samples\",{order[1]},mV,schematic\n")
            assert offset_bounds(values) == [-5.5, 7.0]
        values.write_text("row,where,value,unit,netlist\noffset,tt,7.0,mV,schematic\n")
        raises(offset_bounds, values)
        values.write_text("row,where,value,unit,netlist\noffset,tt,7.0,mV,schematic\n"
                          "offset,tt,failed,mV,schematic\n")
        raises(offset_bounds, values)

    def agreement():
        agree("same", 100e-9, 101e-9, SETTLE_TOLERANCE)
        raises(agree, "double", 100e-9, 200e-9, SETTLE_TOLERANCE)
        raises(agree, "half", 100e-9, 50e-9, SETTLE_TOLERANCE)

    for name, test in (("window mean", windows),
                       ("settling", settling), ("loop margin", margins),
                       ("mean and sigma", spread), ("figures", figures),
                       ("waves", waves), ("cells view", views), ("offset samples", offsets),
                       ("agreement", agreement)):
        check(name, test)
    scratch.cleanup()
    failed = results.count(False)
    print(f"{len(results) - failed} passed, {failed} failed", flush=True)
    return failed == 0


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the project's benches")
    parser.add_argument("--test", action="store_true", help="check the readers and measurements")
    arguments = parser.parse_args()
    if arguments.test:
        return 0 if self_test() else 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Run the benches, three at a time
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=3) as pool:
        jobs = [pool.submit(simulate, *run) for run in RUNS]
        errors = [job.exception() for job in jobs if job.exception()]
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1

    # Plot from the runs' folders
    try:
        plot_step(plt, "settle_fast", ["tt", "ss_hot"], "Fast mode", "plot_step_fast.png")
        plot_step(plt, "settle_lp", ["tt", "ss_hot"], "Low-power mode", "plot_step_lp.png")
        plot_loop(plt)
        plot_wake(plt)
        plot_offset(plt)
    except (PlotError, KeyError) as error:
        print(f"error: {error!r}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"plots done in {time.monotonic() - start:.0f} s, "
          f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU-minutes in the simulations", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
