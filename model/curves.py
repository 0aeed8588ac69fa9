#!/usr/bin/env python3
"""Datasheet curves of the array's leakage from the model, with the leakage bench's transistor points."""
import argparse
import os
import subprocess
import sys
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import leakage  # noqa: E402

SUPPLIES = [1.62, 1.8, 1.98]
FIT_TEMPERATURES = [25.0, -40.0, 0.0, 55.0, 85.0, 125.0]
CURVE_TEMPERATURES = np.arange(-40.0, 126.0, 5.0)
CORNERS = {"tt": ("tt", 1.8), "ss_cold": ("ss", 1.62), "ff_hot": ("ff", 1.98), "sf_cold": ("sf", 1.62),
           "fs_hot": ("fs", 1.62)}
MARKER_TEMPERATURE = 85.0
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red", "sf_cold": "tab:green", "fs_hot": "tab:orange"}
COMMAND = "make curves"


def preamble(process, temp_c):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    return [f".lib {library} {process}", f".temp {temp_c}"]


def fit(job):
    folder, devices, process, vdds, temp_c, spiceinit = job
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice reads .spiceinit from its working folder: the same settings (HSPICE mode) as signoff's runs
    shutil.copy(spiceinit, folder / ".spiceinit")
    fitted, _ = bench.parameters(str(folder), preamble(process, temp_c), devices, vdds, temp_c)
    return fitted


def temperature_model(fits):
    """One parameter set at 25 C that carries temperature through its equations; GIDL as fitted at 25 C."""
    reference = fits[0]
    channels = {geometry: leakage.fit_temperature([f.channels[geometry] for f in fits])
                for geometry in reference.channels}
    junctions = {kind: leakage.fit_activation([f.junctions[kind] for f in fits]) for kind in reference.junctions}
    return leakage.Parameters(channels, junctions, reference.gidl, reference.temp_c)


def transistor_points(runs):
    """Awake and asleep pA of the leakage bench at each corner, as its deck printed them."""
    points = {}
    for corner in CORNERS:
        logs = sorted((Path(runs) / corner / "spec" / "leakage").glob("*/run.log"))
        if len(logs) != 1:
            raise bench.SimulationError(f"{runs}/{corner}: {len(logs)} leakage run logs, one needed")
        found = {}
        for line in logs[0].read_text().splitlines():
            words = line.split()
            if len(words) == 3 and words[0] in ("awake_pa", "asleep_pa") and words[1] == "=":
                found[words[0]] = float(words[2])
        if set(found) != {"awake_pa", "asleep_pa"}:
            raise bench.SimulationError(f"{logs[0]}: no awake_pa or asleep_pa")
        points[corner] = found
    return points


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if done.returncode != 0:
        raise bench.SimulationError("git gives no commit for the figure's caption")
    return done.stdout.strip() + ("+" if dirty.stdout.strip() else "")


def plot(path, temps, curves, markers, source):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    for axis, state in zip(axes, ("awake", "asleep")):
        for vdd, style in zip(SUPPLIES, (":", "-", "--")):
            axis.semilogy(temps, curves[state][vdd] * 1e12, style, color="black", linewidth=1,
                          label=f"model, tt, {vdd:g} V")
        for corner, (model, transistors) in markers.items():
            colour = COLOURS[corner]
            axis.semilogy(MARKER_TEMPERATURE, transistors[state] * 1e12, "o", color=colour,
                          label=f"transistors, {corner}")
            axis.semilogy(MARKER_TEMPERATURE + 4, model[state] * 1e12, "o", markerfacecolor="none",
                          color=colour, label=f"model, {corner}")
        axis.set_title(f"array VSS current, {state}")
        axis.set_xlabel("temperature (C)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("current (pA)")
    axes[1].legend(fontsize=6, loc="lower right", ncol=2)
    # the caption names the run, so the datasheet can quote it
    figure.text(0.01, 0.01, f"leakage model, extracted array; commit {source}, command: {COMMAND}", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=90)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/curves", help="folders of the leakage bench, one per corner")
    parser.add_argument("--png", default="doc/leakage_curves.png")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    work = Path(tempfile.mkdtemp(prefix="curves_", dir=args.runs))
    try:
        points = transistor_points(args.runs)
        devices = leakage.read_subckt(Path(args.runs) / "tt" / "netlists" / "array.spice", "array")
        spiceinit = Path(args.runs) / "tt" / "spice" / ".spiceinit"
        if not spiceinit.is_file():
            raise bench.SimulationError(f"{spiceinit}: no ngspice settings of the leakage runs")
        jobs = [(work / f"tt_{temp_c:g}", devices, "tt", SUPPLIES, temp_c, spiceinit) for temp_c in FIT_TEMPERATURES]
        jobs += [(work / corner, devices, process, [vdd], MARKER_TEMPERATURE, spiceinit)
                 for corner, (process, vdd) in CORNERS.items()]
        with ThreadPoolExecutor(args.jobs) as pool:
            fits = list(pool.map(fit, jobs))
        typical = temperature_model(fits[:len(FIT_TEMPERATURES)])
        awake, asleep = leakage.array_current_sweep(devices, typical, SUPPLIES, CURVE_TEMPERATURES)
        curves = {"awake": dict(zip(SUPPLIES, awake)), "asleep": dict(zip(SUPPLIES, asleep))}
        markers = {}
        for (corner, (process, vdd)), fitted in zip(CORNERS.items(), fits[len(FIT_TEMPERATURES):]):
            model_awake, model_asleep = leakage.array_current(devices, fitted, vdd, MARKER_TEMPERATURE)
            transistors = {"awake": points[corner]["awake_pa"] * 1e-12, "asleep": points[corner]["asleep_pa"] * 1e-12}
            markers[corner] = ({"awake": model_awake.current, "asleep": model_asleep.current}, transistors)
        source = commit()
    except (bench.SimulationError, leakage.ModelError, OSError) as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    print("| corner | awake model pA | awake transistors pA | asleep model pA | asleep transistors pA |")
    print("|---|---|---|---|---|")
    for corner, (model, transistors) in markers.items():
        print(f"| {corner} | {model['awake'] * 1e12:.1f} | {transistors['awake'] * 1e12:.1f} "
              f"| {model['asleep'] * 1e12:.1f} | {transistors['asleep'] * 1e12:.1f} |")
    at_85 = int(np.argmin(np.abs(CURVE_TEMPERATURES - MARKER_TEMPERATURE)))
    print(f"tt line at 85 C, 1.8 V: awake {curves['awake'][1.8][at_85] * 1e12:.1f} pA, "
          f"asleep {curves['asleep'][1.8][at_85] * 1e12:.1f} pA")
    plot(args.png, CURVE_TEMPERATURES, curves, markers, source)
    print(f"wrote {args.png} (commit {source}, {COMMAND})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
