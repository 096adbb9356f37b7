"""Channel model parameters from block runs"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/osdi"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

PERIOD = 1e-6
SAMPLE_TIME = 930e-9
CHANGE_TIME = 945e-9
EDGE_TIME = 1e-9
CAL_CODE = 14

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CONTROLS = ("sel", "chop", "hold", "int_rst", "dac_on", "cal", "heat", "code3", "code2", "code1", "code0")


class ModelParamsError(Exception):
    pass


class TimestepStop(ModelParamsError):
    pass


@dataclasses.dataclass(frozen=True)
class Period:
    role: str
    sel: int = 0
    chop: int = 0
    hold: int = 0
    int_rst: int = 0
    dac_on: int = 0
    cal: int = 0
    heat: int = 0
    code: int = 0

    def level(self, control):
        if control.startswith("code"):
            return (self.code >> int(control[4:])) & 1
        return getattr(self, control)


def steps_sequence():
    """Periods of the steps deck, each with the controls that hold through its integration"""
    settle = dict(dac_on=1, code=CAL_CODE)
    dac = dict(dac_on=1, cal=1, code=CAL_CODE)
    heated = dict(heat=1)
    sequence = []

    # supply ramp and reset while the DAC's bias settles
    sequence += [Period("reset", int_rst=1, **settle)] * 5

    # reset release, and a hold near zero, whose chop falls again outside hold
    sequence += [Period("release", **settle)]
    sequence += [Period("hold", hold=1, chop=1, **settle)]
    sequence += [Period("idle", chop=1, **settle)]

    # DAC steps and idle periods at two states of opposite sign
    sequence += [Period("dac", sel=0, **dac)] * 3
    sequence += [Period("idle", **settle)] * 2
    sequence += [Period("dac", sel=1, **dac)] * 4
    sequence += [Period("idle", **settle)] * 2

    # hold with the chop rising, as at mid-conversion, then idle with the chop high
    sequence += [Period("hold", hold=1, chop=1, **settle)]
    sequence += [Period("idle", chop=1, **settle)] * 2

    # DAC steps with the chop high, as in the second half of the calibration
    sequence += [Period("dac", sel=0, chop=1, **dac)] * 3
    sequence += [Period("dac", sel=1, chop=1, **dac)] * 3

    # reset with the heater on, then ETF steps with either reference, the chop low and high
    sequence += [Period("reset", int_rst=1, **heated)]
    sequence += [Period("etf", sel=sel, **heated) for sel in (1, 1, 0, 0)]
    sequence += [Period("etf", sel=sel, chop=1, **heated) for sel in (0, 0, 1, 1)]
    return sequence


def comparator_sequence():
    """Search periods and the probes' overdrive signs of the comparator deck"""
    return 30, (1, -1, 1, -1, 1)


# Deck writing

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise ModelParamsError(f"template tokens left unfilled: {', '.join(sorted(set(leftover)))}")
    return text


def quiet_channel(channel_text):
    """The channel subcircuit renamed, with the comparator's clock tied to vss"""
    pattern = re.compile(r"^(Xcomparator\s+\S+\s+(\S+)\s+\S+\s+\S+\s+)clk_cmp(\s+\S+\s+comparator\s*)$", re.M)
    matches = pattern.findall(channel_text)
    if len(matches) != 1:
        raise ModelParamsError(f"expected one comparator instance on clk_cmp in the channel, found {len(matches)}")
    text = pattern.sub(lambda match: match.group(1) + match.group(2) + match.group(3), channel_text)
    text, subckts = re.subn(r"^\.subckt\s+channel\b", ".subckt channel_quiet", text, flags=re.M | re.I)
    text, ends = re.subn(r"^\.ends\s+channel\b", ".ends channel_quiet", text, flags=re.M | re.I)
    if subckts != 1 or ends != 1:
        raise ModelParamsError("channel subcircuit header or end not found")
    return text


def pwl(points):
    return " ".join(f"{time:.6g} {value}" for time, value in points)


def control_sources(sequence):
    """Inverted PWL sources and kit inverters, switching 945 ns into each period"""
    lines = []
    for control in CONTROLS:
        # the source drives the complement, because the kit inverter turns it over
        def level(period):
            return "0" if period.level(control) else "{vdd}"
        points = [(0, level(sequence[0]))]
        for index in range(1, len(sequence)):
            before, after = sequence[index - 1], sequence[index]
            if before.level(control) != after.level(control):
                change = (index - 1) * PERIOD + CHANGE_TIME
                points += [(change, level(before)), (change + EDGE_TIME, level(after))]
        lines.append(f"v{control}_b {control}_b 0 pwl({pwl(points)})")
        lines.append(f"x{control} {control} {control}_b vdd 0 sg13g2_inv_2")
    return "\n".join(lines)


def etf_params(header_text, etf_temp=None, etf_mv=None):
    """The ETF's temperature and amplitude, and a .param line for those that the header does not set

    A value that is not asked for comes from the header, or else from the
    defaults of the channel bench (62.5 C and 0.8 mV).
    """
    chosen = {}
    missing = []
    for name, value, default in (("etf_temp", etf_temp, 62.5), ("etf_mv", etf_mv, 0.8)):
        found = re.search(rf"^\.param\b.*\b{name}\s*=\s*({NUMBER})", header_text, re.M | re.I)
        if found is None:
            chosen[name] = default if value is None else value
            missing.append(f"{name}={chosen[name]:g}")
        elif value is not None and not math.isclose(float(found.group(1)), value, rel_tol=1e-9):
            raise ModelParamsError(f"header sets {name} = {found.group(1)}, the run asks for {value:g}")
        else:
            chosen[name] = float(found.group(1))
    line = f".param {' '.join(missing)}" if missing else ""
    return line, chosen["etf_temp"], chosen["etf_mv"]


def steps_deck(header, netlist, channel, etf_line, sequence):
    measures = [f"meas tran sample_{index} find difference at={index * PERIOD + SAMPLE_TIME:.6g}" for index in range(len(sequence))]
    values = {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "ROOT": ROOT, "CHANNEL": channel,
        "ETF_PARAMS": etf_line,
        "CONTROLS": control_sources(sequence),
        "STOP": f"{(len(sequence) - 1) * PERIOD + SAMPLE_TIME + 10e-9:.6g}",
        "MEASURES": "\n".join(measures),
    }
    return fill((ROOT / "bench/model_steps.sp").read_text(), values)


def comparator_deck(header, netlist, search_periods, probes):
    window = [(0, 0)]
    for index in range(1, search_periods + 1):
        start = index * PERIOD
        window += [(start, 0), (start + 1e-9, 1), (start + 199e-9, 1), (start + 200e-9, 0)]
    probe = [(0, 0)]
    for number, sign in enumerate(probes):
        start = (search_periods + 1 + number) * PERIOD + 100e-9
        before = probe[-1][1]
        probe += [(start, before), (start + 1e-9, f"{sign * 0.5e-3:g}")]
    periods = search_periods + 1 + len(probes)
    measures = []
    for index in range(periods):
        measures.append(f"meas tran input_{index} find difference at={index * PERIOD + 900e-9:.6g}")
        measures.append(f"meas tran decision_{index} find v(comp) at={index * PERIOD + 990e-9:.6g}")
    for number in range(len(probes)):
        index = search_periods + 1 + number
        start = index * PERIOD + 900e-9
        measures.append(f"meas tran clock_{index} when v(clk_cmp)=$&half rise=1 td={start:.6g}")
        measures.append(f"meas tran output_{index} when v(comp)=$&half cross=1 td={start:.6g}")
        measures.append(f"meas tran control_{index} when v(clk_ctl)=$&half rise=1 td={start:.6g}")
    values = {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "ROOT": ROOT,
        "WINDOW": pwl(window), "PROBE": pwl(probe),
        "STOP": f"{periods * PERIOD:.6g}",
        "MEASURES": "\n".join(measures),
    }
    return fill((ROOT / "bench/model_comparator.sp").read_text(), values)


# Running

def run_deck(folder, name, text):
    """Run one deck in ngspice on one thread and return its log and CPU seconds"""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in environment:
        # outside signoff, a .spiceinit of our own sets one thread and the kit's OSDI devices
        init = "set num_threads=1\nset norefvalue\n" + "".join(f"osdi {OSDI / file}\n" for file in OSDI_FILES)
        (folder / ".spiceinit").write_text(init)
        environment["SPICE_USERINIT_DIR"] = str(folder)
    print(f"running {name} in {folder}", flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    try:
        check_log(name, log, result.returncode)
    except ModelParamsError as error:
        error.seconds = seconds
        raise
    return log, seconds


def check_log(name, log, returncode):
    # a stop comes first: in batch mode ngspice exits with 1 after it
    if re.search(r"timestep too small", log, re.I):
        stop = re.search(r"timestep too small; time = (\S+?),", log, re.I)
        where = f" at {float(stop.group(1)) * 1e6:.4f} us" if stop else ""
        raise TimestepStop(f"{name}: transient stopped with a timestep too small{where}")
    if returncode != 0:
        raise ModelParamsError(f"{name}: ngspice exited with {returncode}")
    # ngspice warns when one of its operating-point methods fails and another succeeds,
    # so a warning alone is no failure
    failed = re.search(r"^(?!\s*warning:).*(?:error|failed|out of interval).*$", log, re.I | re.M)
    if failed:
        raise ModelParamsError(f"{name}: {failed.group(0).strip()}")


# ngspice's own counts, printed by .options acct at the end of a run
COUNTS = {"timepoints": "Transient timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


def read_counts(log):
    """Time points, rejected points and Newton iterations of a transient"""
    counts = {}
    for name, label in COUNTS.items():
        values = re.findall(rf"^{label}\s*=\s*(\S+)\s*$", log, re.M)
        if len(values) != 1:
            raise ModelParamsError(f"'{label}' is printed {len(values)} times in the log")
        if not values[0].isdigit():
            raise ModelParamsError(f"'{label}' = {values[0]} is not a count")
        counts[name] = int(values[0])
    return counts


def read_indexed(log, prefix, indices):
    """Values of prefix_N for N in indices (or in range(indices)) as ngspice's measures print them"""
    indices = list(range(indices)) if isinstance(indices, int) else list(indices)
    values = {}
    for match in re.finditer(rf"^\s*{prefix}_(\d+)\s*=\s*(\S+)", log, re.M):
        index = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise ModelParamsError(f"{prefix}_{index} is not a number: {match.group(2)}") from None
        if not math.isfinite(value):
            raise ModelParamsError(f"{prefix}_{index} is not finite: {match.group(2)}")
        if index in values and values[index] != value:
            raise ModelParamsError(f"{prefix}_{index} printed twice with different values")
        values[index] = value
    missing = [index for index in indices if index not in values]
    if missing:
        raise ModelParamsError(f"{prefix} missing for periods {missing}")
    return [values[index] for index in indices]


# Solving

def solve_steps(samples, sequence, etf_mv):
    """Model parameters from the integrator state at 930 ns of each period

    The model advances v by v <- (1 - leak) v + offset + signal once a period,
    with offset_chop in place of offset while the chop is high, and by
    v <- hold_gain v + hold_step in the hold period, which includes the
    reconnection at the end of hold. A reset leaves v at
    etf_reset_v_per_mv x etf_mv with the heater on (the OTA's current through
    the reset switch) and at 0 without it, and the first period after a reset
    adds reset_release_v.

    The signal steps are settled steps, from periods that follow a period of
    the same kind, reference and chop, and are given for either chop. Part of each step is still on its way at the
    sample and shows in the next period: dac_tail0_v and dac_tail1_v at code 14
    after the DAC stops, and, with the ETF, a sel 0 period after a sel 1 period
    steps by etf_step0 + etf_sel_change and a sel 1 period after a sel 0 period
    by etf_step1 - etf_sel_change (per mV). The first period after a heated
    reset is not used, because the state at the reset's sample is not the state
    at its release.
    """
    if len(samples) != len(sequence):
        raise ModelParamsError(f"{len(samples)} samples for {len(sequence)} periods")
    if etf_mv <= 0:
        raise ModelParamsError("etf_mv must be positive")
    periods = range(1, len(sequence))
    step = {index: samples[index] - samples[index - 1] for index in periods}
    state = {index: samples[index - 1] for index in periods}

    def role(index):
        return sequence[index].role

    def follows_own_kind(index):
        before, period = sequence[index - 1], sequence[index]
        if before.role != period.role:
            return False
        if period.role in ("dac", "etf"):
            return before.sel == period.sel and before.chop == period.chop
        if period.role == "idle":
            return before.chop == period.chop
        return True

    # fit leakage and offset on settled idle periods with the chop low
    idle = [index for index in periods if role(index) == "idle" and not sequence[index].chop and follows_own_kind(index)]
    states = [state[index] for index in idle]
    if len(idle) < 2 or max(states) - min(states) < 1e-3:
        raise ModelParamsError("settled idle periods with the chop low need states at least 1 mV apart")
    count = len(idle)
    mean_state = sum(states) / count
    mean_step = sum(step[index] for index in idle) / count
    spread = sum((value - mean_state) ** 2 for value in states)
    slope = sum((state[index] - mean_state) * (step[index] - mean_step) for index in idle) / spread
    leak = -slope
    offset = mean_step - slope * mean_state

    def residue(index):
        return step[index] + leak * state[index]

    # offset with the chop high, from idle periods after a reconnection's period
    chopped = [index for index in periods if role(index) == "idle" and sequence[index].chop and follows_own_kind(index)]
    if not chopped:
        raise ModelParamsError("no settled idle period with the chop high")
    offset_chop = sum(residue(index) for index in chopped) / len(chopped)

    # hold gain and step, the reconnection included, from holds at two states
    holds = [index for index in periods if role(index) == "hold"]
    for hold in holds:
        if hold + 1 >= len(sequence) or role(hold + 1) != "idle" or not sequence[hold + 1].chop:
            raise ModelParamsError("every hold period must be followed by an idle period with the chop high")
    befores = [samples[hold - 1] for hold in holds]
    if len(holds) != 2 or abs(befores[1] - befores[0]) < 2e-3:
        raise ModelParamsError("the sequence needs two holds at states at least 2 mV apart")
    afters = [(samples[hold + 1] - offset_chop) / (1 - leak) for hold in holds]
    hold_gain = (afters[1] - afters[0]) / (befores[1] - befores[0])
    hold_step = afters[0] - hold_gain * befores[0]

    # charge of the reset switch's release, from an idle period after a reset
    releases = [index for index in periods if role(index) == "release"]
    if len(releases) != 1 or not sequence[releases[0] - 1].int_rst:
        raise ModelParamsError("the sequence needs one release period after a reset")
    release = residue(releases[0]) - offset

    # state left by a reset with the heater on, sampled while the reset switch still conducts
    heated_resets = [index for index in periods if role(index) == "reset" and sequence[index].heat]
    if not heated_resets:
        raise ModelParamsError("no reset period with the heater on")
    etf_reset = samples[heated_resets[-1]] / etf_mv

    def mean_signal(kind, sel, chop=0):
        chosen = [index for index in periods if role(index) == kind and sequence[index].sel == sel
                  and sequence[index].chop == chop and follows_own_kind(index)]
        if not chosen:
            raise ModelParamsError(f"no {kind} period with sel {sel} and chop {chop} after a period of its kind")
        values = []
        for index in chosen:
            value = residue(index) - (offset_chop if sequence[index].chop else offset)
            if kind == "dac":
                value *= CAL_CODE / sequence[index].code
            values.append(value)
        return sum(values) / len(values)

    dac_steps = {sel: mean_signal("dac", sel) for sel in (0, 1)}
    etf_steps = {sel: mean_signal("etf", sel) for sel in (0, 1)}
    dac_chop_steps = {sel: mean_signal("dac", sel, 1) for sel in (0, 1)}
    etf_chop_steps = {sel: mean_signal("etf", sel, 1) for sel in (0, 1)}

    # part of the last DAC step that shows after the DAC stops
    dac_tails = {}
    for index in periods:
        if role(index) == "idle" and role(index - 1) == "dac":
            last = sequence[index - 1]
            dac_tails.setdefault(last.sel, []).append((residue(index) - offset) * CAL_CODE / last.code)
    if set(dac_tails) != {0, 1}:
        raise ModelParamsError("the sequence needs an idle period after DAC periods with either reference")

    # change of the ETF's step where the reference changes
    changes = []
    for index in periods:
        before, period = sequence[index - 1], sequence[index]
        if period.role == "etf" and before.role == "etf" and before.sel != period.sel and not before.chop and not period.chop:
            direction = 1 if period.sel == 0 else -1
            changes.append(direction * (residue(index) - offset - etf_steps[period.sel]))
    if not changes:
        raise ModelParamsError("no ETF period after one with the other reference")

    return {
        "etf_step0_v_per_mv": etf_steps[0] / etf_mv,
        "etf_step1_v_per_mv": etf_steps[1] / etf_mv,
        "dac_step0_v": dac_steps[0],
        "dac_step1_v": dac_steps[1],
        "etf_step0_chop_v_per_mv": etf_chop_steps[0] / etf_mv,
        "etf_step1_chop_v_per_mv": etf_chop_steps[1] / etf_mv,
        "dac_step0_chop_v": dac_chop_steps[0],
        "dac_step1_chop_v": dac_chop_steps[1],
        "leak_per_period": leak,
        "offset_v": offset,
        "offset_chop_v": offset_chop,
        "hold_gain": hold_gain,
        "hold_step_v": hold_step,
        "reset_release_v": release,
        "etf_reset_v_per_mv": etf_reset,
        "dac_tail0_v": sum(dac_tails[0]) / len(dac_tails[0]),
        "dac_tail1_v": sum(dac_tails[1]) / len(dac_tails[1]),
        "etf_sel_change_v_per_mv": sum(changes) / len(changes) / etf_mv,
    }


def solve_comparator(inputs, decisions, search_periods, probes, clocks, outputs, vdd):
    """Threshold and delay of the comparator deck

    inputs and decisions hold one value per period; clocks and outputs hold the
    comparator clock's rise and the comp crossing that follows it, per probe.
    """
    half = vdd / 2
    tail = range(search_periods - 10, search_periods + 1)
    ones = [inputs[index] for index in tail if decisions[index] > half]
    zeros = [inputs[index] for index in tail if decisions[index] <= half]
    if not ones or not zeros:
        raise ModelParamsError("the search's last decisions all agree, so no threshold was bracketed")
    threshold = (max(zeros) + min(ones)) / 2

    # every probe must decide its sign, and each that toggles comp gives a delay
    delays = []
    for number, sign in enumerate(probes):
        index = search_periods + 1 + number
        decided = 1 if decisions[index] > half else -1
        if decided != sign:
            raise ModelParamsError(f"probe {number} at {sign * 0.5:+g} mV past the threshold decided {decided:+d}")
        if (decisions[index] > half) != (decisions[index - 1] > half):
            delay = outputs[number] - clocks[number]
            if not 0 < delay < 100e-9:
                raise ModelParamsError(f"probe {number}: comp crossed {delay * 1e9:g} ns after the clock")
            delays.append(delay)
    if len(delays) < 2:
        raise ModelParamsError("fewer than two probes toggled comp")
    return {"comparator_offset_v": threshold, "comparator_delay_ns": max(delays) * 1e9}


def solve_clock_lag(clocks, controls):
    """Shortest time from the comparator clock to the controller clock over the probes"""
    if not clocks or len(clocks) != len(controls):
        raise ModelParamsError("one controller clock is needed for each comparator clock")
    lags = [control - clock for clock, control in zip(clocks, controls)]
    if not all(0 < lag < 100e-9 for lag in lags):
        raise ModelParamsError(f"controller clock lags of {', '.join(f'{lag * 1e9:g}' for lag in lags)} ns")
    return {"clock_lag_ns": min(lags) * 1e9}


# Command

def parse_vdd(header_text):
    found = re.search(rf"^\.param\b.*\bvdd\s*=\s*({NUMBER})", header_text, re.M | re.I)
    if found is None:
        raise ModelParamsError("header sets no vdd")
    return float(found.group(1))


def measure(header, netlist, folder, etf_temp, etf_mv):
    folder.mkdir(parents=True, exist_ok=True)
    header_text = header.read_text()
    vdd = parse_vdd(header_text)
    etf_line, etf_temp, etf_mv = etf_params(header_text, etf_temp, etf_mv)
    if etf_mv <= 0:
        raise ModelParamsError(f"etf_mv = {etf_mv:g} must be positive")
    print(f"ETF at {etf_temp:g} C and {etf_mv:g} mV", flush=True)
    figures = {"bench_etf_temp": etf_temp, "bench_etf_mv": etf_mv}

    # integrator steps of the whole channel
    sequence = steps_sequence()
    channel = folder / "channel_quiet.spice"
    channel.write_text(quiet_channel((ROOT / "circuit/channel.spice").read_text()))
    log, seconds = run_deck(folder, "model_steps", steps_deck(header, netlist, channel, etf_line, sequence))
    print(f"model_steps_cpu_s = {seconds:.1f}", flush=True)
    samples = read_indexed(log, "sample", len(sequence))
    figures.update({f"model_steps_{name}": count for name, count in read_counts(log).items()})
    figures.update(solve_steps(samples, sequence, etf_mv))

    # comparator threshold and delay
    # ngspice draws mismatch in netlist order, so this deck's comparator, which
    # follows fewer devices than in the channel, gets another draw of the sample.
    if re.search(r"^\.lib\s.*_mismatch\b", header_text, re.M | re.I):
        print("note: the comparator deck's mismatch draw is not the channel's", flush=True)
    search_periods, probes = comparator_sequence()
    log, seconds = run_deck(folder, "model_comparator", comparator_deck(header, netlist, search_periods, probes))
    print(f"model_comparator_cpu_s = {seconds:.1f}", flush=True)
    figures.update({f"model_comparator_{name}": count for name, count in read_counts(log).items()})
    periods = search_periods + 1 + len(probes)
    first_probe = search_periods + 1
    probe_periods = range(first_probe, first_probe + len(probes))
    clocks = read_indexed(log, "clock", probe_periods)
    outputs = read_indexed(log, "output", probe_periods)
    figures.update(solve_comparator(read_indexed(log, "input", periods), read_indexed(log, "decision", periods),
                                    search_periods, probes, clocks, outputs, vdd))
    figures.update(solve_clock_lag(clocks, read_indexed(log, "control", probe_periods)))

    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelParamsError(f"{name} is not a number")
    return figures


def environment_float(name):
    text = os.environ.get(name)
    return None if text in (None, "") else float(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--etf-temp", type=float, default=environment_float("SIGNOFF_ETF_TEMP"))
    parser.add_argument("--etf-mv", type=float, default=environment_float("SIGNOFF_ETF_MV"))
    args = parser.parse_args(argv)
    for name in ("header", "netlist", "folder"):
        if not getattr(args, name):
            parser.error(f"--{name} is needed outside a signoff command bench")
    folder = pathlib.Path(args.folder).resolve()
    try:
        figures = measure(pathlib.Path(args.header).resolve(), pathlib.Path(args.netlist).resolve(), folder, args.etf_temp, args.etf_mv)
    except (ModelParamsError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6e}" for name, value in figures.items()]
    (folder / "model_params.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
