#!/usr/bin/env python3
"""Off current, diode current and on-resistance of nfet_01v8 across the kit's bins."""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
CONTACTED_END = 0.29

# bin edges of nshort_model in the kit's nfet_01v8 (um)
WIDTH_EDGES = (0.42, 0.55, 1, 3, 5, 7, 1010)
LENGTH_EDGES = (0.15, 0.18, 0.25, 0.5, 1, 2, 4, 8, 20.2)


def bin_label(width, length):
    def span(value, edges):
        index = int(np.searchsorted(edges, value, side="right")) - 1
        index = min(max(index, 0), len(edges) - 2)
        return f"{edges[index]:g}-{edges[index + 1]:g}"
    return f"W {span(width, WIDTH_EDGES)}, L {span(length, LENGTH_EDGES)}"


def fet(name, drain, gate, source, width, length, drawn=True):
    if drawn:
        area = width * CONTACTED_END
        perimeter = 2 * (width + CONTACTED_END)
    else:
        area = perimeter = 0
    return (f"x{name} {drain} {gate} {source} 0 sky130_fd_pr__nfet_01v8 W={width} L={length} nf=1 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def header(title, corner, temperature, lib):
    return [title, f".lib {lib} {corner}", f".temp {temperature}"]


def footer(analysis, probes):
    lines = [".option gmin=1e-17 reltol=1e-5 abstol=1e-18", ".control", "set num_threads=1", analysis]
    for probe in probes:
        lines += [f"let {probe} = i(v{probe})", f'echo "{probe} $&{probe}"']
    return lines + [".endc", ".end"]


def simulate(job):
    path, text = job
    with open(path, "w") as handle:
        handle.write(text)
    output = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout
    values = {}
    for line in output.splitlines():
        words = line.strip('"').split()
        if len(words) > 1 and words[0].startswith("p"):
            try:
                values[words[0]] = np.array([float(word) for word in words[1:]])
            except ValueError:
                pass
    if not values:
        raise RuntimeError(f"{path}: no results")
    return values


def run_all(decks, jobs):
    with ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(simulate, decks))


def steps(start, stop, step):
    return np.round(np.arange(start, stop + step / 2, step), 6)


def sweep_decks(args, lib, folder, name, source, values, step, devices):
    """One deck a corner: each device's drain on node d through its own probe, d swept by source."""
    decks = []
    for corner in args.corners:
        lines = header(f"{name} map {corner}", corner, args.temperature, lib)
        lines.append(f"{source} d 0 {values[0]}")
        probes = []
        for probe, device_lines in devices:
            probes.append(probe)
            lines += [f"v{probe} d d{probe} 0", *device_lines]
        lines += footer(f"dc {source} {values[0]} {values[-1]} {step}", probes)
        decks.append((os.path.join(folder, f"{name}_{corner}.sp"), "\n".join(lines) + "\n"))
    return dict(zip(args.corners, run_all(decks, args.jobs)))


def off_map(args, lib, folder):
    vds = steps(0.1, 0.5, 0.1)
    devices = [(width, length) for width in args.widths for length in args.lengths]
    probed = []
    for index, (width, length) in enumerate(devices):
        for kind, drawn in (("j", True), ("c", False)):
            probe = f"p{kind}{index}"
            probed.append((probe, [fet(probe, f"d{probe}", "0", "0", width, length, drawn)]))
            if args.stack:
                probe = f"p{kind}s{index}"
                probed.append((probe, [fet(f"{probe}a", f"d{probe}", "0", f"m{probe}", width, length, drawn),
                                       fet(f"{probe}b", f"m{probe}", "0", "0", width, length, drawn)]))
    results = sweep_decks(args, lib, folder, "off", "vds", vds, 0.1, probed)

    volts = " | ".join(f"{value:.1f} V" for value in vds)
    print(f"Off current at {args.temperature:g} C, Vgs = 0, in pA per um of width (drawn = channel + drain junction).\n")
    print(f"| W um | L um | bin | device | corner | drawn {volts} | channel {volts} | junction share at 0.1 / 0.5 V |")
    print("|" + "---|" * (6 + 2 * len(vds)))
    shapes = [("single", "")] + ([("stack of 2", "s")] if args.stack else [])
    for index, (width, length) in enumerate(devices):
        for shape, suffix in shapes:
            for corner in args.corners:
                drawn = results[corner][f"pj{suffix}{index}"] * 1e12 / width
                channel = results[corner][f"pc{suffix}{index}"] * 1e12 / width
                junction = 100 * (drawn - channel) / drawn
                print(f"| {width:g} | {length:g} | {bin_label(width, length)} | {shape} | {corner} | "
                      + " | ".join(f"{value:.3g}" for value in drawn) + " | "
                      + " | ".join(f"{value:.3g}" for value in channel)
                      + f" | {junction[0]:.0f}% / {junction[-1]:.0f}% |")


def clamp_map(args, lib, folder):
    volts = steps(0.05, 0.5, 0.05)
    devices = [tuple(float(value) for value in clamp.split("/")) for clamp in args.clamps]
    probed = [(f"p{index}", [fet(f"p{index}", f"dp{index}", f"dp{index}", "0", width, length)])
              for index, (width, length) in enumerate(devices)]
    results = sweep_decks(args, lib, folder, "clamp", "vline", volts, 0.05, probed)

    print(f"Diode-connected nfet_01v8 (gate = drain) with drawn junctions at {args.temperature:g} C, current in pA.\n")
    print("| W/L um | corner | " + " | ".join(f"{value:.2f} V" for value in volts) + " |")
    print("|" + "---|" * (2 + len(volts)))
    for index, (width, length) in enumerate(devices):
        for corner in args.corners:
            current = results[corner][f"p{index}"] * 1e12
            print(f"| {width:g}/{length:g} | {corner} | " + " | ".join(f"{value:.3g}" for value in current) + " |")


def on_map(args, lib, folder):
    devices = [(width, length) for width in args.widths for length in args.lengths]
    lines = header("on-resistance map", args.on_corner, args.on_temperature, lib)
    lines += [f"vg g 0 {args.gate}", f"vds d 0 {args.drop}"]
    probes = []
    for index, (width, length) in enumerate(devices):
        probe = f"p{index}"
        probes.append(probe)
        lines += [f"v{probe} d d{probe} 0", fet(probe, f"d{probe}", "g", "0", width, length)]
        probe = f"ps{index}"
        probes.append(probe)
        lines += [f"v{probe} d d{probe} 0", fet(f"{probe}a", f"d{probe}", "g", f"m{probe}", width, length),
                  fet(f"{probe}b", f"m{probe}", "g", "0", width, length)]
    lines += footer("op", probes)
    result = run_all([(os.path.join(folder, "on.sp"), "\n".join(lines) + "\n")], 1)[0]

    print(f"On-resistance at Vgs = {args.gate:g} V, Vds = {args.drop * 1e3:g} mV, {args.on_corner}, "
          f"{args.on_temperature:g} C, in ohm um (ohm times width).\n")
    print("| W um | L um | bin | single | stack of 2 |")
    print("|---|---|---|---|---|")
    for index, (width, length) in enumerate(devices):
        single = args.drop / result[f"p{index}"][0] * width
        stack = args.drop / result[f"ps{index}"][0] * width
        print(f"| {width:g} | {length:g} | {bin_label(width, length)} | {single:.0f} | {stack:.0f} |")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("map", choices=("off", "clamp", "on"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--temperature", type=float, default=85)
    parser.add_argument("--widths", type=float, nargs="+",
                        default=[0.42, 0.5, 0.55, 0.75, 1, 2, 3, 4, 5, 6, 7, 8, 10, 16])
    parser.add_argument("--lengths", type=float, nargs="+", default=[0.15])
    parser.add_argument("--stack", action="store_true", help="add a stack of two equal devices")
    parser.add_argument("--clamps", nargs="+", default=["0.42/0.15", "0.42/0.5", "0.42/1", "0.42/4", "0.42/8"],
                        help="width/length")
    parser.add_argument("--on-corner", default="ss", choices=CORNERS)
    parser.add_argument("--on-temperature", type=float, default=-40)
    parser.add_argument("--gate", type=float, default=1.62)
    parser.add_argument("--drop", type=float, default=0.05, help="drain voltage of the on-resistance")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    folder = tempfile.mkdtemp(prefix="device_map_")
    {"off": off_map, "clamp": clamp_map, "on": on_map}[args.map](args, lib, folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
