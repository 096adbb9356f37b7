"""Merging of the extracted core's parallel fingers"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import reduce  # noqa: E402

CASE = pathlib.Path(__file__).resolve().parent / "cases" / "reduce" / "core.spice"


class ReduceTest(unittest.TestCase):

    def setUp(self):
        self.lines = reduce.reduce(CASE.read_text().splitlines())
        self.devices = [line.split() for line in self.lines if line.startswith("XM")]

    def test_fingers_with_swapped_terminals_merge(self):
        merged = self.devices[0]
        self.assertEqual(merged[1:6], ["a", "g", "b", "vss", "sg13_lv_nmos"])
        sizes = dict(word.split("=") for word in merged[6:])
        self.assertEqual(sizes["ng"], "2")
        self.assertAlmostEqual(float(sizes["w"]), 20e-6)
        # the second finger's source is the merged drain
        self.assertAlmostEqual(float(sizes["ad"]), 6e-12)
        self.assertAlmostEqual(float(sizes["as"]), 5e-12)
        self.assertAlmostEqual(float(sizes["pd"]), 24e-6)
        self.assertAlmostEqual(float(sizes["ps"]), 20e-6)

    def test_other_gate_stays_apart_and_shorted_dummy_goes(self):
        self.assertEqual(len(self.devices), 2)
        self.assertEqual(self.devices[1][2], "vdd")

    def test_capacitors_sum_per_pair(self):
        capacitors = {tuple(line.split()[1:3]): float(line.split()[3]) for line in self.lines if line.startswith("CW")}
        self.assertAlmostEqual(capacitors[("a", "b")], 2e-15)
        self.assertAlmostEqual(capacitors[("g", "vss")], 2e-16)
        self.assertEqual(len(capacitors), 2)

    def test_mim_passes_through(self):
        self.assertIn("X4 a b cap_cmim l=10u w=10u", self.lines)

    def test_garbled_netlist_fails(self):
        with self.assertRaises(ValueError):
            reduce.reduce(["* nothing", "Q1 a b c npn"])
        with self.assertRaises(ValueError):
            reduce.reduce(["Cw0 a b lots"])
        with self.assertRaises(ValueError):
            reduce.reduce(["* no subcircuit"])
        with self.assertRaises(ValueError):
            reduce.reduce([".subckt core a b", "Cw0 a b 1f"])


if __name__ == "__main__":
    unittest.main()
