"""Channel command bench tests"""

import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import channel_run  # noqa: E402

HEADER = """* tt etf_mv=1.6 etf_temp=0
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param etf_mv=1.6
.param etf_temp=0
"""


class DeckTest(unittest.TestCase):

    def test_run_parameters_come_last(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text(HEADER)
            deck = channel_run.channel_deck(header, pathlib.Path(folder) / "cells.spice", "./cosim.vvp")
        lines = deck.splitlines()
        last = {}
        for number, line in enumerate(lines):
            for name in ("etf_temp", "etf_mv", "reltol"):
                if line.lower().startswith((".param", ".option")) and f"{name}=" in line:
                    last[name] = (number, line)
        # The run's ETF point, not the deck's default of 62.5 C and 0.8 mV, is defined last
        self.assertIn("etf_temp=0", last["etf_temp"][1])
        self.assertIn("etf_mv=1.6", last["etf_mv"][1])
        # The deck's own reltol still follows the header's
        self.assertIn("reltol=1e-3", last["reltol"][1])
        self.assertTrue(deck.endswith(".end\n"))


class MarksTest(unittest.TestCase):

    def test_inner_marks_move_by_the_shift(self):
        deck = "* deck\nvmarks step_marks 0 pwl(0 0 326n 0 327n 0\n+ 916.5n 0 1u 0) r=0\nrmarks step_marks 0 1meg\n"
        moved = channel_run.shifted_marks(deck, 0.3e-9)
        self.assertIn("pwl(0.0000n 0 326.3000n 0 327.3000n 0 916.8000n 0 1000.0000n 0) r=0", moved)
        self.assertTrue(moved.startswith("* deck\nvmarks"))
        self.assertTrue(moved.endswith("rmarks step_marks 0 1meg\n"))

    def test_bench_marks_keep_their_count(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            header.write_text(HEADER)
            deck = channel_run.channel_deck(header, pathlib.Path(folder) / "cells.spice", "./cosim.vvp")
        before = channel_run.MARKS.search(deck)[2].replace("\n+", " ").split()[0::2]
        after = channel_run.MARKS.search(channel_run.shifted_marks(deck, -0.25e-9))[2].split()[0::2]
        self.assertEqual(len(before), len(after))
        for old, new in zip(before[1:-1], after[1:-1]):
            self.assertAlmostEqual(channel_run.time_value(new) - channel_run.time_value(old), -0.25e-9, delta=1e-15)

    def test_missing_garbled_or_doubled_marks_fail(self):
        marks = "vmarks step_marks 0 pwl(0 0 326n 0 327n 0 1u 0) r=0\n"
        for deck in ("* no marks\n", marks.replace("327n", "late"), marks + marks,
                     marks.replace("327n 0 1u", "327n 0 999.9n 0 1u")):
            with self.subTest(deck=deck):
                with self.assertRaises(channel_run.RunError):
                    channel_run.shifted_marks(deck, 0.3e-9)


class PointTest(unittest.TestCase):

    def test_matching_point_passes(self):
        channel_run.check_point({"bench_etf_temp": 0.0, "bench_etf_mv": 1.6},
                                {"SIGNOFF_ETF_TEMP": "0", "SIGNOFF_ETF_MV": "1.6"})
        channel_run.check_point({"bench_etf_temp": 62.5, "bench_etf_mv": 0.8}, {})

    def test_default_point_fails_when_the_run_moves_it(self):
        for environment in ({"SIGNOFF_ETF_TEMP": "0"}, {"SIGNOFF_ETF_MV": "1.6"}):
            with self.subTest(environment=environment):
                with self.assertRaises(channel_run.RunError):
                    channel_run.check_point({"bench_etf_temp": 62.5, "bench_etf_mv": 0.8}, environment)

    def test_garbled_setting_fails(self):
        with self.assertRaises(ValueError):
            channel_run.check_point({"bench_etf_temp": 62.5, "bench_etf_mv": 0.8}, {"SIGNOFF_ETF_TEMP": "warm"})


if __name__ == "__main__":
    unittest.main()
