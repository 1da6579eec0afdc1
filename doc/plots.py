#!/usr/bin/env python3
"""Datasheet figures and tables"""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from results_table import SOURCES, limit, rows  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ROOT / "doc/figures"
DATASHEET = ROOT / "doc/datasheet.md"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
CODES = 8
CAPTURE_COLUMNS = ("time_s", "transistor_vpp", "transistor_vp_v", "model_vpp", "model_vp_v")
PIN_LOAD_COLUMNS = ("pin", "load_ff", "code", "zt_kohm", "phase_deg")
PHASE_WINDOW = (170.0, 190.0)
BEGIN = "<!-- results: written by doc/plots.py table from a signoff run's spec/values.csv -->"
END = "<!-- end of results -->"

# Rows of the datasheet's results table, and where each bench's figures come from
RESULT_ROWS = (
    "transimpedance", "phase", "transimpedance_mismatch", "phase_mismatch", "input_resistance", "compression",
    "headroom", "tia_stability", "oscillates", "growth", "frequency", "amplitude", "amplitude_mismatch", "steepness",
    "power", "vp_ripple", "pump_unloaded", "threshold_reference", "bias_startup", "detector_stability",
    "fast_loop_overshoot", "settling", "q_sensitivity", "loop_phase_margin", "handoff", "thd", "phase_noise",
)


class InputError(ValueError):
    """An input file that is missing or cannot be read as expected."""


def locate(path, name):
    """The file itself, or the one file of that name under a run folder."""
    path = Path(path)
    if path.is_file():
        return path
    if path.is_dir():
        found = sorted(path.rglob(name))
        if len(found) == 1:
            return found[0]
        if not found:
            raise InputError(f"no {name} under {path}")
        raise InputError(f"{len(found)} files named {name} under {path}, name one")
    raise InputError(f"{path} not found")


def locate_all(path, name):
    """The file itself, or every file of that name under a run folder."""
    path = Path(path)
    if path.is_file():
        return [path]
    found = sorted(path.rglob(name)) if path.is_dir() else []
    if not found:
        raise InputError(f"no {name} at {path}")
    return found


def header_names(path):
    """Column names from a first line that starts with '#'."""
    try:
        first = Path(path).read_text().splitlines()[0]
    except (OSError, IndexError) as error:
        raise InputError(f"{path}: cannot read a header ({error})") from error
    if not first.startswith("#"):
        raise InputError(f"{path}: first line is not a '#' header")
    return first[1:].split()


def numeric_table(path, names):
    """Rows of a whitespace table with the given header, as a 2-D array."""
    found = header_names(path)
    if tuple(found) != tuple(names):
        raise InputError(f"{path}: columns {found}, expected {list(names)}")
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except ValueError as error:
        raise InputError(f"{path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise InputError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise InputError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: first column is not increasing")
    return data


# Transimpedance sweeps

def sweep_names():
    return ["frequency_hz"] + [f"{kind}_code{code}" for code in range(CODES) for kind in ("zt_ohm", "phase_deg")]


def read_sweeps(path):
    """Frequency (Hz), |Zt| (Ohm) and phase (deg) of each code, codes along the first axis."""
    data = numeric_table(path, sweep_names())
    magnitude = data[:, 1::2].T
    phase = data[:, 2::2].T
    if np.any(magnitude <= 0):
        raise InputError(f"{path}: a transimpedance is not positive")
    return data[:, 0], magnitude, phase


def at_frequency(frequency, values, target):
    """Each code's value interpolated at one frequency."""
    if not frequency[0] <= target <= frequency[-1]:
        raise InputError(f"{target:g} Hz is outside the sweep")
    return np.array([np.interp(target, frequency, row) for row in values])


def plot_sweeps(path, output):
    import matplotlib.pyplot as plt

    frequency, magnitude, phase = read_sweeps(path)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, CODES))
    for code in range(CODES):
        top.plot(frequency / 1e6, magnitude[code] / 1e3, color=colours[code], label=f"code {code}")
        bottom.plot(frequency / 1e6, phase[code], color=colours[code])
    for axis in (top, bottom):
        axis.axvline(940, color="grey", linestyle=":", linewidth=1)
        axis.grid(alpha=0.3)
    top.axhline(300, color="red", linestyle="--", linewidth=1)
    bottom.axhspan(*PHASE_WINDOW, color="green", alpha=0.1)
    top.set_ylabel("|Zt| (kOhm)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (MHz)")
    top.legend(ncol=4, fontsize=7, loc="upper right")
    top.set_title("Transimpedance of the trim codes, extracted amplifier, tt", fontsize=10)
    return save(figure, output)


# Amplitude over corners and mismatch

def read_values(path):
    """Every figure of a values.csv as {row: {where: value}}."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise InputError(f"{path}: no row, where and value columns")
            values = {}
            for record in reader:
                try:
                    number = float(record["value"])
                except (TypeError, ValueError) as error:
                    raise InputError(f"{path}: {record['row']} at {record['where']}: {error}") from error
                values.setdefault(record["row"], {})[record["where"]] = number
    except OSError as error:
        raise InputError(f"{path}: {error}") from error
    if not values:
        raise InputError(f"{path}: no figures")
    return values


def sample_number(where):
    """The sample index of a 'tt sample N' entry, or None for a corner."""
    match = re.fullmatch(r"(\w+) sample (\d+)", where)
    return int(match.group(2)) if match else None


def amplitude_points(values):
    """Settled amplitude at each corner, and the mismatch samples in sample order."""
    corners = values.get("amplitude", {})
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise InputError(f"amplitude missing at {', '.join(missing)}")
    samples = values.get("amplitude_mismatch", {})
    numbered = sorted((sample_number(where), value) for where, value in samples.items())
    if not numbered or any(index is None for index, _ in numbered):
        raise InputError("amplitude_mismatch holds no numbered samples")
    return [corners[corner] for corner in CORNERS], [value for _, value in numbered]


def plot_amplitude(path, output):
    import matplotlib.pyplot as plt

    corners, samples = amplitude_points(read_values(path))
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    axis.plot(range(len(CORNERS)), corners, "o", markersize=8, label="corners")
    spread = np.linspace(-0.25, 0.25, len(samples))
    axis.plot(len(CORNERS) + spread, samples, "s", markersize=5, color="tab:orange",
              label=f"mismatch at tt ({len(samples)} samples)")
    for limit in (0.4, 0.6):
        axis.axhline(limit, color="red", linestyle="--", linewidth=1)
    axis.axhline(0.5, color="grey", linestyle=":", linewidth=1)
    axis.set_xticks(range(len(CORNERS) + 1), list(CORNERS) + ["tt mismatch"])
    axis.set_ylabel("settled amplitude (Vpp)")
    axis.set_ylim(0.35, 0.65)
    axis.grid(alpha=0.3)
    axis.legend(loc="upper left", fontsize=8)
    axis.set_title("Equilibrium amplitude, extracted amplifier (equilibrium bench)", fontsize=10)
    return save(figure, output)


# Capture from the kick

def read_capture(path):
    """Columns of a capture.txt by name, time in seconds."""
    data = numeric_table(path, CAPTURE_COLUMNS)
    columns = {name: data[:, index] for index, name in enumerate(CAPTURE_COLUMNS)}
    if np.any(columns["transistor_vpp"] < 0) or np.any(columns["model_vpp"] < 0):
        raise InputError(f"{path}: a negative amplitude")
    return columns


def plot_capture(path, output, title):
    import matplotlib.pyplot as plt

    columns = read_capture(path)
    time = columns["time_s"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    top.plot(time, columns["transistor_vpp"], label="transistors")
    top.plot(time, columns["model_vpp"], "--", label="model")
    bottom.plot(time, columns["transistor_vp_v"], label="transistors")
    bottom.plot(time, columns["model_vp_v"], "--", label="model")
    top.set_ylabel("amplitude (Vpp)")
    bottom.set_ylabel("VP (V)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
        axis.legend(fontsize=8, loc="best")
    top.set_title(f"Capture from the kick, {title}", fontsize=10)
    return save(figure, output)


# Pin loads

def read_pin_load(path):
    """Rows (pin, load in fF, code, |Zt| in kOhm, phase in deg) of a pin_load.txt."""
    names = header_names(path)
    if tuple(names) != PIN_LOAD_COLUMNS:
        raise InputError(f"{path}: columns {names}, expected {list(PIN_LOAD_COLUMNS)}")
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines()[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            pin, load, code, magnitude, phase = fields
            row = (pin, float(load), int(code), float(magnitude), float(phase))
        except ValueError as error:
            raise InputError(f"{path}:{number}: {error}") from error
        if pin not in ("none", "sense", "drive") or not 0 <= row[2] < CODES:
            raise InputError(f"{path}:{number}: bad pin or code")
        if not all(np.isfinite(row[1:])):
            raise InputError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not any(row[0] == "none" for row in rows):
        raise InputError(f"{path}: no unloaded row")
    return rows


def pin_curve(rows, pin):
    """Loads (fF) and the trimmed phase (deg) on one pin, the unloaded case first."""
    chosen = [(0.0, row[4]) for row in rows if row[0] == "none"]
    chosen += sorted((row[1], row[4]) for row in rows if row[0] == pin)
    if len(chosen) < 2:
        raise InputError(f"no loaded rows on {pin}")
    loads, phases = zip(*chosen)
    return np.array(loads), np.array(phases)


def largest_load(tables, pin, window=PHASE_WINDOW):
    """Largest load (fF) on a pin up to which every corner's trimmed phase stays in the window.

    Every load from zero up to the answer must pass at every corner, and the next load of the
    sweep is returned beside it (None when the whole sweep passes).
    """
    if not tables:
        raise InputError("no pin-load tables")
    grids = {}
    for corner, rows in tables.items():
        loads, phases = pin_curve(rows, pin)
        grids[corner] = dict(zip(loads, (window[0] <= phase <= window[1] for phase in phases)))
    loads = sorted(set.intersection(*(set(grid) for grid in grids.values())))
    passed = None
    for load in loads:
        if not all(grid[load] for grid in grids.values()):
            return passed, load
        passed = load
    return passed, None


def plot_pin_load(tables, output):
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    for axis, pin in zip(axes, ("sense", "drive")):
        for corner, rows in tables.items():
            loads, phases = pin_curve(rows, pin)
            axis.plot(loads, phases, "o-", markersize=4, label=corner)
        axis.axhspan(*PHASE_WINDOW, color="green", alpha=0.1)
        axis.set_xscale("symlog", linthresh=10)
        axis.set_xlabel(f"extra capacitance on res_{pin} (fF)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("phase at the code nearest 180 deg")
    axes[0].legend(fontsize=8)
    figure.suptitle("Trimmed phase against pin load, extracted amplifier", fontsize=10)
    return save(figure, output)


# Area

def netlist_areas(text):
    """Summed device area (um2) of each subcircuit in a SPICE netlist, by kind.

    MOS count W x L, capacitors and resistors their W x L, an npn13G2 its emitter count times
    a 0.07 x 0.9 um emitter. Routing, spacing, wells and guard rings are left out.
    """
    joined = re.sub(r"\n\+", " ", text)
    blocks = re.findall(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", joined, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not blocks:
        raise InputError("no subcircuit in the netlist")
    areas = {}
    for name, body in blocks:
        kinds = {"mos": 0.0, "capacitor": 0.0, "resistor": 0.0, "npn": 0.0}
        for line in body.splitlines():
            fields = line.split()
            if not fields or fields[0][0] not in "xX":
                continue
            model = next((field for field in fields if re.match(r"(sg13_|cap_|rppd|rhigh|rsil|npn13)", field, re.I)), None)
            if model is None:
                continue
            parameters = dict(field.lower().split("=", 1) for field in fields if "=" in field)
            if model.lower().startswith("npn13"):
                kinds["npn"] += 0.07 * 0.9 * float(parameters.get("nx", 1))
                continue
            width, length = (spice_number(parameters[key]) * 1e6 for key in ("w", "l"))
            count = spice_number(parameters.get("m", "1"))
            kind = "mos" if model.lower().startswith("sg13_") else "capacitor" if model.lower().startswith("cap_") else "resistor"
            kinds[kind] += width * length * count
        areas[name.lower()] = kinds
    return areas


def spice_number(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*", text.strip().lower())
    if not match:
        raise InputError(f"not a number: {text}")
    return float(match.group(1)) * scales.get(match.group(2), 1.0)


def layout_area(path):
    """Width, height (um) and area (um2) of the top cell's bounding box in a GDS."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path}: {len(tops)} top cells")
    box = tops[0].dbbox()
    if box.empty():
        raise InputError(f"{path}: empty top cell")
    return box.width(), box.height(), box.width() * box.height()


# Datasheet tables

def spec_rows():
    """Every [[spec]] row of the main configuration, by name."""
    return {row["name"]: row for row in rows()}


def results_table(values, limits):
    """Markdown results table of the datasheet's rows."""
    lines = ["| row | limit | unit | bench | from | " + " | ".join(CORNERS) + " | other runs |",
             "|---|---|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name in RESULT_ROWS:
        row = limits[name]
        bench = row["figure"].split(".")[0]
        source = SOURCES[bench]
        if name == "phase_noise":
            source += ", Leeson estimate"
        measured = values.get(name, {})
        cells = [f"{measured[corner]:.4g}" if corner in measured else "" for corner in CORNERS]
        others = [value for where, value in measured.items() if where not in CORNERS]
        extra = f"{min(others):.4g} to {max(others):.4g} ({len(others)} runs)" if others else ""
        if not measured:
            extra, source = "no figure", ""
        label = name + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {label} | {limit(row)} | {row.get('unit', '')} | {bench} | {source} | "
                     + " | ".join(cells) + f" | {extra} |")
    return lines


def trim_table(values):
    """Markdown table of the picked code, |Zt| and phase at each corner."""
    lines = ["| corner | code | abs(Zt) (kOhm) | phase (deg) |", "|---|---|---|---|"]
    for corner in CORNERS:
        try:
            code = values["trim_spare"][corner]
            magnitude = values["transimpedance"][corner]
            phase = values["phase"][corner]
        except KeyError as error:
            raise InputError(f"no trim figures at {corner}: {error}") from error
        lines.append(f"| {corner} | {code:.0f} | {magnitude:.1f} | {phase:.1f} |")
    return lines


def codes_table(sweeps, frequency=940e6):
    """Markdown table of every code's |Zt| (kOhm) and phase (deg) at one frequency, a column pair per corner."""
    columns = {}
    for corner, path in sweeps.items():
        grid, magnitude, phase = read_sweeps(path)
        columns[corner] = (at_frequency(grid, magnitude, frequency) / 1e3, at_frequency(grid, phase, frequency))
    lines = ["| code | " + " | ".join(f"{corner} abs(Zt) (kOhm) | {corner} phase (deg)" for corner in columns) + " |",
             "|---|" + "---|---|" * len(columns)]
    for code in range(CODES):
        cells = [f"{magnitude[code]:.1f} | {phase[code]:.1f}" for magnitude, phase in columns.values()]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def write_tables(path, run):
    values = read_values(path)
    block = [BEGIN, f"Figures from {run}.", ""] + results_table(values, spec_rows())
    block += ["", "The trim code picked at each corner, with the amplifier's figures at that code:", ""]
    block += trim_table(values) + [END]
    text = DATASHEET.read_text()
    pattern = re.compile(re.escape(BEGIN) + ".*?" + re.escape(END), re.DOTALL)
    if not pattern.search(text):
        raise InputError(f"{DATASHEET} has no results block")
    DATASHEET.write_text(pattern.sub(lambda _: "\n".join(block), text))
    print(f"wrote the results and trim tables into {DATASHEET}")


# Command line

def save(figure, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()

    # Store the picture with a palette to keep it well under 100 kB
    import io
    import matplotlib.pyplot as plt
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(output, optimize=True)
    print(f"wrote {output} ({output.stat().st_size // 1024} kB)")
    return output


def corner_of(path):
    """The corner folder a run file sits in."""
    for part in reversed(Path(path).parts):
        if part in CORNERS:
            return part
    return None


def by_corner(sources, name):
    """One file of the given name for each corner's run folder, in corner order."""
    found = {}
    for source in sources:
        path = locate(source, name)
        corner = corner_of(path)
        if corner is None or corner in found:
            raise InputError(f"{path}: no corner folder, or a corner twice")
        print(f"reading {path}")
        found[corner] = path
    return {corner: found[corner] for corner in CORNERS if corner in found}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Apuro datasheet figures")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("transimpedance", help="|Zt| and phase of the codes from a sweeps run")
    command.add_argument("source", help="sweeps.txt or a run folder holding one")
    command = commands.add_parser("codes", help="table of every code at 940 MHz from sweeps runs")
    command.add_argument("sources", nargs="+", help="sweeps.txt files or run folders, one per corner")
    command = commands.add_parser("amplitude", help="settled amplitude from a values.csv")
    command.add_argument("source", help="values.csv or a run folder holding one")
    command = commands.add_parser("capture", help="amplitude and VP from the kick, model beside transistors")
    command.add_argument("sources", nargs="+", help="capture.txt files or run folders, one figure for each file")
    command.add_argument("--label", help="name in the file and the title for a single file, by default its corner")
    command.add_argument("--note", help="words added to the title")
    command = commands.add_parser("pin_load", help="trimmed phase against pin load, one run per corner")
    command.add_argument("sources", nargs="+", help="pin_load.txt files or run folders")
    command = commands.add_parser("area", help="drawn area of the amplifier and device areas of the blocks")
    command.add_argument("gds")
    command.add_argument("netlists", nargs="+")
    command = commands.add_parser("table", help="write the results tables into the datasheet")
    command.add_argument("source", help="values.csv or a run folder holding one")
    command.add_argument("run", help="the run, in words")
    options = parser.parse_args(arguments)

    try:
        if options.command == "transimpedance":
            path = locate(options.source, "sweeps.txt")
            print(f"reading {path}")
            plot_sweeps(path, FIGURES / "transimpedance.png")
            frequency, magnitude, phase = read_sweeps(path)
            for code, (value, angle) in enumerate(zip(at_frequency(frequency, magnitude, 940e6),
                                                      at_frequency(frequency, phase, 940e6))):
                print(f"code {code}: {value / 1e3:.1f} kOhm, {angle:.1f} deg at 940 MHz")

        elif options.command == "codes":
            sweeps = by_corner(options.sources, "sweeps.txt")
            print("\n".join(codes_table(sweeps)))

        elif options.command == "amplitude":
            path = locate(options.source, "values.csv")
            print(f"reading {path}")
            plot_amplitude(path, FIGURES / "amplitude.png")

        elif options.command == "capture":
            paths = [path for source in options.sources for path in locate_all(source, "capture.txt")]
            if options.label and len(paths) > 1:
                raise InputError("--label names a single capture file")
            for path in paths:
                label = options.label or corner_of(path)
                if not label:
                    raise InputError(f"no corner in {path}, give --label")
                print(f"reading {path}")
                title = f"{label}, {options.note}" if options.note else label
                plot_capture(path, FIGURES / f"capture_{label}.png", title)

        elif options.command == "pin_load":
            tables = {corner: read_pin_load(path) for corner, path in by_corner(options.sources, "pin_load.txt").items()}
            plot_pin_load(tables, FIGURES / "pin_load.png")
            for pin in ("sense", "drive"):
                passed, failed = largest_load(tables, pin)
                miss = f"first miss at {failed:g} fF" if failed is not None else "no miss in the sweep"
                reach = f"up to {passed:g} fF" if passed is not None else "at no load"
                print(f"res_{pin}: every corner in {PHASE_WINDOW[0]:g} to {PHASE_WINDOW[1]:g} deg {reach}, "
                      f"{miss} ({', '.join(tables)})")

        elif options.command == "area":
            print(f"reading {options.gds}")
            width, height, area = layout_area(options.gds)
            print(f"tia drawn: {width:.1f} x {height:.1f} um, {area:.0f} um2")
            for netlist in options.netlists:
                print(f"reading {netlist}")
                for name, kinds in netlist_areas(Path(netlist).read_text()).items():
                    parts = ", ".join(f"{kind} {value:.0f}" for kind, value in kinds.items())
                    print(f"{name} devices: {sum(kinds.values()):.0f} um2 ({parts})")

        elif options.command == "table":
            path = locate(options.source, "values.csv")
            print(f"reading {path}")
            write_tables(path, options.run)
    except (InputError, OSError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
