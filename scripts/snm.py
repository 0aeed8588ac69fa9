#!/usr/bin/env python3
"""Hold static noise margin from a butterfly sweep.

The wrdata file holds three columns: the swept input vin, then out_a and out_b,
the outputs of half cells A and B for that input. Several files, one for each
level of the access devices' drains, give the smallest lobes over all of them.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from waveform import WaveformError, read_wrdata  # noqa: E402

MIN_ROWS = 3
ZERO_VOLTS = 1e-9


def lobe_sides(vin, out_a, out_b):
    """Side of the largest square in each butterfly lobe, in volts.

    Lobe a holds the state with out_a high (top left of the butterfly), lobe b
    the state with out_b high. A missing lobe is None.
    """
    # rotate by 45 degrees: p runs across the diagonal, q along it
    p_a, q_a = vin - out_a, vin + out_a
    p_b, q_b = out_b - vin, out_b + vin
    for name, p in (("out_a", p_a), ("out_b", p_b)):
        step = np.diff(p)
        if not (np.all(step >= 0) or np.all(step <= 0)):
            raise WaveformError(
                f"{name} rises faster than vin somewhere, so it is not an inverter curve"
            )
    order_a, order_b = np.argsort(p_a), np.argsort(p_b)
    p_a, q_a = p_a[order_a], q_a[order_a]
    p_b, q_b = p_b[order_b], q_b[order_b]

    low, high = max(p_a[0], p_b[0]), min(p_a[-1], p_b[-1])
    if low >= high:
        return None, None
    grid = np.unique(np.concatenate([p_a, p_b, [low, high]]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, p_a, q_a) - np.interp(grid, p_b, q_b)

    # a lobe is a run of one sign with the curves meeting at both of its ends
    sign = np.where(np.abs(gap) <= ZERO_VOLTS, 0, np.sign(gap)).astype(int)
    largest = {+1: None, -1: None}
    start = 0
    while start < len(sign):
        if sign[start] == 0:
            start += 1
            continue
        stop = start
        while stop + 1 < len(sign) and sign[stop + 1] == sign[start]:
            stop += 1
        bounded = start > 0 and stop < len(sign) - 1
        if bounded:
            size = float(np.max(np.abs(gap[start:stop + 1])))
            best = largest[sign[start]]
            largest[sign[start]] = size if best is None else max(best, size)
        start = stop + 1

    # the diagonal of a square of side s spans 2 s in q
    return tuple(None if size is None else size / 2 for size in (largest[+1], largest[-1]))


GMIN_SHIFT_LIMIT = 0.02


def snm_of(path):
    table = read_wrdata(path, min_rows=MIN_ROWS)
    if len(table.names) != 3:
        raise WaveformError(
            f"{path}: expected three columns (vin, out_a, out_b), found {len(table.names)}"
        )
    vin = table.values[:, 0]
    step = np.diff(vin)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise WaveformError(f"{path}: vin is not a monotonic sweep")
    return lobe_sides(vin, table.values[:, 1], table.values[:, 2])


def lobes(path, gmin_path=None):
    lobe_a, lobe_b = snm_of(path)

    # a sleeping cell's curves must not rest on gmin
    if gmin_path is not None:
        other_a, other_b = snm_of(gmin_path)
        for name, side, other in (("a", lobe_a, other_a), ("b", lobe_b, other_b)):
            if (side is None) != (other is None):
                raise WaveformError(f"lobe {name} exists at one gmin only")
            if side is not None and abs(other - side) > GMIN_SHIFT_LIMIT * side:
                raise WaveformError(f"lobe {name} moves from {side * 1e3:.3f} mV to "
                                    f"{other * 1e3:.3f} mV with gmin, more than 2%")
    return lobe_a, lobe_b


def measure(path, gmin_path=None, *others):
    """The smallest lobe of each side over every butterfly given, as (data, gmin check) pairs."""
    pairs = [(path, gmin_path)] + list(others)
    found = [lobes(*pair) for pair in pairs]
    lobe_a = None if any(a is None for a, _ in found) else min(a for a, _ in found)
    lobe_b = None if any(b is None for _, b in found) else min(b for _, b in found)

    lines = []
    notes = []
    if lobe_a is None or lobe_b is None:
        missing = " and ".join(name for name, side in (("a", lobe_a), ("b", lobe_b))
                               if side is None)
        notes.append(f"lobe {missing} missing, the curves do not cross three times "
                     "(one stable state)")
        lines.append("hold_snm_mv = 0")
    else:
        lines.append(f"hold_snm_mv = {min(lobe_a, lobe_b) * 1e3:.3f}")
    for name, side in (("snm_lobe_a_mv", lobe_a), ("snm_lobe_b_mv", lobe_b)):
        lines.append(f"{name} = {0.0 if side is None else side * 1e3:.3f}")
    return lines + [f"note: {text}" for text in notes]


def pairs_of(args):
    """DATAFILE [--gmin-check DATAFILE], repeated for each bitline level; None if garbled."""
    pairs = []
    position = 0
    while position < len(args):
        path = args[position]
        if path.startswith("-"):
            return None
        gmin_path = None
        if position + 1 < len(args) and args[position + 1] == "--gmin-check":
            if position + 2 >= len(args) or args[position + 2].startswith("-"):
                return None
            gmin_path = args[position + 2]
            position += 3
        else:
            position += 1
        pairs.append((path, gmin_path))
    return pairs or None


def main(argv=None):
    args = sys.argv[1:] if argv is None else argv
    pairs = pairs_of(args)
    if pairs is None:
        print("usage: snm.py DATAFILE [--gmin-check DATAFILE] [DATAFILE [--gmin-check DATAFILE]]...",
              file=sys.stderr)
        return 2
    try:
        lines = measure(*pairs[0], *pairs[1:])
    except WaveformError as error:
        print(f"snm.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
