#!/usr/bin/env python3
"""Amplitude where the pump's net current crosses zero"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from bench import amplifier, pump_state, simulate
from bench.simulate import figures, report
from bench.sources import clock, supplies
from measure.envelope import demodulate
from measure.equilibrium import equilibrium_polarization, steepness, zero_crossing

SOURCE_VPP = [0.30, 0.40, 0.45, 0.48, 0.50, 0.52, 0.55, 0.60, 0.64, 0.68, 0.74, 0.80]
DWELL = 120e-9
AVERAGE = 60e-9


def staircase():
    """Peak amplitude steps of the drive, 5 ns edges."""
    points = ["0 0"]
    for k, vpp in enumerate(SOURCE_VPP):
        start = k * DWELL
        points += [f"{start + 5e-9:.6g} {vpp / 2:.4g}", f"{start + DWELL:.6g} {vpp / 2:.4g}"]
    return " ".join(points)


def deck(corner, vp_eq, source_resistance, level, initial, envelope=None, length=None):
    """Bias, detector and pump with VP held, driven by a source whose peak follows the envelope PWL."""
    envelope = envelope or staircase()
    length = length or len(SOURCE_VPP) * DWELL
    return "\n".join([
        "Apuro equilibrium",
        corner.preamble(),
        supplies(corner.vdd),
        clock(corner.vdd),
        "xbias vdda vssa ibias_tia ibias_det vref bias",
        "xdetector vdda vssa res_drive vref ibias_det iload_detector detector",
        "vsense iload_detector iload 0",
        "xpump vddp vssp clk iload vp vssa pump",
        # C_vp returns to vssa behind the package's 1 nH, so an ideal source on vp closes a tank
        # near 1.3 GHz with a Q of about 40. One mismatch sample stopped at vhold's branch with
        # 'timestep too small', so 10 Ohm damps the tank, for 0.4 mV at the largest load.
        f"vhold vp_hold 0 {vp_eq:.6g}",
        "rhold vp vp_hold 10",
        "* the amplifier's bias input diode, the exact device of its cell, loads ibias_tia",
        "xmirror ibias_tia ibias_tia vssa vssa sg13_lv_nmos w=2u l=0.5u ng=1 m=1",
        "* amplifier output as a source behind its output resistance",
        f"venvelope envelope 0 pwl({envelope})",
        f"bsource drive_source 0 v = {level:.6g} + v(envelope)*sin(2*pi*940e6*time)",
        f"rsource drive_source res_drive {source_resistance:.6g}",
        "cdrive res_drive 0 13.35f",
        initial,
        ".options method=gear reltol=1e-4",
        ".control",
        "save v(res_drive) i(vhold) i(vsense)",
        f"tran 20p {length:.6g} 0 25p",
        "let finish = time[length(time)-1]",
        "echo run_end = $&finish",
        "wrdata steps.txt v(res_drive) i(vhold) i(vsense)",
        ".endc",
        ".end",
        "",
    ])


def step_values(time, drive, net, load):
    """Amplitude (Vpp), net pump current and load current at the end of each step."""
    amplitude, net_mean, load_mean = [], [], []
    for k in range(len(SOURCE_VPP)):
        stop = (k + 1) * DWELL
        chosen = (time >= stop - AVERAGE) & (time <= stop)
        window_time = time[chosen]
        _, peak, _ = demodulate(window_time, drive[chosen], 940e6, window=AVERAGE * 0.94, hop=AVERAGE)
        amplitude.append(2 * peak[0])
        span = window_time[-1] - window_time[0]
        net_mean.append(np.trapezoid(net[chosen], window_time) / span)
        load_mean.append(np.trapezoid(load[chosen], window_time) / span)
    return np.array(amplitude), np.array(net_mean), np.array(load_mean)


def body(corner):
    code, magnitude, phase = amplifier.trimmed(corner)
    output, level = amplifier.output_impedance(corner, code)
    vp_eq = equilibrium_polarization(magnitude)
    report("vp_eq_v", vp_eq)
    report("source_resistance_ohm", output.real)

    # settle the pump with vp held
    state, _ = pump_state.settle_held(corner, "pump_held", vp_eq)
    state.pop("vp")
    initial = ".ic " + " ".join(f"v({node})={value:.6g}" for node, value in state.items())

    found = figures(corner.run("equilibrium", deck(corner, vp_eq, output.real, level, initial)))
    if found.get("run_end", 0) < len(SOURCE_VPP) * DWELL * (1 - 1e-6):
        raise simulate.SimulationError("equilibrium run stopped early")
    time, (drive, held, load) = corner.data("steps.txt", 3)
    amplitude, net, load_current = step_values(time, drive, held, load)
    for vpp, net_value, load_value in zip(amplitude, net, load_current):
        print(f"  {vpp:.4f} Vpp: net {net_value * 1e6:+.3f} uA, load {load_value * 1e6:.3f} uA", flush=True)

    crossing = zero_crossing(amplitude, net)
    report("amplitude_vpp", crossing)
    report("steepness", steepness(amplitude, load_current, crossing))
    report("load_current_ua", float(np.interp(crossing, amplitude, load_current)) * 1e6)


if __name__ == "__main__":
    simulate.main(body)
