"""Time points and integrator steps of a transient"""

import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import runstats  # noqa: E402


def write_raw(path, time, outp=None, outn=None, flags="real"):
    outp = np.zeros_like(time) if outp is None else outp
    outn = np.zeros_like(time) if outn is None else outn
    values = np.column_stack([time, outp, outn])
    header = ("Title: test\nDate: none\nPlotname: Transient Analysis\n"
              f"Flags: {flags}\nNo. Variables: 3\nNo. Points: {len(time)}\n"
              "Variables:\n\t0\ttime\ttime\n\t1\tv(outp)\tvoltage\n\t2\tv(outn)\tvoltage\nBinary:\n")
    path.write_bytes(header.encode() + values.astype(np.float64).tobytes())


class DistributionTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name) / "run.raw"

    def tearDown(self):
        self.folder.cleanup()

    def test_known_grid(self):
        # 5 ns steps over two periods, plus 50 points a period between 10 and 20 deg
        grid = np.arange(0, 2e-6, 5e-9)
        extra = np.concatenate([k * 1e-6 + np.linspace(30e-9, 50e-9, 50) for k in (0, 1)])
        write_raw(self.path, np.sort(np.concatenate([grid, extra])))
        time = runstats.read_raw(self.path)["time"]
        counts, capped = runstats.distribution(time, 0.0, 2e-6, step_cap=5e-9)
        self.assertAlmostEqual(counts.sum(), 250.0)
        self.assertAlmostEqual(counts[1], 5.5 + 50.0, delta=0.6)
        self.assertAlmostEqual(counts[20], 5.5, delta=0.6)
        self.assertGreater(capped, 0.7)
        self.assertLess(capped, 0.85)

    def test_truncated_file_fails(self):
        write_raw(self.path, np.arange(0, 1e-6, 5e-9))
        self.path.write_bytes(self.path.read_bytes()[:-80])
        with self.assertRaises(ValueError):
            runstats.read_raw(self.path)["time"]

    def test_text_without_data_fails(self):
        self.path.write_text("Title: test\nNo. Points: 3\n")
        with self.assertRaises(ValueError):
            runstats.read_raw(self.path)["time"]

    def test_steps_of_a_known_ramp(self):
        # outp rises 2 mV a period and outn falls 1 mV a period: 3 mV steps
        time = np.linspace(0, 5e-6, 5001)
        write_raw(self.path, time, 2e-3 * time / 1e-6, -1e-3 * time / 1e-6)
        steps = runstats.steps(runstats.read_raw(self.path), 1, 3)
        np.testing.assert_allclose(steps, [3e-3, 3e-3], rtol=1e-6)

    def test_step_difference_is_relative_to_the_reference(self):
        reference = [10e-3, -20e-3]
        self.assertAlmostEqual(runstats.worst_difference([10.01e-3, -20e-3], reference), 0.0005)
        self.assertAlmostEqual(runstats.worst_difference([10e-3, -20.04e-3], reference), 0.002)
        with self.assertRaises(ValueError):
            runstats.worst_difference([1.0], reference)

    def test_step_kinds_of_a_known_sequence(self):
        # alternating steps of +9 and -10 mV, with a leak of 1 % of the state a
        # period, then two periods that repeat the sign at +12 and +12.5 mV
        signs = [1, -1] * 6 + [1, 1, 1]
        state, states = 0.0, [0.0]
        for number, sign in enumerate(signs):
            if sign > 0:
                value = 12e-3 if number >= 13 else 9e-3
            else:
                value = -10e-3
            state += value - 0.01 * state
            states.append(state)
        time = np.arange(len(states)) * 1e-6 + runstats.SAMPLE_TIME
        write_raw(self.path, time, np.array(states), np.zeros(len(states)))
        kinds = runstats.step_classes(runstats.read_raw(self.path), 0, len(states) - 1)
        self.assertAlmostEqual(kinds[(1, -1)][0], 9e-3, delta=1e-9)
        self.assertAlmostEqual(kinds[(-1, 1)][0], -10e-3, delta=1e-9)
        self.assertAlmostEqual(kinds[(1, 1)][0], 12e-3, delta=1e-9)

    def test_kind_difference_picks_the_worst_in_either_order(self):
        reference = {(1, -1): (9e-3, 5), (-1, 1): (-10e-3, 5)}
        first = {(1, -1): (9.009e-3, 5), (-1, 1): (-10.02e-3, 5)}
        second = {(1, -1): (9.018e-3, 5), (-1, 1): (-10.01e-3, 5)}
        self.assertAlmostEqual(runstats.worst_class_difference(first, reference), 0.002)
        self.assertAlmostEqual(runstats.worst_class_difference(second, reference), 0.002)
        with self.assertRaises(ValueError):
            runstats.worst_class_difference({(1, 1): (1e-3, 2)}, reference)

    def test_periods_outside_the_run_fail(self):
        time = np.linspace(0, 2e-6, 201)
        write_raw(self.path, time)
        with self.assertRaises(ValueError):
            runstats.steps(runstats.read_raw(self.path), 1, 4)

    def test_empty_window_fails(self):
        with self.assertRaises(ValueError):
            runstats.distribution(np.arange(0, 1e-6, 5e-9), 2e-6, 3e-6)


if __name__ == "__main__":
    unittest.main()
