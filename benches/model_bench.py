#!/usr/bin/env python3
"""Link model bench"""

import argparse
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import characterise  # noqa: E402
import lane  # noqa: E402
import model_run  # noqa: E402

SCENARIOS = ["normal", "repair", "calfail", "slicer_gap", "skew", "slip", "align", "deadclock", "opposite", "drift",
             "retrain", "clockstop", "toomanybad", "slowest", "retrain_edge"]
FIGURES = ["training_us", "log10_ber", "eye_height_mv", "eye_width_ui", "margin_ps", "margin_mv", "errors", "bits",
           "failures", "timeouts_flagged", "lane0_trim", "lane0_deskew", "skew_failures", "sweep_failures"]

# Trainings whose worst over fixed seeds is the training time, and the retrain at the end of the line
SWEEP_SCENARIOS = ["normal", "repair", "calfail", "retrain_spares", "slowest"]
SWEEP_SEEDS = range(1, 11)
SWEEP_EXTRA = [("retrain_edge", 1)]
SWEEP_JOBS = 2


def drift_ends(settings, path=lane.DRIFT):
    """Return the two ends of temperature and supply that the drift scenario walks between."""
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    if len(corners) != 2:
        raise lane.LaneError(f"{path} must hold exactly two corners")
    ends = []
    for corner in corners:
        params = corner.get("params", {})
        ends.append({"corner": f"{settings['corner']}_{corner['name']}", "temp": float(corner["temp"]),
                     "vdd": float(corner["vdd"]), "vddq_tx": float(params["vddq_tx"]),
                     "vddq_rx": float(params["vddq_rx"])})
    return ends


def characterise_all(settings, ends, label="model"):
    """Characterise the blocks at each set of conditions, side by side."""
    def one(end):
        folder = settings["folder"] / f"characterise_{end['corner']}"
        print(f"{label}: characterising the blocks at {end['corner']}", flush=True)
        return characterise.characterise(settings["header"], settings["netlist"], folder, end,
                                         jobs=lane.CHARACTERISE_JOBS)

    with ThreadPoolExecutor(max_workers=len(ends)) as pool:
        return list(pool.map(one, ends))


def sweep(params, folder, jobs=SWEEP_JOBS):
    """Run every training of the seed sweep, print each scenario's worst, and return the worst and the failures."""
    runs = [(scenario, seed) for scenario in SWEEP_SCENARIOS for seed in SWEEP_SEEDS] + SWEEP_EXTRA

    def one(run):
        scenario, seed = run
        report = model_run.run(params, scenario, folder / f"{scenario}_{seed}", extra=["--seed", str(seed)],
                               echo=False)
        print(f"sweep: {scenario} seed {seed}: {report['training_us']:.3f} us, {report['train_cycles']:g} cycles, "
              f"{report['failures']:g} failures", flush=True)
        return scenario, seed, report

    worst = {}
    failures = 0
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for scenario, seed, report in pool.map(one, runs):
            failures += int(report["failures"])
            trainings = [("training", report["training_us"], report["train_cycles"])]
            if "retrain_us" in report:
                trainings.append(("retrain", report["retrain_us"], report["retrain_cycles"]))
            for kind, time_us, cycles in trainings:
                name = scenario if kind == "training" else f"{scenario} retrain"
                if name not in worst or time_us > worst[name][0]:
                    worst[name] = (time_us, seed, cycles)
    for name, (time_us, seed, cycles) in worst.items():
        print(f"sweep: worst {name}: {time_us:.3f} us at seed {seed}, {cycles:g} local cycles", flush=True)
    return max(time_us for time_us, _, _ in worst.values()), failures


def main():
    parser = argparse.ArgumentParser(description="Characterise the blocks at the corner and run the link model "
                                                 "with the Verilated logic.")
    parser.add_argument("--scenario", default=os.environ.get("SCENARIO", "normal"),
                        help="scenario to run (default normal, or $SCENARIO)")
    args = parser.parse_args()
    if args.scenario not in SCENARIOS:
        print(f"model: unknown scenario '{args.scenario}', expected one of {', '.join(SCENARIOS)}", file=sys.stderr)
        return 2
    try:
        settings = lane.environment()
        model_run.binary()
        if args.scenario == "drift":
            ends = drift_ends(settings)
            near, far = characterise_all(settings, ends)
            print(f"model: trained at {ends[0]['corner']}, walked to {ends[1]['corner']}", flush=True)
            report = model_run.run(near, "drift", settings["folder"] / "model", far_params=far)
        else:
            (params,) = characterise_all(settings, [lane.conditions(settings)])
            report = model_run.run(params, args.scenario, settings["folder"] / "model",
                                   extra=["--trace", "trace.csv", "--bathtub", "bathtub.csv"])

            # Sweep lane skew across one UI at this corner too, because the deskew range moves most here
            skew = model_run.run(params, "skew", settings["folder"] / "skew", echo=False)
            report["skew_failures"] = skew["failures"]

            # Judge the training time on the worst of the fixed seeds
            print(f"model: training over seeds {SWEEP_SEEDS.start} to {SWEEP_SEEDS.stop - 1} of "
                  f"{', '.join(SWEEP_SCENARIOS)}, and {', '.join(name for name, _ in SWEEP_EXTRA)}", flush=True)
            report["training_us"], report["sweep_failures"] = sweep(params, settings["folder"] / "sweep")
    except (lane.LaneError, model_run.ModelError, characterise.CharacteriseError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Show what the logic did, then the figures
    log = settings["folder"] / "model" / "model.log"
    for line in log.read_text().splitlines():
        if not line.startswith("model:") and " = " not in line:
            print(line)
    for name in FIGURES:
        if name in report:
            print(f"{name} = {report[name]:g}")
    print(f"cpu_s = {lane.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
