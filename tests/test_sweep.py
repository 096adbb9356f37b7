"""Model sweep tests"""

import subprocess
import unittest
from pathlib import Path

from pamphase import model, sweep

ROOT = Path(__file__).resolve().parent.parent


class DelayTest(unittest.TestCase):

    def test_fitted_delay_recovers_known_delays(self):
        for delay in (1.0, -2.5, 0.0):
            values = model.ideal_parameters(62.5, 0.8, delay=delay)
            self.assertAlmostEqual(sweep.fitted_delay(values, 62.5), delay, places=9)

    def test_delays_of_both_halves(self):
        values = model.ideal_parameters(62.5, 0.8, delay=1.0)
        values["etf_step0_chop"], values["etf_step1_chop"] = model.ideal_parameters(62.5, 0.8, delay=-2.0)["etf_step0"], \
            model.ideal_parameters(62.5, 0.8, delay=-2.0)["etf_step1"]
        low, high = sweep.fitted_delays(values, 62.5)
        self.assertAlmostEqual(low, 1.0, places=9)
        self.assertAlmostEqual(high, -2.0, places=9)

    def test_swapped_steps_fail(self):
        values = model.ideal_parameters(62.5, 0.8)
        values["etf_step0"], values["etf_step1"] = values["etf_step1"], values["etf_step0"]
        with self.assertRaises(ValueError):
            sweep.fitted_delay(values, 62.5)

    def test_at_point_moves_the_etf_only(self):
        values = model.ideal_parameters(62.5, 0.8, delay=1.0)
        moved = sweep.at_point(values, (1.0, 1.0), 0.0, 1.6)
        expected = model.ideal_parameters(0.0, 1.6, delay=1.0)
        for name in model.NAMES:
            self.assertEqual(moved[name], expected[name], name)


class ParameterFileTest(unittest.TestCase):

    def test_round_trip(self):
        values = model.ideal_parameters(125.0, 1.6)
        self.assertEqual(sweep.read_parameters(model.parameter_file(values, "case")), values)

    def test_garbled_or_missing_fails(self):
        text = model.parameter_file(model.ideal_parameters(62.5, 0.8), "case")
        for bad in (text.replace("leakage = 0.0\n", ""), text.replace("leakage = 0.0", "leakage 0.0"),
                    text.replace("leakage = 0.0", "leakage = zero"), text + "leakage = 0.0\n", ""):
            with self.assertRaises(ValueError):
                sweep.read_parameters(bad)


class IdealSweepTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        subprocess.run(["make", "-s", "model"], cwd=ROOT, check=True, timeout=300)

    def test_ideal_model_over_the_span(self):
        # The ideal loop reads within half a code (about 0.13 deg) everywhere, counts 29, 64 and 99
        values = model.ideal_parameters(62.5, 0.8)
        for temperature, count in ((0.0, 29), (62.5, 64), (125.0, 99)):
            found = sweep.point(values, (0.0, 0.0), temperature, 0.8)
            print(f"\n  {temperature:g} C: count {found['count']}, error {found['error_deg']:+.4f} deg")
            self.assertEqual(found["count"], count)
            self.assertLess(abs(found["error_deg"]), 0.13)

    def test_uncalibrated_delay_shows_before_calibration_only(self):
        # A 2 deg delay moves the raw count by about 8 codes; the calibration takes it out
        values = model.ideal_parameters(62.5, 0.8, delay=2.0)
        found = sweep.point(values, (2.0, 2.0), 62.5, 0.8)
        print(f"\n  2 deg delay: precal {found['precal_deg']:+.3f} deg, calibrated {found['error_deg']:+.3f} deg")
        self.assertGreater(found["precal_deg"], 1.5)
        self.assertLess(abs(found["error_deg"]), 0.3)


if __name__ == "__main__":
    unittest.main()
