#!/usr/bin/env python3
"""One row with its source-line gate, awake and asleep, at the five corners moved to 85 C."""
import argparse
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

CORNERS = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.62}
COLUMNS = 16

# junction ends as in the bit cell schematic: contacted, shared contact, uncontacted
ENDS = {"c": 0.29, "s": 0.145, "i": 0.2}


def fet(name, drain, gate, source, body, model, width, length, drain_end="c", source_end="c"):
    def junction(end):
        depth = ENDS[end]
        area = width * depth
        perimeter = width + 2 * depth if end == "s" else 2 * (width + depth)
        return area, perimeter
    ad, pd = junction(drain_end)
    as_, ps = junction(source_end)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width} L={length} "
            f"nf=1 ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def deck(corner, temperature, pull_up_length, switch_width, clamp_width, clamp_length, lib):
    vdd = CORNERS[corner]
    lines = [f"row study {corner}", f".lib {lib} {corner}", f".temp {temperature}",
             f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", "vswon swon 0 0", "vbody body 0 0",
             # probes on the off devices of a cell storing 1: right pull-up, left pull-down, right access
             ".subckt cell bl blb wl sl vdd q qb body",
             "vpu vdd puqb 0", "vpd pdq sl 0", "vpg blb pgqb 0",
             fet("pul", "q", "qb", "vdd", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s"),
             fet("pur", "qb", "q", "puqb", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s"),
             fet("pdl", "q", "qb", "pdq", "body", "nfet_01v8", 0.64, 0.15, "i", "s"),
             fet("pdr", "qb", "q", "sl", "body", "nfet_01v8", 0.64, 0.15, "i", "s"),
             fet("pgl", "bl", "wl", "q", "body", "nfet_01v8", 0.42, 0.15, "s", "i"),
             fet("pgr", "pgqb", "wl", "qb", "body", "nfet_01v8", 0.42, 0.15, "s", "i"),
             ".ends"]
    for column in range(COLUMNS):
        lines.append(f"xc{column} bl bl 0 sl vdd q{column} qb{column} body cell")
    lines += ["vclamp sl slc 0", "vswitch sl sls 0",
              fet("sw", "sls", "swon", "0", "0", "nfet_01v8", switch_width, 0.15),
              fet("cl", "slc", "slc", "0", "0", "nfet_01v8", clamp_width, clamp_length)]
    lines.append(".nodeset " + " ".join(f"v(q{c})={vdd} v(qb{c})=0.2" for c in range(COLUMNS)))
    lines += [".option gmin=1e-17 reltol=1e-5 abstol=1e-18", ".control", "set num_threads=1"]

    def measure(state):
        out = ["let pu = 0", "let pd = 0", "let pg = 0"]
        for column in range(COLUMNS):
            out.append(f"let pu = pu + i(v.xc{column}.vpu)")
            out.append(f"let pd = pd + i(v.xc{column}.vpd)")
            out.append(f"let pg = pg + i(v.xc{column}.vpg)")
        out += ["let total = -i(vdd) - i(vbl)", "let body = -i(vbody)",
                "let dq = abs(v(q0) - v(qb0))",
                "let clamp = i(vclamp)", "let switch = i(vswitch)", "let line = v(sl)",
                f'echo "{state} total $&total pu $&pu pd $&pd pg $&pg body $&body '
                f'clamp $&clamp switch $&switch sl $&line dq $&dq"']
        return out
    lines += [f"alter vswon dc={vdd}", "op"] + measure("awake")
    lines += ["alter vswon dc=0", "op"] + measure("asleep")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    corner, temperature, pull_up_length, switch_width, clamp_width, clamp_length, lib, folder = job
    path = os.path.join(folder, f"row_{corner}_{pull_up_length}_{switch_width}_{clamp_width}_{clamp_length}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, temperature, pull_up_length, switch_width, clamp_width, clamp_length, lib))
    output = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout
    result = {}
    for line in output.splitlines():
        words = line.split()
        if words and words[0] in ("awake", "asleep"):
            result[words[0]] = dict(zip(words[1::2], (float(value) for value in words[2::2])))
    if set(result) != {"awake", "asleep"}:
        raise RuntimeError(f"{path}: operating point failed")
    return job, result


def held(corner, state):
    """A cell within 20% of its trip point makes the operating point worthless."""
    return "yes" if state["dq"] > 0.8 * (CORNERS[corner] - state["sl"]) else "no"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pull-up-length", type=float, nargs="+", default=[0.65])
    parser.add_argument("--switch-width", type=float, nargs="+", default=[8.0])
    parser.add_argument("--clamp", nargs="+", default=["0.42/0.15"], help="width/length")
    parser.add_argument("--temperature", type=float, default=85)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    folder = tempfile.mkdtemp(prefix="row_study_")
    jobs = []
    for length in args.pull_up_length:
        for width in args.switch_width:
            for clamp in args.clamp:
                clamp_width, clamp_length = (float(value) for value in clamp.split("/"))
                for corner in CORNERS:
                    jobs.append((corner, args.temperature, length, width, clamp_width, clamp_length, lib, folder))

    print("| corner | pull-up L | switch W | clamp W/L | awake pA | pull-up % | pull-down % | access % "
          "| junction % | asleep pA | line V | switch % | clamp % | junction % | ratio | cells held |")
    print("|" + "---|" * 16)
    with ThreadPoolExecutor(args.jobs) as pool:
        for job, result in pool.map(run, jobs):
            awake, asleep = result["awake"], result["asleep"]

            def share(state, key):
                return 100 * abs(state[key]) / state["total"]
            print(f"| {job[0]} | {job[2]} | {job[3]} | {job[4]}/{job[5]} | {awake['total'] * 1e12:.1f} "
                  f"| {share(awake, 'pu'):.1f} | {share(awake, 'pd'):.1f} | {share(awake, 'pg'):.1f} "
                  f"| {share(awake, 'body'):.1f} | {asleep['total'] * 1e12:.1f} | {asleep['sl']:.3f} "
                  f"| {share(asleep, 'switch'):.1f} | {share(asleep, 'clamp'):.1f} | {share(asleep, 'body'):.1f} "
                  f"| {awake['total'] / asleep['total']:.2f} | {held(job[0], asleep)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
