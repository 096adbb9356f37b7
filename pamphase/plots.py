"""Datasheet plots"""

import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def span(curves, points, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for millivolts, curve in curves.items():
        good = [point for point in curve if math.isfinite(point["error_deg"])]
        axes.plot([point["temperature"] for point in good], [point["error_deg"] for point in good],
                  label=f"model, {millivolts:g} mV")
    for index, millivolts in enumerate(sorted({point[1] for point in points})):
        chosen = [point for point in points if point[1] == millivolts]
        axes.plot([point[0] for point in chosen], [point[2] for point in chosen], "os"[index % 2],
                  label=f"transistors, {millivolts:g} mV")
    axes.axhline(0.75, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.75, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("ETF temperature (C)")
    axes.set_ylabel("calibrated phase error (deg)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def corners(transistors, model, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    positions = range(len(CORNERS))
    axes.bar([position - 0.2 for position in positions], [transistors.get(name, math.nan) for name in CORNERS],
             width=0.4, label="transistors, core extracted")
    axes.bar([position + 0.2 for position in positions], [model.get(name, math.nan) for name in CORNERS],
             width=0.4, label="model")
    axes.set_xticks(list(positions), CORNERS)
    axes.axhline(0.75, color="grey", linestyle="--", linewidth=0.8)
    axes.axhline(-0.75, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylabel("residual phase error (deg)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def noise(long_conversion, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.bar(list(range(len(CORNERS))), [long_conversion.get(name, math.nan) for name in CORNERS], width=0.5)
    axes.set_xticks(list(range(len(CORNERS))), CORNERS)
    axes.axhline(0.08, color="grey", linestyle="--", linewidth=0.8, label="limit")
    axes.axhline(0.05, color="grey", linestyle=":", linewidth=0.8, label="stretch")
    axes.set_ylabel("phase noise, 1 ms at 125 C (deg rms)")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
