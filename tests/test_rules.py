# Tests of the LU.b and wide-metal rule check
#
# Each case is a few shapes in tests/cases/rules_*.txt, written to GDS at test
# time and checked by layout/rule_check.py against its known answer.
#
# A rule limit halved or doubled fails at least one case:
#   limit                 halved caught by            doubled caught by
#   LU.b 20 um            lu_b_near (19 um)           lu_b_far (21 um)
#   M1.e space 0.22 um    m1_wide_near (0.21 um)      m1_wide_clear (0.23 um)
#   M1.e width 0.3 um     m1_narrow (0.3 um)          m1_wide_near (0.4 um)
#   M1.e run 1 um         m1_short_run (0.8 um)       m1_wide_near (2 um)
#   M1.f space 0.6 um     m1_huge_near (0.5 um)       m1_huge_clear (0.62 um)
#   M1.f width 10 um      m1_medium (8 um)            m1_huge_near (12 um)
#   M1.f run 10 um        m1_huge_short_run (8 um)    m1_huge_near (11 um)
#   Mn.e space 0.24 um    m3_wide_near (0.23 um)      m3_wide_clear (0.25 um)
#   Mn.e width 0.39 um    m3_narrow (0.39 um)         m3_wide_near (0.5 um)
#   Mn.e run 1 um         m3_short_run (0.8 um)       m3_wide_near (2 um)
#   Mn.f space 0.6 um     m2_huge_near (0.5 um)       m2_huge_clear (0.62 um)
#   Mn.f width 10 um      m2_medium (8 um)            m2_huge_near (12 um)
#   Mn.f run 10 um        m2_huge_short_run (8 um)    m2_huge_near (11 um)
#   TM2.bR space 5 um     tm2_wide_near (4.5 um)      tm2_wide_clear (5.2 um)
#   TM2.bR width 5 um     tm2_narrow (4 um)           tm2_wide_near (6 um)
#   TM2.bR run 50 um      tm2_short_run (40 um)       tm2_wide_near (60 um)

import os
import re
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "layout", "rule_check.py")
TIMEOUT_S = 120

# GDS layers, typed from the kit's layer map apart from the script's own table
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

FIGURE = re.compile(r"^(lu_b_violations|lu_b_worst_um|wide_metal_violations) = (\S+)$", re.MULTILINE)
VIOLATION = re.compile(r"^(\S+) (\S+) at \((-?[\d.]+), (-?[\d.]+); (-?[\d.]+), (-?[\d.]+)\) um: (.*)$",
                       re.MULTILINE)


def draw(layout, cell, case, dx=0.0):
    """Add the shapes of tests/cases/CASE.txt to cell, shifted by dx um.

    A line is a layer name and either a box (x1 y1 x2 y2) or the corners
    of a polygon (x y, three pairs or more), in um."""
    with open(os.path.join(CASES, case + ".txt")) as case_file:
        for line in case_file:
            words = line.split("#")[0].split()
            if not words:
                continue
            name, *coordinates = words
            values = [float(value) for value in coordinates]
            layer = layout.layer(*LAYERS[name])
            if len(values) == 4:
                x1, y1, x2, y2 = values
                cell.shapes(layer).insert(db.DBox(x1 + dx, y1, x2 + dx, y2))
            else:
                points = [db.DPoint(x + dx, y) for x, y in zip(values[0::2], values[1::2])]
                cell.shapes(layer).insert(db.DPolygon(points))


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def run_check(path, *options):
    result = subprocess.run([sys.executable, SCRIPT, path, *options], capture_output=True,
                            text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout, result.stderr


class RuleCheck(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="rules_")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def gds(self, name, layout):
        path = os.path.join(self.folder.name, name + ".gds")
        layout.write(path)
        return path

    def case_gds(self, case):
        layout = new_layout()
        draw(layout, layout.create_cell("core"), case)
        return self.gds(case, layout)

    def check(self, case, lu_b, wide_metal, worst=None, rules=(), path=None, options=()):
        """Run the check on CASE and compare figures, exit status and violated rules."""
        print(f"  {case}", flush=True)
        status, out, err = run_check(path or self.case_gds(case), *options)
        figures = dict(FIGURE.findall(out))
        self.assertEqual(status, 1 if lu_b or wide_metal else 0, out + err)
        self.assertEqual(figures.get("lu_b_violations"), str(lu_b), out)
        self.assertEqual(figures.get("wide_metal_violations"), str(wide_metal), out)
        if worst is None:
            self.assertNotIn("lu_b_worst_um", figures, out)
        else:
            self.assertAlmostEqual(float(figures["lu_b_worst_um"]), worst, delta=0.02, msg=out)
        violations = VIOLATION.findall(out)
        self.assertEqual(sorted(rule for rule, *_ in violations), sorted(rules), out)

        # Allow no line but the progress line, violations and figures
        self.assertEqual(len(out.splitlines()), 1 + len(violations) + len(figures), out)
        return violations

    def refused(self, path, *options, reason):
        """The check must stop with status 2, a message and no figure."""
        status, out, err = run_check(path, *options)
        self.assertEqual(status, 2, out + err)
        self.assertIn("error", err)
        self.assertRegex(err, reason)
        self.assertEqual(FIGURE.findall(out), [], out)

    # LU.b

    def test_lu_b_distance(self):
        print("LU.b distance to the tie", flush=True)
        self.check("rules_lu_b_near", 0, 0, worst=19.0)
        self.check("rules_lu_b_far", 1, 0, worst=21.0, rules=["LU.b"])

    def test_lu_b_no_tie(self):
        print("LU.b N+ with no tie at all", flush=True)
        violations = self.check("rules_lu_b_no_tie", 1, 0, rules=["LU.b"])
        self.assertIn("no substrate tie", violations[0][-1])

    def test_lu_b_diagonal(self):
        print("LU.b measured as a straight line, not by x and y", flush=True)
        self.check("rules_lu_b_diagonal", 1, 0, worst=405 ** 0.5, rules=["LU.b"])

    def test_lu_b_slanted_tie(self):
        print("LU.b to a tie with a 45-degree side", flush=True)
        self.check("rules_lu_b_slanted_tie", 1, 0, worst=30 / 2 ** 0.5, rules=["LU.b"])

    def test_lu_b_every_part(self):
        print("LU.b far end of a strip whose near end is close", flush=True)
        self.check("rules_lu_b_strip", 1, 0, worst=25.0, rules=["LU.b"])

    def test_lu_b_wells(self):
        print("LU.b N+ in an NWell, p+ in an NWell, nSD:block and PWell:block", flush=True)
        self.check("rules_lu_b_nwell", 0, 0, worst=5.0)
        self.check("rules_lu_b_ptap_in_nwell", 1, 0, worst=30.0, rules=["LU.b"])
        self.check("rules_lu_b_blocks", 0, 0, worst=5.0)

    def test_lu_b_worst_in_both_orders(self):
        print("LU.b two areas at 21 um and 24 um, and at 8 um and 15 um, in both orders", flush=True)
        for case, far_side in (("rules_lu_b_two_near_first", -1), ("rules_lu_b_two_far_first", 1)):
            violations = self.check(case, 2, 0, worst=24.0, rules=["LU.b", "LU.b"])
            distances = {text.split()[0]: far_side * float(x) for _, _, x, _, _, _, text in violations}
            self.assertEqual(sorted(distances), ["21.00", "24.00"], violations)
            self.assertGreater(distances["24.00"], 20.0, violations)
            self.assertLess(distances["21.00"], -19.0, violations)
        self.check("rules_lu_b_two_within_near_first", 0, 0, worst=15.0)
        self.check("rules_lu_b_two_within_far_first", 0, 0, worst=15.0)

    def test_lu_b_hierarchy(self):
        print("LU.b on a case drawn in a placed subcell", flush=True)
        layout = new_layout()
        child = layout.create_cell("far")
        draw(layout, child, "rules_lu_b_far")
        top = layout.create_cell("core")
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(100.0, 50.0)))
        violations = self.check("rules_lu_b_far placed at (100, 50)", 1, 0, worst=21.0,
                                rules=["LU.b"], path=self.gds("hierarchy", layout))
        self.assertGreater(float(violations[0][2]), 120.0, violations)

    # Wide metal

    def test_metal1(self):
        print("M1.e space, run and width", flush=True)
        self.check("rules_m1_wide_near", 0, 1, rules=["M1.e"])
        self.check("rules_m1_wide_clear", 0, 0)
        self.check("rules_m1_short_run", 0, 0)
        self.check("rules_m1_narrow", 0, 0)

    def test_metal3_to_5(self):
        print("M3.e to M5.e space, run and width, two wide lines counted once", flush=True)
        violations = self.check("rules_m3_wide_near", 0, 1, rules=["M3.e"])
        self.assertIn("space 0.230 um", violations[0][-1])
        self.check("rules_m3_wide_clear", 0, 0)
        self.check("rules_m3_short_run", 0, 0)
        self.check("rules_m3_narrow", 0, 0)
        self.check("rules_m4_wide_near", 0, 1, rules=["M4.e"])
        self.check("rules_m5_wide_near", 0, 1, rules=["M5.e"])

    def test_very_wide(self):
        print("M1.f and M2.f space, run and width", flush=True)
        violations = self.check("rules_m2_huge_near", 0, 1, rules=["M2.f"])
        self.assertIn("space 0.500 um", violations[0][-1])
        self.check("rules_m2_huge_clear", 0, 0)
        self.check("rules_m2_huge_short_run", 0, 0)
        self.check("rules_m2_medium", 0, 0)
        self.check("rules_m1_huge_near", 0, 1, rules=["M1.f"])
        self.check("rules_m1_huge_clear", 0, 0)
        self.check("rules_m1_huge_short_run", 0, 0)
        self.check("rules_m1_medium", 0, 0)

    def test_topmetal2(self):
        print("TM2.bR space, run and width", flush=True)
        self.check("rules_tm2_wide_near", 0, 1, rules=["TM2.bR"])
        self.check("rules_tm2_wide_clear", 0, 0)
        self.check("rules_tm2_short_run", 0, 0)
        self.check("rules_tm2_narrow", 0, 0)

    # Top cell

    def test_named_top_cell(self):
        print("two top cells: named, unnamed, unknown", flush=True)
        layout = new_layout()
        draw(layout, layout.create_cell("core"), "rules_m1_wide_clear")
        draw(layout, layout.create_cell("other"), "rules_m1_wide_near")
        path = self.gds("two_tops", layout)
        self.check("--top core", 0, 0, path=path, options=["--top", "core"])
        self.check("--top other", 0, 1, rules=["M1.e"], path=path, options=["--top", "other"])
        self.refused(path, reason="several top cells")
        self.refused(path, "--top", "nocell", reason="no cell named nocell")

    # Inputs that must be refused

    def test_refused_inputs(self):
        print("missing, not GDS, cut short, empty, no Activ, no metal", flush=True)
        self.refused(os.path.join(self.folder.name, "missing.gds"), reason="cannot read")

        text = os.path.join(self.folder.name, "text.gds")
        with open(os.path.join(CASES, "rules_lu_b_far.txt")) as source, open(text, "w") as target:
            target.write(source.read())
        self.refused(text, reason="not a GDS file")

        cut = self.case_gds("rules_lu_b_far")
        with open(cut, "rb") as stream:
            whole = stream.read()
        with open(cut, "wb") as stream:
            stream.write(whole[:len(whole) // 2])
        self.refused(cut, reason="cannot read")

        layout = new_layout()
        layout.create_cell("core")
        self.refused(self.gds("empty", layout), reason="no Activ")
        self.refused(self.case_gds("rules_no_activ"), reason="no Activ")
        self.refused(self.case_gds("rules_no_metal"), reason="no shapes on Metal1")


if __name__ == "__main__":
    unittest.main(verbosity=2)
