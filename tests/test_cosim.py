# Tests of the co-simulation top level
#
# The generated rld_top runs with its analog blocks replaced by resistive
# stand-ins (tests/cases/stub_blocks.spice, whose VDDH detector raises vddh_ok
# with en), so only the bridges and the gate-level sequencer in d_cosim act.
# Each output's edges must fall on the clock edges that the RTL gives.

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "build", "cosim", "rld_top.spice")
VVP = os.path.join(ROOT, "build", "cosim", "rld_seq.vvp")
SOURCE_TOP = os.path.join(ROOT, "spice", "rld_top.spice")
GENERATOR = os.path.join(ROOT, "flow", "cosim_top.py")
CASES = os.path.join(ROOT, "tests", "cases")
TIMEOUT_S = 120

VDDL = 1.2
OUTPUTS = ["bias_en", "fast", "park", "pre", "ready"]

# Clock: rising edges cross VDDL/2 at 25 ns + k * 50 ns
CLOCK_FIRST_NS = 25.0
CLOCK_PERIOD_NS = 50.0

# Reset until 100 ns; en at 212 ns; mode high, low at 1112 ns; en low at 3312 ns
STIMULUS = f"""\
vclk clk 0 pulse(0 {VDDL} 24n 2n 2n 23n 50n)
vrst rst_n 0 pwl(0 0 100n 0 102n {VDDL})
ven en 0 pwl(0 0 211n 0 213n {VDDL} 3311n {VDDL} 3313n 0)
vmode mode 0 pwl(0 {VDDL} 1111n {VDDL} 1113n 0)
"""
END_NS = 3600

# Expected edges as (rise or fall, index of the clock edge), from the RTL:
# en meets two synchroniser stages, so park and fast follow on the third edge
# (k = 6) and bias_en one edge later, after PARK; BIAS lasts 4 clocks, PRE 4,
# SETTLE 6 in fast mode and 40 in low-power mode. The mode change drops ready
# and fast on the third edge after it (k = 24); en low drops bias_en and ready
# on the third (k = 68).
EXPECTED = {
    "bias_en": [("rise", 7), ("fall", 68)],
    "fast": [("rise", 6), ("fall", 24)],
    "park": [("rise", 6), ("fall", 15)],
    "pre": [("rise", 11), ("fall", 15)],
    "ready": [("rise", 21), ("fall", 24), ("rise", 64), ("fall", 68)],
}

# Window after the clock edge: the flop delay (0.5 ns) and half an output edge
EARLIEST_NS = 0.3
LATEST_NS = 1.5


def local_top(text, folder):
    """The generated top with its compiled logic linked into folder under a lower-case name."""
    paths = re.findall(r'sim_args\s*=\s*\[\s*"\$ROOT/([^"]+)"', text)
    if len(paths) != 1:
        raise AssertionError(f"expected one sim_args path under $ROOT, found {paths}")
    target = os.path.join(ROOT, paths[0])
    if not os.path.isfile(target):
        raise AssertionError(f"{target} is missing: run make netlists")
    os.symlink(target, os.path.join(folder, "seq.vvp"))
    return text.replace(f"$ROOT/{paths[0]}", "./seq.vvp")


def run_logic(top_text):
    """Run the top level's logic; return {output: [(rise or fall, time in ns)]}."""
    with tempfile.TemporaryDirectory(prefix="rld_cosim_") as folder:
        with open(os.path.join(folder, "top.spice"), "w") as handle:
            handle.write(local_top(top_text, folder))
        saved = " ".join(f"v(xdut.{name})" if name != "ready" else "v(ready)" for name in OUTPUTS)
        deck = "\n".join([
            "Logic of the co-simulation top level",
            f".param vddl={VDDL}",
            ".include " + os.path.join(CASES, "stub_blocks.spice"),
            ".include top.spice",
            "vvddh vddh 0 3.3",
            f"vvddl vddl 0 {VDDL}",
            "vin vin 0 1.2",
            "iref 0 iref 1u",
            "rvout vout 0 1meg",
            STIMULUS,
            "xdut vddh vddl 0 vin vout iref clk rst_n en mode ready rld_top",
            ".control",
            "set wr_singlescale",
            f"tran 0.5n {END_NS}n",
            f"wrdata outputs.txt {saved}",
            ".endc",
            ".end",
        ]) + "\n"
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        log = result.stdout + result.stderr
        if result.returncode != 0 or re.search(r"(?i)unable to open|error", log):
            raise AssertionError(f"ngspice failed (exit {result.returncode})\n{log[-3000:]}")
        data_path = os.path.join(folder, "outputs.txt")
        if not os.path.isfile(data_path):
            raise AssertionError(f"ngspice wrote no data\n{log[-3000:]}")
        with open(data_path) as handle:
            rows = [line.split() for line in handle if line.strip()]
    return edges(rows)


def edges(rows):
    """Crossings of VDDL/2 in each output column, interpolated, in ns."""
    table = []
    for row in rows:
        try:
            table.append([float(word) for word in row])
        except ValueError:
            raise AssertionError(f"unparsed data line: {' '.join(row)}")
    if not table or any(len(row) != len(OUTPUTS) + 1 for row in table):
        raise AssertionError("data has no rows or a wrong column count")
    if table[-1][0] < END_NS * 1e-9 * 0.999:
        raise AssertionError(f"the run ended at {table[-1][0]} s")
    threshold = VDDL / 2
    found = {name: [] for name in OUTPUTS}
    for before, after in zip(table, table[1:]):
        for column, name in enumerate(OUTPUTS, start=1):
            low, high = before[column], after[column]
            if (low < threshold) != (high < threshold):
                share = (threshold - low) / (high - low)
                time = before[0] + share * (after[0] - before[0])
                found[name].append(("rise" if high > low else "fall", time * 1e9))
    return found


def mismatches(found):
    """Lines naming each output whose edges differ from the expected ones."""
    problems = []
    for name in OUTPUTS:
        expected = EXPECTED[name]
        seen = found.get(name, [])
        if [kind for kind, _ in seen] != [kind for kind, _ in expected]:
            problems.append(f"{name}: edges {seen}, expected {expected}")
            continue
        for (kind, time), (_, index) in zip(seen, expected):
            clock = CLOCK_FIRST_NS + index * CLOCK_PERIOD_NS
            if not clock + EARLIEST_NS <= time <= clock + LATEST_NS:
                problems.append(f"{name}: {kind} at {time:.2f} ns, expected just after {clock:.0f} ns")
    return problems


def swapped(text, first, second):
    """The top level with two digital nets of the d_cosim instance exchanged."""
    lines = text.splitlines()
    changed = 0
    for number, line in enumerate(lines):
        if line.split()[:1] == ["aseq"]:
            lines[number] = re.sub(rf"\b({first}|{second})_d\b",
                                   lambda match: (second if match[1] == first else first) + "_d", line)
            changed += 1
    if changed != 1:
        raise AssertionError(f"expected one aseq line, found {changed}")
    return "\n".join(lines) + "\n"


def generate(source_text):
    """Run the generator on a top level; return (exit code, output text or None, messages)."""
    with tempfile.TemporaryDirectory(prefix="rld_cosim_top_") as folder:
        source = os.path.join(folder, "rld_top.spice")
        out = os.path.join(folder, "out.spice")
        with open(source, "w") as handle:
            handle.write(source_text)
        result = subprocess.run([sys.executable, GENERATOR, source, "build/cosim/rld_seq.vvp", out],
                                capture_output=True, text=True, timeout=TIMEOUT_S)
        text = None
        if os.path.isfile(out):
            with open(out) as handle:
                text = handle.read()
    return result.returncode, text, result.stdout + result.stderr


def read(path):
    with open(path) as handle:
        return handle.read()


class Logic(unittest.TestCase):

    def test_generated_top_follows_the_rtl(self):
        print("running the generated top's logic", flush=True)
        problems = mismatches(run_logic(read(TOP)))
        self.assertEqual(problems, [], "\n".join(problems))

    def test_swapped_outputs_fail(self):
        print("running with park and pre swapped", flush=True)
        problems = mismatches(run_logic(swapped(read(TOP), "park", "pre")))
        self.assertTrue(any(line.startswith("park:") for line in problems), problems)
        self.assertTrue(any(line.startswith("pre:") for line in problems), problems)

    def test_swapped_outputs_with_a_shared_edge_fail(self):
        print("running with bias_en and fast swapped", flush=True)
        problems = mismatches(run_logic(swapped(read(TOP), "bias_en", "fast")))
        self.assertTrue(any(line.startswith("bias_en:") for line in problems), problems)
        self.assertTrue(any(line.startswith("fast:") for line in problems), problems)

    def test_swapped_inputs_fail(self):
        print("running with en and mode swapped", flush=True)
        problems = mismatches(run_logic(swapped(read(TOP), "en", "mode")))
        self.assertNotEqual(problems, [])

    def test_swapped_vddh_ok_fails(self):
        print("running with mode and vddh_ok swapped", flush=True)
        problems = mismatches(run_logic(swapped(read(TOP), "mode", "vddh_ok")))
        self.assertTrue(any(line.startswith("fast:") for line in problems), problems)
        self.assertTrue(any(line.startswith("ready:") for line in problems), problems)

    def test_missing_logic_fails(self):
        text = read(TOP).replace("build/cosim/rld_seq.vvp", "build/cosim/nofile.vvp")
        with self.assertRaises(AssertionError):
            run_logic(text)

    def test_checker_catches_a_late_edge(self):
        found = {name: [(kind, CLOCK_FIRST_NS + index * CLOCK_PERIOD_NS + 0.6)
                        for kind, index in EXPECTED[name]] for name in OUTPUTS}
        self.assertEqual(mismatches(found), [])
        found["pre"][0] = ("rise", found["pre"][0][1] + CLOCK_PERIOD_NS)
        self.assertEqual(len(mismatches(found)), 1)
        found["ready"] = found["ready"][:-1]
        self.assertEqual(len(mismatches(found)), 2)

    def test_garbled_data_fails(self):
        with self.assertRaises(AssertionError):
            edges([["0", "0", "0", "0", "0", "0"], ["1e-9", "0", "x", "0", "0", "0"]])
        with self.assertRaises(AssertionError):
            edges([["0", "0", "0"]])
        with self.assertRaises(AssertionError):
            edges([])


class Generator(unittest.TestCase):

    def test_copies_everything_but_the_sequencer(self):
        source = read(SOURCE_TOP)
        code, text, messages = generate(source)
        self.assertEqual(code, 0, messages)
        self.assertTrue(text.startswith("* Generated by flow/cosim_top.py"), text[:200])
        kept = [line for line in source.splitlines() if not line.startswith("xseq ")]
        generated = text.splitlines()
        position = 0
        for line in kept:
            self.assertIn(line, generated[position:], f"line not copied in order: {line}")
            position = generated.index(line, position) + 1
        self.assertNotIn("rld_seq\n", text.replace("rld_seq.vvp", ""))
        self.assertEqual(len(re.findall(r"(?m)^aseq ", text)), 1)

    def test_matches_the_built_top(self):
        code, text, messages = generate(read(SOURCE_TOP))
        self.assertEqual(code, 0, messages)
        body = text.splitlines()[1:]
        self.assertEqual(body, read(TOP).splitlines()[1:], "build/cosim/rld_top.spice is stale")

    def assertRefused(self, case, words):
        code, text, messages = generate(read(os.path.join(CASES, case)))
        self.assertNotEqual(code, 0, f"{case}: accepted")
        self.assertIsNone(text, f"{case}: wrote a top level")
        self.assertIn(words, messages)

    def test_missing_sequencer_fails(self):
        self.assertRefused("top_no_seq.spice", "no xseq line")

    def test_doubled_sequencer_fails(self):
        self.assertRefused("top_two_seq.spice", "more than once")

    def test_other_ports_fail(self):
        self.assertRefused("top_seq_ports.spice", "xseq ports are")


if __name__ == "__main__":
    unittest.main(verbosity=2)
