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
