#!/usr/bin/env python3
"""Trimmed phase under extra resonator pin capacitance"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, simulate
from bench.simulate import figures, need, report
from bench.sources import TRIM_SOURCE_OHMS
from measure.trim import pick_code

LOADS_FF = (0, 1, 2, 3, 5, 7, 10, 15, 20, 30, 50, 70, 100, 150, 200)
PINS = ("sense", "drive")
CODES = range(8)


def cases():
    """(pin, load) pairs, the unloaded case once."""
    found = [("none", 0)]
    for pin in PINS:
        found += [(pin, load) for load in LOADS_FF if load > 0]
    return found


def control(vdd):
    lines = []
    for pin, load in cases():
        for other in PINS:
            value = load * 1e-15 if other == pin else 0.0
            lines.append(f"alter cextra_{other} = {value:.6g}")
        for code in CODES:
            for bit in (2, 1, 0):
                level = vdd if (code >> bit) & 1 else 0.0
                lines.append(f"alter itrim{bit} dc={level / TRIM_SOURCE_OHMS:.6g}")
            name = f"{pin}_{load}_{code}"
            lines += [
                "ac lin 1 940meg 940meg",
                "let zmag = mag(v(res_drive))",
                "let zphase = 180/pi*cph(v(res_drive))",
                f"echo zmag_{name} = $&zmag",
                f"echo zphase_{name} = $&zphase",
                "destroy all",
            ]
    return "\n".join(lines)


def body(corner):
    # Add the extra pin loads beside C0, set by alter in each case
    deck = amplifier.deck(corner, 0, control(corner.vdd))
    extra = "cextra_sense res_sense 0 0\ncextra_drive res_drive 0 0\n"
    deck = deck.replace(".options", extra + ".options", 1)
    found = figures(corner.run("pin_load", deck))

    # Pick the code nearest 180 degrees in every case
    rows = []
    for pin, load in cases():
        names = [f"{pin}_{load}_{code}" for code in CODES]
        magnitude = np.array(need(found, *[f"zmag_{name}" for name in names]))
        phase = np.mod(need(found, *[f"zphase_{name}" for name in names]), 360.0)
        code = pick_code(phase)
        rows.append((pin, load, code, magnitude[code] / 1e3, phase[code]))
        report(f"code_{pin}_{load}ff", code)
        report(f"phase_{pin}_{load}ff_deg", phase[code])
        report(f"transimpedance_{pin}_{load}ff_kohm", magnitude[code] / 1e3)

    # Write the table for the datasheet
    path = corner.folder / "pin_load.txt"
    with path.open("w") as handle:
        handle.write("# pin load_ff code zt_kohm phase_deg\n")
        for pin, load, code, magnitude, phase in rows:
            handle.write(f"{pin} {load} {code} {magnitude:.6g} {phase:.6g}\n")
    print(f"wrote {path}", flush=True)


if __name__ == "__main__":
    simulate.main(body)
