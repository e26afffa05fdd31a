#!/usr/bin/env python3
"""Block deck runner"""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from kit_header import ROOT, header  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""


def prepare(deck, corner, folder):
    """Write the deck with the corner's header after its title line into its own run folder."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise ValueError(f"{deck} is empty")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    (folder / "header.spice").write_text(header(corner))
    body = [lines[0], f".include {folder / 'header.spice'}"] + lines[1:]
    target = folder / Path(deck).name
    target.write_text("\n".join(body) + "\n")
    return target


def main():
    parser = argparse.ArgumentParser(description="Run a plain ngspice deck at one locked corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    if not Path(args.deck).is_file():
        print(f"run_deck: no deck {args.deck}", file=sys.stderr)
        return 2
    folder = ROOT / "build" / "decks" / Path(args.deck).stem / args.corner
    try:
        target = prepare(args.deck, args.corner, folder)
    except (KeyError, ValueError) as error:
        print(f"run_deck: {error.args[0]}", file=sys.stderr)
        return 2
    print(f"run_deck: {args.deck} at {args.corner} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", target.name], cwd=folder, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    failed = result.returncode != 0 or any(
        marker in result.stdout + result.stderr for marker in ("Error", "error:", "failed", "simulation(s) aborted"))
    if failed:
        print(f"run_deck: ngspice failed on {args.deck}, see {folder / 'ngspice.log'}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
