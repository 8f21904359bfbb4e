# Tests of the VDDL detector bench's measurements
#
# Each test runs benches/vddl_detect.spice with the detector replaced by a
# divider whose levels and current are known (tests/cases), and checks the
# figures the deck prints. The rows hold i_vddh_na to at most 100 nA and
# absent_high_v to at least 1.1 V.

import math
import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, number, run_bench  # noqa: E402

VDD = 3.3
UPPER_ABSENT = 100e3
LEVELS = ("absent_high_v", "absent_up_v", "absent_again_v", "absent_low_mv")


def divider(current, low_level, up_level, again_level, **changes):
    """Stand-in parameters for a current and three levels of absent at VDD."""
    total = VDD / current
    lower_present = total * low_level / VDD
    params = dict(upper_present=total - lower_present, lower_present=lower_present,
                  upper_absent=UPPER_ABSENT,
                  lower_up=UPPER_ABSENT * up_level / (VDD - up_level),
                  lower_again=UPPER_ABSENT * again_level / (VDD - again_level),
                  drift=0, swapped=0, driven=1, cabsent=0)
    params.update(changes)
    return params


def detect(params):
    return run_bench("vddl_detect", "standin_vddl_detect.spice", params, vdd=VDD, swap=None)


class VddlDetectMeasures(FigureChecks, unittest.TestCase):

    def assertDetector(self, figures, current, low_level, up_level, again_level):
        self.assertNear(number(figures, "i_vddh_na"), current * 1e9, 0.005)
        self.assertNear(number(figures, "absent_low_mv"), low_level * 1e3, 0.01)
        self.assertNear(number(figures, "absent_up_v"), up_level, 0.005)
        self.assertNear(number(figures, "absent_again_v"), again_level, 0.005)
        self.assertNear(number(figures, "absent_high_v"), min(up_level, again_level), 0.005)

    def test_inside_limits(self):
        figures, _, _ = detect(divider(95e-9, 10e-3, 1.15, 2.5))
        self.assertDetector(figures, 95e-9, 10e-3, 1.15, 2.5)

    def test_outside_limits(self):
        figures, _, _ = detect(divider(105e-9, 10e-3, 1.05, 2.5))
        self.assertDetector(figures, 105e-9, 10e-3, 1.05, 2.5)

    def test_second_absence_lower(self):
        # The worst of the two absent levels, in the other order
        figures, _, _ = detect(divider(95e-9, 10e-3, 2.5, 1.15))
        self.assertDetector(figures, 95e-9, 10e-3, 2.5, 1.15)

    def test_current_doubled(self):
        figures, _, _ = detect(divider(190e-9, 20e-3, 1.15, 2.5))
        self.assertDetector(figures, 190e-9, 20e-3, 1.15, 2.5)

    def test_rise_time_known(self):
        # absent rises from the present level on 4 pF through the absent divider;
        # the stand-in switches state as VDDL falls through 0.5 V, 58.3 ns after 20 us
        params = divider(95e-9, 10e-3, 2.5, 2.5, cabsent=4e-12)
        figures, _, _ = detect(params)
        resistance = 1 / (1 / UPPER_ABSENT + 1 / params["lower_again"])
        tau = resistance * 4e-12
        start = 100e-9 * 0.7 / 1.2
        crossing = start - 50e-9 + tau * math.log((2.5 - 10e-3) / (2.5 - VDD / 2))
        self.assertNear(number(figures, "t_absent_us"), crossing * 1e6, 0.05)

    def test_levels_exchanged_fail(self):
        figures, _, log = detect(divider(95e-9, 10e-3, 1.15, 2.5, swapped=1))
        for name in LEVELS + ("i_vddh_na", "t_absent_us"):
            self.assertFailed(figures, log, name)

    def test_output_undriven_fails(self):
        figures, _, log = detect(divider(95e-9, 10e-3, 1.15, 2.5, driven=0))
        for name in LEVELS + ("i_vddh_na", "t_absent_us"):
            self.assertFailed(figures, log, name)

    def test_output_stuck_high_fails(self):
        # The pull-down never conducts: absent stays near VDDH with VDDL present
        figures, _, log = detect(divider(95e-9, 3.0, 1.15, 2.5))
        for name in LEVELS + ("i_vddh_na",):
            self.assertFailed(figures, log, name)

    def test_current_drifting_fails(self):
        # 10% drift over VDDL's presence leaves the two current windows 2.5% apart
        figures, _, log = detect(divider(95e-9, 10e-3, 1.15, 2.5, drift=0.1))
        self.assertFailed(figures, log, "i_vddh_na")
        self.assertNear(number(figures, "absent_high_v"), 1.15, 0.005)


if __name__ == "__main__":
    print("Running the VDDL detector bench tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
