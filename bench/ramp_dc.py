#!/usr/bin/env python3
"""DC sweep of a finished ramp run's own deck, for the DC crossing of every level."""
import subprocess
from pathlib import Path

HERE = Path(__file__).resolve().parent
CONTROL = HERE / "ramp_dc.control"
LOGIC = ("alogic", "ccode", "cvalid")   # the d_cosim instance, its bridges and its output loads


class SweepError(Exception):
    pass


def compose(deck_lines, control_lines):
    """The run's deck with its logic left out and its control block replaced by the DC sweep.

    The logic's d_cosim deadlocked in one CI run when the sweep ran ahead of the transient in the same
    deck, so the sweep runs apart. The kit devices stay in the same order, so the seed gives the
    same mismatch draw.
    """
    out, dropped, skipping, replaced = [], 0, False, False
    previous_dropped = False
    for line in deck_lines:
        word = line.split()[0].lower() if line.split() else ""
        if skipping:
            if word == ".endc":
                skipping = False
            continue
        if word == ".control":
            if replaced:
                raise SweepError("the deck has two control blocks")
            out += control_lines
            skipping, replaced = True, True
            continue
        if word == "+" or line.startswith("+"):
            if previous_dropped:
                continue
        elif word.startswith(LOGIC) or (word == ".model" and "d_cosim" in line):
            dropped += 1
            previous_dropped = True
            continue
        previous_dropped = False
        out.append(line)
    if skipping:
        raise SweepError("the deck's control block has no .endc")
    if not replaced:
        raise SweepError("the deck has no control block")
    if dropped < 9:
        raise SweepError("the deck's logic was not found")
    return out


def sweep(folder):
    """Run the sweep in the run folder and return the path of its dc.dat."""
    folder = Path(folder)
    deck = folder / "run.sp"
    if not deck.exists():
        raise SweepError(f"{deck} is missing")
    lines = compose(deck.read_text().splitlines(), CONTROL.read_text().splitlines())
    (folder / "dcsweep.sp").write_text("\n".join(lines) + "\n")
    result = (folder / "dc.dat")
    if result.exists():
        result.unlink()
    with open(folder / "dcsweep.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", "dcsweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    errors = [line for line in (folder / "dcsweep.log").read_text().splitlines() if line.lower().startswith("error")]
    if code != 0 or errors or not result.exists():
        raise SweepError(f"the DC sweep failed ({errors[0] if errors else f'exit code {code}'}); see {folder / 'dcsweep.log'}")
    return result
