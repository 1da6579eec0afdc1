#!/usr/bin/env python3
"""Transimpedance sweeps of the trim codes"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, simulate
from bench.simulate import SimulationError, report
from bench.sources import TRIM_SOURCE_OHMS
from measure.trim import pick_code

START = 700e6
STOP = 1.2e9
POINTS = 101
CARRIER = 940e6
CODES = range(8)


def control(vdd):
    lines = ["set wr_singlescale"]
    for code in CODES:
        for bit in (2, 1, 0):
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"alter itrim{bit} dc={level / TRIM_SOURCE_OHMS:.6g}")
        lines += [
            f"ac lin {POINTS} {START:.6g} {STOP:.6g}",
            "let zmag = mag(v(res_drive))",
            "let zphase = 180/pi*cph(v(res_drive))",
            f"wrdata code{code}.txt zmag zphase",
            "destroy all",
        ]
    return "\n".join(lines)


def body(corner):
    corner.run("sweeps", amplifier.deck(corner, 0, control(corner.vdd)))

    # Gather the eight codes into one table
    frequency = None
    columns = []
    for code in CODES:
        data = np.loadtxt(corner.folder / f"code{code}.txt", ndmin=2)
        if data.shape != (POINTS, 3):
            raise SimulationError(f"code{code}.txt holds {data.shape}, expected ({POINTS}, 3)")
        if frequency is None:
            frequency = data[:, 0]
        columns += [data[:, 1], np.mod(data[:, 2], 360.0)]
    names = ["frequency_hz"] + [f"{kind}_code{code}" for code in CODES for kind in ("zt_ohm", "phase_deg")]
    table = np.column_stack([frequency] + columns)
    path = corner.folder / "sweeps.txt"
    np.savetxt(path, table, fmt="%.9g", header=" ".join(names))
    print(f"wrote {path}", flush=True)

    # Report the carrier point for comparison with tia_ac
    index = int(np.argmin(np.abs(frequency - CARRIER)))
    phases = [columns[2 * code + 1][index] for code in CODES]
    for code in CODES:
        report(f"transimpedance_code{code}_kohm", columns[2 * code][index] / 1e3)
        report(f"phase_code{code}_deg", phases[code])
    report("trim_code", pick_code(phases))


if __name__ == "__main__":
    simulate.main(body)
