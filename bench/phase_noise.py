"""Phase noise of the channel on the model, an estimate from .noise densities"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import model_params
from pamphase import etf, loop, model, noise

ROOT = Path(__file__).resolve().parent.parent
NOISE_DECK = ROOT / "bench" / "ota_noise.sp"
MODEL = ROOT / "build" / "model" / "model_run.vvp"

LONG_LENGTH = 1000
LONG_CONVERSIONS = 400
SHORT_RUNS = 100
SEED = 1


class NoiseError(Exception):
    pass


def noise_deck(header, netlist):
    lines = NOISE_DECK.read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}",
                      f".include {model_params.STDCELLS}", *lines[1:]]) + "\n.end\n"


def read_density(log):
    values = re.findall(r"^\s*noise_nv\s*=\s*(\S+)", log, re.M)
    if len(values) != 1:
        raise NoiseError(f"noise_nv is printed {len(values)} times in the .noise log")
    density = etf.check_number(values[0], "noise_nv")
    if not density > 0:
        raise NoiseError(f"noise_nv = {density} is not positive")
    return density * 1e-9


def write_noise(path, sigma_mv, periods, seed):
    samples = noise.sequence(sigma_mv, periods, seed)
    path.write_text("".join(f"{value:.9e}\n" for value in samples))


def run_model(folder, arguments):
    run = subprocess.run(["vvp", "-n", str(MODEL), *arguments], cwd=folder, capture_output=True, text=True,
                         timeout=1200)
    if run.returncode != 0:
        (folder / "model_failed.log").write_text(run.stdout + run.stderr)
        raise NoiseError(f"the model failed (exit {run.returncode}); see model_failed.log")
    return run.stdout


def phases(record, length):
    found = []
    for count, result, overrange in re.findall(r"conversion count=(\d+) result=(\S+) overrange=([01])", record):
        if overrange == "1":
            raise NoiseError("a noisy conversion reported overrange")
        found.append(loop.decode(float(result), length))
    return np.array(found)


def long_conversions(folder, sigma_mv):
    """Rms of the phase over back-to-back conversions of 1000 periods after one calibration"""
    periods = 400 + LONG_CONVERSIONS * (LONG_LENGTH + 2)
    write_noise(folder / "noise_long.txt", sigma_mv, periods, SEED)
    print(f"running the model: {LONG_CONVERSIONS} conversions of {LONG_LENGTH} periods", flush=True)
    record = run_model(folder, ["+params=channel_model.params", "+noise=noise_long.txt",
                                f"+length={LONG_LENGTH}", f"+conversions={LONG_CONVERSIONS}"])
    found = phases(record, LONG_LENGTH)
    if len(found) != LONG_CONVERSIONS:
        raise NoiseError(f"{len(found)} conversions read, {LONG_CONVERSIONS} expected")
    return float(found.std())


def calibrated_conversions(folder, sigma_mv):
    """Rms of the calibrated phase of one 128-period conversion over power-ups with their own noise"""
    print(f"running the model: {SHORT_RUNS} power-ups with a 128-period conversion", flush=True)
    found = []
    for run in range(SHORT_RUNS):
        write_noise(folder / "noise_short.txt", sigma_mv, 400, SEED + 1 + run)
        record = run_model(folder, ["+params=channel_model.params", "+noise=noise_short.txt"])
        phase = phases(record, loop.DEFAULT_LENGTH)
        if len(phase) != 1:
            raise NoiseError("a power-up run printed no single conversion")
        found.append(phase[0])
    return float(np.std(found))


def main():
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(name):
            print(f"error: {name} is not set; the phase-noise bench runs under signoff", file=sys.stderr)
            return 1
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not MODEL.exists():
        print(f"error: {MODEL} is not built", file=sys.stderr)
        return 1

    # ngspice's devices make no noise in a transient, so the noise of the clocked
    # channel is estimated: the OTA's density at 1 MHz from .noise and the
    # thermopile's 8 kOhm, taken as white, drive the model as seeded samples
    try:
        temperature = etf.check_number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")

        # OTA density at 1 MHz and the thermopile's
        log, _ = model_params.run_deck(folder, "ota_noise", noise_deck(header, netlist))
        ota = read_density(log)
        density = noise.input_density(ota, temperature)
        sigma_mv = 1e3 * noise.period_sigma(density)
        print(f"ota_density_nv = {ota * 1e9:.4g}")
        print(f"input_density_nv = {density * 1e9:.4g}")
        print(f"period_sigma_uv = {sigma_mv * 1e3:.4g}")

        # The ideal loop, at mid-span and 0.8 mV unless the run moves the ETF: the figure is
        # a ratio of the noise to the ETF's demodulated slope, which the path's gain and small
        # delays leave alone
        etf_temp = etf.check_temperature(float(os.environ.get("SIGNOFF_ETF_TEMP", etf.MID_SPAN)))
        etf_mv = etf.check_amplitude(float(os.environ.get("SIGNOFF_ETF_MV", 0.8)))
        values = model.ideal_parameters(etf_temp, etf_mv)
        (folder / "channel_model.params").write_text(model.parameter_file(
            values, f"Ideal channel model for the noise at {temperature:g} C, ETF at {etf_temp:g} C and {etf_mv:g} mV"))
        print(f"etf_temp = {etf_temp:g}")
        print(f"etf_mv = {etf_mv:g}")
        print(f"model_gain_v_per_mv = {values['gain_v_per_mv']:.4g}")

        noise_deg = long_conversions(folder, sigma_mv)
        calibrated_deg = calibrated_conversions(folder, sigma_mv)
    except (OSError, ValueError, NoiseError, model_params.ModelParamsError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"noise_deg = {noise_deg:.5g}")
    print(f"calibrated_128_deg = {calibrated_deg:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
