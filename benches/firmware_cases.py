#!/usr/bin/env python3
"""Firmware training cases"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model_run  # noqa: E402

LANES = 18
LOGICAL = 16
HOSTS = ("cpp", "firmware")
FIRMWARE_SOURCES = ["fw/*.c", "fw/*.h"]

# Each case runs one scenario of the model with both hosts
CASES = {
    "normal": "normal",
    "repair": "repair",
    "retrain_spares": "retrain_spares",
}

# Fields of LANE p and LANE_CODES p, as rtl/rx_registers.sv packs them
LANE_FIELDS = [("trim", 0, 7), ("deskew", 8, 7), ("slip", 16, 4), ("word_delay", 20, 2), ("flags", 24, 7)]
CODES_FIELDS = [("trained", 0, 7), ("first_pass", 8, 7), ("last_pass", 16, 7), ("received_lane", 24, 5)]
FLAG_NAMES = ["CAL_FAIL", "CAL_OPPOSITE", "NO_RUN", "NO_COMPLETE_RUN", "FRAME_FAIL", "WRONG_LANE", "TRAINED"]
SINGLE_KEYS = ["scenario", "host", "seed", "failures", "trainings", "status", "flagged"]


class RecordError(Exception):
    pass


def number(text, where):
    try:
        return int(text, 0)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None


def read_record(path):
    """Return the registers of one training record that the model wrote with --record."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no record at {path}")
    record = {"lanes": [None] * LANES, "rx_map": [None] * LOGICAL, "tx_map": [None] * LOGICAL}
    ended = False
    for count, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{count}"
        if not line.strip() or line.startswith("#"):
            continue
        if ended:
            raise RecordError(f"{where}: text after the end line")
        words = line.split()
        key = words[0]
        if key == "end" and len(words) == 1:
            ended = True
        elif key in SINGLE_KEYS and len(words) == 2:
            if key in record:
                raise RecordError(f"{where}: {key} given twice")
            record[key] = words[1] if key in ("scenario", "host") else number(words[1], where)
        elif key == "lane" and len(words) == 4:
            lane = number(words[1], where)
            if not 0 <= lane < LANES:
                raise RecordError(f"{where}: lane {lane} is not one of 0 to {LANES - 1}")
            if record["lanes"][lane] is not None:
                raise RecordError(f"{where}: lane {lane} given twice")
            record["lanes"][lane] = (number(words[2], where), number(words[3], where))
        elif key in ("rx_map", "tx_map") and len(words) == 3:
            k = number(words[1], where)
            if not 0 <= k < LOGICAL:
                raise RecordError(f"{where}: logical lane {k} is not one of 0 to {LOGICAL - 1}")
            if record[key][k] is not None:
                raise RecordError(f"{where}: {key} {k} given twice")
            record[key][k] = number(words[2], where)
        else:
            raise RecordError(f"{where}: cannot read {line!r}")
    if not ended:
        raise RecordError(f"{path}: the record has no end line, so it may be cut short")
    missing = [key for key in SINGLE_KEYS if key not in record]
    missing += [f"lane {p}" for p in range(LANES) if record["lanes"][p] is None]
    missing += [f"{key} {k}" for key in ("rx_map", "tx_map") for k in range(LOGICAL) if record[key][k] is None]
    if missing:
        raise RecordError(f"{path}: the record lacks {', '.join(missing[:4])}"
                          f"{' and more' if len(missing) > 4 else ''}")
    return record


def lane_values(words):
    """Split a lane's LANE and LANE_CODES words into named fields."""
    lane, codes = words
    values = {name: (lane >> lsb) & ((1 << width) - 1) for name, lsb, width in LANE_FIELDS}
    values.update({name: (codes >> lsb) & ((1 << width) - 1) for name, lsb, width in CODES_FIELDS})
    return values


def flag_names(flags):
    names = [name for bit, name in enumerate(FLAG_NAMES) if flags >> bit & 1]
    return ",".join(names) or "-"


def compare(reference, firmware):
    """Return each difference between two records of one scenario, seed and params as a line of text."""
    for key in ("scenario", "seed"):
        if reference[key] != firmware[key]:
            raise RecordError(f"the records are of different runs: {key} {reference[key]} against {firmware[key]}")
    differences = []
    for key in ("trainings", "flagged"):
        if reference[key] != firmware[key]:
            differences.append(f"{key} {firmware[key]:#x} against {reference[key]:#x}" if key == "flagged" else
                               f"{key} {firmware[key]} against {reference[key]}")
    if reference["status"] & 0xF != firmware["status"] & 0xF:
        differences.append(f"state {firmware['status'] & 0xF} against {reference['status'] & 0xF}")
    for p in range(LANES):
        ours, theirs = lane_values(firmware["lanes"][p]), lane_values(reference["lanes"][p])
        for name in ours:
            if ours[name] == theirs[name]:
                continue
            if name == "flags":
                differences.append(f"lane {p} flags {flag_names(ours[name])} against {flag_names(theirs[name])}")
            else:
                differences.append(f"lane {p} {name} {ours[name]} against {theirs[name]}")
    for key, die in (("rx_map", "receive"), ("tx_map", "transmit")):
        for k in range(LOGICAL):
            if reference[key][k] != firmware[key][k]:
                differences.append(f"{die} map {k} lane {firmware[key][k]} against {reference[key][k]}")
    return differences


@dataclass
class CaseResult:
    name: str
    differences: list = field(default_factory=list)
    failures: dict = field(default_factory=dict)
    errors: list = field(default_factory=list)

    @property
    def failed(self):
        """Count the failed items: each difference, each failed check of either run, each run that broke."""
        return len(self.differences) + sum(self.failures.values()) + len(self.errors)


def run_host(model, params, scenario, host, folder, seed):
    """Run one scenario with one host and return its record and report, or raise RecordError."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("record.txt", "report.txt"):
        (folder / name).unlink(missing_ok=True)
    command = [str(model), "--params", str(params), "--scenario", scenario, "--host", host, "--seed", str(seed),
               "--record", str(folder / "record.txt"), "--report", str(folder / "report.txt")]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise RecordError(f"cannot run the model with {host} host: {error}") from None
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode not in (0, 1):
        lines = result.stderr.strip().splitlines()
        detail = ([line for line in lines if "error" in line] or lines or [f"exit code {result.returncode}"])[-1]
        raise RecordError(f"the model stopped with {host} host: {detail} (log in {folder / 'model.log'})")
    record = read_record(folder / "record.txt")
    try:
        report = model_run.read_report(folder / "report.txt")
    except model_run.ModelError as error:
        raise RecordError(str(error)) from None
    if "failures" not in report:
        raise RecordError(f"{folder / 'report.txt'} has no failures figure")
    if not model_run.exit_agrees(report, result.returncode):
        raise RecordError(f"the model exited {result.returncode} with {report['failures']:g} failures with {host} host")
    if record["host"] != host or record["scenario"] != scenario:
        raise RecordError(f"{folder / 'record.txt'} is the record of {record['host']} host in "
                          f"{record['scenario']}, expected {host} host in {scenario}")
    return record, report


def run_case(model, params, name, folder, seed=1, workers=2):
    """Run one case with both hosts and compare their records."""
    scenario = CASES[name]
    case = CaseResult(name)

    def one(host):
        try:
            return host, run_host(model, params, scenario, host, Path(folder) / name / host, seed), None
        except RecordError as error:
            return host, None, str(error)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        runs = {host: (outcome, error) for host, outcome, error in pool.map(one, HOSTS)}
    for host in HOSTS:
        outcome, error = runs[host]
        if error:
            case.errors.append(error)
        else:
            case.failures[host] = int(outcome[1]["failures"])
    if not case.errors:
        try:
            case.differences = compare(runs["cpp"][0][0], runs["firmware"][0][0])
        except RecordError as error:
            case.errors.append(str(error))
    return case


def describe(case):
    """Return the lines that show one case's result."""
    lines = [f"{case.name}: {error}" for error in case.errors]
    lines += [f"{case.name}: {line}" for line in case.differences]
    checks = ", ".join(f"{host} host {count} failed checks" for host, count in case.failures.items())
    verdict = "same codes and maps" if not case.differences and not case.errors else "DIFFERENT or broken"
    lines.append(f"{case.name}: {verdict}; {checks or 'no run finished'}; {len(case.differences)} differences; "
                 f"{'passed' if case.failed == 0 else f'{case.failed} failed'}")
    return lines


def binary(root=ROOT):
    """Return the default model, refusing one older than the firmware it links."""
    program = model_run.binary(root)
    built = program.stat().st_mtime
    newer = [path for pattern in FIRMWARE_SOURCES for path in Path(root).glob(pattern) if path.stat().st_mtime > built]
    if newer:
        raise model_run.ModelError(f"{program.relative_to(root)} is older than {newer[0].relative_to(root)}; "
                                   f"run make -C model first")
    return program


def main():
    parser = argparse.ArgumentParser(description="Train with the firmware and with the model's C++ host on the same "
                                                 "scenario, params and seed, and compare codes and maps.")
    parser.add_argument("--model", type=Path, help="model built with the firmware (default build/model/purlin_model)")
    parser.add_argument("--params", type=Path, required=True, help="link parameters")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "train", help="folder for the runs")
    parser.add_argument("--case", action="append", help=f"case to run, one of {', '.join(CASES)} (default all)")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args()

    names = args.case or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        print(f"train: unknown case {unknown[0]!r}, expected one of {', '.join(CASES)}", file=sys.stderr)
        return 2
    if not args.params.is_file():
        print(f"train: no params file at {args.params}", file=sys.stderr)
        return 2
    try:
        model = args.model if args.model else binary()
    except model_run.ModelError as error:
        print(f"train: {error}", file=sys.stderr)
        return 2
    if not Path(model).is_file():
        print(f"train: no model at {model}", file=sys.stderr)
        return 2

    print(f"train: {model} on {args.params}, seed {args.seed}", flush=True)
    failed = 0
    for name in names:
        print(f"train: running {name} with the C++ host and with the firmware", flush=True)
        case = run_case(Path(model).resolve(), args.params.resolve(), name, args.folder, args.seed)
        for line in describe(case):
            print(f"train: {line}", flush=True)
        failed += case.failed
    print(f"train: {len(names)} cases, {failed} failed items")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
