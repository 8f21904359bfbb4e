# Tests of the sequencer's testbench and reset test
#
# Stand-in sequencers and line models in tests/cases/ give known counts: a
# correct stand-in none, a stand-in with one wrong timing a failure on every
# edge where it differs. A runner that can't compile, finds no netlist or
# never reaches the bench's end must exit non-zero. The stand-ins are probed by
# their own names (tests/cases/seq_standin_probes.svh), the routed netlist by
# its flops and latches.

import os
import re
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = "tests/cases"
SEQ_TB = ["sh", "tests/seq_tb/run.sh"]
SEQ_RESET = ["sh", "tests/seq_reset/run.sh"]
TIMEOUT_S = 300

# Wakes that reach READY in the bench, one failure each for a ready one cycle late
READY_RISES = 61

STANDIN = f"{CASES}/seq_standin.sv"
MODEL = f"{CASES}/seq_model_standin.sv"
PROBES = f"{CASES}/seq_standin_probes.svh"
ROUTED = "build/seq/rld_seq.v"


def design(name):
    """Files of a stand-in sequencer: its timing's macro (none for the datasheet's timing),
    the stand-in and its rld_seq wrapper; a garbled case is a file of its own."""
    if name == "garbled":
        return f"{STANDIN} {CASES}/seq_standin_garbled.sv"
    timing = "" if name == "clean" else f"{CASES}/seq_standin_{name}.svh "
    return f"{timing}{STANDIN} {CASES}/seq_standin_top.sv"


def model(name):
    return f"{CASES}/seq_model_{name}.svh {MODEL} {CASES}/seq_model_top.sv"


def run(command):
    """Run a runner from the project's root; return (exit code, stdout, stderr)."""
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    return result.returncode, result.stdout, result.stderr


def figure(stdout, name):
    """The one figure line NAME = N; every other line must be free of ' = '."""
    lines = [line for line in stdout.splitlines() if " = " in line]
    if len(lines) != 1:
        raise AssertionError(f"expected one figure line, found {lines}")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise AssertionError(f"unparsed figure line: {lines[0]}")
    return int(match[1])


def failed_outputs(stdout):
    """Names of the outputs in the bench's edge failures."""
    return set(re.findall(r"FAIL at .*: (\w+) expected [01], got", stdout))


def standins(rtl, netlist=None, line="offset_half_mv"):
    """Runner arguments for stand-in designs, probed by their own names, and a line model."""
    return ["--rtl", design(rtl), "--netlist", design(netlist or rtl), "--model", model(line),
            "--rtl-probes", PROBES, "--netlist-probes", PROBES]


def clock_cases(stdout):
    """Cases in which a flop saw other clock edges than the reference."""
    return set(re.findall(r"case (.+?), reference \w+: \d+ clock edges at", stdout))


class Bench(unittest.TestCase):

    def seq_tb(self, *arguments):
        code, stdout, stderr = run(SEQ_TB + list(arguments))
        self.assertEqual(code, 0, stdout + stderr)
        return figure(stdout, "failures"), stdout

    def test_clean_rtl_and_netlist(self):
        print("seq_tb on the RTL and the netlist", flush=True)
        count, stdout = self.seq_tb()
        self.assertEqual(count, 0, stdout)
        self.assertIn("0 failures on the RTL", stdout)
        self.assertIn("0 failures on the netlist", stdout)
        self.assertIn(f"{READY_RISES} rises of ready", stdout)

    def test_clean_standin(self):
        print("seq_tb on a correct stand-in", flush=True)
        count, stdout = self.seq_tb(*standins("clean"))
        self.assertEqual(count, 0, stdout)

    def test_ready_late(self):
        print("seq_tb with ready one cycle late", flush=True)
        count, stdout = self.seq_tb(*standins("ready_late"))
        self.assertEqual(count, 2 * READY_RISES, stdout)
        self.assertEqual(failed_outputs(stdout), {"ready"}, stdout)

    def test_sum_in_both_orders(self):
        print("seq_tb with one wrong design, each way round", flush=True)
        for rtl, netlist in (("clean", "ready_late"), ("ready_late", "clean")):
            count, stdout = self.seq_tb(*standins(rtl, netlist))
            self.assertEqual(count, READY_RISES, stdout)
            self.assertIn(f"{READY_RISES} failures on the {'RTL' if rtl != 'clean' else 'netlist'}",
                          stdout)

    def test_bias_short(self):
        print("seq_tb with BIAS one cycle short", flush=True)
        count, stdout = self.seq_tb(*standins("bias_short"))
        self.assertGreater(count, 0, stdout)
        self.assertTrue({"pre", "park"} <= failed_outputs(stdout), stdout)

    def test_mode_two_flops(self):
        print("seq_tb with mode through two flops", flush=True)
        count, stdout = self.seq_tb(*standins("mode_two_flops"))
        self.assertGreater(count, 0, stdout)
        self.assertIn("fast", failed_outputs(stdout), stdout)

    def test_sync_reset(self):
        print("seq_tb with the phases reset on a clock edge", flush=True)
        count, stdout = self.seq_tb(*standins("sync_reset"))
        self.assertGreater(count, 0, stdout)
        self.assertTrue(re.search(r"FAIL at \d+\.500 ns, .*: bias_en expected 0, got 1", stdout), stdout)

    def test_ready_half_cycle(self):
        print("seq_tb with ready from a falling-edge flop", flush=True)
        count, stdout = self.seq_tb(*standins("ready_half_cycle"))
        self.assertGreater(count, 0, stdout)
        self.assertIn("outputs moved between clock edges", stdout)

    def test_ignores_vddh_ok(self):
        print("seq_tb with a stand-in that never looks at vddh_ok", flush=True)
        count, stdout = self.seq_tb(*standins("ignores_ok"))
        self.assertGreater(count, 0, stdout)
        self.assertTrue({"ready", "park", "pre"} <= failed_outputs(stdout), stdout)
        cases = set(re.findall(r"case ([^,]+),", stdout))
        self.assertTrue(cases, stdout)
        moved = {case for case in cases if "vddh_ok" in case}
        self.assertEqual(cases - moved, {"mode changed while BIAS waits", "end"}, cases)

    def test_clock_runs_asleep(self):
        print("seq_tb with a clock that never stops", flush=True)
        count, stdout = self.seq_tb(*standins("clock_runs"))
        self.assertGreater(count, 0, stdout)
        self.assertIn("1 clock edges at gated_clock since the last edge's check, expected 0", stdout)
        self.assertIn("mode changed while asleep", clock_cases(stdout))

    def test_second_pulse(self):
        print("seq_tb with a second clock pulse after a short en pulse", flush=True)
        count, stdout = self.seq_tb(*standins("second_pulse"))
        self.assertGreater(count, 0, stdout)
        self.assertIn("3 clock edges at gated_clock since the last edge's check, expected 2", stdout)
        self.assertTrue(clock_cases(stdout), stdout)
        self.assertTrue(all(case.startswith("en pulse") for case in clock_cases(stdout)), stdout)

    def test_netlist_flop_on_the_free_clock(self):
        print("seq_tb with one routed flop clocked by clk", flush=True)
        with open(os.path.join(ROOT, ROUTED)) as handle:
            text = handle.read()
        changed, number = re.subn(r"(\\ok_sync\$\S+\s*\([^;]*?\.CLK\()[^)]+\)", r"\1clk)", text)
        self.assertEqual(number, 1, "no ok_sync flop in the routed netlist")
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "rld_seq.v")
            with open(netlist, "w") as handle:
                handle.write(changed)
            count, stdout = self.seq_tb("--netlist", netlist)
        self.assertGreater(count, 0, stdout)
        self.assertIn("0 failures on the RTL", stdout)
        self.assertIn("clock edges at ok_sync$", stdout)

    def test_line_off_by_2mv(self):
        print("seq_tb with a line 2 mV off vin", flush=True)
        count, stdout = self.seq_tb(*standins("clean", line="offset_2mv"))
        self.assertGreater(count, 0, stdout)
        self.assertIn("ready rises with the line 2.000 mV from vin", stdout)
        self.assertEqual(failed_outputs(stdout), set(), stdout)

    def test_missing_netlist_fails(self):
        print("seq_tb without a netlist", flush=True)
        code, stdout, stderr = run(SEQ_TB + ["--netlist", "build/seq/missing.v"])
        self.assertNotEqual(code, 0)
        self.assertIn("run make netlists", stderr)
        self.assertNotIn("failures = ", stdout)

    def test_missing_model_fails(self):
        print("seq_tb without a model", flush=True)
        code, stdout, stderr = run(SEQ_TB + ["--model", "model/missing.sv"])
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures = ", stdout)

    def test_netlist_without_flops_fails(self):
        print("seq_tb on a netlist in which no flop can be probed", flush=True)
        code, stdout, stderr = run(SEQ_TB + ["--netlist", f"{CASES}/seq_netlist_no_flops.v"])
        self.assertNotEqual(code, 0)
        self.assertIn("no probes", stderr)
        self.assertNotIn("failures = ", stdout)

    def test_compile_error_fails(self):
        print("seq_tb on a design cut off", flush=True)
        code, stdout, stderr = run(SEQ_TB + standins("garbled", "clean"))
        self.assertNotEqual(code, 0)
        self.assertIn("does not compile", stderr)
        self.assertNotIn("failures = ", stdout)

    def test_early_end_fails(self):
        print("seq_tb with a model that ends the run early", flush=True)
        code, stdout, stderr = run(SEQ_TB + standins("clean", line="stops"))
        self.assertNotEqual(code, 0)
        self.assertIn("did not reach its end", stderr)
        self.assertNotIn("failures = ", stdout)


class Reset(unittest.TestCase):

    def seq_reset(self, *arguments):
        code, stdout, stderr = run(SEQ_RESET + list(arguments))
        self.assertEqual(code, 0, stdout + stderr)
        return figure(stdout, "unknown_outputs"), stdout

    def test_netlist(self):
        print("seq_reset on the netlist", flush=True)
        count, stdout = self.seq_reset()
        self.assertEqual(count, 0, stdout)

    def test_clean_standin(self):
        print("seq_reset on a correct stand-in", flush=True)
        count, stdout = self.seq_reset("--netlist", design("clean"))
        self.assertEqual(count, 0, stdout)

    def test_flop_without_reset(self):
        print("seq_reset with fast in a flop without reset", flush=True)
        count, stdout = self.seq_reset("--netlist", design("no_reset"))
        self.assertGreater(count, 0, stdout)
        patterns = re.findall(r"bias_en fast park pre ready ([01xz]{5})", stdout)
        self.assertTrue(patterns, stdout)
        self.assertTrue(all(re.fullmatch(r"[01]x[01]{3}", pattern) for pattern in patterns), patterns)

    def test_missing_netlist_fails(self):
        print("seq_reset without a netlist", flush=True)
        code, stdout, stderr = run(SEQ_RESET + ["--netlist", "build/seq/missing.v"])
        self.assertNotEqual(code, 0)
        self.assertNotIn("unknown_outputs = ", stdout)

    def test_compile_error_fails(self):
        print("seq_reset on a design cut off", flush=True)
        code, stdout, stderr = run(SEQ_RESET + ["--netlist", design("garbled")])
        self.assertNotEqual(code, 0)
        self.assertIn("does not compile", stderr)
        self.assertNotIn("unknown_outputs = ", stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
