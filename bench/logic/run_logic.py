#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "penflash_logic.sv"
BENCHES = (
    ("penflash_logic_tb", ("failures", "error_one_flip_lsb", "error_two_flip_near_lsb", "error_two_flip_lsb")),
    ("penflash_logic_reset_tb", ("reset_unknowns",)),
)


class BenchError(Exception):
    pass


def figure(log, name):
    """The whole number that a bench printed as 'name = N', exactly once."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", log, re.MULTILINE)
    if not values:
        raise BenchError(f"the bench printed no {name}")
    if len(values) > 1:
        raise BenchError(f"the bench printed {name} {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"{name} reads '{values[0]}', not a count")
    return int(values[0])


def simulate(top, folder):
    bench = ROOT / "bench" / "logic" / f"{top}.sv"
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(bench)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / f"{top}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on {top} with exit code {run.returncode}:\n{run.stderr}")
    return run.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = []
        for top, names in BENCHES:
            log = simulate(top, folder)
            for line in log.splitlines():
                if line.startswith(("error at ", "error:")):
                    print(f"{top}: {line}")
            figures += [(name, figure(log, name)) for name in names]
    except (BenchError, OSError) as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
