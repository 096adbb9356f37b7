"""Stop-rate decks and the reading of their logs"""

import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import stops  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "stops"


def read(name):
    return (CASES / name).read_text()


class OutcomeTest(unittest.TestCase):
    def test_finished(self):
        result = stops.outcome(read("finished.log"), 0, 3)
        self.assertEqual((result.state, result.decisions), ("finished", 3))
        self.assertAlmostEqual(result.end_time, 4e-6, delta=1e-12)

    def test_finish_short_of_the_plan_fails(self):
        for periods in (2, 4, 100):
            self.assertEqual(stops.outcome(read("finished.log"), 0, periods).state, "failed")

    def test_crash_after_the_count_fails(self):
        self.assertEqual(stops.outcome(read("finished.log"), 1, 3).state, "failed")

    def test_stopped(self):
        # a clock-and-comparator deck that stopped at its 111th comparator clock, with the
        # stop-rate deck's count lines
        result = stops.outcome(read("stopped.log"), 1, 300)
        self.assertEqual((result.state, result.decisions, result.event), ("stopped", 110, "comparator clock"))
        self.assertAlmostEqual(result.end_time, 111.918e-6, delta=1e-12)

    def test_stop_with_a_count_off_the_time_fails(self):
        for count in ("1.090000e+02", "1.130000e+02"):
            log = read("stopped.log").replace("comparator_clocks = 1.110000e+02", f"comparator_clocks = {count}")
            self.assertEqual(stops.outcome(log, 1, 300).state, "failed")

    def test_stop_without_its_last_point_fails(self):
        log = read("stopped.log").replace("end_time = 1.119180e-04", "end_time = 1.129180e-04")
        self.assertEqual(stops.outcome(log, 1, 300).state, "failed")

    def test_garbled_count_fails(self):
        self.assertEqual(stops.outcome(read("garbled.log"), 0, 3).state, "failed")

    def test_missing_count_fails(self):
        self.assertEqual(stops.outcome(read("crashed.log"), -11, 3).state, "failed")
        self.assertEqual(stops.outcome(read("crashed.log"), 0, 3).state, "failed")

    def test_empty_log_fails(self):
        self.assertEqual(stops.outcome("", 0, 3).state, "failed")


class TimingTest(unittest.TestCase):
    def test_decisions_before(self):
        # period 5's decision lies between 5.910 and 5.930 us
        self.assertEqual(stops.decisions_before(5.9205e-6, 930e-9), 4)
        self.assertEqual(stops.decisions_before(5.9205e-6, 910e-9), 5)
        self.assertEqual(stops.decisions_before(0.5e-6, 930e-9), 0)
        self.assertEqual(stops.decisions_before(101e-6, 930e-9), 100)

    def test_events(self):
        self.assertEqual(stops.event_at(17.3265e-6), "first reference")
        self.assertEqual(stops.event_at(17.4160e-6), "second reference")
        self.assertEqual(stops.event_at(17.9210e-6), "comparator clock")
        self.assertEqual(stops.event_at(17.9450e-6), "controller clock")
        self.assertEqual(stops.event_at(17.6000e-6), "other")
        self.assertEqual(stops.event_at(17.0100e-6), "other")


class SequenceTest(unittest.TestCase):
    def test_seeded(self):
        first = stops.sequence("1/tt/0", 200, 3e-3)
        self.assertEqual(first, stops.sequence("1/tt/0", 200, 3e-3))
        self.assertNotEqual(first, stops.sequence("1/tt/1", 200, 3e-3))
        self.assertEqual(len(first), 201)

    def test_inputs_near_balance(self):
        targets = [period.target for period in stops.sequence("1/tt/0", 2000, 3e-3)[1:]]
        self.assertTrue(all(3e-6 <= abs(target) <= 3e-3 for target in targets))
        self.assertTrue(any(abs(target) < 3e-5 for target in targets))
        positive = sum(target > 0 for target in targets)
        self.assertTrue(800 < positive < 1200)

    def test_holds_come_with_a_chop_change(self):
        periods = stops.sequence("1/tt/0", 2000, 3e-3)
        holds = [index for index, period in enumerate(periods) if period.hold]
        self.assertTrue(50 < len(holds) < 250)
        self.assertTrue(all(periods[index].chop != periods[index - 1].chop for index in holds))
        self.assertTrue(all(not periods[index + 1].hold for index in holds if index + 1 < len(periods)))

    def test_drive_sign_follows_the_chop(self):
        periods = [stops.Period(5e-3, 0, 0), stops.Period(2e-3, 0, 0), stops.Period(2e-3, 1, 0)]
        levels = [float(value) for value in stops.drive_points(periods, 1.2, 1).split()[1::2]]
        self.assertAlmostEqual(levels[-3], 0.601)
        self.assertAlmostEqual(levels[-1], 0.599)
        times = [float(value) for value in stops.drive_points(periods, 1.2, 1).split()[0::2]]
        self.assertEqual(times, sorted(times))
        self.assertAlmostEqual(times[-2], 1e-6 + stops.DRIVE_TIME)

    def test_controls_set_a_period_ahead(self):
        periods = [stops.Period(5e-3, 0, 0), stops.Period(1e-3, 1, 0), stops.Period(1e-3, 0, 1)]
        lines = stops.source_file(periods).splitlines()
        self.assertEqual(lines, ["0 0s 0s", "5e-07 1s 0s", "1.5e-06 0s 1s"])


if __name__ == "__main__":
    unittest.main()
