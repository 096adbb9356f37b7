"""Channel run on transistors and on the model at the same corner and sample"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import channel_post
import model_params
from pamphase import model

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "channel.sp"
COSIM = ROOT / "build" / "rtl" / "controller_cosim.vvp"
MODEL = ROOT / "build" / "model" / "model_run.vvp"
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)
MEASURES = ("dac_drift_pct", "bench_etf_temp", "bench_etf_mv")
MARKS = re.compile(r"^(vmarks\s+step_marks\s+0\s+pwl\()(.*?)(\)\s*r=0)$", re.I | re.M | re.S)
MARKS_SHIFT = 0.3e-9
SUFFIXES = {"": 1.0, "n": 1e-9, "u": 1e-6, "p": 1e-12}


class RunError(Exception):
    pass


def channel_deck(header, netlist, cosim):
    """The channel bench's deck with the run's header and cells, its own files inlined"""
    lines = DECK.read_text().splitlines()
    deck = [lines[0], f".include {header}", f".include {netlist}", f".include {model_params.STDCELLS}"]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match:
            deck.extend((ROOT / match[1]).read_text().splitlines())
            continue
        deck.append(line.replace("$ROOT/build/rtl/controller_cosim.vvp", cosim))
    if not any('"' + cosim + '"' in line for line in deck):
        raise RunError("the channel deck names no controller cosimulation")

    # Repeat the run's parameters after the deck's own defaults, because the last
    # definition of a parameter is the one that ngspice keeps
    deck.extend(line for line in Path(header).read_text().splitlines() if line.lower().startswith(".param"))
    return "\n".join(deck) + "\n.end\n"


def time_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([nup]?)", text, re.I)
    if not match:
        raise RunError(f"step mark time {text} is not a number")
    return float(match[1]) * SUFFIXES[match[2].lower()]


def shifted_marks(deck, shift):
    """The deck with every inner time of its step marks moved by shift seconds"""
    matches = list(MARKS.finditer(deck))
    if len(matches) != 1:
        raise RunError(f"the channel deck holds {len(matches)} step-mark sources, not one")
    match = matches[0]
    tokens = match[2].replace("\n+", " ").split()
    if len(tokens) < 6 or len(tokens) % 2:
        raise RunError("the step marks are not pairs of time and value")
    times = [time_value(token) for token in tokens[0::2]]
    if times != sorted(times) or times[0] != 0:
        raise RunError("the step marks do not start at 0 and rise")
    moved = [times[0]] + [time + shift for time in times[1:-1]] + [times[-1]]
    if not moved[-2] < moved[-1]:
        raise RunError("the shift moves a step mark past the end of the period")
    pairs = " ".join(f"{time * 1e9:.4f}n {value}" for time, value in zip(moved, tokens[1::2]))
    return deck[:match.start(2)] + pairs + deck[match.end(2):]


def check_point(figures, environment):
    """Fail unless the deck ran at the ETF temperature and amplitude that the run set"""
    for name, key in (("SIGNOFF_ETF_TEMP", "bench_etf_temp"), ("SIGNOFF_ETF_MV", "bench_etf_mv")):
        if environment.get(name) is not None and not math.isclose(float(environment[name]), figures[key]):
            raise RunError(f"the deck ran with {key} = {figures[key]:g}, but the run sets {environment[name]}")


def read_measures(log):
    """The deck's measures, each printed once as a number"""
    found = {}
    for name in MEASURES:
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", log, re.M)
        if len(values) != 1:
            raise RunError(f"{name} is printed {len(values)} times in the channel log")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise RunError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise RunError(f"{name} = {values[0]} is not finite")
    return found


def run_model(folder, values, temperature, millivolts):
    """Run the model's calibration and conversion and return its record"""
    title = f"Channel model from the block runs: ETF at {temperature:g} C and {millivolts:g} mV"
    (folder / "channel_model.params").write_text(model.parameter_file(values, title))
    record = folder / "model.log"
    record.unlink(missing_ok=True)
    print("running the model", flush=True)
    run = subprocess.run(["vvp", "-n", str(MODEL), "+params=channel_model.params", "+log=model.log"],
                         cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "model_run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RunError(f"the model failed (exit {run.returncode}); see model_run.log")
    if not record.exists():
        raise RunError("the model wrote no record")
    return channel_post.read_record(record.read_text())


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; the channel bench runs under signoff", file=sys.stderr)
            return 1
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    for path in (COSIM, MODEL):
        if not path.exists():
            print(f"error: {path} is not built", file=sys.stderr)
            return 1

    # The model runs beside the residual run alone, at mid-span and 0.8 mV, to keep
    # the span points of other rows short
    residual_run = not os.environ.get("SIGNOFF_ETF_TEMP") and not os.environ.get("SIGNOFF_ETF_MV")
    try:
        # Measure the model's parameters in block runs
        if residual_run:
            measured = model_params.measure(header, netlist, folder / "params", None, None)
            (folder / "params" / "model_params.txt").write_text(
                "".join(f"{name} = {value:.6e}\n" for name, value in measured.items()))
            values = model.measured_parameters(measured, measured["bench_etf_temp"], measured["bench_etf_mv"])

        # Calibrate and convert on transistors
        cosim = folder / "controller_cosim.vvp"
        cosim.unlink(missing_ok=True)
        cosim.symlink_to(COSIM)
        (folder / "controller.log").unlink(missing_ok=True)
        deck = channel_deck(header, netlist, "./controller_cosim.vvp")
        reruns = 0
        try:
            log, seconds = model_params.run_deck(folder, "channel", deck)
        except model_params.TimestepStop as stop:
            # Repeat a stopped run once with its marks moved. A stop is one Newton
            # attempt across a flip that overflows, and other steps pass that flip.
            print(f"note: {stop}; repeating once with the step marks moved by "
                  f"{MARKS_SHIFT * 1e9:g} ns", flush=True)
            (folder / "controller.log").unlink(missing_ok=True)
            log, seconds = model_params.run_deck(folder, "channel_repeat", shifted_marks(deck, MARKS_SHIFT))
            seconds += stop.seconds
            reruns = 1
        print(f"channel_cpu_s = {seconds:.0f}", flush=True)
        figures = read_measures(log)
        figures |= {f"channel_{name}": count for name, count in model_params.read_counts(log).items()}
        figures["channel_reruns"] = reruns
        check_point(figures, os.environ)
        temperature, millivolts = figures["bench_etf_temp"], figures["bench_etf_mv"]
        calibration, conversion = channel_post.read_record((folder / "controller.log").read_text())
        transistors = channel_post.figures(temperature, calibration, conversion)

        # Run the model and compare the calibrated phases
        if residual_run:
            if (measured["bench_etf_temp"], measured["bench_etf_mv"]) != (temperature, millivolts):
                raise RunError("the channel deck and the block runs read different ETF parameters")
            model_calibration, model_conversion = run_model(folder, values, temperature, millivolts)
            predicted = channel_post.figures(temperature, model_calibration, model_conversion)
    except (OSError, ValueError, RunError, model_params.ModelParamsError, channel_post.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"ETF at {temperature:g} C, {millivolts:g} mV")
    figures |= transistors
    iterations = figures["channel_iterations"]
    if residual_run:
        figures |= {f"model_{name}": value for name, value in predicted.items()
                    if name in ("count", "result_code", "cal_weighted", "calibrated_deg", "error_deg")}
        figures["model_minus_transistors_deg"] = predicted["calibrated_deg"] - transistors["calibrated_deg"]
        figures["agreement_deg"] = abs(figures["model_minus_transistors_deg"])
        figures["hold_gain"] = measured["hold_gain"]
        for deck in ("model_steps", "model_comparator"):
            figures |= {f"{deck}_{name}": measured[f"{deck}_{name}"] for name in model_params.COUNTS}
            iterations += measured[f"{deck}_iterations"]
    figures["run_iterations"] = iterations
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
