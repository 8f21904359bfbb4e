# Tests of the stock flow's report reader

import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "seq_flow_report.py")
TIMEOUT_S = 60

CLEAN_ROUTE = {"5_2_route.log": "seq_flow_route_clean.log", "5_route_drc.rpt": "seq_flow_route_clean_drc.rpt"}
PAIR_A = {"6_finish_slow.rpt": "seq_flow_slow_a.rpt", "6_finish_fast.rpt": "seq_flow_fast_a.rpt"}
PAIR_B = {"6_finish_slow.rpt": "seq_flow_slow_b.rpt", "6_finish_fast.rpt": "seq_flow_fast_b.rpt"}


def run_report(files, corners=("slow", "fast")):
    """Lay out tests/cases files under the flow's names and read them."""
    with tempfile.TemporaryDirectory() as folder:
        for name, case in files.items():
            if case is not None:
                shutil.copy(os.path.join(CASES, case), os.path.join(folder, name))
        result = subprocess.run(
            [sys.executable, SCRIPT, folder, folder, "--corners", *corners],
            capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout, result.stderr


class SeqFlowReport(unittest.TestCase):

    def assert_figures(self, files, expected, corners=("slow", "fast")):
        code, out, err = run_report(files, corners)
        self.assertEqual(code, 0, err)
        self.assertEqual(out, expected)

    def assert_fails(self, files, corners=("slow", "fast")):
        code, out, err = run_report(files, corners)
        self.assertNotEqual(code, 0)
        self.assertEqual(out, "")
        self.assertIn("seq_flow_report:", err)

    # Known answers
    def test_setup_from_slow_hold_from_fast(self):
        expected = "drc_violations = 0\nsetup_slack_ns = 8.7053\nhold_slack_ns = 0.1378\n"
        for corners in (("slow", "fast"), ("fast", "slow")):
            with self.subTest(corners=corners):
                self.assert_figures({**PAIR_A, **CLEAN_ROUTE}, expected, corners)

    def test_setup_from_fast_hold_from_slow(self):
        expected = "drc_violations = 0\nsetup_slack_ns = 3.3000\nhold_slack_ns = 0.0620\n"
        for corners in (("slow", "fast"), ("fast", "slow")):
            with self.subTest(corners=corners):
                self.assert_figures({**PAIR_B, **CLEAN_ROUTE}, expected, corners)

    def test_negative_slack_is_printed(self):
        files = {**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_violated.rpt"}
        expected = "drc_violations = 0\nsetup_slack_ns = -1.2345\nhold_slack_ns = -0.0520\n"
        self.assert_figures(files, expected)

    def test_last_route_count(self):
        files = {**PAIR_A, "5_2_route.log": "seq_flow_route_dirty.log",
                 "5_route_drc.rpt": "seq_flow_route_dirty_drc.rpt"}
        expected = "drc_violations = 3\nsetup_slack_ns = 8.7053\nhold_slack_ns = 0.1378\n"
        self.assert_figures(files, expected)

    # Missing input
    def test_missing_corner_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_fast.rpt": None})

    def test_corner_under_another_name_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_fast_a.rpt"})

    def test_missing_route_log_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "5_2_route.log": None})

    def test_missing_route_report_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "5_route_drc.rpt": None})

    def test_missing_hold_section_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_no_hold.rpt"})

    def test_empty_hold_section_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_empty_hold.rpt"})

    def test_section_without_paths_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_no_paths.rpt"})

    def test_route_without_count_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "5_2_route.log": "seq_flow_route_no_count.log"})

    def test_route_count_against_listing_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "5_2_route.log": "seq_flow_route_dirty.log"})

    # Garbled input
    def test_garbled_slack_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_garbled.rpt"})

    def test_slack_of_wrong_sign_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_sign.rpt"})

    def test_cut_off_line_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "6_finish_slow.rpt": "seq_flow_slow_cut.rpt"})

    def test_garbled_route_count_fails(self):
        self.assert_fails({**PAIR_A, **CLEAN_ROUTE, "5_2_route.log": "seq_flow_route_garbled.log"})

    def test_garbled_route_listing_fails(self):
        self.assert_fails({**PAIR_A, "5_2_route.log": "seq_flow_route_dirty.log",
                           "5_route_drc.rpt": "seq_flow_route_garbled_drc.rpt"})


if __name__ == "__main__":
    unittest.main(verbosity=2)
