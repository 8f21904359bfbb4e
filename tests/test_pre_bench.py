# Tests of the precharge switch bench's measurements
#
# The bench deck runs with rld_pre replaced by a stand-in whose resistance and
# opening step are known (tests/cases/standin_pre.spice).

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, number, run_bench  # noqa: E402

# The kick reaches the line through 1 pF onto 10 pF plus the switch's load
SHARE = 1.0 / 11.0


class PreMeasures(FigureChecks, unittest.TestCase):

    CLEAN = dict(ron_low=100, ron_high=200, kick_low=0.066, kick_high=0.022, stuck=0)

    def pre(self, **changes):
        params = dict(self.CLEAN)
        params.update(changes)
        return run_bench("pre", "standin_pre.spice", params, swap=None)

    def test_ron_rising_with_level(self):
        figures, _, _ = self.pre()
        self.assertNear(number(figures, "ron_max_ohm"), 200, 0.01)
        self.assertNear(number(figures, "ron_min_ohm"), 100, 0.01)

    def test_ron_falling_with_level(self):
        # The worst end is picked whichever end it is
        figures, _, _ = self.pre(ron_low=250, ron_high=150)
        self.assertNear(number(figures, "ron_max_ohm"), 250, 0.01)
        self.assertNear(number(figures, "ron_min_ohm"), 150, 0.01)

    def test_ron_just_inside_and_outside_the_limit(self):
        inside, _, _ = self.pre(ron_high=295)
        outside, _, _ = self.pre(ron_high=305)
        self.assertNear(number(inside, "ron_max_ohm"), 295, 0.005)
        self.assertNear(number(outside, "ron_max_ohm"), 305, 0.005)

    def test_steps_with_their_signs(self):
        figures, _, _ = self.pre()
        self.assertNear(number(figures, "step_low_mv"), -66 * SHARE, 0.02)
        self.assertNear(number(figures, "step_high_mv"), -22 * SHARE, 0.02)
        self.assertNear(number(figures, "step_abs_mv"), 66 * SHARE, 0.02)

    def test_worst_step_at_either_end(self):
        # A positive kick at 0.8 V (a negative step) and the larger one at 1.6 V
        figures, _, _ = self.pre(kick_low=-0.033, kick_high=0.099)
        self.assertNear(number(figures, "step_low_mv"), 33 * SHARE, 0.02)
        self.assertNear(number(figures, "step_high_mv"), -99 * SHARE, 0.02)
        self.assertNear(number(figures, "step_abs_mv"), 99 * SHARE, 0.02)

    def test_step_just_inside_and_outside_the_limit(self):
        inside, _, _ = self.pre(kick_high=0.1045)
        outside, _, _ = self.pre(kick_high=0.1155)
        self.assertWithin(number(inside, "step_abs_mv"), 9.5, 0.2)
        self.assertWithin(number(outside, "step_abs_mv"), 10.5, 0.2)

    def test_switch_that_never_closes_fails(self):
        figures, _, log = self.pre(stuck=1)
        for name in ("ron_max_ohm", "ron_min_ohm", "step_low_mv", "step_high_mv", "step_abs_mv"):
            self.assertFailed(figures, log, name)

    def test_switch_that_never_opens_fails(self):
        figures, _, log = self.pre(stuck=2)
        self.assertNear(number(figures, "ron_max_ohm"), 200, 0.01)
        for name in ("step_low_mv", "step_high_mv", "step_abs_mv"):
            self.assertFailed(figures, log, name)


if __name__ == "__main__":
    print("Running the precharge switch bench's measurement tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
