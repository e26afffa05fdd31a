#!/usr/bin/env python3
"""Kit header for a corner"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "purlin.limits.toml"
REVIEW = ROOT / "signoff" / "review.toml"


def corners(limits_path=LIMITS):
    """Return the locked corners and the review configuration's own corners by name."""
    known = {}
    for path in (limits_path, REVIEW):
        if not Path(path).is_file():
            continue
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        known.update({corner["name"]: corner for corner in table.get("corner", [])})
    return known


def header(name, limits_path=LIMITS, seed=1):
    """Return the model, temperature and supply lines of one locked corner."""
    known = corners(limits_path)
    if name not in known:
        raise KeyError(f"unknown corner '{name}', expected one of {', '.join(sorted(known))}")
    corner = known[name]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    combined = f"{pdk}/sky130A/libs.tech/combined"
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    res_params = "nom" if res == "typical" else res
    cap_params = "nom" if cap == "typical" else cap
    lines = [
        f"* {name}",
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{process}.spice",
        f".include {combined}/continuous/parameters_res_{res_params}.spice",
        f".include {combined}/continuous/parameters_cap_{cap_params}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{process}.spice",
        f".include {combined}/corners/{process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}.spice",
        f".include {combined}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Write the ngspice header of a locked corner.")
    parser.add_argument("corner")
    parser.add_argument("-o", "--output", help="file to write (default: standard output)")
    args = parser.parse_args()
    try:
        text = header(args.corner)
    except KeyError as error:
        print(f"kit_header: {error.args[0]}", file=sys.stderr)
        return 2
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        print(f"kit_header: kit models not found at {combined}", file=sys.stderr)
        return 2
    if args.output:
        Path(args.output).write_text(text)
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
