"""Timestep-stop rate of the channel's clocked logic"""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import random
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# process, passives, diodes, vdd (V), temperature (C), as signoff's header
CORNERS = {
    "tt": ("tt", "typ", "tt", 1.2, 27),
    "ss_hot": ("ss", "wcs", "ss", 1.08, 125),
    "ss_cold": ("ss", "wcs", "ss", 1.08, 0),
    "ff_cold": ("ff", "bcs", "ff", 1.32, 0),
}

# channel bench's method and tolerances, after the header's method=gear. The
# bridges make ngspice lower trtol to 1, as in the channel.
OPTIONS = "method=trap reltol=1e-3 vntol=1e-4 abstol=1e-9"
STEP_CAP = 10e-9
MARKS = ROOT / "bench/step_marks.inc"

PERIOD = 1e-6
# seeded input step, after the controller clock's window
DRIVE_TIME = 975e-9
DRIVE_EDGE = 10e-9

# demodulator terminals as fractions of vdd, from the channel's operating point
# (schematic, every corner within 0.02 of vdd except the cascode gates, 0.43 to 0.53)
TERMINALS = {
    "fold": 0.265,
    "source": 0.268,
    "gate": 0.46,
    "ptop": 0.795,
    "pcascode": 0.792,
}

# the comparator clock rises 916 to 927 ns into the period over the corners
CLOCK_WINDOW = (910e-9, 930e-9)

# stop windows within the period (s)
EVENTS = (
    ("first reference", 320e-9, 340e-9),
    ("second reference", 410e-9, 425e-9),
    ("comparator clock", *CLOCK_WINDOW),
    ("controller clock", CLOCK_WINDOW[1], 965e-9),
)


@dataclasses.dataclass(frozen=True)
class Period:
    target: float
    chop: int
    hold: int


def sequence(seed, periods, span, chop_rate=1 / 8, hold_rate=1 / 16):
    """Seeded periods: the comparator's input at each decision, the chop and the holds

    Period 0 carries the supply ramp and a clear input. The magnitudes are
    log-uniform from span/1000 to span, so that some decisions regenerate
    from microvolts.
    """
    draw = random.Random(seed)
    result = [Period(5e-3, 0, 0)]
    chop = 0
    for _ in range(periods):
        hold = int(draw.random() < hold_rate and not result[-1].hold)
        # toggle the chop with a hold as at mid-conversion, or alone now and then
        if hold or draw.random() < chop_rate:
            chop ^= 1
        magnitude = span * 10 ** (-3 * draw.random())
        result.append(Period(math.copysign(magnitude, draw.random() - 0.5), chop, hold))
    return result


def drive_points(periods, vdd, side):
    """PWL of one drive source: vdd/2 plus or minus half the next period's target

    The sign follows the chop, because the swap crosses oa and ob onto the
    comparator's inputs.
    """
    def level(period):
        sign = -1 if period.chop else 1
        return vdd / 2 + side * sign * period.target / 2

    points = [(0, 0), (DRIVE_TIME - DRIVE_EDGE, level(periods[0]))]
    for index in range(1, len(periods)):
        start = (index - 1) * PERIOD + DRIVE_TIME
        points += [(start, level(periods[index - 1])), (start + DRIVE_EDGE, level(periods[index]))]
    return " ".join(f"{time:.9g} {value:.7f}" for time, value in points)


def source_file(periods):
    """d_source table of chop and hold, each set mid-period ahead of the controller clock that registers it"""
    lines = ["0 0s 0s"]
    for index in range(1, len(periods)):
        lines.append(f"{(index - 1) * PERIOD + 500e-9:.9g} {periods[index].chop}s {periods[index].hold}s")
    return "\n".join(lines) + "\n"


def header(corner, options):
    process, passives, diodes, vdd, temp = CORNERS[corner]
    return f""".lib {MODELS}/cornerMOSlv.lib mos_{process}
.lib {MODELS}/cornerMOShv.lib mos_{process}
.lib {MODELS}/cornerRES.lib res_{passives}
.lib {MODELS}/cornerCAP.lib cap_{passives}
.lib {MODELS}/cornerHBT.lib hbt_{passives}
.lib {MODELS}/cornerDIO.lib dio_{diodes}
.option seed=1 method=gear reltol=1e-4
.temp {temp}
.param vdd={vdd}
.options {options}"""


def deck(corner, seed, periods, options, clocks, comparator, marks):
    vdd = CORNERS[corner][3]
    terminals = "\n".join(f"v{name} {name} 0 {{{fraction}*vdd}}" for name, fraction in TERMINALS.items())
    stop = len(periods) * PERIOD
    return f"""* Stop-rate deck, {corner}, seed {seed}
{header(corner, options)}
.include {STDCELLS}
.include {clocks}
.include {comparator}
.include {ROOT}/circuit/demod.spice
.include {ROOT}/circuit/integrator.spice
{f".include {marks}" if marks else ""}

* supply ramp as in the channel bench
vdd vdd 0 pwl(0 0 1u {{vdd}})

* references as in the channel bench
vref0 ref0_source 0 pulse({{vdd}} 0 325.889n 1n 1n 499n 1u)
vref1 ref1_source 0 pulse({{vdd}} 0 414.778n 1n 1n 499n 1u)
xref0 ref0 ref0_source vdd 0 sg13g2_inv_4
xref1 ref1 ref1_source vdd 0 sg13g2_inv_4

* clock block and comparator with the channel's wire loads
xclocks vdd 0 ref0 ref1 clk_cmp clk_ctl clocks
xcomparator vdd 0 outp outn clk_cmp comp comparator
xw1 ref0 0 cparasitic c=40f
xw2 ref1 0 cparasitic c=40f
xw5 outp 0 cparasitic c=8f
xw6 outn 0 cparasitic c=8f
xw7 clk_cmp 0 cparasitic c=8f
xw8 comp 0 cparasitic c=5f

* controller's input buffers and bridges
xclock clock clk_ctl vdd 0 sg13g2_buf_1
xcomp comp_buffered comp vdd 0 sg13g2_buf_1
abridge_in [comp_buffered clock] [dcomp dclock] to_digital
.model to_digital adc_bridge(in_low={{0.3*vdd}} in_high={{0.7*vdd}})

* controls registered on the controller clock
* sel takes the last decision as the controller's does, and chop and hold come
* from the seeded table.
asequence [dchop_next dhold_next] sequence
.model sequence d_source(input_file="sequence.txt")
aselect dcomp dclock null null dsel null register
achop dchop_next dclock null null dchop null register
ahold dhold_next dclock null null dhold null register
.model register d_dff

* controls through standard cells; the bridges invert, so the cells do too
abridge_out [dsel dchop dhold] [sel_b chop_b hold_b] to_analog
.model to_analog dac_bridge(out_low={{vdd}} out_high=0 t_rise=1n t_fall=1n)
xsel sel sel_b vdd 0 sg13g2_inv_2
xchop chop chop_b vdd 0 sg13g2_inv_2
xhold hold hold_b vdd 0 sg13g2_inv_2
xint int_rst vdd vdd 0 sg13g2_inv_2

* demodulator with its terminals held near the channel's voltages
xdemod vdd 0 ref0 ref1 sel chop hold fa fb sa sb ga gb boost_a boost_b pa pb qa qb demod
{terminals}
rfa fa fold 10k
rfb fb fold 10k
rsa sa source 10k
rsb sb source 10k
rga ga gate 100k
rgb gb gate 100k
rboost_a boost_a gate 100k
rboost_b boost_b gate 100k
rpa pa ptop 10k
rpb pb ptop 10k
rqa qa pcascode 10k
rqb qb pcascode 10k
cfa fa 0 0.2p
cfb fb 0 0.2p
csa sa 0 0.2p
csb sb 0 0.2p
cga ga 0 1p
cgb gb 0 1p
cpa pa 0 0.2p
cpb pb 0 0.2p
cqa qa 0 0.2p
cqb qb 0 0.2p

* integrator on the comparator's inputs, driven through its swap switches
vdrive_a drive_a 0 pwl({drive_points(periods, vdd, 1)})
vdrive_b drive_b 0 pwl({drive_points(periods, vdd, -1)})
rdrive_a drive_a oa 2k
rdrive_b drive_b ob 2k
vcm vcm_out 0 {{vdd/2}}
xintegrator vdd 0 oa ob outp outn chop hold int_rst vcm_out integrator

.control
save v(clk_cmp) v(comp) v(outp) v(outn)
tran 5n {stop:.9g} 0 {STEP_CAP:g}
let clock_high = v(clk_cmp) gt {vdd / 2:g}
let points = length(clock_high)
let clock_rises = clock_high[1,points-1] gt clock_high[0,points-2]
let comparator_clocks = mean(clock_rises) * length(clock_rises)
let end_time = time[points-1]
print comparator_clocks
print end_time
.endc
.end
"""


# Reading a log

@dataclasses.dataclass(frozen=True)
class Outcome:
    state: str
    decisions: int
    end_time: float = 0.0
    event: str = ""
    reason: str = ""


def decisions_before(end_time, moment):
    """Periods after the supply ramp whose point at moment into the period lies before end_time"""
    return max(0, math.floor((end_time - moment) / PERIOD + 1e-9))


def event_at(end_time):
    offset = end_time % PERIOD
    for name, start, stop in EVENTS:
        if start <= offset < stop:
            return name
    return "other"


def read_value(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.M)
    if len(found) != 1:
        return None
    try:
        value = float(found[0])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def outcome(log, returncode, periods):
    """Finished, stopped or failed, with the decisions reached

    The deck prints its count of comparator clocks, which must agree with the
    time it reached: a finish must carry every planned decision, and a stop
    may fall on either side of the clock of its own period.
    """
    def failed(reason):
        return Outcome("failed", 0, reason=reason)

    clocks = read_value(log, "comparator_clocks")
    end_time = read_value(log, "end_time")
    if clocks is None or end_time is None:
        return failed("no count of comparator clocks")
    if abs(clocks - round(clocks)) > 1e-6:
        return failed(f"count of {clocks:g} comparator clocks")
    decisions = round(clocks) - 1
    stop = re.search(r"timestep too small; time = ([-+0-9.eE]+)", log, re.I)
    if stop:
        stop_time = float(stop.group(1))
        # the message prints six digits
        if abs(stop_time - end_time) > max(1e-9, 1e-5 * end_time):
            return failed(f"stop at {stop_time:g} s but the last point at {end_time:g} s")
        if not decisions_before(end_time, CLOCK_WINDOW[1]) <= decisions <= decisions_before(end_time, CLOCK_WINDOW[0]):
            return failed(f"{decisions} decisions by {end_time * 1e6:.4f} us")
        return Outcome("stopped", decisions, end_time, event_at(end_time))
    if returncode != 0:
        return failed(f"ngspice exited with {returncode}")
    if re.search(r"^\s*error\b|fatal|aborted", log, re.I | re.M):
        return failed("error in the log")
    if abs(end_time - (periods + 1) * PERIOD) > 1e-12 or decisions != periods:
        return failed(f"{decisions} of {periods} decisions by {end_time * 1e6:.4f} us")
    return Outcome("finished", decisions, end_time)


# Running

def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {OSDI / name}" for name in OSDI_FILES]
    return "\n".join(lines) + "\n"


@dataclasses.dataclass(frozen=True)
class Job:
    name: str
    corner: str
    seed: str
    folder: pathlib.Path


def run(job, args):
    """Write and run one deck in its own folder and return its outcome and CPU seconds"""
    periods = sequence(job.seed, args.periods, args.span)
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "run.sp").write_text(deck(job.corner, job.seed, periods, args.options, args.clocks, args.comparator, args.marks))
    (job.folder / "sequence.txt").write_text(source_file(periods))
    (job.folder / ".spiceinit").write_text(spiceinit())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(job.folder))
    with open(job.folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=job.folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=log_file, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU time while other runs share the pool
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    log = (job.folder / "run.log").read_text(errors="replace")
    return outcome(log, process.returncode, args.periods), seconds


def describe(result):
    if result.state == "finished":
        return "finished"
    if result.state == "stopped":
        offset = (result.end_time % PERIOD) * 1e9
        return f"stopped at {result.end_time * 1e6:.4f} us ({result.event}, {offset:.1f} ns)"
    return f"failed: {result.reason}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--decks", type=int, default=50, help="decks a corner")
    parser.add_argument("--first", type=int, default=0, help="index of the first deck, to run part of a set")
    parser.add_argument("--periods", type=int, default=100, help="decisions a deck")
    parser.add_argument("--seed", default="1", help="name of the seed set")
    parser.add_argument("--span", type=float, default=3e-3, help="largest input at a decision (V)")
    parser.add_argument("--options", default=OPTIONS, help="the .options line's settings")
    parser.add_argument("--marks", default=str(MARKS), help="step-marks file, or none")
    parser.add_argument("--clocks", default=str(ROOT / "circuit/clocks.spice"))
    parser.add_argument("--comparator", default=str(ROOT / "circuit/comparator.spice"))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build/stops"))
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corners: {', '.join(unknown)}")
    args.marks = None if args.marks.lower() == "none" else pathlib.Path(args.marks).resolve()
    args.clocks = pathlib.Path(args.clocks).resolve()
    args.comparator = pathlib.Path(args.comparator).resolve()
    for path in (args.marks, args.clocks, args.comparator):
        if path is not None and not path.is_file():
            parser.error(f"no file {path}")

    # interleave the corners so that a partial run covers each of them
    jobs = []
    for index in range(args.first, args.first + args.decks):
        for corner in corners:
            name = f"{corner}_{index:03d}"
            jobs.append(Job(name, corner, f"{args.seed}/{corner}/{index}", pathlib.Path(args.out) / name))
    print(f"{len(jobs)} decks of {args.periods} decisions, seed set {args.seed}, options {args.options}, "
          f"marks {args.marks or 'none'}", flush=True)

    # run the decks, each row written as its deck ends
    decisions = stops = failures = 0
    seconds = 0.0
    table = pathlib.Path(args.out) / "stops.csv"
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text("deck,corner,state,decisions,end_us,event,cpu_s\n")
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {pool.submit(run, job, args): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            job = futures[future]
            result, cpu = future.result()
            decisions += result.decisions
            stops += result.state == "stopped"
            failures += result.state == "failed"
            seconds += cpu
            print(f"{job.name:12s} {result.decisions:5d} decisions  {describe(result):52s} {cpu:7.0f} s", flush=True)
            with open(table, "a") as rows:
                rows.write(f"{job.name},{job.corner},{result.state},{result.decisions},{result.end_time * 1e6:.4f},{result.event},{cpu:.1f}\n")

    # print the totals
    rate = f"1 in {decisions / stops:.0f} decisions" if stops else f"none in {decisions} decisions"
    print(f"decks {len(jobs)}, decisions {decisions}, stops {stops}, failed {failures}, CPU {seconds:.0f} s, rate {rate}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
