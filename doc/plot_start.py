#!/usr/bin/env python3
"""Start-up plot of the loop bench"""

import sys
from pathlib import Path

import numpy as np

COLUMNS = ["time_s", "envelope_v", "vp_v"]


def read_start(path):
    """Time (s), drive envelope (V peak) and VP (V) from the loop bench's start.csv."""
    path = Path(path)
    try:
        with path.open() as source:
            header = source.readline().strip().split(",")
            data = np.loadtxt(source, delimiter=",", ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: cannot read the start-up file ({error})") from error
    if header != COLUMNS:
        raise ValueError(f"{path}: header {header} is not {COLUMNS}")
    if data.shape[0] < 2 or data.shape[1] != len(COLUMNS):
        raise ValueError(f"{path}: expected rows of {len(COLUMNS)} columns, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds a value that is not finite")
    time, envelope, vp = data.T
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    if np.any(envelope <= 0):
        raise ValueError(f"{path}: envelope is not positive")
    return time, envelope, vp


def plot(path, picture):
    """Envelope on a log scale above VP, both against time."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time, envelope, vp = read_start(path)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 6),
                                          gridspec_kw={"height_ratios": [2, 1]})
    upper.semilogy(time * 1e6, envelope * 1e6)
    upper.set_xlim(left=0)
    upper.set_ylabel("res_drive envelope (uV peak)")
    upper.grid(True, which="both", alpha=0.3)
    upper.set_title("Closed loop from the 1 mV motional kick")
    lower.plot(time * 1e6, vp)
    lower.set_ylabel("VP (V)")
    lower.text(0.01, 0.9, "held at the pump's unloaded output, clock stopped", transform=lower.transAxes,
               va="top", fontsize=9)
    lower.set_xlabel("time (us)")
    lower.grid(True, alpha=0.3)

    # keep a flat VP readable instead of an offset axis of microvolts
    middle = 0.5 * (vp.min() + vp.max())
    half = max(0.5 * (vp.max() - vp.min()) * 1.2, 0.05)
    lower.set_ylim(middle - half, middle + half)
    lower.ticklabel_format(axis="y", useOffset=False)

    figure.tight_layout()
    figure.savefig(picture, dpi=120)
    plt.close(figure)
    print(f"plot_start: wrote {picture} from {len(time)} points, "
          f"envelope {envelope[0] * 1e6:.3g} to {envelope[-1] * 1e6:.3g} uV peak")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_start.py START_CSV PICTURE_PNG")
    try:
        plot(sys.argv[1], sys.argv[2])
    except ValueError as error:
        raise SystemExit(f"plot_start: {error}")
