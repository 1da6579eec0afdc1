"""Amplifier small-signal runs shared by the command benches"""

import numpy as np

from bench.simulate import figures, need
from bench.sources import TRIM_SOURCE_OHMS, clock, macro, supplies, trim_pins
from measure.trim import pick_code


C0 = 13.35e-15


def loads(current=None, output_test=False, pad=0.0):
    """C0 at both ports with an optional pad on each, the test current into res_sense, and an
    optional output probe."""
    drive = f" sin(0 {current} 940meg)" if current else ""
    lines = [
        f"csense res_sense 0 {C0 + pad:.6g}",
        f"cdrive res_drive 0 {C0 + pad:.6g}",
        f"iin 0 res_sense dc 0 ac {0 if output_test else 1}{drive}",
    ]
    if output_test:
        lines.append("iout 0 res_drive dc 0 ac 1")
    return "\n".join(lines)


def deck(corner, code, control, current=None, output_test=False, pad=0.0):
    """The macro with its pump clock held, the amplifier loaded as in the loop."""
    return "\n".join([
        "Apuro amplifier bench",
        corner.preamble(),
        supplies(corner.vdd),
        trim_pins(code, corner.vdd),
        clock(corner.vdd, running=False),
        macro(),
        loads(current, output_test, pad),
        # Newton and gmin stepping miss the macro's operating point at ff_hot (the bias npn stalls
        # the transient fallback), so source stepping gets more steps and every node a 1e13 Ohm
        # shunt (0.1 pA/V). No resonator is in these decks for the shunt to damp.
        ".options srcsteps=100 itl1=500 rshunt=1e13",
        ".control",
        control,
        ".endc",
        ".end",
        "",
    ])


def sweep_codes(corner):
    """|Zt|, phase (deg, 0..360) and input resistance at 940 MHz for every code."""
    magnitude, phase, inputs = sweep_impedances(corner)
    return magnitude, phase, inputs.real


def sweep_impedances(corner, pad=0.0):
    """|Zt|, phase (deg, 0..360) and complex input impedance at 940 MHz for every code, with an
    optional pad capacitance added on each resonator pin."""
    control = []
    for code in range(8):
        for bit in (2, 1, 0):
            level = corner.vdd if (code >> bit) & 1 else 0.0
            control.append(f"alter itrim{bit} dc={level / TRIM_SOURCE_OHMS:.6g}")
        control += [
            "ac lin 1 940meg 940meg",
            "let zmag = mag(v(res_drive))",
            "let zphase = 180/pi*cph(v(res_drive))",
            "let zin = real(v(res_sense))",
            "let zinimag = imag(v(res_sense))",
            f"echo zmag_{code} = $&zmag",
            f"echo zphase_{code} = $&zphase",
            f"echo zin_{code} = $&zin",
            f"echo zinimag_{code} = $&zinimag",
            "destroy all",
        ]
    name = "codes_padded" if pad else "codes"
    found = figures(corner.run(name, deck(corner, 0, "\n".join(control), pad=pad)))
    magnitude = np.array(need(found, *[f"zmag_{code}" for code in range(8)]))
    phase = np.array(need(found, *[f"zphase_{code}" for code in range(8)]))
    real = np.array(need(found, *[f"zin_{code}" for code in range(8)]))
    imag = np.array(need(found, *[f"zinimag_{code}" for code in range(8)]))
    return magnitude, np.mod(phase, 360.0), real + 1j * imag


def trimmed(corner):
    """Code nearest 180 degrees with its |Zt| and phase."""
    magnitude, phase, _ = sweep_codes(corner)
    code = pick_code(phase)
    return code, magnitude[code], phase[code]


def output_impedance(corner, code):
    """Output impedance at 940 MHz (complex), loads in place."""
    control = "\n".join([
        "ac lin 1 940meg 940meg",
        "let zreal = real(v(res_drive))",
        "let zimag = imag(v(res_drive))",
        "let vout = v(res_drive)",
        "echo zout_real = $&zreal",
        "echo zout_imag = $&zimag",
        "op",
        "let level = v(res_drive)",
        "echo output_level = $&level",
    ])
    found = figures(corner.run("output", deck(corner, code, control, output_test=True)))
    real, imag, level = need(found, "zout_real", "zout_imag", "output_level")
    return complex(real, imag), level
