# Tests of the bias bank bench's measurements
#
# The bench runs with the bank and its three load copies replaced by stand-ins
# (tests/cases/standin_bias.spice) whose currents are known, and the figures it
# prints are checked against them and against the rows of signoff/rld_bias.toml.

import os
import re
import sys
import tomllib
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from test_measures import FigureChecks, ROOT, number, run_bench  # noqa: E402

# Fingers of each load copy and its design currents (uA), fast and low-power
LOADS = {"m7": (8, 40.0, 5.0), "m6": (50, 250.0, 31.25), "m12": (8, 40.0, 5.0)}
FINGERS = sum(fingers for fingers, _, _ in LOADS.values())
VDD = 3.3


def load_to_standin(line):
    """Put the stand-in load, with its own scale, in place of a kit load copy."""
    match = re.match(r"^xload_(\w+)\s", line)
    if not match:
        return line
    return line.replace("sg13_hv_pmos", f"standin_load scale={{scale_{match.group(1)}}}")


def row_limit(name):
    with open(os.path.join(ROOT, "signoff", "rld_bias.toml"), "rb") as config_file:
        config = tomllib.load(config_file)
    for row in config["spec"]:
        if row["name"] == name:
            return row["figure"].split(".", 1)[1], row["max"]
    raise AssertionError(f"signoff/rld_bias.toml has no row {name}")


class BiasBench(FigureChecks, unittest.TestCase):

    BANK = dict(vsg_fast=1.0, vsg_lp=0.125, exchanged=0, fast_stuck=0, driven=1, r_drive="10k",
                r_bank="3.3g", r_iref="50k", leak="1p", scale_m7=1, scale_m6=1, scale_m12=1)

    def bench(self, **changes):
        params = dict(self.BANK)
        params.update(changes)
        figures, _, log = run_bench("bias", "standin_bias.spice", params, swap=None,
                                    edit=load_to_standin)
        return figures, log


    def assertCurrents(self, figures, vsg_fast, vsg_lp, scales=None):
        """Each load's current and error, from 5 uA per finger per volt."""
        scales = scales or {}
        worst = 0.0
        for load, (fingers, fast_ua, lp_ua) in LOADS.items():
            scale = scales.get(load, 1.0)
            for mode, vsg, design in (("fast", vsg_fast, fast_ua), ("lp", vsg_lp, lp_ua)):
                current = fingers * scale * (5.0 * vsg + 1e-6)
                error = (current / design - 1) * 100
                worst = max(worst, abs(error))
                self.assertWithin(number(figures, f"i_{load}_{mode}_ua"), current, 1e-3 * current)
                self.assertWithin(number(figures, f"error_{load}_{mode}_pct"), error, 0.01)
        self.assertWithin(number(figures, "error_pct"), worst, 0.01)
        return worst


    def assertRowFails(self, figures, log, row):
        """The row's figure fails, or lies beyond the row's limit."""
        figure, limit = row_limit(row)
        value = figures.get(figure)
        if value is None or value == "failed":
            self.assertFailed(figures, log, figure)
        else:
            self.assertGreater(float(value), limit, f"{row} passes at {value}")

    # Design currents, then each mode off by its own known amount
    def test_design_currents(self):
        figures, _ = self.bench()
        self.assertLess(self.assertCurrents(figures, 1.0, 0.125), 0.01)

    def test_known_errors_each_mode(self):
        figures, _ = self.bench(vsg_fast=1.03, vsg_lp=0.12)
        self.assertWithin(self.assertCurrents(figures, 1.03, 0.12), 4.0, 0.01)

    def test_one_current_doubled(self):
        figures, _ = self.bench(scale_m12=2)
        self.assertCurrents(figures, 1.0, 0.125, {"m12": 2.0})
        self.assertWithin(number(figures, "error_pct"), 100.0, 0.01)
        self.assertRowFails(figures, "", "bias_error")

    def test_modes_exchanged(self):
        # fast_hb read as fast_h: the fast phase carries the low-power currents
        figures, log = self.bench(exchanged=1)
        self.assertCurrents(figures, 0.125, 1.0)
        self.assertWithin(number(figures, "error_pct"), 700.0, 0.1)
        self.assertRowFails(figures, log, "bias_error")

    def test_worst_picked_in_both_orders(self):
        figures, _ = self.bench(scale_m7=1.05, scale_m6=0.97)
        self.assertWithin(self.assertCurrents(figures, 1.0, 0.125, {"m7": 1.05, "m6": 0.97}),
                          5.0, 0.01)
        figures, _ = self.bench(scale_m7=0.97, scale_m6=1.05)
        self.assertWithin(self.assertCurrents(figures, 1.0, 0.125, {"m7": 0.97, "m6": 1.05}),
                          5.0, 0.01)

    def test_worst_picked_across_modes(self):
        # Fast 2% high, low-power 6% low, then the other way round
        figures, _ = self.bench(vsg_fast=1.02, vsg_lp=0.1175)
        self.assertWithin(self.assertCurrents(figures, 1.02, 0.1175), 6.0, 0.01)
        figures, _ = self.bench(vsg_fast=0.94, vsg_lp=0.1275)
        self.assertWithin(self.assertCurrents(figures, 0.94, 0.1275), 6.0, 0.01)

    def test_stuck_leg_fails(self):
        figures, log = self.bench(fast_stuck=1)
        self.assertRowFails(figures, log, "bias_error")

    def test_unsettled_fails(self):
        # 100 Mohm into 20 fF: a 2 us time constant. The fast phase starts from
        # its operating point; the low-power phase is still moving at its end.
        figures, log = self.bench(r_drive="100meg")
        self.assertWithin(number(figures, "i_m7_fast_ua"), 40.0, 0.01)
        for name in ("i_m7_lp_ua", "error_m6_lp_pct", "error_m12_lp_pct", "error_pct"):
            self.assertFailed(figures, log, name)

    def test_vbp_undriven_fails(self):
        figures, log = self.bench(driven=0)
        self.assertRowFails(figures, log, "bias_error")
        self.assertRowFails(figures, log, "bias_off_current")

    # Disabled: the bank's pin, the loads' leakage and their sum
    def test_disabled_currents(self):
        figures, _ = self.bench(r_bank="330meg", leak="2p")
        self.assertWithin(number(figures, "i_off_bank_na"), 10.0, 0.01)
        self.assertWithin(number(figures, "i_off_loads_na"), FINGERS * 2e-3, 1e-4)
        self.assertWithin(number(figures, "i_off_vddh_na"), 10.0 + FINGERS * 2e-3, 0.01)
        self.assertWithin(number(figures, "vbp_off_mv"), 0.0, 0.01)
        self.assertWithin(number(figures, "iref_off_mv"), 500.0, 0.1)
        self.assertWithin(number(figures, "i_vbp_leg_fast_ua"), 0.01, 1e-5)

    def test_disabled_loads_scaled(self):
        figures, _ = self.bench(leak="2p", scale_m6=3)
        self.assertWithin(number(figures, "i_off_loads_na"), (FINGERS + 2 * 50) * 2e-3, 1e-4)

    def test_disabled_bank_doubled_fails(self):
        # A bank pin drawing twice the row's limit
        figure, limit = row_limit("bias_off_current")
        figures, log = self.bench(r_bank=f"{VDD / (2 * limit * 1e-9):.6g}")
        self.assertWithin(number(figures, figure), 2 * limit, 0.01 * limit)
        self.assertRowFails(figures, log, "bias_off_current")


if __name__ == "__main__":
    print("Running the bias bench measurement tests (ngspice, one thread, tt models)")
    program = unittest.main(exit=False, verbosity=2)
    sys.exit(0 if program.result.wasSuccessful() else 1)
