#!/usr/bin/env python3
"""Reset test of both logic tops under Icarus"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = "tb/tb_reset.sv"
RESULT = re.compile(r"^tb_reset: unknown_outputs = (\d+)$", re.MULTILINE)


class ResetTestError(Exception):
    pass


def sources(rtl):
    """Return the bench and every design file of the folder."""
    bench = rtl / BENCH
    design = sorted(rtl.glob("*.sv"))
    if not bench.is_file():
        raise ResetTestError(f"missing bench {bench}")
    names = {path.name for path in design}
    for top in ("purlin_rx.sv", "purlin_tx.sv"):
        if top not in names:
            raise ResetTestError(f"missing {top} in {rtl}")
    return [bench] + design


def run(rtl, seed, cycles, work):
    """Compile and run the bench, and return the count of unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not installed")
    binary = work / "tb_reset.vvp"
    print(f"reset: compiling {rtl} with Icarus", flush=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-I", str(rtl), "-s", "tb_reset", "-o", str(binary)]
        + [str(path) for path in sources(rtl)],
        capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise ResetTestError("compile failed:\n" + compile_run.stderr)
    print(f"reset: running seed {seed} for {cycles} cycles after release", flush=True)
    sim = subprocess.run(["vvp", "-n", str(binary), f"+seed={seed}", f"+cycles={cycles}"],
                         capture_output=True, text=True)
    for line in sim.stdout.splitlines():
        if line.startswith("tb_reset:") and "unknown_outputs" not in line:
            print("reset: " + line.split(":", 1)[1].strip(), flush=True)
    found = RESULT.search(sim.stdout)
    if sim.returncode != 0 or found is None:
        raise ResetTestError("simulation failed:\n" + sim.stdout[-2000:] + sim.stderr[-2000:])
    return int(found.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl", help="folder holding the design and tb/")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--cycles", type=int, default=400, help="local clk125 cycles after reset release")
    args = parser.parse_args(argv)
    if args.cycles < 100:
        print("reset: --cycles must be at least 100", file=sys.stderr)
        return 2
    try:
        with tempfile.TemporaryDirectory(prefix="reset_test_") as work:
            unknown = run(args.rtl.resolve(), args.seed, args.cycles, Path(work))
    except ResetTestError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
