# Tests of the power-order bench's measurements
#
# Each test runs benches/powerorder.spice with rld_top replaced by a stand-in
# whose ready and line follow known times (tests/cases), and checks the
# checkpoints, the failure count and the figures that the deck prints. The
# row holds failures to 0.

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import test_measures  # noqa: E402
from test_measures import FigureChecks, number, run_bench  # noqa: E402

test_measures.TOP_INCLUDES["powerorder"] = test_measures.COSIM_TOP

CHECKPOINTS = ["run_complete", "ready_low_l1", "ready_low_l2", "ready_low_l3", "ready_or_line_l4",
               "ready_or_line_l5", "ready_l6", "drop_ready_falls"]

# Ready rises in level 5 (2.7 V), the line 0.4 mV and 0.2 mV from vin in levels
# 5 and 6, ready falls 150 ns after VDDH begins to drop at 7.5 us
GOOD = dict(t_ready_on="5.0u", t_ready_off="7.65u", t_flash="8.1u", flash_width=0,
            err4="2m", err5="0.4m", err6="0.2m", driven=1)


def order(edit=None, **changes):
    params = dict(GOOD)
    params.update(changes)
    return run_bench("powerorder", "standin_powerorder.spice", params, edit=edit)


class PowerOrderMeasures(FigureChecks, unittest.TestCase):

    def verdicts(self, checkpoints):
        failed = sorted(name for name, verdict in checkpoints.items() if verdict == "FAIL")
        passed = sorted(name for name, verdict in checkpoints.items() if verdict == "pass")
        return failed, passed

    def assertFailures(self, figures, checkpoints, expected):
        failed, passed = self.verdicts(checkpoints)
        self.assertEqual(sorted(failed), sorted(expected))
        self.assertEqual(len(failed) + len(passed), len(CHECKPOINTS) - 1,
                         f"checkpoints printed: {checkpoints}")
        self.assertEqual(number(figures, "failures"), len(expected))

    def test_good_order_passes(self):
        figures, checkpoints, _ = order()
        self.assertFailures(figures, checkpoints, [])
        for level, vddh in enumerate((0, 1.8, 2.25, 2.45, 2.7, 2.97), start=1):
            self.assertWithin(number(figures, f"vddh_v_l{level}"), vddh, 1e-3)
        self.assertEqual([number(figures, f"ready_l{level}") for level in range(1, 7)],
                         [0, 0, 0, 0, 1, 1])
        self.assertNear(number(figures, "line_mv_l4"), 2.0, 0.01)
        self.assertNear(number(figures, "line_mv_l5"), 0.4, 0.01)
        self.assertNear(number(figures, "line_mv_l6"), 0.2, 0.01)
        self.assertNear(number(figures, "t_ready_fall_ns"), 150.5, 0.01)

    def test_line_figures_doubled(self):
        figures, checkpoints, _ = order(err5="0.8m", err6="0.4m")
        self.assertFailures(figures, checkpoints, [])
        self.assertNear(number(figures, "line_mv_l5"), 0.8, 0.01)
        self.assertNear(number(figures, "line_mv_l6"), 0.4, 0.01)

    def test_line_below_vin_keeps_its_size(self):
        figures, checkpoints, _ = order(err5="-0.6m")
        self.assertFailures(figures, checkpoints, [])
        self.assertNear(number(figures, "line_mv_l5"), 0.6, 0.01)

    def test_line_just_inside_while_ready(self):
        figures, checkpoints, _ = order(err5="0.95m", err6="0.95m")
        self.assertFailures(figures, checkpoints, [])

    def test_line_just_outside_while_ready(self):
        figures, checkpoints, _ = order(err5="1.05m")
        self.assertFailures(figures, checkpoints, ["ready_or_line_l5"])

    def test_line_off_at_the_bottom_of_the_range(self):
        figures, checkpoints, _ = order(err6="-1.05m")
        self.assertFailures(figures, checkpoints, ["ready_l6"])

    def test_ready_with_the_line_off_near_the_thresholds(self):
        # Ready from level 4 on, with the line 2 mV from vin there
        figures, checkpoints, _ = order(t_ready_on="4.0u")
        self.assertFailures(figures, checkpoints, ["ready_or_line_l4"])
        self.assertEqual(number(figures, "ready_l4"), 1)

    def test_ready_for_a_moment_below_the_thresholds(self):
        # 20 ns of ready in level 3 fails even though it is low at the level's end
        figures, checkpoints, _ = order(t_flash="2.5u", flash_width="20n")
        self.assertFailures(figures, checkpoints, ["ready_low_l3"])
        self.assertEqual(number(figures, "ready_l3"), 0)

    def test_ready_at_the_first_level(self):
        figures, checkpoints, _ = order(t_flash="0.5u", flash_width="100n")
        self.assertFailures(figures, checkpoints, ["ready_low_l1"])

    def test_ready_never_rises(self):
        figures, checkpoints, _ = order(t_ready_on="20u", t_ready_off="21u")
        self.assertFailures(figures, checkpoints, ["ready_l6", "drop_ready_falls"])
        self.assertEqual(figures.get("t_ready_fall_ns"), "failed")

    def test_ready_falls_just_in_time(self):
        figures, checkpoints, _ = order(t_ready_off="8.99u")
        self.assertFailures(figures, checkpoints, [])
        self.assertNear(number(figures, "t_ready_fall_ns"), 1490.5, 0.01)

    def test_ready_falls_late(self):
        figures, checkpoints, _ = order(t_ready_off="9.01u")
        self.assertFailures(figures, checkpoints, ["drop_ready_falls"])
        self.assertNear(number(figures, "t_ready_fall_ns"), 1510.5, 0.01)

    def test_ready_rises_again_after_the_drop(self):
        figures, checkpoints, _ = order(t_flash="8.0u", flash_width="50n")
        self.assertFailures(figures, checkpoints, ["drop_ready_falls"])

    def test_ready_open_fails(self):
        figures, checkpoints, _ = order(driven=0)
        self.assertEqual(checkpoints.get("ready_l6"), "FAIL")
        self.assertGreaterEqual(number(figures, "failures"), 1)

    def test_run_cut_short_fails(self):
        figures, checkpoints, _ = order(edit=lambda line: line.replace("tran 0.5n 9.3u", "tran 0.5n 6u"))
        self.assertEqual(checkpoints.get("run_complete"), "FAIL")
        self.assertGreaterEqual(number(figures, "failures"), 1)
        for level in range(1, 7):
            self.assertEqual(figures.get(f"ready_l{level}"), "failed")
            self.assertEqual(figures.get(f"line_mv_l{level}"), "failed")
        self.assertEqual(figures.get("t_ready_fall_ns"), "failed")


if __name__ == "__main__":
    print("Running the power-order bench tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
