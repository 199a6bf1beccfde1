#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from wignull.runfile import RunFileError, noise_groups


def drawn_groups(groups):
    """Groups with any share, largest total first, and the names of those left at 0.0 %."""
    drawn = sorted((group for group in groups if group[1] + group[2] > 0), key=lambda group: -(group[1] + group[2]))
    silent = [name for name, white, flicker in groups if white + flicker == 0]
    if not drawn:
        raise RunFileError("every group in the noise table is at 0 %")
    return drawn, silent


def main():
    parser = argparse.ArgumentParser(description="bar chart of the noise table by device group of a recorded run")
    parser.add_argument("run", type=Path, help="recorded run holding the '| group | white % | flicker % |' table")
    parser.add_argument("output", type=Path, help="PNG to write")
    parser.add_argument("--source", required=True, help="model, schematic or extracted layout, for the title")
    parser.add_argument("--about", default="", help="what the run estimates, for the title")
    arguments = parser.parse_args()

    try:
        drawn, silent = drawn_groups(noise_groups(arguments.run))
    except RunFileError as error:
        sys.exit(f"plot_noise.py: {error}")

    names = [name for name, _, _ in drawn]
    white = np.array([share for _, share, _ in drawn])
    flicker = np.array([share for _, _, share in drawn])
    rows = np.arange(len(drawn))

    fig, axes = plt.subplots(figsize=(6, 0.9 + 0.32 * len(drawn)), dpi=100)
    axes.barh(rows - 0.2, white, height=0.4, color="tab:blue", label="white")
    axes.barh(rows + 0.2, flicker, height=0.4, color="tab:orange", label="flicker")
    for row, (white_share, flicker_share) in enumerate(zip(white, flicker)):
        axes.annotate(f"{white_share:.1f}", (white_share, row - 0.2), xytext=(2, 0), textcoords="offset points",
                      va="center", fontsize=7)
        axes.annotate(f"{flicker_share:.1f}", (flicker_share, row + 0.2), xytext=(2, 0), textcoords="offset points",
                      va="center", fontsize=7)
    axes.set_yticks(rows, names, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlim(0, max(white.max(), flicker.max()) * 1.15)
    axes.set_xlabel("share of the output noise density (%)")
    axes.grid(True, axis="x", alpha=0.3)
    axes.legend(loc="lower right", fontsize=7)

    title = f"Noise by device group, {arguments.source}"
    if arguments.about:
        title += f", {arguments.about}"
    title += f"\n{arguments.run}"
    if silent:
        title += f"; {len(silent)} groups at 0.0 % not drawn"
    axes.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
