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

# bitline levels asleep: the precharge supply, one threshold below it through a diode-connected
# nfet_01v8, the row's own source line, left floating, and VSS
LEVELS = ("vdd", "diode", "line", "float", "vss")
DIODE = ("nfet_01v8", 0.42, 0.5)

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


def holder(level, vdd):
    """The asleep bitline level, driving both lines through the probes vbl and vblb."""
    if level == "vdd":
        return [f"vhold hold 0 {vdd}"]
    if level == "vss":
        return ["vhold hold 0 0"]
    if level == "line":
        return ["ehold hold 0 sl 0 1"]
    if level == "diode":
        model, width, length = DIODE
        return [f"vdiode diode 0 {vdd}", fet("dio", "diode", "diode", "hold", "0", model, width, length)]
    if level == "float":
        return []
    raise ValueError(f"no bitline level {level!r}")


def deck(corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, drawn=None, state="awake",
         level="vdd"):
    switch_width, switch_length, fingers = switch

    def cell(kind):
        return drawn[kind] if drawn else None
    vdd = CORNERS[corner]
    swon = vdd if state == "awake" else 0
    if state == "awake":
        level = "vdd"
    lines = [f"row study {corner}", f".lib {lib} {corner}", f".temp {temperature}",
             f"vdd vdd 0 {vdd}", f"vswon swon 0 {swon}", "vbody body 0 0",
             # probes on the off devices of a cell storing 1: right pull-up, left pull-down, both access devices
             ".subckt cell bl blb wl sl vdd q qb body",
             "vpu vdd puqb 0", "vpd pdq sl 0", "vpg blb pgqb 0", "vpg1 bl pgq 0",
             fet("pul", "q", "qb", "vdd", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s", cell("pu")),
             fet("pur", "qb", "q", "puqb", "vdd", "pfet_01v8_hvt", 0.42, pull_up_length, "i", "s", cell("pu")),
             fet("pdl", "q", "qb", "pdq", "body", "nfet_01v8", 0.64, 0.15, "i", "s", cell("pd")),
             fet("pdr", "qb", "q", "sl", "body", "nfet_01v8", 0.64, 0.15, "i", "s", cell("pd")),
             fet("pgl", "pgq", "wl", "q", "body", "nfet_01v8", 0.42, 0.15, "s", "i", cell("pg")),
             fet("pgr", "pgqb", "wl", "qb", "body", "nfet_01v8", 0.42, 0.15, "s", "i", cell("pg")),
             ".ends"]
    for column in range(COLUMNS):
        lines.append(f"xc{column} bl blb 0 sl vdd q{column} qb{column} body cell")
    if level == "float":
        lines += ["vbl blf bl 0", "vblb blbf blb 0", "rbl blf 0 1e18", "rblb blbf 0 1e18"]
    else:
        lines += ["vbl hold bl 0", "vblb hold blb 0", *holder(level, vdd)]
    lines += ["vclamp sl slc 0", "vswitch sl sls 0",
              *switch_fingers(switch_width, switch_length, fingers),
              fet("cl", "slc", "slc", "0", "0", "nfet_01v8", clamp_width, clamp_length)]
    lines.append(".nodeset " + " ".join(f"v(q{c})={vdd} v(qb{c})=0.2" for c in range(COLUMNS)))
    lines += [".option gmin=1e-17 reltol=1e-5 abstol=1e-18", ".control", "set num_threads=1"]

    def junction(column, device, end):
        model = "pfet_01v8_hvt" if device.startswith("pu") else "nfet_01v8"
        return f"@m.xc{column}.x{device}.msky130_fd_pr__{model}[ib{end}]"

    # reverse junction currents of a cell storing 1, grouped by node
    groups = {"jbl": (("pgl", "d"), ("pgr", "d")), "jbl1": (("pgl", "d"),), "jq": (("pdl", "d"), ("pgl", "s")),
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
        out.append("let pg1 = 0")
        for column in range(COLUMNS):
            out.append(f"let pg1 = pg1 - i(v.xc{column}.vpg1)")
        # the array takes what the supply and each sourcing bitline deliver;
        # a sinking bitline carries part of what leaves, which the VSS side then lacks
        out += ["let intobl = i(vbl)", "let intoblb = i(vblb)",
                "let total = -i(vdd) + (intobl + abs(intobl)) / 2 + (intoblb + abs(intoblb)) / 2",
                "let leaving = (abs(intobl) - intobl) / 2 + (abs(intoblb) - intoblb) / 2",
                "let body = -i(vbody)", "let dq = abs(v(q0) - v(qb0))",
                "let clamp = i(vclamp)", "let switch = i(vswitch)", "let line = v(sl)",
                "let levelbl = v(bl)", "let levelblb = v(blb)",
                f'echo "{state} total $&total pu $&pu pd $&pd pg $&pg pg1 $&pg1 body $&body '
                f'clamp $&clamp switch $&switch sl $&line dq $&dq leaving $&leaving '
                f'vbl $&levelbl vblb $&levelblb jsw $&jsw '
                + " ".join(f"{group} $&{group}" for group in groups) + '"']
        return out
    lines += ["op"] + measure(state)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(job):
    corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, folder, drawn, level = job
    name = "_".join(str(value) for value in (corner, pull_up_length, *switch, clamp_width, clamp_length, level))
    result = {}
    for state in ("awake", "asleep"):
        path = os.path.join(folder, f"row_{name}_{state}.sp")
        with open(path, "w") as handle:
            handle.write(deck(corner, temperature, pull_up_length, switch, clamp_width, clamp_length, lib, drawn,
                              state, level))
        output = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True).stdout
        for line in output.splitlines():
            words = line.split()
            if words and words[0] == state:
                result[state] = dict(zip(words[1::2], (float(value) for value in words[2::2])))
        if state not in result:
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
    parser.add_argument("--bitline", nargs="+", choices=LEVELS, default=["vdd"],
                        help="bitline level asleep")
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
                for level in args.bitline:
                    for corner in CORNERS:
                        jobs.append((corner, args.temperature, length, switch, clamp_width, clamp_length, lib,
                                     folder, drawn, level))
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
    print("| corner | pull-up L | switch W/L | clamp W/L | bitline | awake pA | pull-up % | pull-down % | access % "
          "| junction % | asleep pA | line V | switch % | clamp % | junction % | ratio | cells held |")
    print("|" + "---|" * 17)
    for job, result in results:
        awake, asleep = result["awake"], result["asleep"]

        def share(state, key):
            return 100 * abs(state[key]) / state["total"]
        print(f"| {job[0]} | {job[2]} | {switch_label(job[3])} | {job[4]}/{job[5]} | {job[9]} "
              f"| {awake['total'] * 1e12:.1f} "
              f"| {share(awake, 'pu'):.1f} | {share(awake, 'pd'):.1f} | {share(awake, 'pg'):.1f} "
              f"| {share(awake, 'body'):.1f} | {asleep['total'] * 1e12:.1f} | {asleep['sl']:.3f} "
              f"| {share(asleep, 'switch'):.1f} | {share(asleep, 'clamp'):.1f} | {share(asleep, 'body'):.1f} "
              f"| {awake['total'] / asleep['total']:.2f} | {held(job[0], asleep)} |")


def floor(asleep):
    """Sleeping current no gate can remove: the node at 1's junction, and on its bitline either that
    line's junction or the access leakage from the node, whichever is larger, since the access current
    feeds the junction first; the other line's junction adds."""
    return asleep["jq"] + max(asleep["jbl1"], asleep["pg1"]) + asleep["jbl"] - asleep["jbl1"]


def print_shares(results):
    """The bound is the awake current over the sleeping current that no gate can remove."""
    print("| corner | bitline | switch W/L | clamp W/L | asleep pA | bitline V | line V | bitline junction % "
          "| node at 1 junction % | node at 0 junction % | line junction % | switch channel % | switch junction % "
          "| clamp % | pull-up % | pull-down % | access at 0 % | access at 1 % | out by bitlines % | ratio | bound |")
    print("|" + "---|" * 21)
    for job, result in results:
        awake, asleep = result["awake"], result["asleep"]
        total = asleep["total"]
        channel = asleep["switch"] - asleep["jsw"]
        shares = [asleep["jbl"], asleep["jq"], asleep["jqb"], asleep["jsl"], channel, asleep["jsw"],
                  asleep["clamp"], asleep["pu"], asleep["pd"], asleep["pg"], asleep["pg1"], asleep["leaving"]]
        bound = awake["total"] / floor(asleep)
        print(f"| {job[0]} | {job[9]} | {switch_label(job[3])} | {job[4]}/{job[5]} | {total * 1e12:.1f} "
              f"| {asleep['vbl']:.3f}/{asleep['vblb']:.3f} | {asleep['sl']:.3f} | "
              + " | ".join(f"{100 * value / total:.1f}" for value in shares)
              + f" | {awake['total'] / total:.2f} | {bound:.2f} |")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
