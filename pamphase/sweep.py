"""Sweeps of the channel model over the ETF span and amplitude"""

import re
import subprocess
import tempfile
from pathlib import Path

from . import etf, loop, model

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "model_run.vvp"
CALIBRATION = re.compile(r"^calibration weighted=(\d+) correction=(\S+)$", re.M)
CONVERSION = re.compile(r"^conversion count=(\d+) result=(\S+) overrange=([01])$", re.M)
DELAY_RANGE = 12.0


def read_parameters(text):
    """A model parameter file's values, every name of model.NAMES once"""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or name not in model.NAMES or name in values:
            raise ValueError(f"parameter file line {number} is not understood: {line[:80]}")
        values[name] = etf.check_number(value, name)
    missing = [name for name in model.NAMES if name not in values]
    if missing:
        raise ValueError(f"parameter file lacks {', '.join(missing)}")
    return values


def fitted_delay(values, temperature, chop=False):
    """Signal-path delay in degrees whose ideal steps give the model's ETF ratio at temperature"""
    suffix = "_chop" if chop else ""
    step0, step1 = values[f"etf_step0{suffix}"], values[f"etf_step1{suffix}"]
    target = loop.ratio((step0, step1))

    def error(delay):
        return loop.ratio(loop.etf_steps(temperature, 1.0, delay)) - target

    low, high = -DELAY_RANGE, DELAY_RANGE
    if error(low) * error(high) > 0:
        raise ValueError(f"no delay within {DELAY_RANGE:g} deg gives the ETF ratio {target:.4f}")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if error(low) * error(middle) <= 0:
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


def fitted_delays(values, temperature):
    """The delays of the two halves of a conversion, chop low and high"""
    return fitted_delay(values, temperature), fitted_delay(values, temperature, chop=True)


def at_point(values, delays, temperature, millivolts):
    """The model's parameters with the ETF moved to another temperature and amplitude"""
    moved = dict(values)
    moved["etf_step0"], moved["etf_step1"] = loop.etf_steps(temperature, 1.0, delays[0])
    moved["etf_step0_chop"], moved["etf_step1_chop"] = loop.etf_steps(temperature, 1.0, delays[1])
    moved["etf_mv"] = etf.check_amplitude(millivolts)
    return moved


def run(values, length=loop.DEFAULT_LENGTH, binary=MODEL):
    """One calibration and one conversion of the model: (weighted, correction, count, result, overrange)"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sweep.params"
        path.write_text(model.parameter_file(values, "sweep point"))
        done = subprocess.run(["vvp", "-n", str(binary), f"+params={path}", f"+length={length}"],
                              capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise RuntimeError(f"the model failed: {(done.stdout + done.stderr).strip()[-300:]}")
    calibration, conversion = CALIBRATION.search(done.stdout), CONVERSION.search(done.stdout)
    if calibration is None or conversion is None:
        raise RuntimeError("the model printed no calibration or conversion")
    return (int(calibration[1]), float(calibration[2]), int(conversion[1]), float(conversion[2]),
            conversion[3] == "1")


def point(values, delays, temperature, millivolts, length=loop.DEFAULT_LENGTH, binary=MODEL):
    """Calibrated and uncalibrated phase errors of the model at one ETF temperature and amplitude"""
    weighted, correction, count, result, overrange = run(at_point(values, delays, temperature, millivolts),
                                                         length, binary)
    true = etf.phase(temperature)
    if overrange:
        return {"temperature": temperature, "millivolts": millivolts, "count": count, "result": result,
                "error_deg": float("nan"), "precal_deg": float("nan")}
    return {"temperature": temperature, "millivolts": millivolts, "count": count, "result": result,
            "error_deg": loop.decode(result, length) - true, "precal_deg": loop.decode(count, length) - true}
