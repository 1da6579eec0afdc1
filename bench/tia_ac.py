#!/usr/bin/env python3
"""Amplifier AC bench with trim search"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, simulate
from bench.simulate import SimulationError, figures, need, report
from measure.envelope import demodulate
from measure.noise import leeson_dbc_hz, loaded_q
from measure.trim import largest_step, pick_code, shunt_phase_shift

CARRIER = 940e6
AMPLITUDE = 0.25
OFFSET = 100e3
UNLOADED_Q = 6000
PIN_LOAD = 10e-15
PAD = 50e-15
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
TRIM_PINS = ("trim2", "trim1", "trim0")
SUPPLIES = {"vdda", "vssa"}


def amplifier_devices(corner):
    """MOS instances of the amplifier itself, trim switches and shorted dummies left out.

    The schematic keeps the trim array in its own subcircuit, while the extracted netlist is flat
    and numbers every finger, so a device is recognised by its terminals rather than its name.
    """
    text = corner.netlist.read_text()
    body = re.search(r"^\.subckt tia\s.*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError("no subckt tia in the netlist")
    devices = []
    for line in body.group(0).splitlines():
        fields = line.lower().split()
        models = [field for field in fields if field in MOS]
        if not fields or not fields[0].startswith("x") or not models:
            continue
        drain, gate, source = fields[1:4]
        if gate in TRIM_PINS or {drain, gate, source} <= SUPPLIES:
            continue
        supplied = "vdda" in (drain, source)
        devices.append((fields[0], models[0], supplied, f"{drain} {gate} {source}"))
    if not devices:
        raise SimulationError("no MOS found in the amplifier")
    return devices


def operating_point(corner, code):
    """Least Vds - Vdsat over the amplifier's MOS (mV) and the amplifier's vdda power (mW)."""
    devices = amplifier_devices(corner)
    control = ["op"]
    for name, model, _, _ in devices:
        device = f"@n.xapuro.xtia.{name}.n{model}"
        control += [f"let margin = {device}[vsat]", f"echo margin_{name} = $&margin",
                    f"let current = abs({device}[ids])", f"echo current_{name} = $&current"]
    found = figures(corner.run("headroom", amplifier.deck(corner, code, "\n".join(control))))
    margins = need(found, *[f"margin_{name}" for name, _, _, _ in devices])
    currents = need(found, *[f"current_{name}" for name, _, _, _ in devices])
    worst = int(np.argmin(margins))
    print(f"least saturation margin in {devices[worst][0]} (drain, gate, source: {devices[worst][3]})", flush=True)

    # Sum the channel currents of the devices on vdda, since the macro gives the amplifier no pin of its own
    supply = sum(current for current, (_, _, supplied, _) in zip(currents, devices) if supplied)
    return 1000 * margins[worst], 1000 * corner.vdd * supply


def drive_gain(corner, code, current, name):
    """Fundamental transimpedance under a sine input current (Ohm)."""
    control = f"tran 10p 60n 0 10p\nwrdata {name}.txt v(res_drive)"
    corner.run(name, amplifier.deck(corner, code, control, current=current))
    time, (output,) = corner.data(f"{name}.txt", 1)
    _, amplitude, _ = demodulate(time, output, CARRIER, window=20e-9, hop=1e-9)
    return amplitude[-1] / current


def compression(corner, code, magnitude):
    """Gain lost at 0.6 Vpp out against a tenth of that."""
    small = drive_gain(corner, code, 0.03 / magnitude, "small")
    large = drive_gain(corner, code, 0.3 / magnitude, "large")
    return 20 * np.log10(small / large)


def output_noise(corner, code):
    """Output noise density at the carrier (V^2/Hz)."""
    control = "\n".join([
        "noise v(res_drive) iin lin 1 940meg 940meg",
        "setplot noise1",
        "let density = onoise_spectrum",
        "echo output_noise = $&density",
    ])
    found = figures(corner.run("noise", amplifier.deck(corner, code, control)))
    (density,) = need(found, "output_noise")
    return density ** 2


def body(corner):
    magnitude, phase, inputs = amplifier.sweep_impedances(corner)
    for code in range(8):
        report(f"transimpedance_code{code}_kohm", magnitude[code] / 1e3)
        report(f"phase_code{code}_deg", phase[code])
    code = pick_code(phase)
    report("trim_code", code)
    report("trim_step_max_deg", largest_step(phase))
    report("transimpedance_kohm", magnitude[code] / 1e3)
    report("phase_deg", phase[code])
    report("input_resistance_ohm", inputs[code].real)
    output, level = amplifier.output_impedance(corner, code)

    # Pick the code again with a bond pad on each pin, as a user of the macro would
    padded_magnitude, padded_phase, _ = amplifier.sweep_impedances(corner, pad=PAD)
    padded_code = pick_code(padded_phase)
    report("pad_trim_code", padded_code)
    report("pad_transimpedance_kohm", padded_magnitude[padded_code] / 1e3)
    report("pad_phase_deg", padded_phase[padded_code])

    # Take the 10 fF pin loads from the port impedances, since more operating points risk the bias npn
    report("phase_per_10ff_sense_deg", shunt_phase_shift(inputs[code], PIN_LOAD, CARRIER))
    report("phase_per_10ff_drive_deg", shunt_phase_shift(output, PIN_LOAD, CARRIER))
    report("output_resistance_ohm", output.real)
    report("output_level_v", level)
    margin, power = operating_point(corner, code)
    report("headroom_mv", margin)
    report("amplifier_power_mw", power)
    report("compression_db", compression(corner, code, magnitude[code]))

    # Leeson estimate at equilibrium, where Rm equals |Zt|
    quality = loaded_q(UNLOADED_Q, magnitude[code], inputs[code].real, output.real)
    noise = output_noise(corner, code)
    report("phase_noise_dbc_hz", leeson_dbc_hz(noise, AMPLITUDE, OFFSET, CARRIER, quality))


if __name__ == "__main__":
    simulate.main(body)
