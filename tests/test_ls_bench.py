# Tests of the level-shifter bench's delay
#
# The bench runs with the shifter, its load and the detector replaced by the
# stand-in of tests/cases/standin_shifter.spice, whose out follows an RC of
# time constant shift_tau and switches where the RC crosses out_level of vddl.

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, number, run_bench  # noqa: E402

LIMIT_NS = 50.0
HIGH_NS = 200.0
DELAYS = ("t_rise_ns", "t_fall_ns", "t_delay_ns")
FIGURES = DELAYS + ("out_b_swing_v", "absent_mv", "i_detect_na", "pre_step_mv")


def edges(tau_ns, level):
    """Rise and fall delays of the stand-in, in ns.

    The RC starts from 0 and has charged for the input's 200 ns high time
    when the input falls, so the fall starts from 1 - exp(-200 ns / tau)."""
    rise = tau_ns * math.log(1 / (1 - level))
    start = 1 - math.exp(-HIGH_NS / tau_ns)
    fall = tau_ns * math.log(start / level)
    return rise, fall


def tau_for(delay_ns, level, edge):
    """Time constant that gives one edge the delay asked for."""
    if edge == "rise":
        return delay_ns / math.log(1 / (1 - level))
    tau = delay_ns / math.log(1 / level)
    for _ in range(20):
        tau = delay_ns / math.log((1 - math.exp(-HIGH_NS / tau)) / level)
    return tau


class ShifterDelay(FigureChecks, unittest.TestCase):

    def run_shifter(self, tau_ns, level, standin="standin_shifter.spice"):
        params = dict(shift_tau=tau_ns * 1e-9, out_level=level, out_b_level=0.5, kick=1,
                      kick_cap=1e-12, detect_upper=3.2e6, detect_lower=100e3)
        print(f"  tau {tau_ns:.2f} ns, out switching at {level} of vddl, {standin}")
        figures, _, log = run_bench("ls", standin, params, swap=None)
        return figures, log

    def assertDelays(self, figures, rise, fall):
        for name, expected in (("t_rise_ns", rise), ("t_fall_ns", fall),
                               ("t_delay_ns", max(rise, fall))):
            value = number(figures, name)
            self.assertLessEqual(abs(value - expected), 0.01 * expected,
                                 f"{name} = {value}, expected {expected:.3f}")


    def check_edge(self, delay_ns, edge):
        # Rise-limited cases switch high on the RC (0.7), fall-limited ones low (0.3)
        level = 0.7 if edge == "rise" else 0.3
        tau = tau_for(delay_ns, level, edge)
        rise, fall = edges(tau, level)
        figures, _ = self.run_shifter(tau, level)
        self.assertDelays(figures, rise, fall)
        return number(figures, "t_delay_ns")

    def test_rise_just_inside(self):
        self.assertLess(self.check_edge(48.0, "rise"), LIMIT_NS)

    def test_rise_just_outside(self):
        self.assertGreater(self.check_edge(52.0, "rise"), LIMIT_NS)

    def test_fall_just_inside(self):
        self.assertLess(self.check_edge(48.0, "fall"), LIMIT_NS)

    def test_fall_just_outside(self):
        self.assertGreater(self.check_edge(52.0, "fall"), LIMIT_NS)

    def test_never_falls(self):
        # The RC never decays to 0.001 of vddl in the 200 ns after the input falls
        figures, log = self.run_shifter(40.0, 0.001)
        self.assertLess(number(figures, "t_rise_ns"), 0.1)
        for name in ("t_fall_ns", "t_delay_ns"):
            self.assertFailed(figures, log, name)

    def test_never_rises(self):
        figures, log = self.run_shifter(20.0, 2.0)
        for name in DELAYS:
            self.assertFailed(figures, log, name)

    def test_run_cut_short(self):
        # Both edges lie before the stop, yet no figure of a short run stands
        figures, log = self.run_shifter(20.0, 0.7, "standin_ls_stopped.spice")
        for name in FIGURES:
            self.assertFailed(figures, log, name)


if __name__ == "__main__":
    print("Running the level-shifter bench tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
