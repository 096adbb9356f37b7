"""Worst sample of the swing sweep"""

import io
import contextlib
import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import swing_worst  # noqa: E402

LOG = """Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
p_high              =  9.432001e+00 at=  2.283331e-05
swing_mv = {value}
swing_margin_mv = 5.7422420000e+01
"""


class SwingWorstTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.runs = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write_run(self, sample, text):
        folder = self.runs / f"ss_hot_sample_{sample}"
        folder.mkdir()
        (folder / "run.log").write_text(text)

    def run_main(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = swing_worst.main([str(self.runs)])
        return status, output.getvalue()

    def test_reads_printed_value(self):
        value = swing_worst.read_figure(LOG.format(value="2.7577580000e+01"), "swing_mv")
        self.assertEqual(value, 27.57758)

    def test_known_summary(self):
        # 10, 20 and 60 mV: mean 30, sample sigma sqrt(700)
        summary = swing_worst.summarise({1: 10.0, 2: 60.0, 3: 20.0})
        self.assertEqual(summary["worst_sample"], 2)
        self.assertEqual(summary["worst"], 60.0)
        self.assertAlmostEqual(summary["mean"], 30.0)
        self.assertAlmostEqual(summary["sigma"], 26.4575131, places=6)
        self.assertEqual(summary["count"], 3)

    def test_unequal_values_in_both_orders(self):
        for first, second in ((31.5, 47.25), (47.25, 31.5)):
            with self.subTest(first=first, second=second):
                summary = swing_worst.summarise({1: first, 2: second})
                self.assertEqual(summary["worst"], 47.25)
                self.assertEqual(summary["worst_sample"], 1 if first > second else 2)

    def test_folders_pick_the_largest(self):
        self.write_run(1, LOG.format(value="3.1e+01"))
        self.write_run(2, LOG.format(value="4.5e+01"))
        self.write_run(10, LOG.format(value="2.2e+01"))
        status, output = self.run_main()
        self.assertEqual(status, 0)
        self.assertIn("worst_sample = 2", output)
        self.assertIn("worst = 45", output)
        self.assertIn("count = 3", output)

    def test_lowest_margin_in_both_orders(self):
        for first, second in ((-12.5, 40.0), (40.0, -12.5)):
            with self.subTest(first=first, second=second):
                summary = swing_worst.summarise({1: first, 2: second}, lowest=True)
                self.assertEqual(summary["worst"], -12.5)
                self.assertEqual(summary["worst_sample"], 1 if first < second else 2)

    def test_folders_pick_the_smallest_margin(self):
        margin = "margin_mv = {value}\n"
        self.write_run(1, margin.format(value="3.1e+01"))
        self.write_run(2, margin.format(value="-4.5e+00"))
        self.write_run(3, margin.format(value="2.2e+01"))
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            status = swing_worst.main([str(self.runs), "--figure", "margin_mv", "--lowest"])
        self.assertEqual(status, 0)
        self.assertIn("worst_sample = 2", output.getvalue())
        self.assertIn("worst = -4.5", output.getvalue())

    def test_missing_log_fails(self):
        self.write_run(1, LOG.format(value="3.1e+01"))
        (self.runs / "ss_hot_sample_2").mkdir()
        status, output = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("failed: sample 2", output)
        self.assertIn("count = 1", output)

    def test_missing_figure_fails(self):
        self.write_run(1, "ngspice stopped: timestep too small\n")
        status, output = self.run_main()
        self.assertEqual(status, 1)
        self.assertIn("failed: sample 1", output)

    def test_garbled_value_fails(self):
        for text in ("2.75.5e+01", "nan", "", "27.5 mV"):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    swing_worst.read_figure(LOG.format(value=text), "swing_mv")

    def test_repeated_figure_fails(self):
        text = LOG.format(value="3.1e+01") + "swing_mv = 3.2e+01\n"
        with self.assertRaises(ValueError):
            swing_worst.read_figure(text, "swing_mv")

    def test_empty_folder_fails(self):
        status, _ = self.run_main()
        self.assertEqual(status, 1)

    def test_missing_folder_fails(self):
        output = io.StringIO()
        with contextlib.redirect_stderr(output):
            status = swing_worst.main([str(self.runs / "absent")])
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main()
