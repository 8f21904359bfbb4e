# Tests of the real-number model in Icarus and Verilator

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import model_measure as measure  # noqa: E402

MODEL = os.path.join(ROOT, "model", "rld_model.sv")
WAVE_TB = os.path.join(ROOT, "model", "rld_model_wave.sv")
TIMEOUT_S = 300

# A two-pole loop with no zero and a second stage that never runs short of current
LINEAR = {"A0_FAST_LO": 1e4, "A0_FAST_HI": 1e4, "GBW_FAST_LO_HZ": 10e6, "GBW_FAST_HI_HZ": 10e6,
          "P2_FAST_LO_HZ": 20e6, "P2_FAST_HI_HZ": 20e6, "Z_FAST_LO_HZ": 1e15,
          "Z_FAST_HI_HZ": 1e15, "SR_RISE_FAST": 1e12, "SR_FALL_FAST": 1e12,
          "I2_RISE_FAST": 1.0, "I2_FALL_FAST": 1.0, "VOS_FAST": 0.0}


def macro(params):
    body = ", \\\n  ".join(f".{name}({value:.6e})" for name, value in sorted(params.items()))
    return f"`define RLD_MODEL_PARAMS \\\n  {body}\n"


class ModelStep(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp(prefix="model_test.")
        self.addCleanup(shutil.rmtree, self.folder)

    def icarus(self, params):
        header = os.path.join(self.folder, "params.svh")
        with open(header, "w") as file:
            file.write(macro(params))
        binary = os.path.join(self.folder, "step.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", binary, header, WAVE_TB, MODEL],
                       check=True, timeout=TIMEOUT_S)
        return ["vvp", "-n", binary]

    def verilator(self, params):
        header = os.path.join(self.folder, "params.svh")
        with open(header, "w") as file:
            file.write(macro(params))
        subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint",
                        "-Wno-style", "-Wno-ZERODLY", "--top-module", "rld_model_wave", "-Mdir",
                        os.path.join(self.folder, "obj"), "-o", "step", header, WAVE_TB, MODEL],
                       check=True, timeout=TIMEOUT_S, stdout=subprocess.DEVNULL)
        return [os.path.join(self.folder, "obj", "step")]

    def step(self, command, v_low, v_high, edge_ns=10.0, name="wave.txt"):
        """Settle at v_low, step to v_high at 1500 ns and back at 2300 ns, end at 3100 ns."""
        levels = os.path.join(self.folder, "levels.txt")
        with open(levels, "w") as file:
            file.write(f"0 {v_low}\n1500 {v_high}\n2300 {v_low}\n")
        wave = os.path.join(self.folder, name)
        result = subprocess.run(command + ["+fast=1", f"+steps={levels}", "+end_ns=3100",
                                           f"+edge_ns={edge_ns}", f"+out={wave}"],
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("rld_model_wave: done", result.stdout)
        return measure.read_table(wave, ["time", "vin", "vout"])

    def test_small_step_overshoot_matches_the_closed_loop(self):
        # Unity feedback around A0 w1 w2 / ((s + w1)(s + w2)): w0^2 = w1 w2 (1 + A0),
        # 2 zeta w0 = w1 + w2, overshoot exp(-pi zeta / sqrt(1 - zeta^2))
        data = self.step(self.icarus(LINEAR), 1.2, 1.21, edge_ns=0.1)
        figures = measure.edge_figures(data["time"], data["vin"], data["vout"], 1.45e-6, 2.3e-6,
                                       True, tolerance=1e-5)
        w1, w2 = 2 * math.pi * 10e6 / 1e4, 2 * math.pi * 20e6
        w0 = math.sqrt(w1 * w2 * (1 + 1e4))
        zeta = (w1 + w2) / (2 * w0)
        expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
        measured = figures["overshoot"] / 0.01
        print(f"overshoot {measured * 100:.2f}%, closed loop {expected * 100:.2f}%")
        self.assertAlmostEqual(measured, expected, delta=0.003)

    def test_each_edge_slews_at_its_own_rate(self):
        params = dict(LINEAR, SR_RISE_FAST=5e6, SR_FALL_FAST=8e6)
        data = self.step(self.icarus(params), 0.8, 1.6)
        rise = measure.edge_figures(data["time"], data["vin"], data["vout"], 1.45e-6, 2.3e-6, True)
        fall = measure.edge_figures(data["time"], data["vin"], data["vout"], 2.25e-6, 3.1e-6, False)
        print(f"slew rise {rise['slew'] / 1e6:.2f} V/us, fall {fall['slew'] / 1e6:.2f} V/us")
        self.assertAlmostEqual(rise["slew"] / 5e6, 1, delta=0.03)
        self.assertAlmostEqual(fall["slew"] / 8e6, 1, delta=0.03)

    def test_short_second_stage_current_adds_overshoot_on_the_rise_only(self):
        slewing = dict(LINEAR, SR_RISE_FAST=10e6, SR_FALL_FAST=10e6)
        plain = self.step(self.icarus(slewing), 0.8, 1.6, name="plain.txt")
        short = self.step(self.icarus(dict(slewing, I2_RISE_FAST=150e-6, I2_FALL_FAST=150e-6)),
                          0.8, 1.6, name="short.txt")

        def overshoot(data, rising):
            window = (1.45e-6, 2.3e-6) if rising else (2.25e-6, 3.1e-6)
            return measure.edge_figures(data["time"], data["vin"], data["vout"], *window,
                                        rising)["overshoot"]

        self.assertGreater(overshoot(short, True), 1.5 * overshoot(plain, True))
        self.assertLess(overshoot(short, False), overshoot(plain, False))

    def test_verilator_and_icarus_agree(self):
        params = dict(LINEAR, SR_RISE_FAST=12e6, SR_FALL_FAST=13e6, I2_RISE_FAST=250e-6,
                      I2_FALL_FAST=250e-6, Z_FAST_LO_HZ=-400e6, Z_FAST_HI_HZ=-300e6)
        icarus = self.step(self.icarus(params), 0.8, 1.6, name="icarus.txt")
        verilator = self.step(self.verilator(params), 0.8, 1.6, name="verilator.txt")
        self.assertEqual(icarus["time"], verilator["time"])
        worst = max(abs(a - b) for a, b in zip(icarus["vout"], verilator["vout"]))
        print(f"Icarus against Verilator: worst difference {worst * 1e6:.3f} uV")
        self.assertLess(worst, 1e-6)

    def test_missing_argument_fails(self):
        result = subprocess.run(self.icarus(LINEAR) + ["+fast=1"], capture_output=True,
                                text=True, timeout=TIMEOUT_S)
        self.assertNotIn("rld_model_wave: done", result.stdout)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main(verbosity=2)
