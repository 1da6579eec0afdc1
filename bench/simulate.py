"""ngspice runs for the command benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
FAILURE = re.compile(r"(^|\s)(error|fatal)\b|aborted|timestep too small|no such vector",
                     re.IGNORECASE)


def resonator_model():
    """The resonator bench model, or a variant named by APURO_RESONATOR for a one-off run."""
    chosen = os.environ.get("APURO_RESONATOR")
    if not chosen:
        return ROOT / "bench/resonator.spice"
    path = Path(chosen)
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        raise SystemExit(f"resonator variant {path} not found")
    return path


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed an error."""


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except (KeyError, ValueError) as error:
            raise SystemExit(f"command bench needs the signoff environment: {error}")
        self.folder.mkdir(parents=True, exist_ok=True)
        self._write_init()

    def _write_init(self):
        osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=12"]
        lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        (self.folder / ".spiceinit").write_text("\n".join(lines) + "\n")

    def preamble(self):
        """Header, cells and top level for a deck of this corner."""
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {ROOT / 'spice/apuro.spice'}",
            f".include {resonator_model()}",
        ])

    def run(self, name, deck, timeout=1800):
        """Run one deck in this corner's folder and return its log."""
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        log = self.folder / f"{name}.log"
        print(f"running {name} at {self.name}", flush=True)

        # Send ngspice's output straight to the log, so that its progress can be followed during
        # the run, then append its errors as before
        try:
            with log.open("w") as output:
                done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                      stderr=subprocess.PIPE, text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: no end after {timeout} s") from error
        text = log.read_text() + done.stderr
        log.write_text(text)
        bad = [line for line in text.splitlines() if FAILURE.search(line)]
        if done.returncode != 0 or bad:
            raise SimulationError(f"{name} failed (exit {done.returncode}): {'; '.join(bad[:3])}")
        return text

    def data(self, name, columns):
        """Load a wrdata file of this corner's folder."""
        from measure.waveform import load_columns
        return load_columns(self.folder / name, columns)


def figures(text):
    """Every 'name = number' line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def need(found, *names):
    """The named figures, or a failure naming what is missing."""
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise SimulationError(f"missing figures: {', '.join(missing)}")
    return [found[name] for name in names]


def report(name, value, digits=6):
    """Print one figure for signoff."""
    if not np.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(body):
    """Run a bench body and turn failures into a non-zero exit."""
    try:
        body(Corner())
    except Exception as error:  # noqa: BLE001
        print(f"bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
