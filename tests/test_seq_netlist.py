# Tests of the routed netlist's readers: its comparison with the kept copy, its SPICE
# subcircuit and the testbench's probes of its flops

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
COMPARE = os.path.join(ROOT, "flow", "seq_compare.py")
SPICE = os.path.join(ROOT, "flow", "seq_spice.py")
PROBES = os.path.join(ROOT, "tests", "seq_tb", "netlist_probes.py")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
KIT_SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
KIT_VERILOG = os.path.join(KIT, "verilog", "sg13g2_stdcell.v")
PORTS = ["clk", "en", "ready"]
TIMEOUT_S = 60

sys.path.insert(0, os.path.join(ROOT, "tests", "seq_tb"))
import netlist_probes  # noqa: E402
from seq_netlist import NetlistError, read_netlist  # noqa: E402,F401


def case(name):
    return os.path.join(CASES, name)


def run(command):
    result = subprocess.run([sys.executable] + command, capture_output=True, text=True,
                            timeout=TIMEOUT_S)
    return result.returncode, result.stdout, result.stderr


def spice(netlist, ports=PORTS):
    """Write a netlist case as SPICE; return (exit code, text or None, messages)."""
    with tempfile.TemporaryDirectory() as folder:
        out = os.path.join(folder, "out.spice")
        code, stdout, stderr = run([SPICE, case(netlist), "rld_seq", KIT_SPICE, KIT_VERILOG, out]
                                   + ports)
        text = None
        if os.path.isfile(out):
            with open(out) as handle:
                text = handle.read()
    return code, text, stdout + stderr


class Compare(unittest.TestCase):

    def changes(self, first, second):
        code, stdout, stderr = run([COMPARE, case(first), case(second)])
        self.assertEqual(code, 0, stderr)
        figures = [line for line in stdout.splitlines() if " = " in line]
        self.assertEqual(len(figures), 1, stdout)
        name, value = figures[0].split(" = ")
        self.assertEqual(name, "netlist_changes")
        return int(value), stdout

    def test_same_netlist(self):
        self.assertEqual(self.changes("seq_compare_base.v", "seq_compare_base.v")[0], 0)

    def test_renamed_net_is_no_change(self):
        for pair in (("seq_compare_base.v", "seq_compare_renamed.v"),
                     ("seq_compare_renamed.v", "seq_compare_base.v")):
            self.assertEqual(self.changes(*pair)[0], 0, pair)

    def test_moved_pin_changes_two_nets_in_each(self):
        for pair in (("seq_compare_base.v", "seq_compare_rewired.v"),
                     ("seq_compare_rewired.v", "seq_compare_base.v")):
            count, stdout = self.changes(*pair)
            self.assertEqual(count, 4, stdout)
            self.assertIn("_002_.A", stdout)

    def test_other_cell_type(self):
        count, stdout = self.changes("seq_compare_base.v", "seq_compare_other_cell.v")
        self.assertEqual(count, 2, stdout)
        self.assertIn("cell _002_ (sg13g2_nand2_1)", stdout)
        self.assertIn("cell _002_ (sg13g2_nor2_1)", stdout)

    def test_cut_netlist_fails(self):
        for pair in (("seq_compare_cut.v", "seq_compare_base.v"),
                     ("seq_compare_base.v", "seq_compare_cut.v")):
            code, stdout, stderr = run([COMPARE, case(pair[0]), case(pair[1])])
            self.assertNotEqual(code, 0)
            self.assertNotIn("netlist_changes", stdout)
            self.assertIn("seq_compare:", stderr)

    def test_missing_netlist_fails(self):
        code, stdout, stderr = run([COMPARE, case("seq_compare_base.v"), case("nofile.v")])
        self.assertNotEqual(code, 0)
        self.assertNotIn("netlist_changes", stdout)


class Spice(unittest.TestCase):

    def test_kit_pin_order_and_supplies(self):
        code, text, messages = spice("seq_compare_base.v")
        self.assertEqual(code, 0, messages)
        lines = text.splitlines()
        self.assertIn(".subckt rld_seq vddl vss clk en ready", lines)
        self.assertIn("xcount_0__DFF_PN0_ count_0 clk _000_ en vddl vss sg13g2_dfrbpq_1", lines)
        self.assertIn("x_002_ ready _000_ count_0 vddl vss sg13g2_nand2_1", lines)

    def test_port_order_follows_the_list(self):
        code, text, messages = spice("seq_compare_base.v", ["ready", "clk", "en"])
        self.assertEqual(code, 0, messages)
        self.assertIn(".subckt rld_seq vddl vss ready clk en\n", text)

    def test_dummy_loads_get_nets_of_their_own(self):
        code, text, messages = spice("seq_spice_two_loads.v")
        self.assertEqual(code, 0, messages)
        loads = [line.split() for line in text.splitlines() if line.startswith("xclkload")]
        self.assertEqual(len(loads), 2, text)
        outputs = {words[1] for words in loads}
        self.assertEqual(len(outputs), 2, loads)
        for words in loads:
            self.assertEqual(words[2], "clk", words)
            self.assertEqual(sum(line.split()[1:-1].count(words[1]) for line in text.splitlines()
                                 if line.startswith("x")), 1, words)

    def test_open_input_fails(self):
        code, text, messages = spice("seq_spice_open_input.v")
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)
        self.assertIn("input B of sg13g2_nand2_1 is not connected", messages)

    def test_other_ports_fail(self):
        code, text, messages = spice("seq_compare_base.v", ["clk", "en", "ready", "vddh_ok"])
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)

    def test_cut_netlist_fails(self):
        code, text, messages = spice("seq_compare_cut.v")
        self.assertNotEqual(code, 0)
        self.assertIsNone(text)


class Probes(unittest.TestCase):

    def test_base_case_lacks_the_synchronisers(self):
        with self.assertRaises(NetlistError) as raised:
            netlist_probes.probes(read_netlist(case("seq_compare_base.v")), "case")
        self.assertIn("no latch", str(raised.exception))

    def test_unknown_storage_cell_fails(self):
        netlist = read_netlist(case("seq_compare_base.v"))
        netlist.instances[0].kind = "sg13g2_sdfbbp_1"
        with self.assertRaises(NetlistError) as raised:
            netlist_probes.probes(netlist, "case")
        self.assertIn("no probe for storage cell", str(raised.exception))

    def test_escaped_names(self):
        self.assertEqual(netlist_probes.reference("count[0]$_DFF_PN0_", "CLK"),
                         "dut.\\count[0]$_DFF_PN0_ .CLK")
        self.assertEqual(netlist_probes.reference("hold_latch", "GATE"), "dut.hold_latch.GATE")
        self.assertEqual(netlist_probes.register("count[0]$_DFFE_PN0P_"), "count[0]")


if __name__ == "__main__":
    unittest.main(verbosity=2)
