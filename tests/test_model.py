"""Channel model tests"""

import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from pamphase import etf, loop, model

ROOT = Path(__file__).resolve().parent.parent
ICARUS = ROOT / "build" / "model" / "model_run.vvp"
VERILATOR = ROOT / "build" / "model" / "verilator" / "model_run"
SPEC = importlib.util.spec_from_file_location("channel_post", ROOT / "bench" / "channel_post.py")
post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(post)

# Rounding of the controller: Q.8 results and the correction per weighted count in Q.20
RESULT_LSB = 2.0 ** -8
SCALE_LSB = 2.0 ** -20


def build(tool):
    print(f"building the model with {tool}")
    run = subprocess.run([str(ROOT / "model" / "build.sh"), tool], cwd=ROOT, capture_output=True,
                         text=True, timeout=600)
    if run.returncode != 0:
        raise RuntimeError(f"model/build.sh {tool} failed:\n{run.stdout}\n{run.stderr}")


def run_model(text, binary=ICARUS, arguments=None):
    """Run the model on a parameter file's text; returns (exit code, output, record)"""
    with tempfile.TemporaryDirectory() as folder:
        parameters = Path(folder) / "channel.params"
        log = Path(folder) / "controller.log"
        parameters.write_text(text)
        if arguments is None:
            arguments = [f"+params={parameters}", f"+log={log}"]
        command = (["vvp", "-n", str(binary)] if binary.suffix == ".vvp" else [str(binary)]) + arguments
        run = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
        record = log.read_text() if log.exists() else ""
    return run.returncode, run.stdout + run.stderr, record


def ideal(temperature=62.5, millivolts=0.8, **changes):
    values = model.ideal_parameters(temperature, millivolts)
    values.update(changes)
    return model.parameter_file(values, "test case")


class ParameterFileTest(unittest.TestCase):

    def test_command(self):
        # The command writes every parameter, each reading back to the model's value
        run = subprocess.run([sys.executable, "-m", "pamphase", "model-params", "125", "--mv", "1.6",
                              "--delay", "-2"], cwd=ROOT, capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stderr)
        lines = run.stdout.splitlines()
        self.assertTrue(lines[0].startswith("# Ideal channel model: ETF at 125 C and 1.6 mV"))
        values = dict(line.split(" = ") for line in lines[1:])
        self.assertEqual(list(values), list(model.NAMES))
        expected = model.ideal_parameters(125.0, 1.6, delay=-2.0)
        for name in model.NAMES:
            self.assertEqual(float(values[name]), expected[name], name)
        self.assertEqual(float(values["etf_step0"]), loop.etf_steps(125.0, 1.0, -2.0)[0])
        self.assertEqual(float(values["dac_step1"]), loop.dac_steps(1.0, -2.0)[1])
        # The unit of loop.calibrate, 1.4 / 14 as rounded
        self.assertEqual(float(values["dac_mv_per_code"]), 1.4 / 14)
        self.assertAlmostEqual(float(values["dac_mv_per_code"]), 0.1, delta=1e-15)

    def test_refusals(self):
        for arguments, message in [(("300",), "outside the model's range"),
                                   (("62.5", "--mv", "0"), "must be positive"),
                                   (("62.5", "--gain", "-1"), "must be positive"),
                                   (("62.5", "--delay", "nan"), "must be finite")]:
            with self.subTest(arguments=arguments):
                run = subprocess.run([sys.executable, "-m", "pamphase", "model-params", *arguments],
                                     cwd=ROOT, capture_output=True, text=True, timeout=120)
                self.assertNotEqual(run.returncode, 0)
                self.assertEqual(run.stdout, "")
                self.assertIn(message, run.stderr)
        with self.assertRaisesRegex(ValueError, "parameters missing: leakage"):
            model.parameter_file({name: 0.0 for name in model.NAMES if name != "leakage"}, "test")


class IdealModelTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        build("icarus")

    def convert(self, text):
        code, output, record = run_model(text)
        self.assertEqual(code, 0, output)
        return post.read_record(record)

    def test_against_loop(self):
        # Known counts of the ideal loop, and the loop itself, at the span's ends and middle
        counts = {0.0: 29, 62.5: 64, 125.0: 99}
        weighted, correction = loop.calibrate(model.IDEAL_DAC_MV)
        for temperature in (0.0, 62.5, 125.0):
            for millivolts in (0.8, 1.6):
                with self.subTest(temperature=temperature, millivolts=millivolts):
                    print(f"model at {temperature:g} C and {millivolts:g} mV")
                    calibration, conversion = self.convert(ideal(temperature, millivolts))
                    count = loop.convert(loop.etf_steps(temperature, millivolts))[0]
                    self.assertEqual(count, counts[temperature])
                    self.assertEqual(conversion["count"], count)
                    self.assertEqual(calibration["weighted"], weighted)
                    self.assertEqual(calibration["weighted"], 875)
                    self.assertAlmostEqual(calibration["correction"], correction, delta=1e-6)
                    self.assertAlmostEqual(conversion["result"],
                                           loop.calibrated_result(count, correction), delta=RESULT_LSB / 2)
                    self.assertFalse(conversion["overrange"])

                    # The decoder reads the result within half a code (about 0.13 deg)
                    self.assertAlmostEqual(loop.decode(conversion["result"]), etf.phase(temperature),
                                           delta=0.13)

    def test_delay(self):
        # A 1 deg signal-path delay: W = 903 and a correction of 4.0509 codes
        values = model.ideal_parameters(62.5, 0.8, delay=1.0)
        calibration, conversion = self.convert(model.parameter_file(values, "delay"))
        weighted, correction = loop.calibrate(model.IDEAL_DAC_MV, delay=1.0)
        count = loop.convert(loop.etf_steps(62.5, 0.8, 1.0))[0]
        self.assertEqual((calibration["weighted"], conversion["count"]), (903, 68))
        self.assertEqual((calibration["weighted"], conversion["count"]), (weighted, count))
        tolerance = SCALE_LSB / 2 * abs(weighted - 875) + 1e-6
        self.assertAlmostEqual(calibration["correction"], correction, delta=tolerance)
        self.assertAlmostEqual(conversion["result"], loop.calibrated_result(count, correction),
                               delta=RESULT_LSB / 2 + tolerance)

    def test_output_offset(self):
        # An offset after the choppers changes sign at the chop, as in the loop with swap;
        # 0.05 mV demodulated moves the calibration by 7 weighted counts but not the count
        offset = 0.05
        text = ideal(output_offset_v=model.IDEAL_GAIN * offset, output_offset_chop_v=-model.IDEAL_GAIN * offset)
        calibration, conversion = self.convert(text)
        weighted, _ = loop.calibrate(model.IDEAL_DAC_MV, offset=offset)
        count = loop.convert(loop.etf_steps(62.5, 0.8), offset=offset)[0]
        self.assertEqual((calibration["weighted"], conversion["count"]), (882, 64))
        self.assertEqual((calibration["weighted"], conversion["count"]), (weighted, count))

    def test_offset_that_keeps_its_sign(self):
        # Equal offsets with the chop low and high act as a step added to both references
        offset = 0.05
        text = ideal(output_offset_v=model.IDEAL_GAIN * offset, output_offset_chop_v=model.IDEAL_GAIN * offset)
        _, conversion = self.convert(text)
        step0, step1 = loop.etf_steps(62.5, 0.8)
        count = loop.convert((step0 + offset, step1 + offset))[0]
        print(f"\n  common offset of {offset} mV: count {conversion['count']}")
        self.assertEqual(conversion["count"], count)
        self.assertGreater(count, 64)

    def test_leakage(self):
        # Leakage pulls the count towards half the span: 29 rises at 0 C
        _, conversion = self.convert(ideal(0.0, 0.8, leakage=0.2))
        self.assertGreater(conversion["count"], 29)
        self.assertLess(conversion["count"], 64)

    def test_overrange(self):
        values = model.ideal_parameters(62.5, 0.8)
        values |= {"etf_step0": -0.1, "etf_step1": -0.3, "etf_step0_chop": -0.1, "etf_step1_chop": -0.3}
        _, conversion = self.convert(model.parameter_file(values, "below the span"))
        self.assertEqual(conversion["count"], 0)
        self.assertTrue(conversion["overrange"])

    def test_late_decision(self):
        # A decision at or after the controller's clock is flagged and fails the run
        for delay in (15.0, 20.0):
            with self.subTest(delay=delay):
                code, output, _ = run_model(ideal(comparator_delay_ns=delay))
                self.assertNotEqual(code, 0)
                self.assertIn("not before the controller clock", output)
                self.assertRegex(output, r"late_decisions = [1-9]")
        code, output, _ = run_model(ideal(comparator_delay_ns=14.9))
        self.assertEqual(code, 0, output)
        self.assertIn("late_decisions = 0", output)

    def test_refusals(self):
        text = ideal()
        lines = text.splitlines()
        cases = [("\n".join(line for line in lines if not line.startswith("leakage")), "lacks leakage"),
                 (text.replace("etf_mv = 0.8", "etf_mv = 0.8x"), "is not a number"),
                 (text.replace("etf_mv = 0.8", "etf_mv = nan"), "is not a number"),
                 (text.replace("etf_mv = 0.8", "etf_mv = "), "is not 'name = value'"),
                 (text.replace("etf_mv = 0.8", "etf_mv 0.8"), "is not 'name = value'"),
                 (text.replace("etf_mv = 0.8", "etf_mv = 0.8 0.9"), "is not 'name = value'"),
                 (text + "etf_mv = 0.8\n", "given twice"),
                 (text + "etf_gain = 1\n", "unknown parameter 'etf_gain'"),
                 (text.replace("leakage = 0.0", "leakage = 1.5"), "must lie in -0.1 to 1"),
                 (text.replace("leakage = 0.0", "leakage = -0.2"), "must lie in -0.1 to 1"),
                 (text.replace("gain_v_per_mv = 0.125", "gain_v_per_mv = 0"), "must be positive"),
                 ("", "lacks gain_v_per_mv")]
        for parameters, message in cases:
            with self.subTest(message=message):
                code, output, record = run_model(parameters)
                self.assertNotEqual(code, 0)
                self.assertIn(message, output)
                self.assertEqual(record, "")

        code, output, _ = run_model(text, arguments=[])
        self.assertNotEqual(code, 0)
        self.assertIn("no parameter file", output)
        code, output, _ = run_model(text, arguments=["+params=no_such_file.params"])
        self.assertNotEqual(code, 0)
        self.assertIn("cannot open", output)

    def test_comments_and_order(self):
        # Comments, blank lines and any order of the lines read the same
        text = ideal()
        lines = text.splitlines()
        shuffled = "\n\n# reordered\n" + "\n".join(reversed(lines[1:])) + "  # last\n"
        self.assertEqual(self.convert(shuffled), self.convert(text))


class SimulatorTest(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        build("icarus")
        build("verilator")

    def test_same_records(self):
        # Icarus and Verilator give the same record for the same parameters
        cases = [ideal(0.0, 1.6), ideal(125.0, 0.8),
                 model.parameter_file(model.ideal_parameters(62.5, 0.8, delay=1.0), "delay"),
                 ideal(62.5, 0.8, leakage=0.01, hold_loss=0.03, output_offset_v=0.002,
                       comparator_offset_v=-0.004, comparator_delay_ns=2.0, gain_v_per_mv=0.11),
                 ideal(62.5, 0.8, etf_sel_change=0.02, etf_reset_v_per_mv=0.001, dac_tail0=0.01,
                       dac_tail1=-0.02, output_offset_v=0.001, output_offset_chop_v=-0.0005,
                       reset_release_v=0.0003)]
        for index, text in enumerate(cases):
            with self.subTest(case=index):
                icarus = run_model(text, ICARUS)
                verilator = run_model(text, VERILATOR)
                self.assertEqual(icarus[0], 0, icarus[1])
                self.assertEqual(verilator[0], 0, verilator[1])
                self.assertTrue(icarus[2])
                self.assertEqual(icarus[2], verilator[2])


if __name__ == "__main__":
    unittest.main()


class MeasuredParametersTest(unittest.TestCase):

    @staticmethod
    def measured(gain=0.01, temperature=62.5):
        ideal0, ideal1 = loop.etf_steps(temperature, 1.0)
        dac0, dac1 = loop.dac_steps(1.0)
        return {"etf_step0_v_per_mv": gain * ideal0, "etf_step1_v_per_mv": gain * ideal1,
                "etf_step0_chop_v_per_mv": gain * ideal0, "etf_step1_chop_v_per_mv": gain * ideal1,
                "dac_step0_chop_v": gain * 1.4 * dac0, "dac_step1_chop_v": gain * 1.4 * dac1,
                "etf_sel_change_v_per_mv": gain * 0.01, "etf_reset_v_per_mv": 1e-4,
                "dac_step0_v": gain * 1.4 * dac0, "dac_step1_v": gain * 1.4 * dac1,
                "dac_tail0_v": 2e-4, "dac_tail1_v": -3e-4, "leak_per_period": 0.006, "hold_gain": 0.91,
                "hold_step_v": 2e-5, "offset_v": -4e-5, "offset_chop_v": 4.1e-5, "reset_release_v": 1e-5,
                "comparator_offset_v": 2e-3, "comparator_delay_ns": 1.3, "clock_lag_ns": 19.0}

    def test_ideal_channel_reads_as_the_ideal_model(self):
        # A channel whose steps are the ideal demodulator's times 10 mV/mV
        for temperature in (0.0, 125.0):
            values = model.measured_parameters(self.measured(0.01, temperature), temperature, 0.8)
            ideal = model.ideal_parameters(temperature, 0.8)
            self.assertAlmostEqual(values["gain_v_per_mv"], 0.01, delta=1e-12)
            for name in ("etf_step0", "etf_step1", "dac_step0", "dac_step1", "etf_step0_chop", "etf_step1_chop",
                         "dac_step0_chop", "dac_step1_chop", "dac_mv_per_code", "etf_mv"):
                self.assertAlmostEqual(values[name], ideal[name], delta=1e-9, msg=name)

    def test_units_and_signs(self):
        values = model.measured_parameters(self.measured(), 62.5, 0.8)
        self.assertAlmostEqual(values["dac_tail0"], 2e-4 / (0.01 * 1.4), delta=1e-12)
        self.assertAlmostEqual(values["dac_tail1"], -3e-4 / (0.01 * 1.4), delta=1e-12)
        self.assertAlmostEqual(values["etf_sel_change"], 0.01, delta=1e-12)
        self.assertAlmostEqual(values["hold_loss"], 0.09, delta=1e-12)
        self.assertEqual(values["output_offset_v"], -4e-5)
        self.assertEqual(values["output_offset_chop_v"], 4.1e-5)
        # The block run's threshold is where the decision turns to 1, so the model adds its negative
        self.assertEqual(values["comparator_offset_v"], -2e-3)
        self.assertEqual(values["clock_lag_ns"], 19.0)

    def test_swapped_references_fail(self):
        measured = self.measured()
        measured["etf_step0_v_per_mv"], measured["etf_step1_v_per_mv"] = (measured["etf_step1_v_per_mv"],
                                                                          measured["etf_step0_v_per_mv"])
        with self.assertRaisesRegex(ValueError, "straddle"):
            model.measured_parameters(measured, 62.5, 0.8)

    def test_missing_or_garbled_figure_fails(self):
        measured = self.measured()
        del measured["clock_lag_ns"]
        with self.assertRaisesRegex(ValueError, "clock_lag_ns"):
            model.measured_parameters(measured, 62.5, 0.8)
        measured = self.measured()
        measured["leak_per_period"] = "nan"
        with self.assertRaises(ValueError):
            model.measured_parameters(measured, 62.5, 0.8)
