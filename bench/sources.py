"""Bench sources and loads shared by the command benches"""

TRIM_SOURCE_OHMS = 50


def supplies(vdd, pump_inductance=True):
    """Supplies through 1 nH and 0.2 Ohm, grounds too.

    Without pump_inductance, vddp and vssp keep only their 0.2 Ohm. That is for runs with the
    clock stopped, where the pump draws DC alone and the 1 nH only forms a lossless tank with
    its static capacitance, in which the step collapsed at vssp (loop bench at ss_cold).
    """
    lines = []
    for net, level in (("vdda", vdd), ("vssa", 0.0), ("vddp", vdd), ("vssp", 0.0)):
        inductance = "1n" if pump_inductance or net in ("vdda", "vssa") else "0"
        lines += [
            f"v{net} {net}_source 0 {level}",
            f"r{net} {net}_source {net}_wire 0.2",
            f"l{net} {net}_wire {net} {inductance}" if inductance != "0" else f"v{net}_short {net}_wire {net} 0",
        ]
    return "\n".join(lines)


def trim_pins(code, vdd):
    """Static trim pins through 50 Ohm, as Norton sources.

    A voltage source's branch carries only the switch's gate current, a few fA, which Newton
    checks against abstol alone and which stopped closed-loop runs with 'timestep too small'.
    A current source beside 50 Ohm drives the pin the same way and has no branch to check.
    """
    lines = []
    for bit in (2, 1, 0):
        level = vdd if (code >> bit) & 1 else 0.0
        lines += [f"itrim{bit} 0 trim{bit} {level / TRIM_SOURCE_OHMS:.6g}", f"rtrim{bit} trim{bit} 0 {TRIM_SOURCE_OHMS}"]
    return "\n".join(lines)


def clock(vdd, running=True, held_high=False):
    """100 MHz pump clock through 50 Ohm with 100 ps edges, or held low or high."""
    if running:
        source = f"vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)"
    else:
        source = f"vclk clk_source 0 {vdd if held_high else 0}"
    return source + "\nrclk clk_source clk 50"


def macro():
    """The Apuro macro with its pins on bench nets."""
    return "xapuro vdda vssa vddp vssp res_sense res_drive vp clk trim2 trim1 trim0 apuro"
