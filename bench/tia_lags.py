#!/usr/bin/env python3
"""Amplifier lag by stage at 940 MHz"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bench import amplifier, simulate
from bench.simulate import SimulationError, figures, need, report
from bench.sources import TRIM_SOURCE_OHMS
from measure.stages import stage_lags
from measure.trim import pick_code

CARRIER = 940e6
UNTRIMMED = 4

# Currents out of a device terminal, then node voltages, in signal order
CURRENTS = [("mirror", "xmmir", 1), ("mirror_out", "xmmo", 1), ("cascode", "xmcas", 1), ("coupling", "xcrgc", 2)]
VOLTAGES = [("stage1", "xapuro.xtia.cs1_out"), ("follower", "xapuro.xtia.sf_out"), ("output", "res_drive")]
# Each stage's own sign: the pMOS input and its mirror each turn the current round, and the
# first stage and the output stage invert
STAGES = [("input", -1), ("mirror", -1), ("cascode", 1), ("split", 1), ("stage1", -1), ("follower", 1), ("output", -1)]


def probed_netlist(text):
    """The cells with a 0 V source in series with each probed terminal of the amplifier.

    Only the schematic names its devices this way, so a run on an extracted netlist fails here.
    """
    match = re.search(r"^\.subckt\s+tia\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise SimulationError("no subckt tia in the netlist")
    lines = match.group(0).splitlines()
    for key, device, terminal in CURRENTS:
        found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == device]
        if len(found) != 1:
            raise SimulationError(f"probe device {device} not found once in the amplifier")
        fields = lines[found[0]].split()
        net = fields[terminal]
        fields[terminal] = f"probe_{key}"
        lines[found[0]] = " ".join(fields)
        lines.insert(found[0] + 1, f"vprobe_{key} probe_{key} {net} 0")
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def responses(corner, code):
    """Complex response of every probe at the carrier for one code."""
    control = []
    for bit in (2, 1, 0):
        level = corner.vdd if (code >> bit) & 1 else 0.0
        control.append(f"alter itrim{bit} dc={level / TRIM_SOURCE_OHMS:.6g}")
    vectors = [(key, f"i(v.xapuro.xtia.vprobe_{key})") for key, _, _ in CURRENTS]
    vectors += [(key, f"v({node})") for key, node in VOLTAGES]
    control.append(f"ac lin 1 {CARRIER:.6g} {CARRIER:.6g}")
    for key, vector in vectors:
        control += [f"let re_{key} = real({vector})", f"let im_{key} = imag({vector})",
                    f"echo {key}_re = $&re_{key}", f"echo {key}_im = $&im_{key}"]
    found = figures(corner.run(f"lags_code{code}", amplifier.deck(corner, code, "\n".join(control))))
    signals = {"in": 1.0}
    for key, _ in vectors:
        real, imag = need(found, f"{key}_re", f"{key}_im")
        signals[key] = complex(real, imag)
    return signals


def report_code(corner, code, suffix):
    signals = responses(corner, code)
    names = ["in"] + [key for key, _, _ in CURRENTS] + [key for key, _ in VOLTAGES]
    total = 0.0
    signs = [sign for _, sign in STAGES]
    for (stage, _), (_, gain, lag) in zip(STAGES, stage_lags(signals, names, signs)):
        report(f"lag_{stage}{suffix}_deg", lag)
        report(f"gain_{stage}{suffix}", gain)
        total += lag
    report(f"lag_total{suffix}_deg", total)


def body(corner):
    probed = corner.folder / "probed_cells.spice"
    probed.write_text(probed_netlist(corner.netlist.read_text()))
    corner.netlist = probed

    magnitude, phase, _ = amplifier.sweep_impedances(corner)
    code = pick_code(phase)
    report("trim_code", code)
    report("transimpedance_kohm", magnitude[code] / 1e3)
    report("phase_deg", phase[code])
    report("transimpedance_untrimmed_kohm", magnitude[UNTRIMMED] / 1e3)
    report("phase_untrimmed_deg", phase[UNTRIMMED])
    report_code(corner, UNTRIMMED, "_untrimmed")
    report_code(corner, code, "")


if __name__ == "__main__":
    simulate.main(body)
