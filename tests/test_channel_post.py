"""Channel bench post script"""

import importlib.util
import io
import math
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

from pamphase import etf, loop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "channel_post"
SPEC = importlib.util.spec_from_file_location("channel_post", ROOT / "bench" / "channel_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

CALIBRATION = {"weighted": 875, "correction": 0.0}


def conversion(count, result, overrange=False):
    return {"count": count, "result": result, "overrange": overrange}


def run(case):
    output, errors = io.StringIO(), io.StringIO()
    with redirect_stdout(output), redirect_stderr(errors):
        code = post.main(CASES / case)
    values = {}
    for line in output.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            values[name] = float(value)
    return code, values, errors.getvalue()


class KnownAnswerTest(unittest.TestCase):

    def test_mean_count_reads_true_phase(self):
        mean = loop.mean_count(62.5)
        found = post.figures(62.5, CALIBRATION, conversion(64, mean))
        print(f"\n  mean count {mean:.4f} reads {found['calibrated_deg']:.4f} deg")
        self.assertAlmostEqual(found["error_deg"], 0.0, delta=0.005)
        self.assertAlmostEqual(found["true_deg"], etf.phase(62.5), places=9)

    def test_error_sign_and_size(self):
        # Four codes of 0.27 deg read about one degree high, and four low about one degree low
        mean = loop.mean_count(62.5)
        high = post.figures(62.5, CALIBRATION, conversion(68, mean + 4))["error_deg"]
        low = post.figures(62.5, CALIBRATION, conversion(60, mean - 4))["error_deg"]
        print(f"\n  +4 codes: {high:+.4f} deg, -4 codes: {low:+.4f} deg")
        self.assertGreater(high, 0.9)
        self.assertLess(high, 1.25)
        self.assertLess(low, -0.9)
        self.assertGreater(low, -1.25)

    def test_precal_uses_raw_count(self):
        mean = loop.mean_count(62.5)
        found = post.figures(62.5, CALIBRATION, conversion(round(mean) + 2, mean))
        self.assertAlmostEqual(found["error_deg"], 0.0, delta=0.005)
        self.assertGreater(found["precal_deg"], 0.4)
        self.assertLess(found["precal_deg"], 0.7)

    def test_other_temperature(self):
        mean = loop.mean_count(0.0)
        found = post.figures(0.0, CALIBRATION, conversion(29, mean))
        self.assertAlmostEqual(found["calibrated_deg"], etf.phase(0.0), delta=0.005)


class FolderTest(unittest.TestCase):

    def test_good_run(self):
        code, values, _ = run("good")
        self.assertEqual(code, 0)
        self.assertAlmostEqual(values["error_deg"], 0.0, delta=0.005)
        self.assertEqual(values["count"], 64)

    def test_overrange_has_no_phase(self):
        code, values, _ = run("overrange")
        self.assertEqual(code, 0)
        self.assertTrue(math.isnan(values["error_deg"]))
        self.assertTrue(math.isnan(values["precal_deg"]))

    def test_refused_runs(self):
        for case in ("garbled", "no_amplitude", "no_conversion", "missing"):
            with self.subTest(case=case):
                code, values, errors = run(case)
                self.assertEqual(code, 1)
                self.assertIn("error:", errors)
                self.assertNotIn("error_deg", values)

    def test_refused_record_lines(self):
        for text in ("conversion count=64 result=64.0 overrange=0\ncalibration weighted=875 correction=0.0\n",
                     "calibration weighted=875 correction=0.0\ncalibration weighted=875 correction=0.0\n",
                     "calibration weighted=875 correction=0.0\nconversion count=64 result=64.0 overrange=2\n"):
            with self.subTest(text=text):
                with self.assertRaises(post.RunError):
                    post.read_record(text)


if __name__ == "__main__":
    unittest.main()
