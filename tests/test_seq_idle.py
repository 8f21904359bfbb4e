# Tests of the sequencer's idle-current script
#
# A stand-in sequencer (tests/cases/seq_idle_standin.spice) draws a known current from vddl
# through a resistor to clk: V / 2.64 Mohm while clk is held low, half of it while clk runs.
# Beside it, two inverters and a flop sit in known states, whose single-cell leakage the
# script must find again and add to the resistor's current.

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "seq_idle.py")
CASES = os.path.join(ROOT, "tests", "cases")
TIMEOUT_S = 600
RESISTOR = 2.64e6

# Single-cell leakage at ff, 85 C, VDDL 1.32 V, from op runs of the kit's netlists
INVERTER_LOW_NA = 1.44
INVERTER_HIGH_NA = 4.66
FLOP_HIGH_NA = 25.8


def run(netlist, vddl):
    with tempfile.TemporaryDirectory(prefix="seq_idle_") as folder:
        result = subprocess.run([sys.executable, SCRIPT, "--netlist", os.path.join(CASES, netlist),
                                 "--vddl", *map(str, vddl), "--work", folder],
                                capture_output=True, text=True, timeout=TIMEOUT_S, cwd=ROOT)
    return result.returncode, result.stdout, result.stderr


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


class Standin(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        print("idle current of the stand-in at VDDL 1.32 and 1.08 V", flush=True)
        cls.code, cls.stdout, cls.stderr = run("seq_idle_standin.spice", [1.32, 1.08])

    def test_runs(self):
        self.assertEqual(self.code, 0, self.stdout + self.stderr)
        self.assertEqual(len(figures(self.stdout)), 6, self.stdout)

    def test_known_currents(self):
        found = figures(self.stdout)
        for vddl, tag in ((1.32, "132"), (1.08, "108")):
            cells = found[f"i_cells_{tag}_ua"]
            resistor = vddl / RESISTOR * 1e6
            self.assertAlmostEqual(found[f"i_idle_stopped_{tag}_ua"], resistor + cells,
                                   delta=0.005 * resistor, msg=self.stdout)
            self.assertAlmostEqual(found[f"i_idle_running_{tag}_ua"], resistor / 2 + cells,
                                   delta=0.02 * resistor, msg=self.stdout)

    def test_cells_in_their_states(self):
        expected = INVERTER_LOW_NA + INVERTER_HIGH_NA + FLOP_HIGH_NA
        self.assertAlmostEqual(figures(self.stdout)["i_cells_132_ua"] * 1e3, expected,
                               delta=0.03 * expected, msg=self.stdout)
        lines = self.stdout.splitlines()
        for cell, current, state in (("sg13g2_inv_1", INVERTER_LOW_NA, "A=0"),
                                     ("sg13g2_inv_1", INVERTER_HIGH_NA, "A=1"),
                                     ("sg13g2_dfrbpq_1", FLOP_HIGH_NA, "CLK=0 D=1 Q=1 RESET_B=1")):
            found = [line for line in lines if re.search(rf"{cell} +1 x +[\d.]+ nA  {state}$", line)]
            self.assertEqual(len(found), 2, (cell, state, self.stdout))
            value = float(re.search(r"x +([\d.]+) nA", found[0])[1])
            self.assertAlmostEqual(value, current, delta=0.05 * current, msg=found[0])


class Failures(unittest.TestCase):

    def assertFails(self, netlist, words):
        code, stdout, stderr = run(netlist, [1.32])
        self.assertNotEqual(code, 0)
        self.assertEqual(figures(stdout), {}, stdout)
        self.assertIn(words, stderr)

    def test_no_wake_fails(self):
        print("idle current of a stand-in whose ready never rises", flush=True)
        self.assertFails("seq_idle_no_wake.spice", "the wake-up before IDLE did not run")

    def test_missing_netlist_fails(self):
        self.assertFails("nofile.spice", "can't read")

    def test_netlist_without_sequencer_fails(self):
        self.assertFails("stub_blocks.spice", "no subcircuit rld_seq")


if __name__ == "__main__":
    unittest.main(verbosity=2)
