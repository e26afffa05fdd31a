#!/usr/bin/env python3
"""Training comparison of two builds of the logic"""

import argparse
import shutil
import subprocess
import sys
import tarfile
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from model_bench import SCENARIOS  # noqa: E402

HOSTS = ("cpp", "firmware")
KINDS = ("record", "trace", "report")
SEED = 1


class CompareError(Exception):
    pass


def report(message):
    print(f"compare_training: {message}", flush=True)


def content(path):
    """Return a result file's lines without its comments, which name paths and commits."""
    if not path.is_file():
        raise CompareError(f"missing {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if not line.startswith("#")]
    if not lines:
        raise CompareError(f"{path} holds nothing but comments")
    return lines


def compare(base, head, name):
    """Return the kinds of result that differ between two run folders for one run name."""
    differing = []
    for kind in KINDS:
        if content(base / f"{name}.{kind}") != content(head / f"{name}.{kind}"):
            differing.append(kind)
    return differing


def extract(commit, folder):
    """Write the tree of a commit into folder."""
    archive = folder / "tree.tar"
    with archive.open("wb") as handle:
        result = subprocess.run(["git", "archive", commit], cwd=ROOT, stdout=handle, stderr=subprocess.PIPE,
                                text=False)
    if result.returncode != 0:
        raise CompareError(f"git archive {commit} failed: {result.stderr.decode(errors='replace').strip()}")
    with tarfile.open(archive) as tree:
        tree.extractall(folder / "tree", filter="data")
    archive.unlink()
    return folder / "tree"


def build(tree, jobs):
    """Build the link model of a tree and return its binary."""
    report(f"building the model of {tree}")
    result = subprocess.run(["make", f"-j{jobs}", "-C", str(tree / "model")], capture_output=True, text=True)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-10:])
        raise CompareError(f"the model of {tree} did not build:\n{tail}")
    return tree / "build" / "model" / "purlin_model"


def run(model, params, far_params, scenario, host, folder):
    """Run one scenario and host, and return whether the model took it."""
    name = f"{scenario}.{host}"
    command = [str(model), "--params", str(params), "--scenario", scenario, "--host", host, "--seed", str(SEED),
               "--report", str(folder / f"{name}.report"), "--record", str(folder / f"{name}.record"),
               "--trace", str(folder / f"{name}.trace")]
    if scenario == "drift":
        command += ["--far-params", str(far_params)]
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode == 2 and "needs the C++ host" in result.stderr:
        return False
    if not (folder / f"{name}.report").is_file():
        raise CompareError(f"{model} {scenario} with the {host} host wrote no report (exit {result.returncode}), "
                           f"see {folder / (name + '.log')}")
    return True


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--base", required=True, help="commit whose logic the working tree is compared with")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases" / "tt_hand.txt")
    parser.add_argument("--far-params", type=Path, default=ROOT / "tests" / "cases" / "tt_hand_far.txt")
    parser.add_argument("--jobs", type=int, default=4, help="make jobs for each build")
    args = parser.parse_args(argv)
    try:
        for path in (args.params, args.far_params):
            if not path.is_file():
                raise CompareError(f"no parameter file {path}")
        if shutil.which("git") is None:
            raise CompareError("git is not installed")
        with tempfile.TemporaryDirectory(prefix="compare_training.") as scratch:
            scratch = Path(scratch)
            base_model = build(extract(args.base, scratch), args.jobs)
            head_model = build(ROOT, args.jobs)
            folders = {"base": scratch / "base_runs", "head": scratch / "head_runs"}
            for folder in folders.values():
                folder.mkdir()
            different = 0
            compared = 0
            for scenario in SCENARIOS:
                for host in HOSTS:
                    if scenario == "drift" and host != "cpp":
                        continue
                    taken = {side: run(model, args.params, args.far_params, scenario, host, folders[side])
                             for side, model in (("base", base_model), ("head", head_model))}
                    if taken["base"] != taken["head"]:
                        raise CompareError(f"{scenario} with the {host} host runs in only one of the two builds")
                    if not taken["base"]:
                        report(f"{scenario} {host}: refused by both builds")
                        continue
                    differing = compare(folders["base"], folders["head"], f"{scenario}.{host}")
                    compared += 1
                    if differing:
                        different += 1
                        report(f"{scenario} {host}: DIFFERENT {', '.join(differing)}")
                    else:
                        report(f"{scenario} {host}: same record, trace and report")
    except CompareError as error:
        print(f"compare_training: {error}", file=sys.stderr)
        return 2
    report(f"{compared} runs compared with {args.base}, {different} different")
    return 1 if different else 0


if __name__ == "__main__":
    sys.exit(main())
