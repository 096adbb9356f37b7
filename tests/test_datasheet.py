"""Datasheet table tests"""

import tempfile
import unittest
from pathlib import Path

from pamphase import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"

RESIDUAL = {"name": "residual", "min": -0.75, "max": 0.75, "unit": "deg",
            "about": "Residual phase error (transistors, core extracted)"}
NOISE = {"name": "ota_noise", "max": 15, "unit": "nV/rtHz", "about": "OTA noise (core extracted)"}
YIELD = {"name": "low_voltage_yield", "min": 0.99, "about": "Share of samples (schematic)"}


class ValuesTest(unittest.TestCase):

    def test_read(self):
        values = datasheet.read_values(CASES / "values.csv")
        self.assertEqual(values["residual"][2], ("ss_cold", -0.81))
        self.assertEqual(len(values["function_typical"]), 2)

    def test_missing_or_garbled_fails(self):
        for name in ("absent.csv", "garbled.csv"):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.read_values(CASES / name)


class TableTest(unittest.TestCase):

    def test_worst_in_both_orders(self):
        # The value outside the limits is the worst, whichever comes first
        for values in ([("tt", -0.04), ("ss_cold", -0.81), ("ff_cold", 0.13)],
                       [("ff_cold", 0.13), ("ss_cold", -0.81), ("tt", -0.04)]):
            self.assertEqual(datasheet.worst(RESIDUAL, values), ("ss_cold", -0.81))
        for values in ([("tt", 10.2), ("ss_hot", 12.8)], [("ss_hot", 12.8), ("tt", 10.2)]):
            self.assertEqual(datasheet.worst(NOISE, values), ("ss_hot", 12.8))

    def test_reported_row_worst_is_largest_magnitude(self):
        reported = {"name": "model_residual", "unit": "deg", "about": "Model residual (model)"}
        for values in ([("tt", 0.035), ("ss_hot", -0.418)], [("ss_hot", -0.418), ("tt", 0.035)]):
            self.assertEqual(datasheet.worst(reported, values), ("ss_hot", -0.418))

    def test_views_and_states(self):
        values = datasheet.read_values(CASES / "values.csv")
        lines = datasheet.table([RESIDUAL, NOISE, YIELD], values).splitlines()
        residual, noise, held = lines[2].split(" | "), lines[3].split(" | "), lines[4].split(" | ")
        # Row, limit, schematic, extracted, model, RTL and flow, state
        self.assertIn("worst -0.81 (ss_cold)", residual[3])
        self.assertEqual(residual[-1], "missed |")
        self.assertIn("worst 12.8 (ss_hot)", noise[3])
        self.assertEqual(noise[-1], "met |")
        self.assertEqual(held[2], "not measured")
        self.assertEqual(datasheet.view({"about": "Phase noise (model)"}), "Model")
        self.assertEqual(datasheet.view({"about": "Failed checks (RTL and model)"}), "RTL and flow")

    def test_transistor_points(self):
        values = datasheet.read_values(CASES / "values.csv")
        points = datasheet.transistor_points(values)
        self.assertIn((0.0, 0.8, 0.2), points)
        self.assertIn((125.0, 1.6, 0.02), points)
        self.assertIn((62.5, 0.8, -0.04), points)
        with self.assertRaises(datasheet.DatasheetError):
            datasheet.transistor_points({"function_typical": [("tt", 0.1)]})


class ClockTextTest(unittest.TestCase):

    SAMPLE = {"name": "clocks_sample", "min": 3, "max": 10, "unit": "ns",
              "about": "Comparator clock after the later reference falls (schematic)"}

    def test_limit_says_where_a_delay_counts_from(self):
        self.assertEqual(datasheet.limit_text(self.SAMPLE), "3 to 10 ns after the later reference falls")
        # Only a delay row is counted from a point; a slack or a step is not
        self.assertEqual(datasheet.limit_text({"min": 5, "unit": "mV", "about": "Step after the chop (schematic)"}),
                         "at least 5 mV")
        self.assertEqual(datasheet.limit_text({"min": 0, "unit": "ns", "about": "Worst setup slack, 5% derate"}),
                         "at least 0 ns")

    def test_controller_clock_sums_at_one_corner(self):
        # Sums at one corner give 16.8 (ff_cold) and 39.1 (ss_hot), where each row's own extremes
        # summed would give 15.6 and 39.4; either order of the corners gives the same text
        sample = [("tt", 5.0), ("ss_hot", 8.7), ("ff_cold", 3.6), ("ss_cold", 9.0)]
        control = [("tt", 17.6), ("ss_hot", 30.4), ("ff_cold", 13.2), ("ss_cold", 12.0)]
        for order in (1, -1):
            values = {"clocks_sample": sample[::order], "clocks_control": control[::order]}
            self.assertEqual(datasheet.controller_clock_text(values),
                             "controller clock, 16.8 to 39.1 ns after both references fall")

    def test_controller_clock_needs_both_rows_at_the_same_corners(self):
        for values in ({"clocks_sample": [("tt", 5.0)]},
                       {"clocks_sample": [("tt", 5.0), ("ss_hot", 8.7)], "clocks_control": [("tt", 17.6)]},
                       datasheet.read_values(CASES / "values.csv")):
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.controller_clock_text(values)


class ReplaceTest(unittest.TestCase):

    def test_row_from_another_run(self):
        values = datasheet.read_values(CASES / "values.csv")
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "spec").mkdir()
            (Path(folder) / "spec" / "values.csv").write_text(
                "row,where,value,unit,netlist\nfunction_typical,tt etf_mv=0.8 etf_temp=0,-0.3,deg,schematic\n"
                "residual,tt etf_mv=0.8 etf_temp=0,9.9,deg,schematic\n")
            replaced = datasheet.replace_rows(values, "function_typical", folder)
            # Only the named row changes
            self.assertEqual(replaced["function_typical"], [("tt etf_mv=0.8 etf_temp=0", -0.3)])
            self.assertEqual(replaced["residual"], values["residual"])
            with self.assertRaises(datasheet.DatasheetError):
                datasheet.replace_rows(values, "ota_noise", folder)


class SweepTableTest(unittest.TestCase):

    def test_columns_and_overrange(self):
        curves = {"0.8 mV": [{"temperature": 0.0, "error_deg": 0.25}, {"temperature": 5.0, "error_deg": float("nan")}],
                  "1.6 mV": [{"temperature": 0.0, "error_deg": -0.5}, {"temperature": 5.0, "error_deg": 0.125}]}
        lines = datasheet.sweep_table(curves, "temperature", "ETF (C)").splitlines()
        self.assertEqual(lines[0], "| ETF (C) | 0.8 mV | 1.6 mV |")
        self.assertEqual(lines[2], "| 0 | +0.250 | -0.500 |")
        self.assertEqual(lines[3], "| 5 | overrange | +0.125 |")

    def test_corners_of_temperature_runs(self):
        values = {"phase_noise": [("tt temp=125", 0.0533), ("ss_hot temp=125", 0.0544)],
                  "residual_mismatch": [("tt sample 1", 0.002)]}
        self.assertEqual(datasheet.by_corner(values, "phase_noise"), {"tt": 0.0533, "ss_hot": 0.0544})
        self.assertEqual(datasheet.by_corner(values, "residual_mismatch"), {})


class PlotsTest(unittest.TestCase):

    def test_plots_from_the_case_values(self):
        from pamphase import plots

        values = datasheet.read_values(CASES / "values.csv")
        curves = {0.8: [{"temperature": 0.0, "error_deg": 0.1}, {"temperature": 125.0, "error_deg": -0.2}]}
        with tempfile.TemporaryDirectory() as folder:
            print("drawing the three datasheet plots from the case values")
            paths = [Path(folder) / name for name in ("span.png", "corners.png", "noise.png")]
            plots.span(curves, datasheet.transistor_points(values), paths[0])
            plots.corners(datasheet.by_corner(values, "residual"), datasheet.by_corner(values, "model_residual"),
                          paths[1])
            plots.noise(datasheet.by_corner(values, "phase_noise"), paths[2])
            for path in paths:
                self.assertEqual(path.read_bytes()[:8], b"\x89PNG\r\n\x1a\n")
                self.assertGreater(path.stat().st_size, 5000)

    def test_plot_of_garbled_points_fails(self):
        from pamphase import plots

        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises((KeyError, TypeError)):
                plots.span({0.8: [{"error_deg": 0.1}]}, [], Path(folder) / "span.png")


if __name__ == "__main__":
    unittest.main()
