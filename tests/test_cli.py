"""Command line tests"""

import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def pamphase(*arguments):
    return subprocess.run([sys.executable, "-m", "pamphase", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


class CommandTest(unittest.TestCase):

    def test_figures(self):
        cases = [(("phase", "0"), 35.032), (("phase", "62.5"), 44.036), (("phase", "125"), 52.695),
                 (("code", "62.5"), 64.071), (("code", "62.5", "--mv", "1.6", "--length", "256"), 128.142),
                 (("code", "62.5", "--mean"), 64.070), (("decode", "64.0704"), 44.036),
                 (("gain",), 1.978)]
        for arguments, expected in cases:
            with self.subTest(arguments=arguments):
                run = pamphase(*arguments)
                self.assertEqual(run.returncode, 0, run.stderr)
                self.assertAlmostEqual(float(run.stdout), expected, delta=0.001)

    def test_harmonics(self):
        run = pamphase("harmonics", "62.5")
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        self.assertEqual(lines[0], "dc = 1.2221")
        self.assertTrue(lines[2].startswith("r3 = 0.1901"))

    def test_refusals(self):
        cases = [(("phase", "abc"), "must be a number"),
                 (("phase", "nan"), "must be finite"),
                 (("phase", "300"), "outside the model's range"),
                 (("phase",), "required"),
                 (("code", "62.5", "--mv", "0"), "must be positive"),
                 (("code", "62.5", "--mv", "-0.8"), "must be positive"),
                 (("code", "62.5", "--length", "x"), "must be an integer"),
                 (("code", "190"), "outside the reference span"),
                 (("decode", "129"), "outside 0 to 128"),
                 (("decode", "-1"), "outside 0 to 128"),
                 (("decode", "NaN"), "must be finite"),
                 (("decode", "64", "--length", "4096"), "outside 0 to 2047"),
                 (("code", "62.5", "--mean", "--mv", "0"), "must be positive"),
                 (("harmonics", "-100"), "outside the model's range"),
                 (("frobnicate",), "invalid choice")]
        for arguments, message in cases:
            with self.subTest(arguments=arguments):
                run = pamphase(*arguments)
                self.assertNotEqual(run.returncode, 0)
                self.assertEqual(run.stdout, "")
                self.assertIn(message, run.stderr)

    def test_generated_first_lines(self):
        run = pamphase("etf-deck")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("python3 -m pamphase etf-deck", run.stdout.splitlines()[0])
        self.assertIn(".subckt etf inp inn centre heat vdd", run.stdout)
        run = pamphase("rtl-constants")
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertIn("python3 -m pamphase rtl-constants", run.stdout.splitlines()[0])


if __name__ == "__main__":
    unittest.main()
