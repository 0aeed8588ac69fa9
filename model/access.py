#!/usr/bin/env python3
"""Read access time of sram16x16 as the sum of three stages, each an alpha-power law of supply."""
import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STAGES = ("clk_to_wl", "wl_to_sae", "sae_to_q")
REFERENCE = ("tt", 25.0)
# Over 1.62 to 1.98 V alone, vt and alpha trade against each other, so both are held to
# the range of the kit's 1.8 V devices: vt of a stack with body effect, alpha from
# velocity-saturated to square law.
VT_GRID = np.linspace(0.3, 0.8, 101)
ALPHA_RANGE = (1.0, 2.0)
REFINE_STEPS = 60


class FitError(Exception):
    pass


@dataclass
class Law:
    """t = k * V / (V - vt) ** alpha, in ns with V in volts."""
    k: float
    vt: float
    alpha: float

    def delay(self, vdd):
        vdd = np.asarray(vdd, dtype=float)
        if np.any(vdd <= self.vt):
            raise FitError(f"supply at or below vt = {self.vt:.3f} V")
        return self.k * vdd / (vdd - self.vt) ** self.alpha


def _log_fit(vdd, delay, vt):
    """k and alpha for a given vt: log(t / V) = log k - alpha log(V - vt), least squares."""
    design = np.column_stack([np.ones_like(vdd), -np.log(vdd - vt)])
    target = np.log(delay / vdd)
    (log_k, alpha), *_ = np.linalg.lstsq(design, target, rcond=None)
    residual = float(np.sum((design @ [log_k, alpha] - target) ** 2))
    return float(np.exp(log_k)), float(alpha), residual


def _cost(vdd, delay, vt):
    k, alpha, residual = _log_fit(vdd, delay, vt)
    if not ALPHA_RANGE[0] <= alpha <= ALPHA_RANGE[1]:
        return np.inf, k, alpha
    return residual, k, alpha


def _search_vt(vdd, cost):
    """Coarse grid on vt, then golden-section search around the best cell."""
    usable = VT_GRID[VT_GRID < vdd.min() - 0.05]
    costs = [cost(vt) for vt in usable]
    best = int(np.argmin(costs))
    if not np.isfinite(costs[best]):
        raise FitError(f"no alpha within {ALPHA_RANGE} fits the points")
    low = usable[max(best - 1, 0)]
    high = usable[min(best + 1, usable.size - 1)]
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(REFINE_STEPS):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if cost(left) <= cost(right):
            high = right
        else:
            low = left
    return float((low + high) / 2)


def fit_law(vdd, delay):
    """Alpha-power law through three or more (supply, delay) points."""
    vdd = np.asarray(vdd, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vdd.shape != delay.shape or vdd.size < 3:
        raise FitError("a law needs three or more points of supply and delay")
    if np.any(delay <= 0) or not np.all(np.isfinite(delay)):
        raise FitError("every delay must be positive and finite")
    if np.unique(vdd).size < 3:
        raise FitError("a law needs three or more distinct supplies")

    vt = _search_vt(vdd, lambda vt: _cost(vdd, delay, vt)[0])
    _, k, alpha = _cost(vdd, delay, vt)
    return Law(k, float(vt), alpha)


def fit_shift(vdd, delay, shape):
    """The law of shape moved to other points by k and vt, alpha kept (two or more supplies)."""
    vdd = np.asarray(vdd, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vdd.shape != delay.shape or np.unique(vdd).size < 2:
        raise FitError("a shift needs two or more distinct supplies")

    def cost(vt):
        law = fit_scale(vdd, delay, Law(1.0, vt, shape.alpha))
        return float(np.sum(np.log(law.delay(vdd) / delay) ** 2)), law

    return cost(_search_vt(vdd, lambda vt: cost(vt)[0]))[1]


def fit_scale(vdd, delay, shape):
    """The law of shape moved to other points by its factor k alone (geometric mean of the ratios)."""
    vdd = np.asarray(vdd, dtype=float)
    delay = np.asarray(delay, dtype=float)
    if vdd.size < 1 or vdd.shape != delay.shape:
        raise FitError("a scale needs one or more points of supply and delay")
    unit = Law(1.0, shape.vt, shape.alpha).delay(vdd)
    return Law(float(np.exp(np.mean(np.log(delay / unit)))), float(shape.vt), float(shape.alpha))


# the model

@dataclass
class Model:
    """Stage laws for each (process, temperature), alpha carried from the typical corner to the others."""
    laws: dict

    def stage_delays(self, process, temp, vdd):
        laws = self._corner(process, temp)
        return {stage: laws[stage].delay(vdd) for stage in STAGES}

    def access_time(self, process, temp, vdd):
        return sum(self.stage_delays(process, temp, vdd).values())

    def _corner(self, process, temp):
        key = (process, float(temp))
        if key not in self.laws:
            raise FitError(f"no fit for process {process} at {temp} C")
        return self.laws[key]

    def to_json(self):
        return [{"process": process, "temp": temp,
                 **{stage: vars(law) for stage, law in laws.items()}}
                for (process, temp), laws in self.laws.items()]

    @classmethod
    def from_json(cls, entries):
        return cls({(entry["process"], float(entry["temp"])):
                    {stage: Law(**entry[stage]) for stage in STAGES} for entry in entries})


def fit(points):
    """Stage laws from measured points, each {process, temp, vdd, slowest: {stage: ns}}."""
    groups = {}
    for point in points:
        groups.setdefault((point["process"], float(point["temp"])), []).append(point)
    if REFERENCE not in groups:
        raise FitError(f"no points at process {REFERENCE[0]}, {REFERENCE[1]} C to fit the shape")

    def arrays(group, stage):
        return (np.array([point["vdd"] for point in group]),
                np.array([point["slowest"][stage] for point in group]))

    shape = {stage: fit_law(*arrays(groups[REFERENCE], stage)) for stage in STAGES}
    laws = {REFERENCE: shape}
    for key, group in groups.items():
        if key == REFERENCE:
            continue
        supplies = {point["vdd"] for point in group}
        if len(supplies) >= 3:
            laws[key] = {stage: fit_law(*arrays(group, stage)) for stage in STAGES}
        elif len(supplies) == 2:
            laws[key] = {stage: fit_shift(*arrays(group, stage), shape[stage]) for stage in STAGES}
        else:
            laws[key] = {stage: fit_scale(*arrays(group, stage), shape[stage]) for stage in STAGES}
    return Model(laws)


def compare(model, points, role="fit"):
    """Model against every point: access in ns and error in percent."""
    rows = []
    for point in points:
        measured = sum(point["slowest"][stage] for stage in STAGES)
        predicted = float(model.access_time(point["process"], point["temp"], point["vdd"]))
        rows.append({"role": role, "corner": point["corner"], "process": point["process"], "temp": point["temp"],
                     "vdd": point["vdd"], "measured_ns": measured, "model_ns": predicted,
                     "error_pct": (predicted / measured - 1) * 100})
    return rows


def load_points(folder):
    """Every point that the stage bench wrote under a signoff output folder."""
    paths = sorted(Path(folder).rglob("access_point.json"))
    if not paths:
        raise FitError(f"no access_point.json under {folder}")
    points = []
    for path in paths:
        try:
            point = json.loads(path.read_text())
            missing = [key for key in ("corner", "process", "vdd", "temp") if key not in point]
            if missing:
                raise KeyError(", ".join(missing))
            for stage in STAGES:
                if not float(point["slowest"][stage]) > 0:
                    raise FitError(f"{path}: stage {stage} is not a positive delay")
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise FitError(f"{path}: not a point of the stage bench ({error})") from None
        points.append(point)
    return points


def gather(folders, expect):
    points = [point for folder in folders for point in load_points(folder)]
    if len(points) != expect:
        raise FitError(f"{len(points)} points found under {', '.join(folders)}, {expect} expected; "
                       "a run failed, see its command.log")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="access.py", description=__doc__)
    parser.add_argument("folders", nargs="+", help="signoff output folders of the stage bench, fitted")
    parser.add_argument("--expect", type=int, required=True, help="number of points fitted")
    parser.add_argument("--check", action="append", default=[],
                        help="an output folder of points compared with the model, never fitted")
    parser.add_argument("--expect-check", type=int, default=0, help="number of points compared")
    parser.add_argument("--out", required=True, help="fit and points, as JSON")
    args = parser.parse_args(argv)
    try:
        points = gather(args.folders, args.expect)
        checks = gather(args.check, args.expect_check) if args.check or args.expect_check else []
        model = fit(points)
        rows = compare(model, points) + compare(model, checks, "check")
    except FitError as error:
        print(f"access.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(json.dumps({"laws": model.to_json(), "points": points, "checks": checks,
                                          "comparison": rows}, indent=1) + "\n")
    for entry in model.to_json():
        for stage in STAGES:
            law = entry[stage]
            print(f"{entry['process']} {entry['temp']:g} C {stage}: k {law['k']:.4f} ns, "
                  f"vt {law['vt']:.3f} V, alpha {law['alpha']:.3f}")
    for row in rows:
        print(f"{row['role']} {row['corner']} {row['vdd']:.2f} V: transistors {row['measured_ns']:.3f} ns, "
              f"model {row['model_ns']:.3f} ns, error {row['error_pct']:+.2f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())
