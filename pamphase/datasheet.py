"""Datasheet of the readout channel from a sign-off run"""

import csv
import math
import re
import tomllib
from pathlib import Path

from . import etf, sweep

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ("Schematic", "Extracted", "Model", "RTL and flow")
SPAN_TEMPERATURES = [5.0 * index for index in range(26)]


class DatasheetError(Exception):
    pass


def read_rows(configuration=ROOT / "signoff" / "channel.toml"):
    """Rows of the configuration and the file it includes, in their order"""
    rows = []
    with open(configuration, "rb") as handle:
        main = tomllib.load(handle)
    included = main.get("include")
    if included:
        with open(ROOT / included, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += main.get("spec", [])
    if not rows:
        raise DatasheetError(f"{configuration} holds no rows")
    return rows


def read_values(path):
    """{row: [(where, value)]} of a run's spec/values.csv"""
    path = Path(path)
    if not path.exists():
        raise DatasheetError(f"{path} does not exist")
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} line {number}: value {record['value']!r} is not a number") from None
            found.setdefault(record["row"], []).append((record["where"], value))
    if not found:
        raise DatasheetError(f"{path} holds no values")
    return found


def view(row):
    """The view that a row's figure comes from, read from the end of its description"""
    about = row.get("about", "")
    match = re.search(r"\(([^()]*)\)\s*$", about)
    words = match[1].lower() if match else about.lower()
    if "model" in words and "rtl" not in words:
        return "Model"
    if "extracted" in words:
        return "Extracted"
    if "schematic" in words:
        return "Schematic"
    return "RTL and flow"


def counted_from(row):
    """Where a delay row counts from, read from its description ('X after Y (view)' gives ' after Y')"""
    if row.get("unit") != "ns":
        return ""
    match = re.search(r"\safter ([^()]*?)\s*\([^()]*\)\s*$", row.get("about", ""))
    return f" after {match[1]}" if match else ""


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}{unit}"
    elif low is not None:
        text = f"at least {low:g}{unit}"
    elif high is not None:
        text = f"at most {high:g}{unit}"
    else:
        text = "reported"
    return text + counted_from(row) + (" (stretch)" if row.get("stretch") else "")


def within(row, value):
    return (row.get("min") is None or value >= row["min"]) and (row.get("max") is None or value <= row["max"])


def worst(row, values):
    """The value furthest outside the limits or, if all meet them, nearest to a limit

    A row without limits is worst at its largest magnitude.
    """
    def margin(item):
        value = item[1]
        distances = []
        if row.get("min") is not None:
            distances.append(value - row["min"])
        if row.get("max") is not None:
            distances.append(row["max"] - value)
        return min(distances) if distances else -abs(value)
    return min(values, key=margin)


def figure_text(row, values):
    if not values:
        return "not measured"
    numbers = [value for _, value in values]
    where, value = worst(row, values)
    if len(values) == 1:
        return f"{value:.3g} ({where})"
    return f"{min(numbers):.3g} to {max(numbers):.3g}, worst {value:.3g} ({where})"


def table(rows, values):
    """Markdown table of every row, its limit and its figure under the view it comes from"""
    lines = ["| Row | Limit | " + " | ".join(VIEWS) + " | State |",
             "|---|---|" + "---|" * len(VIEWS) + "---|"]
    for row in rows:
        found = values.get(row["name"], [])
        cells = ["" for _ in VIEWS]
        cells[VIEWS.index(view(row))] = figure_text(row, found)
        if not found:
            state = "not measured"
        elif all(within(row, value) for _, value in found):
            state = "met" if (row.get("min") is not None or row.get("max") is not None) else "reported"
        else:
            state = "missed" + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {row['name']} | {limit_text(row)} | " + " | ".join(cells) + f" | {state} |")
    return "\n".join(lines)


def span_sweep(parameters, run_temperature=etf.MID_SPAN, amplitudes=(0.8, 1.6)):
    """Calibrated error of the model over the ETF span at each amplitude"""
    values = sweep.read_parameters(Path(parameters).read_text())
    delays = sweep.fitted_delays(values, run_temperature)
    curves = {}
    for millivolts in amplitudes:
        curves[millivolts] = [sweep.point(values, delays, temperature, millivolts)
                              for temperature in SPAN_TEMPERATURES]
    return delays, curves


def amplitude_sweep(parameters, run_temperature=etf.MID_SPAN, temperatures=(0.0, 62.5, 125.0)):
    values = sweep.read_parameters(Path(parameters).read_text())
    delays = sweep.fitted_delays(values, run_temperature)
    amplitudes = [0.8 + 0.1 * index for index in range(13)]
    return {temperature: [sweep.point(values, delays, temperature, millivolts) for millivolts in amplitudes]
            for temperature in temperatures}


def transistor_points(values):
    """(temperature, millivolts, error) of the transistor runs at tt"""
    points = []
    for where, value in values.get("function_typical", []):
        temperature = re.search(r"etf_temp=(\S+)", where)
        millivolts = re.search(r"etf_mv=(\S+)", where)
        if temperature is None or millivolts is None:
            raise DatasheetError(f"function_typical point {where!r} names no ETF temperature and amplitude")
        points.append((float(temperature[1]), float(millivolts[1]), value))
    for where, value in values.get("residual", []):
        if where == "tt":
            points.append((etf.MID_SPAN, 0.8, value))
    return points


def finite(points):
    return [point for point in points if math.isfinite(point["error_deg"])]


PINS = """| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 10 uA reference current |
| inp, inn | input | thermopile terminals, 4 kOhm each to the centre tap |
| vcm_tp | output | thermopile common mode, 0.22 to 0.27 V, to the ETF's centre tap |
| ref0, ref1 | input | 1 MHz reference squares at 117.5 and 149.5 deg of the drive |
| sel, chop, hold, int_rst | input | demodulator and integrator controls from the controller |
| dac_on, cal, code3..code0 | input | calibration DAC controls from the controller |
| comp | output | comparator decision |
| clk_ctl | output | {clk_ctl} |
| result[21:0], valid, ready, overrange | controller outputs | count - correction x N/128 with 8 fractional bits, its strobe, calibration done, count within two codes of 0 or N |"""

CONDITIONS = """| Condition | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 125 C |
| Drive and references | 1 MHz, references 32 deg apart |
| ETF fundamental | at least 0.8 mV, phase within the references' span |
| ETF source resistance | 8 kOhm differential |
| Conversion | 128 periods (2 to 2046 by the length input) after one 128-period calibration at power-up |
| Controller clock | one edge a period, constrained at 10 ns in the layout flow |"""


def core_area(report):
    """The drawn core's area from the core configuration's report"""
    import json
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures["core.area_um2"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{report} gives no core area: {error}") from None


def by_corner(values, name):
    """{corner: value} of a row's corner runs, mismatch samples left out"""
    return {where.split(" ")[0]: value for where, value in values.get(name, []) if "sample" not in where}


def controller_clock_text(values):
    """The pin text of clk_ctl: the smallest and largest sum, at one corner, of the comparator
    clock after the later reference falls (clocks_sample) and the controller clock after the
    comparator clock (clocks_control)"""
    sample, control = by_corner(values, "clocks_sample"), by_corner(values, "clocks_control")
    if not sample or sample.keys() != control.keys():
        raise DatasheetError(f"clocks_sample at {sorted(sample)} and clocks_control at {sorted(control)} "
                             "do not give the controller clock at the same corners")
    delays = [sample[corner] + control[corner] for corner in sample]
    return f"controller clock, {min(delays):.3g} to {max(delays):.3g} ns after both references fall"


def sweep_model(run):
    """The model's span and amplitude sweeps with the parameters of a run's block runs at tt"""
    parameters = Path(run) / "spec" / "channel" / "tt" / "channel_model.params"
    if not parameters.exists():
        raise DatasheetError(f"{parameters} does not exist, so the model cannot be swept")
    print("sweeping the model over the span")
    delays, curves = span_sweep(parameters)
    print("sweeping the model over the amplitude")
    return delays, curves, amplitude_sweep(parameters)


def replace_rows(values, row, folder):
    """The values with one row's entries taken from another run's spec/values.csv"""
    found = read_values(Path(folder) / "spec" / "values.csv").get(row)
    if not found:
        raise DatasheetError(f"{folder} holds no values of {row}")
    return values | {row: found}


def write(run, commit, output=ROOT / "doc", replaced=()):
    """Write doc/datasheet.md and its plots from a sign-off run's folder (build/signoff/channel)

    replaced holds (row, folder, commit) of rows taken from another run instead
    """
    from . import plots

    run, output = Path(run), Path(output)
    values = read_values(run / "spec" / "values.csv")
    for row, folder, other in replaced:
        values = replace_rows(values, row, folder)
    rows = read_rows()
    pins = PINS.format(clk_ctl=controller_clock_text(values))
    delays, curves, amplitudes = sweep_model(run)
    print("drawing the plots")
    plots.span(curves, transistor_points(values), output / "datasheet_span.png")
    plots.corners(by_corner(values, "residual"), by_corner(values, "model_residual"),
                  output / "datasheet_corners.png")
    plots.noise(by_corner(values, "phase_noise"), output / "datasheet_noise.png")

    worst_span = max((abs(point["error_deg"]) for curve in curves.values() for point in finite(curve)),
                     default=math.nan)
    worst_amplitude = max((abs(point["error_deg"]) for curve in amplitudes.values() for point in finite(curve)),
                          default=math.nan)
    typical_noise = by_corner(values, "calibrated_noise_typical")
    hot_noise = by_corner(values, "calibrated_noise")
    area = core_area(run.parent / "core" / "report.json")

    lines = [
        f"<!-- Generated by 'python3 -m pamphase datasheet {run} --commit {commit}"
        + "".join(f" --replace {row}={folder}@{other}" for row, folder, other in replaced) + "' from its "
        "spec/values.csv and the model's parameters at tt; do not edit. -->",
        "",
        "# pamphasereadout datasheet",
        "",
        "pamphasereadout digitises the phase of an electrothermal filter with a first-order incremental "
        "Gm-C phase-domain sigma-delta modulator on IHP SG13G2. It calibrates its own electrical phase "
        "error at power-up and then converts in 128 periods of a 1 MHz drive. You place it beside the ETF "
        "and its heater driver, feed it the drive's two reference phases and a 10 uA bias, and read a "
        "calibrated phase code from its controller.",
        "",
        f"Every figure here comes from `signoff run signoff/channel.toml` on commit {commit}, in the run "
        f"folder `{run}`. The column of a figure names the view that it comes from: the schematic, the "
        "channel with its core (OTA, demodulator and integrator) extracted from the layout, the "
        "real-number model with its parameters from block runs of the same corner, or the controller's "
        "RTL and routed layout. A range runs over the corners tt, ss_hot, ss_cold and ff_cold unless a "
        "place is named." + "".join(
            f" The row {row} comes instead from the run in `{folder}` on commit {other}."
            for row, folder, other in replaced),
        "",
        "## Operating conditions",
        "",
        CONDITIONS,
        "",
        "## Pins",
        "",
        pins,
        "",
        "## Performance",
        "",
        table(rows, values),
        "",
        "The transient benches are noiseless, because ngspice's devices make no noise in a transient. "
        "The noise figures are estimates: the OTA's input-referred density at 1 MHz from `.noise` on the "
        "extracted core and the thermopile's 8 kOhm drive the model as seeded white noise.",
        "",
    ]
    if typical_noise or hot_noise:
        lines += [f"One calibrated 128-period conversion carries about {typical_noise.get('tt', math.nan):.2f} deg "
                  f"rms of noise at 27 C and {hot_noise.get('tt', math.nan):.2f} deg rms at 125 C (tt, model), "
                  "beside the noiseless residual above.", ""]
    lines += [
        "## Transfer curve",
        "",
        "![Calibrated error over the span](datasheet_span.png)",
        "",
        f"The model at tt, with the signal-path delays of {delays[0]:+.2f} deg (chop low) and "
        f"{delays[1]:+.2f} deg (chop high) that its block-run steps imply, "
        f"stays within {worst_span:.2f} deg over 0 to 125 C at 0.8 and 1.6 mV, and within "
        f"{worst_amplitude:.2f} deg from 0.8 to 2 mV at 0, 62.5 and 125 C. The points are the transistor "
        "runs of the residual and function_typical rows.",
        "",
        "## Corners",
        "",
        "![Residual at each corner](datasheet_corners.png)",
        "",
        "## Noise",
        "",
        "![Phase noise of a 1 ms conversion at 125 C](datasheet_noise.png)",
        "",
        "## Layout",
        "",
        "![Core layout](core_layout.png)",
        "",
    ]
    lines += [f"The drawn core (OTA, demodulator and integrator) covers {area:,.0f} um2 "
              "(`signoff run signoff/core.toml` of the same run).", ""]
    (output / "datasheet.md").write_text("\n".join(lines))
    print(f"wrote {output / 'datasheet.md'}")


def sweep_table(curves, key, label):
    """Markdown table of calibrated errors, a column per curve"""
    names = list(curves)
    lines = [f"| {label} | " + " | ".join(names) + " |",
             "|---|" + "---|" * len(names)]
    for index, point in enumerate(curves[names[0]]):
        cells = []
        for name in names:
            error = curves[name][index]["error_deg"]
            cells.append(f"{error:+.3f}" if math.isfinite(error) else "overrange")
        lines.append(f"| {point[key]:g} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_sweeps(run, commit, output=ROOT / "doc"):
    """Write doc/model_sweeps.md: the model's transfer curve and amplitude sweep from a run's parameters"""
    run, output = Path(run), Path(output)
    delays, curves, amplitudes = sweep_model(run)
    span = sweep_table({f"{millivolts:g} mV": curve for millivolts, curve in curves.items()},
                       "temperature", "ETF (C)")
    amplitude = sweep_table({f"{temperature:g} C": curve for temperature, curve in amplitudes.items()},
                            "millivolts", "Fundamental (mV)")
    lines = [
        f"<!-- Generated by 'python3 -m pamphase sweeps {run} --commit {commit}'; do not edit. -->",
        "",
        "# Model sweeps",
        "",
        "These are the real-number model's calibrated phase errors, in degrees, with the parameters "
        f"that the block runs of `signoff run signoff/channel.toml` on commit {commit} measured at tt "
        f"(run folder `{run}`). The ETF is moved over the span with the signal-path delays that the "
        f"block-run steps imply, {delays[0]:+.2f} deg with the chop low and {delays[1]:+.2f} deg with it high. "
        "Each point is one power-up calibration and one 128-period conversion, without noise.",
        "",
        "## Transfer curve",
        "",
        span,
        "",
        "## Amplitude",
        "",
        amplitude,
        "",
    ]
    (output / "model_sweeps.md").write_text("\n".join(lines))
    print(f"wrote {output / 'model_sweeps.md'}")
