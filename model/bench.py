#!/usr/bin/env python3
"""Sleeping current of the drawn array by the leakage model against the same array on transistors."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import leakage  # noqa: E402
from waveform import WaveformError, read_wrdata  # noqa: E402

ROWS = 16
LINES = [f"sl{row}" for row in range(ROWS)] + ["rsl"]

# bias grid of the single devices: gate and body steps, and drain biases near zero and near the supply
GATE_STEPS = np.round(np.arange(-0.35, 0.351, 0.05), 3)
BODY_STEPS = np.round(np.arange(0.0, 0.351, 0.05), 3)
LOW_DRAIN = [0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35]
HIGH_DRAIN_BELOW_SUPPLY = [0.35, 0.25, 0.15, 0.05, 0.0]
GIDL_DRAIN = [1.2, 1.4, 1.6, 1.8, 2.0]

# test diodes, per diffusion (area um^2, perimeter um, gate width um): area, sidewall and gate edge apart
# large enough to stand well above the simulator's floor at -40 C
DIODES = [(1e5, 1000.42, 0.42), (10.0, 1e5, 0.42), (10.0, 110.0, 100.0)]
REVERSE = [0.002, 0.004, 0.007, 0.01, 0.015, 0.02, 0.03, 0.045, 0.06, 0.08]
REVERSE_HIGH_STEP = 0.1

GMIN_DEVICES = 1e-30

# BSIM4 gives a diffusion of no area and no perimeter a saturation current of 1e-14 A,
# so the channel sweeps give theirs a tiny area, which leaves the junction at about 1e-21 A
TINY_AREA = 1e-6


class SimulationError(Exception):
    pass


def simulate(folder, name, text, marker=None):
    folder = Path(folder).resolve()
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    output = log.read_text()
    errors = [line for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{name}: ngspice failed, see {log}")
    if marker and marker not in output:
        raise SimulationError(f"{name}: the run did not finish, see {log}")
    return output


def model_name(model):
    return f"sky130_fd_pr__{model}"


# single devices

def device_deck(preamble, geometries, vdds):
    """Every drawn geometry on its own sources; a pfet sees the nfet's sweep mirrored through VCVS."""
    lines = ["leakage model devices", *preamble,
             "vd d 0 0", "vg g 0 0", "vb b 0 0",
             "edp dp 0 d 0 -1", "egp gp 0 g 0 -1", "ebp bp 0 b 0 -1"]
    for position, (model, width, length) in enumerate(geometries):
        pfet = "pfet" in model
        drain, gate, body = ("dp", "gp", "bp") if pfet else ("d", "g", "b")
        lines.append(f"vs{position} s{position} 0 0")
        lines.append(f"vw{position} w{position} {body} 0")
        lines.append(f"xm{position} {drain} {gate} s{position} w{position} {model_name(model)} w={width} l={length} "
                     f"ad={TINY_AREA} pd=0 as={TINY_AREA} ps=0")
    currents = " ".join(f"i(vs{position}) i(vw{position})" for position in range(len(geometries)))
    drains = drain_steps(vdds)
    lines += [f".option gmin={GMIN_DEVICES}", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames"]
    for position, drain in enumerate(drains):
        lines += [f"alter vd dc={drain}",
                  f"dc vg {GATE_STEPS[0]} {GATE_STEPS[-1]} 0.05 vb 0 {-BODY_STEPS[-1]} -0.05",
                  f"wrdata devices_{position}.dat v(g) v(b) v(d) {currents}"]
    lines += ["echo devices done", ".endc", ".end"]
    return "\n".join(lines) + "\n", len(drains)


def drain_steps(vdds):
    near_supply = [round(vdd - step, 4) for vdd in vdds for step in HIGH_DRAIN_BELOW_SUPPLY]
    return sorted(set(LOW_DRAIN + near_supply + GIDL_DRAIN))


def read_devices(folder, count, geometries):
    """Vgs, Vds, Vsb, and the channel and body currents of each geometry over the grid."""
    blocks = [read_wrdata(Path(folder) / f"devices_{position}.dat", min_rows=len(GATE_STEPS))
              for position in range(count)]
    vgs = np.concatenate([block.column("g") for block in blocks])
    vsb = -np.concatenate([block.column("b") for block in blocks])
    vds = np.concatenate([block.column("d") for block in blocks])
    currents, body = {}, {}
    for position, geometry in enumerate(geometries):
        currents[geometry] = np.abs(np.concatenate([block.column(f"i(vs{position})") for block in blocks]))
        body[geometry] = np.abs(np.concatenate([block.column(f"i(vw{position})") for block in blocks]))
    return vgs, vds, vsb, currents, body


def operating_region(role, vgs, vds, vsb, vdds):
    """Biases a device of the array sees: an off cell device blocks nearly the supply, a gate device a lifted line."""
    if role == "cell":
        return (vgs <= 0.051) & (vds >= min(vdds) - 0.351) & (vds <= max(vdds) + 0.001)
    return (vds <= 0.351) & (vsb <= 0.001) & (vgs >= -0.051)


def roles(devices):
    """A geometry with a diffusion on VSS is a switch or a clamp; the others are bit-cell devices."""
    on_vss = {fet.geometry for fet in devices if "vss" in (fet.drain.lower(), fet.source.lower())}
    return {fet.geometry: ("gate" if fet.geometry in on_vss else "cell") for fet in devices}


def fit_channels(vgs, vds, vsb, currents, role_of, vdds, temp_c):
    fits, worst = {}, 0.0
    for geometry, current in currents.items():
        chosen = operating_region(role_of[geometry], vgs, vds, vsb, vdds)
        fit = leakage.fit_subthreshold(vgs[chosen], vds[chosen], vsb[chosen], current[chosen], temp_c)
        predicted = fit.current(vgs[chosen], vds[chosen], vsb[chosen], temp_c)
        worst = max(worst, float(np.max(np.abs(predicted / current[chosen] - 1))))
        fits[geometry] = fit
    return fits, worst


def fit_gidls(vgs, vds, vsb, body, vdds):
    """GIDL at Vgs = Vsb = 0 near the supply, where the drain-to-gate and drain-to-body voltages are equal."""
    chosen = (np.abs(vgs) < 1e-6) & (vsb < 1e-6) & (vds >= min(vdds) - 0.451) & (vds <= max(vdds) + 0.201)
    return {geometry: leakage.fit_gidl(vds[chosen], current[chosen]) for geometry, current in body.items()}


# test diodes

def diode_deck(preamble, vdd):
    """nfet diffusions reverse biased to the substrate, pfet_01v8_hvt diffusions to their n-well, each measured in its body."""
    lines = [f"leakage model junctions to {vdd} V", *preamble, "vr r 0 0"]
    for position, (area, perimeter, width) in enumerate(DIODES):
        lines.append(f"vn{position} n{position} 0 0")
        lines.append(f"xn{position} r r r n{position} {model_name('nfet_01v8')} "
                     f"w={width} l=0.15 ad={area} pd={perimeter} as={area} ps={perimeter}")
        lines.append(f"vp{position} r p{position} 0")
        lines.append(f"xp{position} 0 0 0 p{position} {model_name('pfet_01v8_hvt')} "
                     f"w={width} l=0.65 ad={area} pd={perimeter} as={area} ps={perimeter}")
    currents = " ".join(f"i(vn{p}) i(vp{p})" for p in range(len(DIODES)))
    lines += [f".option gmin={GMIN_DEVICES}", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"dc vr 0.1 {vdd} {REVERSE_HIGH_STEP}", f"wrdata diodes_high.dat {currents}"]
    for position, bias in enumerate(REVERSE):
        lines += [f"alter vr dc={bias}", "op", f"wrdata diodes_{position}.dat {currents}"]
    lines += ["echo diodes done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_diodes(folder):
    high = read_wrdata(Path(folder) / "diodes_high.dat", min_rows=3)
    low = [read_wrdata(Path(folder) / f"diodes_{position}.dat") for position in range(len(REVERSE))]
    bias = np.concatenate([REVERSE, high.scale])
    currents = {}
    for kind, prefix in ((leakage.NFET, "vn"), (leakage.PFET, "vp")):
        rows = []
        for position in range(len(DIODES)):
            column = f"i({prefix}{position})"
            rows.append(np.concatenate([[table.column(column)[0] for table in low], high.column(column)]))
        currents[kind] = np.array(rows)
    return bias, currents


def fit_junctions(bias, currents, temp_c):
    # both diffusions of each test device are biased, hence twice the shape
    area = np.array([2 * a for a, _, _ in DIODES])
    side = np.array([2 * (p - w) for _, p, w in DIODES]) * 1e-6
    edge = np.array([2 * w for _, _, w in DIODES]) * 1e-6
    return {kind: leakage.fit_junction(area * 1e-12, side, edge, bias, current, temp_c)
            for kind, current in currents.items()}


# the array on transistors

# At -40 C the sleeping array carries a few picoamperes, and gmin 1e-16 S across its junctions
# adds 4% of it, so the array is solved down to 1e-17 S and checked at 1e-18 S.
ARRAY_DECK = """leakage model, the drawn array asleep and awake
.include {header}
.include {netlist}
.include {root}/build/benches/leakage_states.sp
.param vsl_start=0.2

vdd vdd 0 {vdd}
vswin swin 0 {vdd}
vss_array array_vss 0 0
xarray {array_bitlines} {wordlines} rwl arbl arblb swon vdd array_vss array
{ammeters}
{precharge}
{drivers}
xsd swin swon vdd 0 sleep_driver
* the precharge gate's logic from an ideal source: with the gate's stack in the deck, the operating
* point at sf_cold left every cell at its trip point
epch pch_n 0 vdd swon 1
.option klu

.control
set num_threads=1
foreach state awake asleep
  strcmp sleeping $state asleep
  if $sleeping = 0
    alter vswin dc=0
  end
  option gmin=1e-12
  op
  option gmin=1e-16
  op
  option gmin=1e-17
  op
  let worst = 10
  foreach row {rows}
    let found = 0
    let found = length(v(xarray.sl{{$row}}))
    if found < 1
      echo "missing line sl$row"
      quit
    end
    let line = v(xarray.sl{{$row}})
    foreach column {rows}
      let found = 0
      let found = length(v(xarray.xr{{$row}}c{{$column}}_q)) + length(v(xarray.xr{{$row}}c{{$column}}_qb))
      if found < 2
        echo "missing storage node xr{{$row}}c{{$column}}"
        quit
      end
      let margin = abs(v(xarray.xr{{$row}}c{{$column}}_q) - v(xarray.xr{{$row}}c{{$column}}_qb)) - 0.8 * (v(vdd) - line)
      if margin < worst
        let worst = margin
      end
    end
  end
  if worst < 0
    echo "a cell sits within 20% of its trip point"
    quit
  end
  let found = 0
  let found = length(v(xarray.rsl))
  if found < 1
    echo "missing line rsl"
    quit
  end
  let current = i(vss_array)
  foreach bitline {pairs}
    let current = current + (abs(i(vout_$bitline)) + i(vout_$bitline)) / 2
  end
  echo "$state current $&current"
  foreach line {lines}
    let value = v(xarray.$line)
    echo "$state $line $&value"
  end
end
option gmin=1e-18
op
let current = i(vss_array)
foreach bitline {pairs}
  let current = current + (abs(i(vout_$bitline)) + i(vout_$bitline)) / 2
end
echo "gmin current $&current"
echo "array done"
.endc
.end
"""


def array_deck(header, netlist, root, vdd):
    # the array's bitlines reach the column through ammeters, since a low bitline carries array current
    pairs = [f"bl{c}" for c in range(ROWS)] + [f"blb{c}" for c in range(ROWS)] + ["rbl", "rblb"]
    array_bitlines = " ".join(f"a{line}" for line in pairs[:-2])
    ammeters = "\n".join(f"vout_{line} a{line} {line} 0" for line in pairs)
    wordlines = " ".join(f"wl{r}" for r in range(ROWS))
    precharge = "\n".join([f"xpc{c} bl{c} blb{c} pch_n vdd precharge" for c in range(ROWS)]
                          + ["xpcr rbl rblb pch_n vdd precharge"])
    drivers = "\n".join([f"xwl{r} 0 0 wl{r} vdd 0 wl_driver" for r in range(ROWS)] + ["xwlr 0 0 rwl vdd 0 wl_driver"])
    return ARRAY_DECK.format(header=header, netlist=netlist, root=root, vdd=vdd, array_bitlines=array_bitlines,
                             ammeters=ammeters, pairs=" ".join(pairs), wordlines=wordlines,
                             precharge=precharge, drivers=drivers,
                             rows=" ".join(str(r) for r in range(ROWS)), lines=" ".join(LINES))


def read_array(output):
    """Pin current and line voltages of each state, and the sleeping current at gmin 1e-17."""
    found = {}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("awake", "asleep", "gmin"):
            try:
                found[(words[0], words[1])] = float(words[2])
            except ValueError:
                raise SimulationError(f"unreadable line of the array run: {line!r}") from None
    wanted = [(state, name) for state in ("awake", "asleep") for name in ["current"] + LINES] + [("gmin", "current")]
    missing = [f"{state} {name}" for state, name in wanted if (state, name) not in found]
    if missing:
        raise SimulationError(f"the array run printed no {', '.join(missing[:4])}")
    return found


def figures(model_awake, model_asleep, array):
    asleep = array[("asleep", "current")]
    awake = array[("awake", "current")]
    if asleep <= 0 or awake <= 0:
        raise SimulationError("the array's VSS current is not positive")
    gmin_shift = 100 * abs(array[("gmin", "current")] / asleep - 1)
    model_lines = [model_asleep.lines[line] for line in LINES]
    array_lines = [array[("asleep", line)] for line in LINES]
    return {
        "sleep_leakage_error_pct": 100 * abs(model_asleep.current / asleep - 1),
        "sleep_current_model_pa": model_asleep.current * 1e12,
        "sleep_current_transistors_pa": asleep * 1e12,
        "awake_current_model_pa": model_awake.current * 1e12,
        "awake_current_transistors_pa": awake * 1e12,
        "awake_error_pct": 100 * abs(model_awake.current / awake - 1),
        "sl_v_model": float(np.mean(model_lines[:ROWS])),
        "sl_v_transistors": float(np.mean(array_lines[:ROWS])),
        "replica_sl_v_model": model_lines[ROWS],
        "replica_sl_v_transistors": array_lines[ROWS],
        "sl_v_worst_difference_mv": 1000 * float(np.max(np.abs(np.subtract(model_lines, array_lines)))),
        "gmin_shift_pct": gmin_shift,
    }


def parameters(folder, preamble, devices, vdds, temp_c):
    """Fits of one corner from its own simulations of the drawn geometries and test diodes."""
    geometries = sorted({fet.geometry for fet in devices})
    text, count = device_deck(preamble, geometries, vdds)
    simulate(folder, "devices", text, "devices done")
    vgs, vds, vsb, currents, body = read_devices(folder, count, geometries)
    channels, worst = fit_channels(vgs, vds, vsb, currents, roles(devices), vdds, temp_c)
    gidl = fit_gidls(vgs, vds, vsb, body, vdds)
    simulate(folder, "diodes", diode_deck(preamble, max(vdds)), "diodes done")
    bias, diode_currents = read_diodes(folder)
    junctions = fit_junctions(bias, diode_currents, temp_c)
    return leakage.Parameters(channels, junctions, gidl, temp_c), worst


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        print(f"bench.py: needs SIGNOFF_DIR, _HEADER, _NETLIST, _VDD and _TEMP ({error})", file=sys.stderr)
        return 2
    root = os.getcwd()
    try:
        devices = leakage.read_subckt(netlist, "array")
        fitted, worst_fit = parameters(folder, [f".include {header}"], devices, [vdd], temp_c)
        model_awake, model_asleep = leakage.array_current(devices, fitted, vdd, temp_c, leakage.BITLINE_ASLEEP)
        output = simulate(folder, "array", array_deck(header, netlist, root, vdd), "array done")
        result = figures(model_awake, model_asleep, read_array(output))
    except (SimulationError, WaveformError, leakage.ModelError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1
    result["device_fit_worst_pct"] = 100 * worst_fit
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    if result["gmin_shift_pct"] > 2:
        print("bench.py: the sleeping current moved by more than 2% with gmin", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
