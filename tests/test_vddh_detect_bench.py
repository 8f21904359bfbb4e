# Tests of the VDDH detector bench's measurements
#
# Each test runs benches/vddh_detect.spice with the detector replaced by a stand-in
# whose vddh_ok edges and currents are known (tests/cases), and checks the figures
# the deck prints. The bench's VDDH ramps at 10 mV/us from 2.3 V at 6 us up to
# 3.1 V at 86 us and back to 2.3 V at 166 us; the drop from the corner's level
# to 2.3 V takes 50 ns from 5 us, so it crosses 2.45 V 42.5 ns after 5 us at 3.3 V;
# the deep drop to 1.5 V takes 50 ns from 168 us and crosses 2.45 V 23.7 ns in.

import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, number, run_bench  # noqa: E402

FIGURES = ("rise_v", "fall_v", "t_on_ns", "t_drop_ns", "t_deep_ns", "i_en_ua", "i_pd_na", "i_off_na", "glitch")
CROSS_245 = 50e-9 * (3.3 - 2.45) / (3.3 - 2.3)
CROSS_DEEP = 50e-9 * (3.3 - 2.45) / (3.3 - 1.5)


def ramp_time(vddh, rising):
    """Time at which the bench's slow ramp passes vddh."""
    if rising:
        return 6e-6 + (vddh - 2.3) / 0.01 * 1e-6
    return 86e-6 + (3.1 - vddh) / 0.01 * 1e-6


def detector(rise=2.75, fall=2.60, **changes):
    params = dict(t_on=300e-9, t_down=600e-9, t_rise=ramp_time(rise, True), t_fall=ramp_time(fall, False),
                  t_deep=900e-9, t_glitch=173e-6, glitch=0, ien=3e-6, ipd=2e-9, inverted=0)
    params.update(changes)
    return params


def detect(params):
    return run_bench("vddh_detect", "standin_vddh_detect.spice", params, swap=None)


class VddhDetectMeasures(FigureChecks, unittest.TestCase):

    def test_known_edges_and_currents(self):
        figures, _, _ = detect(detector())
        self.assertNear(number(figures, "rise_v"), 2.75, 0.002)
        self.assertNear(number(figures, "fall_v"), 2.60, 0.002)
        # en crosses half VDDL 5 ns into its 10 ns edge
        self.assertNear(number(figures, "t_on_ns"), 295, 0.005)
        self.assertNear(number(figures, "t_drop_ns"), (600e-9 - CROSS_245) * 1e9, 0.005)
        self.assertNear(number(figures, "t_deep_ns"), (900e-9 - CROSS_DEEP) * 1e9, 0.005)
        self.assertNear(number(figures, "i_en_ua"), 3.0, 0.01)
        self.assertNear(number(figures, "i_pd_na"), 2.0, 0.01)
        self.assertNear(number(figures, "i_off_na"), 2.0, 0.01)
        self.assertLess(number(figures, "glitch"), 0.01)

    def test_thresholds_at_the_window_edges(self):
        # Just inside the window at both edges, then just outside
        figures, _, _ = detect(detector(rise=2.96, fall=2.46))
        self.assertNear(number(figures, "rise_v"), 2.96, 0.002)
        self.assertNear(number(figures, "fall_v"), 2.46, 0.002)
        figures, _, _ = detect(detector(rise=2.98, fall=2.44))
        self.assertNear(number(figures, "rise_v"), 2.98, 0.002)
        self.assertNear(number(figures, "fall_v"), 2.44, 0.002)

    def test_times_and_current_doubled(self):
        figures, _, _ = detect(detector(t_on=600e-9, t_down=1200e-9, t_deep=1800e-9, ien=6e-6, ipd=4e-9))
        self.assertNear(number(figures, "t_on_ns"), 595, 0.005)
        self.assertNear(number(figures, "t_drop_ns"), (1200e-9 - CROSS_245) * 1e9, 0.005)
        self.assertNear(number(figures, "t_deep_ns"), (1800e-9 - CROSS_DEEP) * 1e9, 0.005)
        self.assertNear(number(figures, "i_en_ua"), 6.0, 0.01)
        self.assertNear(number(figures, "i_pd_na"), 4.0, 0.01)

    def test_glitch_seen(self):
        figures, _, _ = detect(detector(glitch=0.8))
        self.assertNear(number(figures, "glitch"), 0.8, 0.01)

    def test_inverted_output_fails(self):
        figures, _, log = detect(detector(inverted=1))
        for name in FIGURES:
            self.assertFailed(figures, log, name)

    def test_drops_in_the_other_order(self):
        # A slow response to the deep drop and a quick one to the shallow drop
        figures, _, _ = detect(detector(t_down=300e-9, t_deep=1500e-9))
        self.assertNear(number(figures, "t_drop_ns"), (300e-9 - CROSS_245) * 1e9, 0.005)
        self.assertNear(number(figures, "t_deep_ns"), (1500e-9 - CROSS_DEEP) * 1e9, 0.005)

    def test_still_good_after_the_deep_drop_fails(self):
        figures, _, log = detect(detector(t_deep=10e-6))
        self.assertFailed(figures, log, "t_deep_ns")

    def test_never_good_fails(self):
        # vddh_ok never rises on the ramp: no threshold, no figure
        figures, _, log = detect(detector(t_rise=200e-6, t_fall=201e-6))
        for name in FIGURES:
            self.assertFailed(figures, log, name)

    def test_run_cut_short_fails(self):
        figures, _, log = run_bench("vddh_detect", "standin_vddh_detect.spice", detector(), swap=None,
                                    edit=lambda line: line.replace("tran 5n 175u", "tran 5n 150u"))
        for name in FIGURES:
            self.assertNotIn(name, figures)
        self.assertIn("vddh_detect: a measure failed (valid 0", log)


if __name__ == "__main__":
    unittest.main(verbosity=2)
