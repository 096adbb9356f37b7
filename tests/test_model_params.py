"""Solving and reading of the model parameter runs"""

import contextlib
import io
import os
import pathlib
import re
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "bench"))
import model_params  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model_params"

KNOWN = {
    "etf_step0_v_per_mv": -6.1e-3,
    "etf_step1_v_per_mv": 4.3e-3,
    "dac_step0_v": 11.7e-3,
    "dac_step1_v": -10.2e-3,
    "etf_step0_chop_v_per_mv": -5.8e-3,
    "etf_step1_chop_v_per_mv": 4.6e-3,
    "dac_step0_chop_v": 11.1e-3,
    "dac_step1_chop_v": -10.7e-3,
    "leak_per_period": 4.5e-3,
    "offset_v": 0.31e-3,
    "offset_chop_v": -0.27e-3,
    "hold_gain": 0.962,
    "hold_step_v": 0.41e-3,
    "reset_release_v": 0.05e-3,
    "etf_reset_v_per_mv": -0.34e-3,
    "dac_tail0_v": 0.23e-3,
    "dac_tail1_v": -0.31e-3,
    "etf_sel_change_v_per_mv": 0.07e-3,
}

# error of the first ETF period, whose start state is not the sampled one
RESET_MISMATCH = 0.2e-3


def synthetic_samples(sequence, known, etf_mv):
    """State at each sample of a channel whose settled state follows the model

    The sample lags the settled state by the tail of the last period's
    reference: the DAC's tails, and ETF tails that differ by the sel change.
    """
    etf_tails = {0: 0.11e-3 * etf_mv, 1: (0.11e-3 + known["etf_sel_change_v_per_mv"]) * etf_mv}
    samples = []
    settled = 0.0
    tail = 0.0
    for index, period in enumerate(sequence):
        if period.role == "reset":
            settled = known["etf_reset_v_per_mv"] * etf_mv if period.heat else 0.0
            tail = 0.0
        elif period.role == "hold":
            settled = known["hold_gain"] * settled + known["hold_step_v"]
        else:
            step = known["offset_chop_v"] if period.chop else known["offset_v"]
            chop = "_chop" if period.chop else ""
            if period.role == "dac":
                step += known[f"dac_step{period.sel}{chop}_v"] * period.code / 14
            elif period.role == "etf":
                step += known[f"etf_step{period.sel}{chop}_v_per_mv"] * etf_mv
            if index > 0 and sequence[index - 1].int_rst:
                step += known["reset_release_v"] + (RESET_MISMATCH if period.heat else 0.0)
            settled = (1 - known["leak_per_period"]) * (settled - tail) + tail + step
            if period.role == "dac":
                tail = known[f"dac_tail{period.sel}_v"] * period.code / 14
            elif period.role == "etf":
                tail = etf_tails[period.sel]
            else:
                tail = 0.0
        samples.append(settled - tail)
    return samples


class SolveStepsTest(unittest.TestCase):
    def check(self, known, etf_mv=0.8):
        sequence = model_params.steps_sequence()
        solved = model_params.solve_steps(synthetic_samples(sequence, known, etf_mv), sequence, etf_mv)
        self.assertEqual(set(solved), set(known))
        for name, value in known.items():
            self.assertAlmostEqual(solved[name], value, delta=1e-9 + 1e-6 * abs(value), msg=name)

    def test_known_parameters(self):
        self.check(KNOWN)

    def test_references_in_both_orders(self):
        swapped = dict(KNOWN)
        swapped["etf_step0_v_per_mv"], swapped["etf_step1_v_per_mv"] = KNOWN["etf_step1_v_per_mv"], KNOWN["etf_step0_v_per_mv"]
        swapped["dac_step0_v"], swapped["dac_step1_v"] = KNOWN["dac_step1_v"], KNOWN["dac_step0_v"]
        swapped["dac_step0_chop_v"], swapped["dac_step1_chop_v"] = KNOWN["dac_step1_chop_v"], KNOWN["dac_step0_chop_v"]
        self.check(swapped)

    def test_offsets_in_both_orders(self):
        swapped = dict(KNOWN, offset_v=KNOWN["offset_chop_v"], offset_chop_v=KNOWN["offset_v"])
        self.check(swapped)

    def test_chop_steps_in_both_orders(self):
        swapped = dict(KNOWN)
        for name in ("etf_step0", "etf_step1"):
            swapped[f"{name}_v_per_mv"], swapped[f"{name}_chop_v_per_mv"] = KNOWN[f"{name}_chop_v_per_mv"], KNOWN[f"{name}_v_per_mv"]
        for name in ("dac_step0", "dac_step1"):
            swapped[f"{name}_v"], swapped[f"{name}_chop_v"] = KNOWN[f"{name}_chop_v"], KNOWN[f"{name}_v"]
        self.check(swapped)

    def test_amplitude_scales_out(self):
        self.check(KNOWN, etf_mv=1.6)

    def test_no_leak_and_gain_above_one(self):
        self.check(dict(KNOWN, leak_per_period=0.0, hold_gain=1.03, hold_step_v=-0.2e-3))

    def test_factor_of_two_is_seen(self):
        sequence = model_params.steps_sequence()
        doubled = dict(KNOWN, dac_step0_v=2 * KNOWN["dac_step0_v"])
        solved = model_params.solve_steps(synthetic_samples(sequence, doubled, 0.8), sequence, 0.8)
        self.assertAlmostEqual(solved["dac_step0_v"], 2 * KNOWN["dac_step0_v"], delta=1e-9)

    def test_short_samples_fail(self):
        sequence = model_params.steps_sequence()
        samples = synthetic_samples(sequence, KNOWN, 0.8)
        with self.assertRaises(model_params.ModelParamsError):
            model_params.solve_steps(samples[:-1], sequence, 0.8)

    def test_idle_at_one_state_fails(self):
        sequence = model_params.steps_sequence()
        flat = dict(KNOWN, dac_step0_v=0.0, dac_step1_v=0.0, dac_step0_chop_v=0.0, dac_step1_chop_v=0.0,
                    offset_v=0.0, reset_release_v=0.0)
        with self.assertRaises(model_params.ModelParamsError):
            model_params.solve_steps(synthetic_samples(sequence, flat, 0.8), sequence, 0.8)


class SequenceTest(unittest.TestCase):
    def test_controls_change_at_945_ns(self):
        sequence = model_params.steps_sequence()
        text = model_params.control_sources(sequence)
        hold = re.search(r"^vhold_b hold_b 0 pwl\((.*)\)$", text, re.M).group(1).split()
        index = next(number for number, period in enumerate(sequence) if period.role == "hold")
        self.assertEqual(hold[:2], ["0", "{vdd}"])
        self.assertAlmostEqual(float(hold[2]), (index - 1) * 1e-6 + 945e-9, delta=1e-12)
        self.assertEqual(hold[5], "0")
        self.assertAlmostEqual(float(hold[6]), index * 1e-6 + 945e-9, delta=1e-12)
        self.assertEqual(hold[9], "{vdd}")
        self.assertIn("xhold hold hold_b vdd 0 sg13g2_inv_2", text)

    def test_code_bits(self):
        period = model_params.Period("dac", code=14)
        self.assertEqual([period.level(f"code{bit}") for bit in (3, 2, 1, 0)], [1, 1, 1, 0])


class QuietChannelTest(unittest.TestCase):
    def test_only_the_comparator_clock_changes(self):
        original = (ROOT / "circuit/channel.spice").read_text()
        quiet = model_params.quiet_channel(original)
        changed = [(before, after) for before, after in zip(original.splitlines(), quiet.splitlines()) if before != after]
        self.assertEqual(len(original.splitlines()), len(quiet.splitlines()))
        self.assertEqual(len(changed), 3)
        self.assertTrue(changed[0][1].startswith(".subckt channel_quiet "))
        self.assertEqual(changed[1][1].split(), ["Xcomparator", "vdd", "vss", "outp", "outn", "vss", "comp", "comparator"])
        self.assertEqual(changed[2][1], ".ends channel_quiet")

    def test_missing_comparator_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.quiet_channel(".subckt channel a b\n.ends channel\n")


def search(threshold, search_periods, first_step=8e-3, ratio=0.8):
    """The comparator deck's search, played with an ideal comparator"""
    inputs, decisions = [], []
    trim = 0.0
    for index in range(search_periods + 1):
        if index > 0:
            trim -= first_step * ratio ** index * (1 if decisions[-1] > 0.6 else -1)
        inputs.append(trim)
        decisions.append(1.2 if trim > threshold else 0.0)
    return inputs, decisions


class SolveComparatorTest(unittest.TestCase):
    def solve(self, threshold, delays):
        search_periods, probes = model_params.comparator_sequence()
        inputs, decisions = search(threshold, search_periods)
        for sign in probes:
            inputs.append(inputs[search_periods] + sign * 0.5e-3)
            decisions.append(1.2 if sign > 0 else 0.0)
        clocks = [(search_periods + 1 + number) * 1e-6 + 920e-9 for number in range(len(probes))]
        outputs = [clock + delay for clock, delay in zip(clocks, delays)]
        return model_params.solve_comparator(inputs, decisions, search_periods, probes, clocks, outputs, 1.2)

    def test_threshold_and_sign(self):
        for threshold in (1.23e-3, -4.71e-3, 0.0):
            solved = self.solve(threshold, [1e-9] * 5)
            self.assertAlmostEqual(solved["comparator_offset_v"], threshold, delta=0.05e-3)

    def test_slowest_probe_in_both_orders(self):
        self.assertAlmostEqual(self.solve(1e-3, [1.3e-9, 1.1e-9, 1.7e-9, 2.5e-9, 1.3e-9])["comparator_delay_ns"], 2.5, delta=1e-6)
        self.assertAlmostEqual(self.solve(1e-3, [1.3e-9, 2.5e-9, 1.7e-9, 1.1e-9, 1.3e-9])["comparator_delay_ns"], 2.5, delta=1e-6)

    def test_probe_that_keeps_comp_is_not_timed(self):
        # find a threshold whose search ends with a 1, so the first probe (+) leaves comp high
        search_periods, _ = model_params.comparator_sequence()
        threshold = next(value * 1e-4 for value in range(-50, 50) if search(value * 1e-4, search_periods)[1][-1] > 0.6)
        self.assertAlmostEqual(self.solve(threshold, [9e-9, 1.1e-9, 1.7e-9, 2.5e-9, 1.3e-9])["comparator_delay_ns"], 2.5, delta=1e-6)

    def test_wrong_probe_decision_fails(self):
        search_periods, probes = model_params.comparator_sequence()
        inputs, decisions = search(1e-3, search_periods)
        inputs += [0.0] * len(probes)
        decisions += [0.0] * len(probes)
        with self.assertRaises(model_params.ModelParamsError):
            model_params.solve_comparator(inputs, decisions, search_periods, probes, [0.0] * 5, [1e-9] * 5, 1.2)

    def test_unbracketed_search_fails(self):
        search_periods, probes = model_params.comparator_sequence()
        inputs, decisions = search(50e-3, search_periods)
        inputs += [0.0] * len(probes)
        decisions += [1.2 if sign > 0 else 0.0 for sign in probes]
        with self.assertRaises(model_params.ModelParamsError):
            model_params.solve_comparator(inputs, decisions, search_periods, probes, [0.0] * 5, [1e-9] * 5, 1.2)


class ClockLagTest(unittest.TestCase):
    def test_shortest_lag_in_both_orders(self):
        clocks = [31.92e-6, 32.92e-6, 33.92e-6]
        for lags in ([21e-9, 19.5e-9, 20e-9], [19.5e-9, 20e-9, 21e-9]):
            controls = [clock + lag for clock, lag in zip(clocks, lags)]
            self.assertAlmostEqual(model_params.solve_clock_lag(clocks, controls)["clock_lag_ns"], 19.5, delta=1e-6)

    def test_controller_clock_before_the_comparator_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.solve_clock_lag([31.92e-6, 32.92e-6], [31.94e-6, 32.91e-6])

    def test_missing_clock_fails(self):
        for clocks, controls in (([], []), ([31.92e-6], [31.94e-6, 32.94e-6])):
            with self.assertRaises(model_params.ModelParamsError):
                model_params.solve_clock_lag(clocks, controls)


class ReadLogTest(unittest.TestCase):
    def read(self, name):
        return (CASES / name).read_text()

    def test_samples(self):
        self.assertEqual(model_params.read_indexed(self.read("steps.log"), "sample", 3), [0.0, 1.25e-3, -2.5e-4])

    def test_missing_sample_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.read_indexed(self.read("steps.log"), "sample", 4)

    def test_garbled_sample_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.read_indexed(self.read("garbled.log"), "sample", 3)

    def test_empty_log_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.read_indexed("", "sample", 1)

    def test_counts(self):
        counts = model_params.read_counts(self.read("steps.log"))
        self.assertEqual(counts, {"timepoints": 10072, "rejected": 262, "iterations": 20142})

    def test_missing_or_garbled_counts_fail(self):
        text = self.read("steps.log")
        for log in (self.read("garbled.log"), text.replace("Rejected timepoints = 262", "Rejected timepoints = 2.6e2"),
                    text + "Transient iterations = 20142\n"):
            with self.assertRaises(model_params.ModelParamsError):
                model_params.read_counts(log)

    def test_stop_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.check_log("model_steps", self.read("stopped.log"), 0)

    def test_stop_is_a_stop_whatever_the_exit_status(self):
        # ngspice -b exits with 1 after a stop in a deck with no control section
        for returncode in (1, 0):
            with self.assertRaises(model_params.TimestepStop):
                model_params.check_log("channel", self.read("stopped.log"), returncode)
        with self.assertRaises(model_params.ModelParamsError) as caught:
            model_params.check_log("channel", self.read("steps.log"), 1)
        self.assertNotIsInstance(caught.exception, model_params.TimestepStop)

    def test_failed_measure_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.check_log("model_steps", self.read("failed_measure.log"), 0)

    def test_exit_status_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.check_log("model_steps", self.read("steps.log"), 1)

    def test_clean_log_passes(self):
        model_params.check_log("model_steps", self.read("steps.log"), 0)

    def test_operating_point_warning_passes_and_error_fails(self):
        warned = "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nnoise_nv = 12.7\n"
        model_params.check_log("ota_noise", warned, 0)
        with self.assertRaises(model_params.ModelParamsError):
            model_params.check_log("ota_noise", warned + "Error: The operating point could not be simulated successfully.\n", 0)


class ParametersTest(unittest.TestCase):
    def test_header_values_are_kept(self):
        self.assertEqual(model_params.etf_params(".param vdd=1.2\n", 0, 1.6), (".param etf_temp=0 etf_mv=1.6", 0, 1.6))
        self.assertEqual(model_params.etf_params(".param etf_temp=0\n.param etf_mv=0.8\n", 0, 0.8), ("", 0, 0.8))
        self.assertEqual(model_params.etf_params(".param etf_temp=125\n", None, 1.6), (".param etf_mv=1.6", 125, 1.6))

    def test_defaults(self):
        self.assertEqual(model_params.etf_params(".param vdd=1.2\n"), (".param etf_temp=62.5 etf_mv=0.8", 62.5, 0.8))

    def test_header_disagreement_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.etf_params(".param etf_temp=0\n", 62.5, 0.8)

    def test_unfilled_token_fails(self):
        with self.assertRaises(model_params.ModelParamsError):
            model_params.fill("* deck\n.include @HEADER@\n@MEASURES@\n", {"HEADER": "h.spice"})


class CommandTest(unittest.TestCase):
    """The command with a stand-in for ngspice that prints a case log"""

    @staticmethod
    def fake_ngspice(folder, log_name, status):
        """A stand-in ngspice in folder/bin that prints a case log and exits with status; the PATH that finds it"""
        fake = folder / "bin" / "ngspice"
        fake.parent.mkdir()
        fake.write_text(f"#!/bin/sh\ncat {CASES / log_name}\nexit {status}\n")
        fake.chmod(0o755)
        return f"{fake.parent}{os.pathsep}{os.environ.get('PATH', '')}"

    def run_with(self, log_name, status=0):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
            (folder / "cells.spice").write_text("* cells\n")
            path = self.fake_ngspice(folder, log_name, status)
            arguments = ["--header", str(folder / "header.spice"), "--netlist", str(folder / "cells.spice"), "--folder", str(folder / "run")]
            with mock.patch.dict(os.environ, {"PATH": path}), contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
                status = model_params.main(arguments)
            return status, errors.getvalue(), (folder / "run" / "model_params.txt").exists()

    def test_missing_samples_fail(self):
        status, errors, written = self.run_with("steps.log")
        self.assertEqual(status, 1)
        self.assertIn("missing", errors)
        self.assertFalse(written)

    def test_garbled_samples_fail(self):
        status, errors, written = self.run_with("garbled.log")
        self.assertEqual(status, 1)
        self.assertIn("not a number", errors)
        self.assertFalse(written)

    def test_simulator_failure_fails(self):
        status, errors, written = self.run_with("steps.log", status=1)
        self.assertEqual(status, 1)
        self.assertIn("exited with 1", errors)
        self.assertFalse(written)

    def test_stopped_deck_raises_a_stop_with_its_seconds(self):
        # the real ngspice prints the stop and exits with 1 in batch mode
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            path = self.fake_ngspice(folder, "stopped.log", 1)
            with mock.patch.dict(os.environ, {"PATH": path, "SPICE_USERINIT_DIR": str(folder)}), \
                    contextlib.redirect_stdout(io.StringIO()):
                with self.assertRaises(model_params.TimestepStop) as caught:
                    model_params.run_deck(folder, "channel", "* deck\n")
            self.assertIn("17.9192 us", str(caught.exception))
            self.assertGreaterEqual(caught.exception.seconds, 0)


if __name__ == "__main__":
    unittest.main()
