"""Calibrated phase and its error from a channel run"""

import math
import os
import re
import sys
from pathlib import Path

from pamphase import etf, loop

PARAMETER = re.compile(r"^\s*(bench_etf_temp|bench_etf_mv)\s*=\s*(\S+)\s*$", re.M)
CALIBRATION = re.compile(r"calibration weighted=(\d+) correction=(-?\d+(?:\.\d+)?)")
CONVERSION = re.compile(r"conversion count=(\d+) result=(-?\d+(?:\.\d+)?) overrange=([01])")


class RunError(Exception):
    pass


def read_parameters(text):
    found = {}
    for name, value in PARAMETER.findall(text):
        if name in found:
            raise RunError(f"{name} is printed twice in run.log")
        found[name] = etf.check_number(value, name)
    missing = {"bench_etf_temp", "bench_etf_mv"} - found.keys()
    if missing:
        raise RunError(f"run.log does not print {', '.join(sorted(missing))}")
    return etf.check_temperature(found["bench_etf_temp"]), etf.check_amplitude(found["bench_etf_mv"])


def read_record(text):
    """The calibration and the first conversion of controller.log"""
    calibration, conversion = None, None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if match := CALIBRATION.fullmatch(line.strip()):
            if calibration is not None:
                raise RunError(f"controller.log line {number}: a second calibration")
            calibration = {"weighted": int(match[1]), "correction": float(match[2])}
        elif match := CONVERSION.fullmatch(line.strip()):
            if calibration is None:
                raise RunError(f"controller.log line {number}: a conversion before the calibration")
            if conversion is None:
                conversion = {"count": int(match[1]), "result": float(match[2]), "overrange": match[3] == "1"}
        else:
            raise RunError(f"controller.log line {number} is not understood: {line.strip()[:80]}")
    if calibration is None or conversion is None:
        raise RunError("controller.log lacks " + ("a calibration" if calibration is None else "a conversion"))
    return calibration, conversion


def figures(temperature, calibration, conversion, length=loop.DEFAULT_LENGTH):
    true = etf.phase(temperature)
    result = {"true_deg": true, "count": conversion["count"], "result_code": conversion["result"],
              "cal_weighted": calibration["weighted"], "correction_code": calibration["correction"]}

    # Leave the phases undefined where the code lies off the master curve
    try:
        calibrated = loop.decode(conversion["result"], length)
        precal = loop.decode(conversion["count"], length)
    except ValueError:
        calibrated = precal = math.nan
    if conversion["overrange"]:
        calibrated = precal = math.nan
    result |= {"calibrated_deg": calibrated, "error_deg": calibrated - true, "precal_deg": precal - true}
    return result


def main(folder):
    folder = Path(folder)
    print(f"reading {folder}/run.log and controller.log")
    try:
        temperature, millivolts = read_parameters((folder / "run.log").read_text())
        calibration, conversion = read_record((folder / "controller.log").read_text())
    except (OSError, ValueError, RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"ETF at {temperature:g} C, {millivolts:g} mV")
    for name, value in figures(temperature, calibration, conversion).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")))
