#!/usr/bin/env python3
"""Follow a command bench from its logs"""

import os
import re
import signal
import sys
import time
from pathlib import Path

STEPS = {
    "codes": "trim search",
    "pump_alone": "pump settling alone",
    "loop": "closed loop from the kick",
}
AFTER = {"loop": "measurement"}
RUNNING = re.compile(r"^running (\S+) at (\S+)$")
REFERENCE = re.compile(r"Reference value\s*:\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)")
TRAN = re.compile(r"^\s*\.?tran\s+(\S+)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15}
FINISHED = "No. of Data Rows"


def spice_number(text):
    """A SPICE number with its scale suffix (20p, 4e-06, 1meg)."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value, suffix = float(match.group(1)), match.group(2).lower()
    for scale in sorted(SCALES, key=len, reverse=True):
        if suffix.startswith(scale):
            return value * SCALES[scale]
    if suffix:
        raise ValueError(f"unknown scale in {text!r}")
    return value


def stop_time(deck):
    """Stop time of the last transient in a deck (s)."""
    found = TRAN.findall(deck)
    if not found:
        raise ValueError("no transient in the deck")
    stop = spice_number(found[-1][1])
    if stop <= 0:
        raise ValueError(f"stop time {stop} is not positive")
    return stop


def reference(log):
    """Last simulated time that ngspice reported, or None before the first."""
    found = REFERENCE.findall(log)
    return float(found[-1]) if found else None


def percent(log, stop):
    """Share of the transient done (%), 100 once ngspice has counted its rows."""
    done = reference(log)
    if done is None:
        return 0.0
    if FINISHED in log[log.rfind("Reference value"):]:
        return 100.0
    return min(100.0, max(0.0, 100.0 * done / stop))


def step_name(line):
    """(deck, step) for a bench's 'running DECK at CORNER' line, or None for any other line."""
    match = RUNNING.match(line.strip())
    if not match:
        return None
    deck = match.group(1)
    return deck, STEPS.get(deck, deck)


def duration(seconds):
    minutes, seconds = divmod(int(seconds), 60)
    return f"{minutes}:{seconds:02d}"


def read_fresh(path, since):
    """Text of a file written since a time, or None."""
    try:
        if path.stat().st_mtime < since:
            return None
        return path.read_text(errors="replace")
    except OSError:
        return None


class Follower:
    """Prints a bench's steps and the progress of its transients from its run folder."""

    def __init__(self, folder, output=sys.stdout):
        self.folder = Path(folder)
        self.output = output
        self.started = time.time()
        self.lines = 0
        self.deck = None
        self.stop = None
        self.shown = 0
        self.finished = False
        self.waiting = False

    def say(self, text):
        print(f"[{duration(time.time() - self.started)}] {text}", file=self.output, flush=True)

    def poll(self):
        """Read what the logs gained since the last call and report it."""
        command = read_fresh(self.folder / "command.log", self.started)
        if command is None:
            if not self.waiting:
                self.say("preparing the cells and the netlists")
                self.waiting = True
            return
        lines = command.splitlines()
        if command and not command.endswith("\n"):
            lines = lines[:-1]

        # report new lines, each after the progress of the deck that ran before it
        for line in lines[self.lines:]:
            if self.deck:
                self.progress()
            found = step_name(line)
            if found:
                self.deck, step = found
                self.stop, self.shown, self.finished = None, 0, False
                self.say(step)
            elif line.strip():
                self.say(f"  {line.strip()}")
        self.lines = len(lines)
        if self.deck:
            self.progress()

    def progress(self):
        """Report the running deck's simulated time in steps of 10%."""
        if self.finished:
            return
        if self.stop is None:
            deck = read_fresh(self.folder / f"{self.deck}.sp", self.started)
            try:
                self.stop = stop_time(deck) if deck else None
            except ValueError:
                self.finished = True
                return
            if self.stop is None:
                return
        log = read_fresh(self.folder / f"{self.deck}.log", self.started)
        if not log:
            return
        share = percent(log, self.stop)
        tenth = int(share // 10)
        if tenth > self.shown:
            self.shown = tenth
            simulated = self.stop if share >= 100.0 else reference(log)
            self.say(f"  {STEPS.get(self.deck, self.deck)}: {share:.0f}% "
                     f"({simulated * 1e6:.3g} of {self.stop * 1e6:.3g} us simulated)")
        if share >= 100.0:
            self.finished = True
            if self.deck in AFTER:
                self.say(AFTER[self.deck])


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: follow.py RUN_FOLDER")
    follower = Follower(sys.argv[1])
    parent = os.getppid()

    # stop quietly when make ends the run, or when the shell that started us is gone
    signal.signal(signal.SIGTERM, lambda *_: sys.exit(0))
    try:
        while os.getppid() == parent:
            follower.poll()
            time.sleep(1.0)
    except KeyboardInterrupt:
        pass


if __name__ == "__main__":
    main()
