# Tests of the benches' own measurements
#
# Each test runs a real bench deck with the IP replaced by a stand-in whose
# answer is known (tests/cases), and checks the figures the deck prints.

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MODELS = os.path.join(PDK, "libs.tech", "ngspice", "models")
OSDI = os.path.join(PDK, "libs.tech", "ngspice", "osdi")
STDCELLS = os.path.join(PDK, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
TIMEOUT_S = 600

# Decks that include the top level with the sequencer in co-simulation
COSIM_TOP = "build/cosim/rld_top.spice"
TOP_INCLUDES = {"frame": COSIM_TOP, "settle_fast": COSIM_TOP, "settle_lp": COSIM_TOP, "wake": COSIM_TOP}

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
CHECKPOINT = re.compile(r"^checkpoint (\w+): (pass|FAIL)")


def run_bench(bench, standin, params, vdd=3.3, vddl=1.2, swap="top", edit=None):
    """Run benches/BENCH.spice at tt with its cells replaced by a stand-in.

    swap names the include that the stand-in replaces ("top": the deck's top
    level); with swap=None the stand-in is added instead, for decks that use
    listed cells by name. edit, if given, rewrites each line of the deck's body.
    Returns (figures, checkpoints, log)."""
    with open(os.path.join(ROOT, "benches", bench + ".spice")) as deck_file:
        lines = deck_file.read().splitlines()

    # Replace the swapped include by the stand-in, make the rest absolute
    if swap == "top":
        swap = TOP_INCLUDES.get(bench, "spice/rld_top.spice")
    body = []
    swapped = False
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and match.group(1) == swap:
            line = ".include " + os.path.join(ROOT, "tests", "cases", standin)
            swapped = True
        elif match and not os.path.isabs(match.group(1)):
            line = ".include " + os.path.join(ROOT, match.group(1))
        if edit is not None:
            line = edit(line)
        body.append(line)
    if swap is None:
        body.insert(0, ".include " + os.path.join(ROOT, "tests", "cases", standin))
    elif not swapped:
        raise AssertionError(f"{bench}: no '.include {swap}' to replace")

    # Supply what signoff would: models, kit cells, temperature, parameters
    header = [
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        f".lib {MODELS}/cornerMOShv.lib mos_tt",
        f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ",
        f".include {STDCELLS}",
        ".option seed=1 method=gear reltol=1e-4",
        ".temp 27",
        f".param vdd={vdd} vddl={vddl}",
    ]
    header += [f".param {name}={value}" for name, value in params.items()]
    deck = "\n".join([lines[0]] + header + body) + "\n"

    with tempfile.TemporaryDirectory(prefix="rld_measure_") as folder:
        with open(os.path.join(folder, ".spiceinit"), "w") as init:
            init.write("set num_threads=1\n")
            for model in sorted(os.listdir(OSDI)):
                if model.endswith(".osdi"):
                    init.write(f"osdi {os.path.join(OSDI, model)}\n")
        with open(os.path.join(folder, "run.sp"), "w") as run_file:
            run_file.write(deck)
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    log = result.stdout + result.stderr
    if result.returncode != 0:
        raise AssertionError(f"{bench}: ngspice exited {result.returncode}\n{log[-3000:]}")

    figures = {}
    checkpoints = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
        match = CHECKPOINT.match(line.strip())
        if match:
            checkpoints[match.group(1)] = match.group(2)
    return figures, checkpoints, log


def number(figures, name):
    """A printed figure as a number; a failure or a missing figure raises."""
    if name not in figures:
        raise AssertionError(f"figure {name} was not printed")
    return float(figures[name])


ERROR_LINE = re.compile(r"^Error\b", re.MULTILINE)


class FigureChecks:
    """Comparisons of printed figures, for the bench tests' TestCases."""

    def assertNear(self, value, expected, relative):
        self.assertLessEqual(abs(value - expected), relative * abs(expected),
                             f"{value} is not within {relative:.1%} of {expected}")

    def assertWithin(self, value, expected, absolute):
        self.assertLessEqual(abs(value - expected), absolute,
                             f"{value} is not within {absolute} of {expected}")

    def assertFailed(self, figures, log, name):
        """The figure reads failed, or an ngspice error voids the run."""
        value = figures.get(name)
        if value == "failed":
            return
        self.assertIsNone(value, f"{name} printed {value} instead of failing")
        self.assertRegex(log, ERROR_LINE, f"{name} is missing but no error voids the run")


class Measures(unittest.TestCase):

    def assertNear(self, value, expected, relative):
        self.assertLessEqual(abs(value - expected), relative * abs(expected),
                             f"{value} is not within {relative:.0%} of {expected}")

    # Settling: exponential steps whose time to 1 mV is tau * ln(0.8 V / 1 mV)
    SETTLE_FAST = dict(step_low=0.8, step_high=1.6, t_up="1.205u", tau_rise="40n",
                       t_down="1.905u", tau_fall="20n", t_ready="1u")

    def settle_fast(self, **changes):
        params = dict(self.SETTLE_FAST)
        params.update(changes)
        figures, _, _ = run_bench("settle_fast", "standin_steps.spice", params)
        return figures

    def test_settle_fast_known_times(self):
        figures = self.settle_fast()
        self.assertNear(number(figures, "t_rise_ns"), 40 * math.log(800), 0.02)
        self.assertNear(number(figures, "t_fall_ns"), 20 * math.log(800), 0.02)

    def test_settle_fast_edges_not_swapped(self):
        figures = self.settle_fast(tau_rise="20n", tau_fall="40n")
        self.assertNear(number(figures, "t_rise_ns"), 20 * math.log(800), 0.02)
        self.assertNear(number(figures, "t_fall_ns"), 40 * math.log(800), 0.02)

    def test_settle_fast_flat_output_fails(self):
        figures = self.settle_fast(step_high=0.8)
        self.assertEqual(figures.get("t_rise_ns"), "failed")
        self.assertEqual(figures.get("t_fall_ns"), "failed")

    def test_settle_fast_not_ready_fails(self):
        figures = self.settle_fast(t_ready="1.5u")
        self.assertEqual(figures.get("t_rise_ns"), "failed")
        self.assertEqual(figures.get("t_fall_ns"), "failed")

    def test_settle_lp_known_times(self):
        figures, _, _ = run_bench("settle_lp", "standin_steps.spice", dict(
            step_low=0.8, step_high=1.6, t_up="3.505u", tau_rise="200n",
            t_down="6.505u", tau_fall="100n", t_ready="3.3u"))
        self.assertNear(number(figures, "t_rise_ns"), 200 * math.log(800), 0.02)
        self.assertNear(number(figures, "t_fall_ns"), 100 * math.log(800), 0.02)

    # Wake: enable's 50% point is near 201.1 ns, past the bench buffer
    WAKE = dict(bump="5m", bump_at="400n", t_pre="500n", t_pre_end="1.5u", t_start="700n",
                tau_wake="50n", offset="3m", i_draw="10u", t_ready="1.6u")

    def wake(self, **changes):
        params = dict(self.WAKE)
        params.update(changes)
        figures, _, _ = run_bench("wake", "standin_wake.spice", params)
        return figures

    def test_wake_known_figures(self):
        figures = self.wake()
        self.assertNear(number(figures, "t_wake_ns"), 700 + 50 * math.log(1603) - 201.1, 0.01)
        self.assertNear(number(figures, "t_ready_ns"), 1600.5 - 201.1, 0.01)
        self.assertNear(number(figures, "hold_mv"), 5.0, 0.02)
        self.assertNear(number(figures, "pre_error_mv"), 3.0, 0.02)
        self.assertNear(number(figures, "q_vin_pc"), 8.0, 0.02)

    def test_wake_doubled_figures(self):
        figures = self.wake(bump="10m", tau_wake="100n", offset="6m", i_draw="20u")
        self.assertNear(number(figures, "t_wake_ns"), 700 + 100 * math.log(1606) - 201.1, 0.01)
        self.assertNear(number(figures, "hold_mv"), 10.0, 0.02)
        self.assertNear(number(figures, "pre_error_mv"), 6.0 - 1606 * math.exp(-8), 0.02)
        self.assertNear(number(figures, "q_vin_pc"), 16.0, 0.02)

    def test_wake_signs(self):
        # A line pushed down still holds badly; a line below vin and charge
        # returned to the source keep their magnitude and sign
        figures = self.wake(bump="-7m", offset="-4m", i_draw="-10u")
        self.assertNear(number(figures, "hold_mv"), 7.0, 0.02)
        self.assertNear(number(figures, "pre_error_mv"), 4.0, 0.02)
        self.assertNear(number(figures, "q_vin_pc"), -8.0, 0.02)

    def test_wake_hold_ends_at_precharge(self):
        # A bump during the precharge is not a failure to hold
        figures = self.wake(bump_at="600n")
        self.assertLess(number(figures, "hold_mv"), 0.1)

    def test_wake_precharge_error_at_its_end(self):
        # The line is 1.6 V from vin when the precharge starts: the error is read at its end
        figures = self.wake(t_pre_end="1.2u")
        self.assertNear(number(figures, "pre_error_mv"), 3.0 - 1603 * math.exp(-10), 0.02)

    def test_wake_without_ready_fails(self):
        figures = self.wake(t_ready="10u")
        self.assertEqual(figures.get("t_ready_ns"), "failed")
        self.assertEqual(figures.get("q_vin_pc"), "failed")

    def test_wake_precharge_never_ends_fails(self):
        figures = self.wake(t_pre_end="10u")
        self.assertEqual(figures.get("hold_mv"), "failed")
        self.assertEqual(figures.get("pre_error_mv"), "failed")

    # Supply pins: power and current from known sources, signs included
    def test_power_known_value(self):
        figures, _, _ = run_bench("power", "standin_supply.spice", dict(
            i_high="300u", i_low="10u", t_ready="1u", t_down="10u"))
        self.assertNear(number(figures, "p_fast_mw"), 3.3 * 0.300 + 1.2 * 0.010, 0.01)

    def test_power_counts_each_supply(self):
        figures, _, _ = run_bench("power", "standin_supply.spice", dict(
            i_high="10u", i_low="300u", t_ready="1u", t_down="10u"))
        self.assertNear(number(figures, "p_fast_mw"), 3.3 * 0.010 + 1.2 * 0.300, 0.01)

    def test_power_never_ready_fails(self):
        figures, _, _ = run_bench("power", "standin_supply.spice", dict(
            i_high="300u", i_low="10u", t_ready="3u", t_down="10u"))
        self.assertEqual(figures.get("p_fast_mw"), "failed")

    def test_pd_known_current(self):
        figures, _, _ = run_bench("pd", "standin_supply.spice", dict(
            i_high="0.3u", i_low="0.2u", t_ready="1u", t_down="1.4u"))
        self.assertNear(number(figures, "i_pd_ua"), 0.5, 0.01)

    def test_pd_sign_of_a_returned_current(self):
        figures, _, _ = run_bench("pd", "standin_supply.spice", dict(
            i_high="0.6u", i_low="-0.2u", t_ready="1u", t_down="1.4u"))
        self.assertNear(number(figures, "i_pd_ua"), 0.4, 0.01)

    def test_pd_ready_never_falls_fails(self):
        figures, _, _ = run_bench("pd", "standin_supply.spice", dict(
            i_high="0.3u", i_low="0.2u", t_ready="1u", t_down="20u"))
        self.assertEqual(figures.get("i_pd_ua"), "failed")

    def test_powerup_known_current(self):
        figures, _, _ = run_bench("powerup", "standin_supply.spice", dict(
            i_high="0.4u", i_low="5u", t_ready="10u", t_down="20u"))
        self.assertNear(number(figures, "i_vddh_ua"), 0.4, 0.01)

    # Frame: a driver that follows vin, then one fault at a time
    FRAME_GOOD = dict(r_follow="2k", t_open="6.05u", t_close="8.1u",
                      i_high="0.3u", t_ready4="11.1u")

    def frame(self, **changes):
        params = dict(self.FRAME_GOOD)
        params.update(changes)
        figures, checkpoints, _ = run_bench("frame", "standin_frame.spice", params)
        self.assertEqual(len(checkpoints), 11, f"checkpoints printed: {checkpoints}")
        failed = sorted(name for name, verdict in checkpoints.items() if verdict == "FAIL")
        return number(figures, "errors"), failed

    def test_frame_good_driver_passes(self):
        errors, failed = self.frame()
        self.assertEqual((errors, failed), (0, []))

    def test_frame_ready_before_settled(self):
        errors, failed = self.frame(t_ready4="8.15u")
        self.assertEqual((errors, failed), (1, ["wake_low_power"]))

    def test_frame_output_not_isolated(self):
        errors, failed = self.frame(t_open="30u", t_close="31u")
        self.assertEqual((errors, failed), (1, ["off_isolation"]))

    def test_frame_current_while_off(self):
        errors, failed = self.frame(i_high="2u")
        self.assertEqual((errors, failed), (1, ["off_current"]))

    def test_frame_slow_steps(self):
        errors, failed = self.frame(r_follow="20k")
        self.assertEqual((errors, failed), (1, ["step_fast_up"]))


if __name__ == "__main__":
    print("Running the measurement tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
