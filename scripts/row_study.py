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
CELL_DEVICES = ("pul", "pur", "pdl", "pdr", "pgl", "pgr")

# diffusions of an interior cell of the drawn array as Magic extracts them, (ad, pd, as, ps);
# each shared diffusion is split between the devices on it and perimeters include the gate edge
DRAWN = {"pu": (0.1113, 1.37, 0.0588, 0.70), "pd": (0.09575, 0.965, 0.21875, 2.15),
         "pg": (0.0588, 0.70, 0.09575, 0.965)}


def fet(name, drain, gate, source, body, model, width, length, drain_end="c", source_end="c", drawn=None):
    if drawn:
        ad, pd, as_, ps = drawn
        return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width} L={length} "
                f"nf=1 ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")

    def junction(end):
        depth = ENDS[end]
        area = width * depth
        perimeter = width + 2 * depth if end == "s" else 2 * (width + depth)
        return area, perimeter
    ad, pd = junction(drain_end)
    as_, ps = junction(source_end)
    return (f"x{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} W={width} L={length} "
            f"nf=1 ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def switch_fingers(width, length, fingers):
    """Fingers of the open switch, each drain shared by two of them as drawn."""
    lines = []
    for finger in range(fingers):
        drain_end = "s" if fingers > 1 else "c"
        source_end = "c" if finger in (0, fingers - 1) or fingers == 1 else "s"
        lines.append(fet(f"sw{finger}", "sls", "swon", "0", "0", "nfet_01v8", width, length, drain_end, source_end))
    return lines


def deck(corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, drawn=None):
    switch_width, switch_length, fingers = switch

    def cell(kind):
        return drawn[kind] if drawn else None
    vdd = CORNERS[corner]
    lines = [f"row study {corner}", f".lib {lib} {corner}", f".temp {temperature}",
             f"vdd vdd 0 {vdd}", f"vbl bl 0 {vdd}", "vswon swon 0 0", "vbody body 0 0",
             # probes on the off devices of a cell storing 1: right pull-up, left pull-down, right access
             ".subckt cell bl blb wl sl vdd q qb body",
             "vpu vdd puqb 0", "vpd pdq sl 0", "vpg blb pgqb 0",
             fet("pul", "q", "qb", "vdd", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s", cell("pu")),
             fet("pur", "qb", "q", "puqb", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s", cell("pu")),
             fet("pdl", "q", "qb", "pdq", "body", "nfet_01v8", 0.64, 0.15, "i", "s", cell("pd")),
             fet("pdr", "qb", "q", "sl", "body", "nfet_01v8", 0.64, 0.15, "i", "s", cell("pd")),
             fet("pgl", "bl", "wl", "q", "body", "nfet_01v8", 0.42, 0.15, "s", "i", cell("pg")),
             fet("pgr", "pgqb", "wl", "qb", "body", "nfet_01v8", 0.42, 0.15, "s", "i", cell("pg")),
             ".ends"]
    for column in range(COLUMNS):
        lines.append(f"xc{column} bl bl 0 sl vdd q{column} qb{column} body cell")
    lines += ["vclamp sl slc 0", "vswitch sl sls 0",
              *switch_fingers(switch_width, switch_length, fingers),
              fet("cl", "slc", "slc", "0", "0", "nfet_01v8", clamp_width, clamp_length)]
    lines.append(".nodeset " + " ".join(f"v(q{c})={vdd} v(qb{c})=0.2" for c in range(COLUMNS)))
    lines += [".option gmin=1e-17 reltol=1e-5 abstol=1e-18", ".control", "set num_threads=1"]

    def junction(column, device, end):
        model = "pfet_01v8_hvt" if device.startswith("pu") else "nfet_01v8"
        return f"@m.xc{column}.x{device}.msky130_fd_pr__{model}[ib{end}]"

    # reverse junction currents of a cell storing 1, grouped by node
    groups = {"jbl": (("pgl", "d"), ("pgr", "d")), "jq": (("pdl", "d"), ("pgl", "s")),
              "jqb": (("pdr", "d"), ("pgr", "s")), "jsl": (("pdl", "s"), ("pdr", "s"))}

    def measure(state):
        out = ["let pu = 0", "let pd = 0", "let pg = 0"]
        for column in range(COLUMNS):
            out.append(f"let pu = pu + i(v.xc{column}.vpu)")
            out.append(f"let pd = pd + i(v.xc{column}.vpd)")
            out.append(f"let pg = pg + i(v.xc{column}.vpg)")
        for group, ends in groups.items():
            out.append(f"let {group} = 0")
            for column in range(COLUMNS):
                out += [f"let {group} = {group} - {junction(column, device, end)}" for device, end in ends]
        out.append("let jsw = 0")
        out += [f"let jsw = jsw - @m.xsw{finger}.msky130_fd_pr__nfet_01v8[ibd]" for finger in range(fingers)]
        out += ["let total = -i(vdd) - i(vbl)", "let body = -i(vbody)",
                "let dq = abs(v(q0) - v(qb0))",
                "let clamp = i(vclamp)", "let switch = i(vswitch)", "let line = v(sl)",
                f'echo "{state} total $&total pu $&pu pd $&pd pg $&pg body $&body '
                f'clamp $&clamp switch $&switch sl $&line dq $&dq '
                f'jbl $&jbl jq $&jq jqb $&jqb jsl $&jsl jsw $&jsw"']
        return out
    lines += [f"alter vswon dc={vdd}", "op"] + measure("awake")
    lines += ["alter vswon dc=0", "op"] + measure("asleep")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, folder, drawn = job
    name = "_".join(str(value) for value in (corner, pull_up_length, *switch, clamp_width, clamp_length))
    path = os.path.join(folder, f"row_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck(corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, drawn))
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
    parser.add_argument("--switch", nargs="+", help="finger width/length/fingers, in place of --switch-width")
    parser.add_argument("--clamp", nargs="+", default=["0.42/0.15"], help="width/length")
    parser.add_argument("--temperature", type=float, default=85)
    parser.add_argument("--shares", action="store_true",
                        help="print the sleeping current by device and junction, with the bound it leaves")
    parser.add_argument("--drawn", action="store_true",
                        help="the bit cell's diffusions as extracted from the drawn array")
    parser.add_argument("--pull-down-source", help="area/perimeter of each pull-down source, with --drawn")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    drawn = None
    if args.drawn:
        drawn = dict(DRAWN)
        if args.pull_down_source:
            area, perimeter = (float(value) for value in args.pull_down_source.split("/"))
            drawn["pd"] = drawn["pd"][:2] + (area, perimeter)
    elif args.pull_down_source:
        parser.error("--pull-down-source goes with --drawn")
    lib = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    folder = tempfile.mkdtemp(prefix="row_study_")
    if args.switch:
        switches = [tuple(float(value) for value in switch.split("/")) for switch in args.switch]
        switches = [(width, length, int(fingers)) for width, length, fingers in switches]
    else:
        switches = [(width, 0.15, 1) for width in args.switch_width]
    jobs = []
    for length in args.pull_up_length:
        for switch in switches:
            for clamp in args.clamp:
                clamp_width, clamp_length = (float(value) for value in clamp.split("/"))
                for corner in CORNERS:
                    jobs.append((corner, args.temperature, length, switch, clamp_width, clamp_length, lib, folder,
                                 drawn))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, jobs))
    if args.shares:
        print_shares(results)
    else:
        print_ratios(results)
    return 0


def switch_label(switch):
    width, length, fingers = switch
    return f"{width:g}/{length:g}" + (f" x{fingers}" if fingers > 1 else "")


def print_ratios(results):
    print("| corner | pull-up L | switch W/L | clamp W/L | awake pA | pull-up % | pull-down % | access % "
          "| junction % | asleep pA | line V | switch % | clamp % | junction % | ratio | cells held |")
    print("|" + "---|" * 16)
    for job, result in results:
        awake, asleep = result["awake"], result["asleep"]

        def share(state, key):
            return 100 * abs(state[key]) / state["total"]
        print(f"| {job[0]} | {job[2]} | {switch_label(job[3])} | {job[4]}/{job[5]} | {awake['total'] * 1e12:.1f} "
              f"| {share(awake, 'pu'):.1f} | {share(awake, 'pd'):.1f} | {share(awake, 'pg'):.1f} "
              f"| {share(awake, 'body'):.1f} | {asleep['total'] * 1e12:.1f} | {asleep['sl']:.3f} "
              f"| {share(asleep, 'switch'):.1f} | {share(asleep, 'clamp'):.1f} | {share(asleep, 'body'):.1f} "
              f"| {awake['total'] / asleep['total']:.2f} | {held(job[0], asleep)} |")


def print_shares(results):
    """The bound is the awake current over the junctions held at VDD, which no gate can remove."""
    print("| corner | switch W/L | clamp W/L | asleep pA | bitline junction % | node at 1 junction % "
          "| node at 0 junction % | line junction % | switch channel % | switch junction % | clamp % "
          "| pull-up % | pull-down % | access % | ratio | bound |")
    print("|" + "---|" * 16)
    for job, result in results:
        awake, asleep = result["awake"], result["asleep"]
        total = asleep["total"]
        channel = asleep["switch"] - asleep["jsw"]
        shares = [asleep["jbl"], asleep["jq"], asleep["jqb"], asleep["jsl"], channel, asleep["jsw"],
                  asleep["clamp"], asleep["pu"], asleep["pd"], asleep["pg"]]
        bound = awake["total"] / (asleep["jbl"] + asleep["jq"])
        print(f"| {job[0]} | {switch_label(job[3])} | {job[4]}/{job[5]} | {total * 1e12:.1f} | "
              + " | ".join(f"{100 * value / total:.1f}" for value in shares)
              + f" | {awake['total'] / total:.2f} | {bound:.2f} |")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
