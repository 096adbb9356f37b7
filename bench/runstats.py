"""Time points and integrator steps of a channel transient"""

import argparse
import sys

import numpy as np

PERIOD = 1e-6

# The comparator samples about 5 ns after the second reference falls
SAMPLE_TIME = 0.920e-6


def read_raw(path):
    """The real vectors of an ngspice binary raw file, by name"""
    with open(path, "rb") as raw:
        header = {}
        names = []
        while True:
            line = raw.readline()
            if not line:
                raise ValueError(f"{path}: no Binary: section")
            text = line.decode("ascii", "replace").strip()
            if text == "Binary:":
                break
            if text.startswith("Variables:"):
                count = int(header["No. Variables"])
                names = [raw.readline().decode().split()[1].lower() for _ in range(count)]
                continue
            key, _, value = text.partition(":")
            header[key.strip()] = value.strip()
        if not names or names[0] != "time" or "complex" in header.get("Flags", ""):
            raise ValueError(f"{path}: not a real transient raw file")
        points = int(header["No. Points"])
        if points < 2:
            raise ValueError(f"{path}: {points} time points")
        data = np.fromfile(raw, dtype=np.float64, count=points * len(names))
    if data.size != points * len(names):
        raise ValueError(f"{path}: {data.size} values for {points} points of {len(names)} vectors")
    return dict(zip(names, data.reshape(points, len(names)).T))


def distribution(time, start, stop, bins=36, step_cap=None):
    """Points a period in each angle bin, and the share of steps at the step cap"""
    window = time[(time >= start) & (time < stop)]
    periods = (stop - start) / PERIOD
    if len(window) < 2 or periods <= 0:
        raise ValueError("no time points in the window")
    angles = (window % PERIOD) / PERIOD * 360.0
    counts, _ = np.histogram(angles, bins=bins, range=(0.0, 360.0))
    capped = 0.0
    if step_cap:
        steps = np.diff(window)
        capped = np.count_nonzero(steps > 0.999 * step_cap) / len(steps)
    return counts / periods, capped


def steps(vectors, first, last, sample=SAMPLE_TIME):
    """Change of v(outp) - v(outn) over each period from first to last, at the comparator's sample"""
    if "v(outp)" not in vectors or "v(outn)" not in vectors:
        raise ValueError("the run saved no v(outp) and v(outn)")
    time = vectors["time"]
    instants = np.arange(first, last + 1) * PERIOD + sample
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the periods lie outside the run")
    state = np.interp(instants, time, vectors["v(outp)"] - vectors["v(outn)"])
    return np.diff(state)


def step_classes(vectors, first, last, sample=SAMPLE_TIME, smallest=5e-3):
    """Settled step at zero state for each kind of period, from first to last

    A period's kind is the sign of its step and of the step before it, so runs
    whose comparators decide differently near zero still compare like with
    like. Steps below smallest (a reset, a hold) and the periods after them are
    left out. Each kind is fitted as a straight line against the state before
    the step, to remove the integrator's leakage.
    """
    if "v(outp)" not in vectors or "v(outn)" not in vectors:
        raise ValueError("the run saved no v(outp) and v(outn)")
    time = vectors["time"]
    instants = np.arange(first, last + 1) * PERIOD + sample
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the periods lie outside the run")
    state = np.interp(instants, time, vectors["v(outp)"] - vectors["v(outn)"])
    step = np.diff(state)
    classes = {}
    for sign in (1, -1):
        for before in (1, -1):
            chosen = [index for index in range(1, len(step))
                      if abs(step[index]) > smallest and abs(step[index - 1]) > smallest
                      and np.sign(step[index]) == sign and np.sign(step[index - 1]) == before]
            if len(chosen) < 2:
                continue
            slope, intercept = np.polyfit(state[chosen], step[chosen], 1)
            classes[(sign, before)] = (intercept, len(chosen))
    if not classes:
        raise ValueError("no kind of period occurs twice")
    return classes


def worst_class_difference(candidate, reference):
    """Largest relative difference of the step kinds that both runs hold"""
    common = sorted(set(candidate) & set(reference))
    if not common:
        raise ValueError("the runs share no kind of period")
    return max(abs(candidate[kind][0] / reference[kind][0] - 1) for kind in common)


def worst_difference(candidate, reference):
    """Largest step difference over the reference's largest step magnitude"""
    candidate, reference = np.asarray(candidate), np.asarray(reference)
    if candidate.shape != reference.shape or not reference.size:
        raise ValueError("the runs cover different periods")
    return np.max(np.abs(candidate - reference)) / np.max(np.abs(reference))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    points = commands.add_parser("points", help="time points a period by angle")
    points.add_argument("raw")
    points.add_argument("--start-us", type=float, required=True)
    points.add_argument("--stop-us", type=float, required=True)
    points.add_argument("--step-cap-ns", type=float)
    compare = commands.add_parser("steps", help="integrator steps of a run against a reference run")
    compare.add_argument("raw")
    compare.add_argument("reference")
    compare.add_argument("--first", type=int, required=True, help="first period")
    compare.add_argument("--last", type=int, required=True, help="last period")
    kinds = commands.add_parser("kinds", help="settled steps by kind of period against a reference run")
    kinds.add_argument("raw")
    kinds.add_argument("reference")
    kinds.add_argument("--first", type=int, required=True, help="first period")
    kinds.add_argument("--last", type=int, required=True, help="last period")
    args = parser.parse_args()

    if args.command == "points":
        time = read_raw(args.raw)["time"]
        cap = args.step_cap_ns * 1e-9 if args.step_cap_ns else None
        counts, capped = distribution(time, args.start_us * 1e-6, args.stop_us * 1e-6, step_cap=cap)
        print(f"time_points_per_period = {counts.sum():.1f}")
        if cap:
            print(f"steps_at_cap_pct = {100 * capped:.1f}")
        for index, count in enumerate(counts):
            print(f"  {10 * index:3d} to {10 * index + 10:3d} deg: {count:6.1f}")
    elif args.command == "kinds":
        candidate = step_classes(read_raw(args.raw), args.first, args.last)
        reference = step_classes(read_raw(args.reference), args.first, args.last)
        for kind in sorted(set(candidate) & set(reference)):
            (value, count), (expected, _) = candidate[kind], reference[kind]
            print(f"  step {kind[0]:+d} after {kind[1]:+d}: {1e3 * value:9.4f} mV over {count} periods, "
                  f"reference {1e3 * expected:9.4f} mV")
        print(f"worst_step_difference_pct = {100 * worst_class_difference(candidate, reference):.3f}")
    else:
        candidate = steps(read_raw(args.raw), args.first, args.last)
        reference = steps(read_raw(args.reference), args.first, args.last)
        for period, (value, expected) in enumerate(zip(candidate, reference), args.first + 1):
            print(f"  period {period:3d}: {1e3 * value:9.4f} mV, reference {1e3 * expected:9.4f} mV")
        print(f"worst_step_difference_pct = {100 * worst_difference(candidate, reference):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
