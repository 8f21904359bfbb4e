# Tests of the amplifier and shifter benches' measurements
#
# Each test runs a real bench deck with its leaf cells replaced by stand-ins
# whose answer is known (tests/cases), and checks the figures the deck prints.

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, number, run_bench  # noqa: E402


def loop_answer(gain, pole1, pole2):
    """Unity-gain frequency (MHz) and phase margin (deg) of two poles.

    |H|^2 = gain^2 / ((1 + x/p1^2) (1 + x/p2^2)) = 1 with x = f^2 is a
    quadratic in x."""
    a = 1 / (pole1 * pole1 * pole2 * pole2)
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain * gain
    f = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(f / pole1)) - math.degrees(math.atan(f / pole2))
    return f / 1e6, margin


def bench(name, standin, params):
    """Run a deck that names the leaf cells, with their stand-ins added."""
    return run_bench(name, standin, params, swap=None)


class BlockMeasures(FigureChecks, unittest.TestCase):

    # Loop: two poles per mode, fast and low-power given different numbers
    LOOP = dict(gain_fast=1000, pole1_fast=10e3, pole2_fast=20e6, sign_fast=1,
                gain_lp=10 ** 3.5, pole1_lp=1e3, pole2_lp=3e6,
                rz_fast=400, gm5_fast=2.5e-3, rz_lp=1500, gm5_lp=0.4e-3, cc=3e-12, nets_named=1)

    def loop(self, **changes):
        params = dict(self.LOOP)
        params.update(changes)
        return bench("loop", "standin_two_pole.spice", params)

    def assertLoop(self, figures, mode, gain, pole1, pole2):
        ugf_mhz, margin = loop_answer(gain, pole1, pole2)
        self.assertWithin(number(figures, f"gain_{mode}_db"), 20 * math.log10(gain), 0.01)
        self.assertNear(number(figures, f"ugf_{mode}_mhz"), ugf_mhz, 0.005)
        self.assertWithin(number(figures, f"pm_{mode}_deg"), margin, 0.2)

    def test_loop_known_gain_bandwidth_margin(self):
        figures, _, _ = self.loop()
        self.assertLoop(figures, "fast", 1000, 10e3, 20e6)
        self.assertLoop(figures, "lp", 10 ** 3.5, 1e3, 3e6)

    def test_loop_modes_exchanged(self):
        figures, _, _ = self.loop(gain_fast=10 ** 3.5, pole1_fast=1e3, pole2_fast=3e6,
                                  gain_lp=1000, pole1_lp=10e3, pole2_lp=20e6)
        self.assertLoop(figures, "fast", 10 ** 3.5, 1e3, 3e6)
        self.assertLoop(figures, "lp", 1000, 10e3, 20e6)

    def test_loop_never_at_unity_fails(self):
        # Fast stays below unity; low-power stays above it up to 1 GHz
        figures, _, log = self.loop(gain_fast=0.5, gain_lp=1000, pole1_lp=10e6, pole2_lp=10e9)
        self.assertWithin(number(figures, "gain_fast_db"), 20 * math.log10(0.5), 0.01)
        for name in ("ugf_fast_mhz", "pm_fast_deg", "ugf_lp_mhz", "pm_lp_deg"):
            self.assertFailed(figures, log, name)

    def test_loop_positive_feedback_fails(self):
        # Swap the fast copy's inputs: the loop gain is -1000 at DC
        figures, _, log = self.loop(sign_fast=-1)
        self.assertFailed(figures, log, "pm_fast_deg")
        self.assertLoop(figures, "lp", 10 ** 3.5, 1e3, 3e6)

    def assertSecondStage(self, figures, mode, rz, gm5, cc):
        self.assertNear(number(figures, f"rz_gm5_{mode}"), rz * gm5, 0.005)
        self.assertNear(number(figures, f"gm5_{mode}_ms"), gm5 * 1e3, 0.005)
        self.assertNear(number(figures, f"cc_{mode}_pf"), cc * 1e12, 0.005)

    def test_loop_rz_gm5_known(self):
        figures, _, _ = self.loop()
        self.assertSecondStage(figures, "fast", 400, 2.5e-3, 3e-12)
        self.assertSecondStage(figures, "lp", 1500, 0.4e-3, 3e-12)

    def test_loop_rz_gm5_modes_exchanged(self):
        figures, _, _ = self.loop(rz_fast=1500, gm5_fast=0.4e-3, rz_lp=400, gm5_lp=2.5e-3)
        self.assertSecondStage(figures, "fast", 1500, 0.4e-3, 3e-12)
        self.assertSecondStage(figures, "lp", 400, 2.5e-3, 3e-12)

    def test_loop_rz_gm5_doubled_cc_and_rz(self):
        # Twice Cc leaves Rz gm5 alone; twice Rz doubles it
        figures, _, _ = self.loop(cc=6e-12, rz_fast=800)
        self.assertSecondStage(figures, "fast", 800, 2.5e-3, 6e-12)
        self.assertSecondStage(figures, "lp", 1500, 0.4e-3, 6e-12)

    def test_loop_rz_nulling_device_off(self):
        figures, _, _ = self.loop(rz_lp=1e9)
        self.assertSecondStage(figures, "fast", 400, 2.5e-3, 3e-12)
        self.assertGreater(number(figures, "rz_gm5_lp"), 1000)

    def test_loop_rz_missing_net_fails(self):
        figures, _, log = self.loop(nets_named=0)
        self.assertFailed(figures, log, "rz_gm5_fast")
        self.assertFailed(figures, log, "rz_gm5_lp")

    # Core alone: one two-pole loop, the bench's own bias
    def core(self, **changes):
        params = dict(gain=1000, pole1=10e3, pole2=20e6, polarity=1)
        params.update(changes)
        return bench("core", "standin_core.spice", params)

    def test_core_known_margin(self):
        figures, _, _ = self.core()
        self.assertLoop(figures, "fast", 1000, 10e3, 20e6)

    def test_core_other_poles(self):
        # A second pole four times lower costs about 20 degrees
        figures, _, _ = self.core(gain=3000, pole1=3e3, pole2=5e6)
        self.assertLoop(figures, "fast", 3000, 3e3, 5e6)

    def test_core_positive_feedback_fails(self):
        figures, _, log = self.core(polarity=-1)
        self.assertFailed(figures, log, "pm_fast_deg")

    def test_core_never_at_unity_fails(self):
        figures, _, log = self.core(gain=0.5)
        self.assertFailed(figures, log, "pm_fast_deg")

    # Supply rejection: coupling c through a pole p reads -20 log10(c) + 10 log10(1 + (f/p)^2)
    def psrr(self, coupling, pole):
        figures, _, log = bench("psrr", "standin_ripple.spice",
                                dict(coupling=coupling, ripple_pole=pole))
        return figures, log

    def test_psrr_flat_coupling(self):
        figures, _ = self.psrr(0.01, 1e9)
        self.assertWithin(number(figures, "psrr_100k_db"), 40.0, 0.05)

    def test_psrr_known_pole(self):
        figures, _ = self.psrr(0.01, 10e3)
        self.assertWithin(number(figures, "psrr_100k_db"), 40 + 10 * math.log10(101), 0.05)

    def test_psrr_doubled_coupling(self):
        figures, _ = self.psrr(0.02, 10e3)
        self.assertWithin(number(figures, "psrr_100k_db"),
                          40 - 20 * math.log10(2) + 10 * math.log10(101), 0.05)

    def test_psrr_no_ripple_at_output_fails(self):
        figures, log = self.psrr(0, 1e9)
        self.assertFailed(figures, log, "psrr_100k_db")

    # Offset: out = inp + offset, each sign, then an output left open
    def offset(self, offset, driven=1):
        figures, _, log = bench("offset", "standin_offset.spice",
                                dict(offset=offset, driven=driven))
        return figures, log

    def test_offset_positive(self):
        figures, _ = self.offset("3m")
        self.assertWithin(number(figures, "vos_mv"), 3.0, 0.001)

    def test_offset_negative(self):
        figures, _ = self.offset("-5m")
        self.assertWithin(number(figures, "vos_mv"), -5.0, 0.001)

    def test_offset_undriven_output_fails(self):
        figures, log = self.offset("3m", driven=0)
        self.assertFailed(figures, log, "vos_mv")

    # Level shifter: an RC of time constant tau switched at a level of VDDL
    SHIFTER = dict(shift_tau=20e-9, out_level=0.7, out_b_level=0.5, kick=1, kick_cap=1e-12,
                   detect_upper=3.2e6, detect_lower=100e3)

    def shifter(self, **changes):
        params = dict(self.SHIFTER)
        params.update(changes)
        return bench("ls", "standin_shifter.spice", params)

    def assertShifter(self, figures, tau_ns, level):
        rise = tau_ns * math.log(1 / (1 - level))
        fall = tau_ns * math.log(1 / level)
        self.assertNear(number(figures, "t_rise_ns"), rise, 0.01)
        self.assertNear(number(figures, "t_fall_ns"), fall, 0.01)
        self.assertNear(number(figures, "t_delay_ns"), max(rise, fall), 0.01)

    def test_ls_rise_slower(self):
        figures, _, _ = self.shifter()
        self.assertShifter(figures, 20, 0.7)
        self.assertNear(number(figures, "out_b_swing_v"), 3.3, 0.01)
        # Detector: 3.3 V over 3.2 Mohm and 100 kohm
        self.assertNear(number(figures, "absent_mv"), 100, 0.01)
        self.assertNear(number(figures, "i_detect_na"), 1000, 0.01)
        # Line step: 1 V through 1 pF onto 10 pF
        self.assertNear(number(figures, "pre_step_mv"), 1000 / 11, 0.01)

    def test_ls_fall_slower(self):
        figures, _, _ = self.shifter(shift_tau=30e-9, out_level=0.3, out_b_level=0.15, kick=-1,
                                     detect_upper=1.55e6)
        self.assertShifter(figures, 30, 0.3)
        self.assertNear(number(figures, "absent_mv"), 200, 0.01)
        self.assertNear(number(figures, "i_detect_na"), 2000, 0.01)
        self.assertNear(number(figures, "pre_step_mv"), -1000 / 11, 0.01)

    def test_ls_stuck_low_fails(self):
        figures, _, log = self.shifter(out_level=2)
        for name in ("t_rise_ns", "t_fall_ns", "t_delay_ns"):
            self.assertFailed(figures, log, name)

    def test_ls_stuck_high_fails(self):
        figures, _, log = self.shifter(out_level=-1)
        for name in ("t_rise_ns", "t_fall_ns", "t_delay_ns"):
            self.assertFailed(figures, log, name)


if __name__ == "__main__":
    print("Running the block measurement tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
