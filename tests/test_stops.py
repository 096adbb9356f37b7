"""Reading of the stop-deck logs"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import stops  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "stops"


class OutcomeTest(unittest.TestCase):
    def read(self, name):
        return (CASES / name).read_text()

    def test_stop_time(self):
        self.assertEqual(stops.outcome(self.read("stopped.log"), 0), "stops at 111.9180 us")

    def test_finished(self):
        self.assertEqual(stops.outcome(self.read("finished.log"), 0), "finishes")

    def test_crash_is_no_finish(self):
        self.assertEqual(stops.outcome(self.read("finished.log"), 1), "fails")

    def test_missing_models_fail(self):
        self.assertEqual(stops.outcome(self.read("no_models.log"), 0), "fails")

    def test_empty_log_fails(self):
        self.assertEqual(stops.outcome("", 0), "fails")


if __name__ == "__main__":
    unittest.main()
