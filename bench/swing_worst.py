"""Worst sample of a swept figure"""

import argparse
import math
import pathlib
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_figure(text, name):
    """Return the one value printed as 'name = number' in an ngspice log."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{name} printed {len(found)} times")
    if not re.fullmatch(NUMBER, found[0]):
        raise ValueError(f"{name} is not a number: {found[0]!r}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {found[0]!r}")
    return value


def sample_label(folder):
    match = re.search(r"sample_(\d+)$", folder.name)
    return int(match.group(1)) if match else folder.name


def collect(runs, name):
    """Read the figure of every run folder; return values and failures by label."""
    values, failures = {}, {}
    for folder in sorted(path for path in runs.iterdir() if path.is_dir()):
        label = sample_label(folder)
        log = folder / "run.log"
        try:
            values[label] = read_figure(log.read_text(errors="replace"), name)
        except (OSError, ValueError) as error:
            failures[label] = str(error)
    return values, failures


def summarise(values, lowest=False):
    """Largest value (smallest with lowest) with its label, mean and sample standard deviation."""
    if not values:
        raise ValueError("no value to summarise")
    pick = min if lowest else max
    worst = pick(values, key=lambda label: values[label])
    count = len(values)
    mean = sum(values.values()) / count
    sigma = 0.0
    if count > 1:
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values.values()) / (count - 1))
    return {"worst_sample": worst, "worst": values[worst], "mean": mean, "sigma": sigma, "count": count}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", type=pathlib.Path, help="folder with one run folder per sample")
    parser.add_argument("--figure", default="swing_mv")
    parser.add_argument("--lowest", action="store_true", help="the smallest value is the worst, as for a margin")
    args = parser.parse_args(argv)

    # Read every run
    if not args.runs.is_dir():
        print(f"no run folder {args.runs}", file=sys.stderr)
        return 1
    print(f"reading {args.figure} in {args.runs}")
    values, failures = collect(args.runs, args.figure)
    print(f"{len(values)} runs read, {len(failures)} failed")
    for label, reason in sorted(failures.items(), key=lambda item: str(item[0])):
        print(f"failed: sample {label}: {reason}")

    # Report the worst
    if not values:
        print(f"no run printed {args.figure}", file=sys.stderr)
        return 1
    summary = summarise(values, args.lowest)
    print(f"worst_sample = {summary['worst_sample']}")
    print(f"worst = {summary['worst']:.4g}")
    print(f"mean = {summary['mean']:.4g}")
    print(f"sigma = {summary['sigma']:.4g}")
    print(f"count = {summary['count']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
