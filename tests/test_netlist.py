"""Tests of scripts/netlist.py, the Verilog-to-SPICE netlist writer."""

import contextlib
import io
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import netlist  # noqa: E402

CASES = os.path.join(HERE, "cases")
SMALL = os.path.join(CASES, "netlist_small.v")
CELLS = os.path.join(CASES, "cells_small.spice")
EXPECTED = os.path.join(CASES, "netlist_small.spice")


class NetlistTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.output = os.path.join(self.folder.name, "out.spice")

    def tearDown(self):
        self.folder.cleanup()

    def run_writer(self, verilog, library=CELLS, top="small"):
        errors = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
            code = netlist.main([verilog, library, self.output, "--top", top])
        self.errors = errors.getvalue()
        return code

    def run_changed(self, old, new):
        with open(SMALL) as handle:
            text = handle.read()
        self.assertIn(old, text)
        path = os.path.join(self.folder.name, "changed.v")
        with open(path, "w") as handle:
            handle.write(text.replace(old, new, 1))
        return self.run_writer(path)

    # known answer

    def test_small_netlist(self):
        self.assertEqual(self.run_writer(SMALL), 0)
        with open(self.output) as got, open(EXPECTED) as expected:
            self.assertEqual(got.read(), expected.read())

    # inputs that must fail

    def test_missing_netlist(self):
        self.assertEqual(self.run_writer(os.path.join(CASES, "absent.v")), 1)
        self.assertIn('cannot read netlist', self.errors)
        self.assertFalse(os.path.exists(self.output))

    def test_missing_library(self):
        self.assertEqual(self.run_writer(SMALL, library=os.path.join(CASES, "absent.spice")), 1)
        self.assertIn('cannot read cell library', self.errors)

    def test_truncated_instance(self):
        self.assertEqual(self.run_changed("    .Y(_0_)\n  );", "    .Y(_0_)\n"), 1)
        self.assertIn('instance', self.errors)
        self.assertFalse(os.path.exists(self.output))

    def test_unknown_cell(self):
        self.assertEqual(self.run_changed("cell_nand2 _1_", "cell_nand3 _1_"), 1)
        self.assertIn('cell_nand3 is not in', self.errors)

    def test_open_pin(self):
        self.assertEqual(self.run_changed(".B(b),", ".B(),"), 1)
        self.assertIn('pin B is left open', self.errors)

    def test_missing_pin(self):
        self.assertEqual(self.run_changed("    .B(b),\n", ""), 1)
        self.assertIn("pins missing ['B']", self.errors)

    def test_constant_net(self):
        self.assertEqual(self.run_changed(".B(b)", ".B(1'h1)"), 1)
        self.assertIn('constant', self.errors)

    def test_ports_shorted(self):
        self.assertEqual(self.run_changed("assign z = _0_;", "assign z = y;"), 1)
        self.assertIn('shorted', self.errors)

    def test_wrong_top(self):
        self.assertEqual(self.run_writer(SMALL, top="large"), 1)
        self.assertIn('module large not found', self.errors)


if __name__ == "__main__":
    unittest.main()
