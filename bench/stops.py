"""Timestep stops of the sample clocks driving the comparator"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

CORNERS = {
    "tt": ("tt", "typ", "tt", 1.2, 27),
    "ss_hot": ("ss", "wcs", "ss", 1.08, 125),
    "ss_cold": ("ss", "wcs", "ss", 1.08, 0),
    "ff_cold": ("ff", "bcs", "ff", 1.32, 0),
}

# frequency (Hz) and amplitude (V) of the sine on the comparator inputs
SIGNALS = [(2.2e3, 5e-3), (3.1416e3, 5e-3), (4.4e3, 5e-3), (6.6e3, 5e-3), (3.1416e3, 2e-3), (3.1416e3, 20e-3), (3.1416e3, 50e-6)]

OPTIONS = "method=gear reltol=1e-3 vntol=1e-4 abstol=1e-9 trtol=1"


def deck(corner, frequency, amplitude, stop_us, options, clocks, marks=False):
    process, passives, diode, vdd, temp = CORNERS[corner]
    return f"""* clocks into comparator, {corner}, {frequency:g} Hz, {amplitude:g} V
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.lib {MODELS}/cornerHBT.lib hbt_{passives}
.lib {MODELS}/cornerDIO.lib dio_{diode}
.option seed=1 {options}
.temp {temp}
.param vdd={vdd}
.include {STDCELLS}
.include {clocks}
.include {ROOT}/circuit/comparator.spice
{f".include {ROOT}/bench/step_marks.inc" if marks else ""}

vdd vdd 0 {{vdd}}
vref0 ref0_source 0 pulse({{vdd}} 0 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse({{vdd}} 0 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4
xclocks vdd 0 ref0 ref1 clk_cmp clk_ctl clocks
xcomparator vdd 0 inp inn clk_cmp comp comparator
xclock clock clk_ctl vdd 0 sg13g2_buf_1
xbit bit comp vdd 0 sg13g2_buf_1
vinp inp_source 0 sin({{vdd/2}} {amplitude/2} {frequency})
vinn inn_source 0 sin({{vdd/2}} {-amplitude/2} {frequency})
rinp inp_source inp 1k
rinn inn_source inn 1k
cinp inp 0 1p
cinn inn 0 1p
.control
save v(comp)
tran 5n {stop_us}u
.endc
.end
"""


def outcome(log, returncode):
    """Read an ngspice log: 'stops at T us', 'finishes' or 'fails'"""
    stop = re.search(r"timestep too small; time = ([0-9.eE+-]+)", log, re.IGNORECASE)
    if stop:
        return f"stops at {float(stop.group(1)) * 1e6:.4f} us"
    clean = returncode == 0 and "No. of Data Rows" in log
    if not clean or re.search(r"too small|aborted|Error", log):
        return "fails"
    return "finishes"


def run(name, text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    # One thread a run: ngspice's OpenMP device loop would take every core
    models = "".join(f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"))
    (folder / ".spiceinit").write_text("set num_threads=1\n" + models)
    begin = time.time()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    return name, outcome(log, result.returncode), time.time() - begin


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,ss_hot,ss_cold,ff_cold")
    parser.add_argument("--stop-us", type=float, default=300)
    parser.add_argument("--options", default=OPTIONS)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--no-marks", action="store_true", help="leave out the bench's time-step marks")
    parser.add_argument("--clocks", default=str(ROOT / "circuit/clocks.spice"), help="clock block netlist to judge")
    parser.add_argument("--out", default=str(ROOT / "build/stops"))
    args = parser.parse_args()
    jobs = []
    for corner in args.corners.split(","):
        for frequency, amplitude in SIGNALS:
            name = f"{corner}_{frequency:g}Hz_{amplitude * 1e3:g}mV"
            jobs.append((name, deck(corner, frequency, amplitude, args.stop_us, args.options, pathlib.Path(args.clocks).resolve(), not args.no_marks), pathlib.Path(args.out) / name))
    finished = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        for name, outcome, seconds in pool.map(lambda job: run(*job), jobs):
            finished += outcome == "finishes"
            print(f"{name:28s} {outcome:24s} {seconds:6.0f} s", flush=True)
    print(f"{finished} of {len(jobs)} decks finish")
    return 0 if finished == len(jobs) else 1


if __name__ == "__main__":
    sys.exit(main())
