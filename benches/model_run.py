"""Link model runs for the benches"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BINARY = Path("build/model/purlin_model")
SOURCES = ["rtl/*.sv", "rtl/*.svh", "model/*.cpp", "model/*.h", "model/Makefile"]


class ModelError(Exception):
    pass


def binary(root=ROOT):
    """Return the built model, refusing one that is missing or older than any of its sources."""
    program = Path(root) / BINARY
    if not program.is_file():
        raise ModelError(f"{BINARY} is not built; run make -C model first")
    built = program.stat().st_mtime
    newer = [path for pattern in SOURCES for path in Path(root).glob(pattern) if path.stat().st_mtime > built]
    if newer:
        raise ModelError(f"{BINARY} is older than {newer[0].relative_to(root)}; run make -C model first")
    return program


def read_report(path):
    """Return the figures of a model report, one name and value a line."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"the model wrote no report at {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        if len(words) != 2:
            raise ModelError(f"{path}:{number}: expected a name and one value, got {line!r}")
        try:
            figures[words[0]] = float(words[1])
        except ValueError:
            raise ModelError(f"{path}:{number}: {words[1]!r} is not a number") from None
    return figures


def exit_agrees(report, returncode):
    """Return whether the model's exit code, 1 after a failed check and 0 otherwise, agrees with its report."""
    return (report.get("failures", 0) > 0) == (returncode == 1)


def run(params, scenario, folder, far_params=None, extra=(), root=ROOT, echo=True):
    """Run one scenario in its own folder and return its report."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [str(binary(root)), "--params", str(params), "--scenario", scenario,
               "--report", str(folder / "report.txt")]
    if far_params is not None:
        command += ["--far-params", str(far_params)]
    command += list(extra)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if echo:
        for line in result.stdout.splitlines():
            if line.startswith("model:"):
                print(f"{scenario}: {line}", flush=True)
    # Take the figures of a run whose checks failed, since the rows judge its failures figure
    if result.returncode not in (0, 1):
        detail = (result.stderr.strip().splitlines() or [f"exit code {result.returncode}"])[-1]
        raise ModelError(f"the model failed in scenario {scenario}: {detail} (log in {folder / 'model.log'})")
    report = read_report(folder / "report.txt")
    if not exit_agrees(report, result.returncode):
        raise ModelError(f"the model exited {result.returncode} in scenario {scenario} with "
                         f"{report.get('failures', 'no')} failures (log in {folder / 'model.log'})")
    return report


if __name__ == "__main__":
    sys.exit("model_run is a library for the benches")
