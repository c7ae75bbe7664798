#!/usr/bin/env python3
"""Recorded run: the output phase-noise floor at tt, estimated from .noise of the chain's stages."""
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from sweep_lib import command_line, sim, view_of  # noqa: E402

CONFIG = "runs/noise.toml"
CORNER = "tt"
FIN = 60.5e9
VPAD = 0.25
RATIO = 16
F_OUT = FIN / RATIO
EDGE_PERIODS = 15           # output periods at the end of the edge record (benches/noise_edges.sp)
EDGE_COLUMNS = ("time", "vpad", "s1", "s2", "s3", "s4", "p1", "vout")
CHECK_TOLERANCE = 0.01      # stage sums against the node's total, as power
FINE_STEP_PS = 0.5          # step bound of the edge record's check (the bench's own is 1.5 ps)
BOLTZMANN = 1.380649e-23    # J/K
KELVIN = 300.15             # tt runs at 27 C
RPPD_TOLERANCE = 0.1

# name, output node in benches/noise.sp, own frequency, column of the edge record
STAGES = [
    ("ring1", "r1op, r1on", FIN / 2, "s1"),
    ("ring2", "r2op, r2on", FIN / 4, "s2"),
    ("ring3", "r3op, r3on", FIN / 8, "s3"),
    ("ring4", "r4op, r4on", FIN / 16, "s4"),
    ("predrv", "r4lp, r4ln", FIN / 16, "p1"),
    ("outdrv", "outp, outn", FIN / 16, "vout"),
]


# NOISE OF EACH STAGE

def read_raw(path):
    """(names, values[point, vector]) of an ngspice binary raw file of real vectors."""
    head, found, body = Path(path).read_bytes().partition(b"Binary:\n")
    if not found:
        raise ValueError(f"{path}: not a binary raw file")
    lines = head.decode("ascii", errors="replace").splitlines()
    field = {line.split(":", 1)[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    if field.get("Flags") != "real":
        raise ValueError(f"{path}: flags {field.get('Flags')!r}, not real")
    count, points = int(field["No. Variables"]), int(field["No. Points"])
    first = lines.index("Variables:") + 1
    names = [lines[first + k].split("\t")[2] for k in range(count)]
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return names, values


def device_totals(names):
    """Indices of the per-device totals among a noise plot's vectors: each device's own total
    is followed by its generators, named as the total with a suffix."""
    known = set(names)
    totals = []
    for index, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        cuts = [match.start() for match in re.finditer("_", name) if match.start() > len("onoise")]
        if not any(name[:cut] in known for cut in cuts):
            totals.append(index)
    return totals


def owner(name):
    """Stage that a device of benches/noise.sp belongs to, from its top instance."""
    parts = name[len("onoise_"):].split(".")
    top = parts[1] if len(parts) > 1 else ""
    for k in range(1, 5):
        if top in (f"xr{k}a", f"xr{k}b", f"xr{k}c") or top.startswith((f"xqr{k}", f"xrr{k}")):
            return f"ring{k}"
    if top == "xr4l":
        return "predrv"
    # the output load stands for the PLL's input; counted with outdrv to stay conservative
    if top in ("xod", "xrl"):
        return "outdrv"
    return "other"


def split_by_stage(path):
    """(frequency, {stage: S_v in V^2/Hz at each frequency}, node total, {stage: the part of
    S_v from poly resistors}) of one noise run."""
    names, values = read_raw(path)
    frequency = values[:, names.index("frequency")]
    total = values[:, names.index("onoise_spectrum")] ** 2
    shares, poly = {}, {}
    for index in device_totals(names):
        stage = owner(names[index])
        shares[stage] = shares.get(stage, 0.0) + values[:, index] ** 2
        # the kit's rppd is one r3_cmc instance, nr1
        if names[index].endswith(".nr1"):
            poly[stage] = poly.get(stage, 0.0) + values[:, index] ** 2
    summed = sum(shares.values())
    if not np.all(np.isfinite(summed)) or np.any(np.abs(summed / total - 1) > CHECK_TOLERANCE):
        raise ValueError(f"{path}: the devices' noise does not add up to the node's total")
    return frequency, shares, total, poly


def folding(path, stage, frequency):
    """Sum of a stage's own noise at the odd multiples of its frequency within the swept band
    (to 200 GHz), over its noise at the frequency itself."""
    swept, shares, _, _ = split_by_stage(path)
    density = shares[stage]
    odd = frequency * np.arange(1, 2 * int(swept[-1] / frequency), 2)
    odd = odd[odd <= swept[-1]]
    at_odd = np.exp(np.interp(np.log(odd), np.log(swept), np.log(density)))
    return float(np.sum(at_odd) / at_odd[0])


# SLOPE AT THE CROSSINGS

def crossing_slopes(time, x):
    """|dx/dt| at every zero crossing, from a cubic through the two samples either side."""
    sign = np.sign(x)
    slopes = []
    for i in np.nonzero(sign[:-1] * sign[1:] < 0)[0]:
        if i < 1 or i + 2 >= time.size:
            continue
        crossing = time[i] - x[i] * (time[i + 1] - time[i]) / (x[i + 1] - x[i])
        fit = np.polyfit(time[i - 1:i + 3] - crossing, x[i - 1:i + 3], 3)
        slopes.append(abs(np.polyval(np.polyder(fit), 0.0)))
    return np.array(slopes)


def effective_slope(slopes):
    """The slope whose square, in S_v / SR^2, gives the crossings' mean jitter."""
    return float(1 / np.sqrt(np.mean(1 / slopes ** 2)))


# STAGE TO OUTPUT

def output_phase_noise_dbc_hz(sv, slope, f_out):
    # A stage's additive noise moves each of its crossings by v_n / SR, so the stage adds
    # timing jitter S_t = S_v / SR^2, and at the output, whose edges carry that jitter,
    #     L = (2 pi f_out)^2 S_v / SR^2
    # (S_v one-sided, L single-sideband; a sine of amplitude A at f_out gives S_v / A^2).
    # Assumed: white additive noise, taken at the stage's own frequency; two crossings a
    # period; the jitter passes every following divider unchanged; the injection-locked rings
    # do not filter it further. Conservative.
    return 10 * math.log10((2 * math.pi * f_out) ** 2 * sv / slope ** 2)


def power_sum_db(values):
    return 10 * math.log10(sum(10 ** (value / 10) for value in values))


# RECORD

def edge_record(folder):
    path = next(Path(folder, "spec", "noise_edges").glob("*/noise_edges.dat"), None)
    if path is None:
        raise FileNotFoundError(f"{folder}: no edge record (see log.txt)")
    record = measure.read_record(str(path), EDGE_COLUMNS)
    time = record["time"]
    last = time >= time[-1] - EDGE_PERIODS / F_OUT
    return {name: values[last] for name, values in record.items()}


def main():
    args, out = command_line(__doc__, jobs=3)
    noise_dir = "build/runs/noise/noise"
    edges_dir = "build/runs/noise/edges"
    fine_dir = "build/runs/noise/edges_fine"
    chain = {"fin": f"{FIN:.6g}", "vpad": VPAD}
    runs = [("noise", {"fin": f"{FIN:.6g}"}, noise_dir),
            ("noise_edges", chain, edges_dir),
            ("noise_edges", {**chain, "tstep": f"{FINE_STEP_PS:g}p"}, fine_dir)]

    def one(job):
        bench, at, folder = job
        return sim(CONFIG, bench, CORNER, at, folder, timed=True)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, runs))

    cpu = 0.0
    with open(out / "log.txt", "w") as log:
        log.write(f"$ python3 runs/noise.py --out {args.out} --jobs {args.jobs}\n\n")
        for _, command, text in done:
            log.write(f"$ {command}\n{text}\n")
            found = re.findall(r"cpu_user_s = ([0-9.]+)", text)
            cpu += float(found[-1]) if found else 0.0

    # poly resistor check
    figures = done[0][0]
    rppd_sv, rppd_ohm = float(figures["rppd_sv"][0]), float(figures["rppd_ohm"][0])
    rppd_ratio = rppd_sv / (4 * BOLTZMANN * KELVIN * rppd_ohm)
    if abs(rppd_ratio - 1) > RPPD_TOLERANCE:
        raise SystemExit(f"rppd noise is {rppd_ratio:.3f} of 4kTR: the estimate would miss it")

    noise_run = next(Path(noise_dir, "spec", "noise").glob(f"{CORNER}*"))
    record, fine = edge_record(edges_dir), edge_record(fine_dir)
    rising = measure.edges_of(record["time"], record["vout"], "vout")
    f_measured = 1 / float(np.median(np.diff(rising)))

    stages = {}
    for name, node, frequency, column in STAGES:
        at_freq, shares, total, poly = split_by_stage(noise_run / f"noise_{name}_at.raw")
        sv = float(shares[name][0])
        slopes = crossing_slopes(record["time"], record[column])
        slope = effective_slope(slopes)
        fine_slope = effective_slope(crossing_slopes(fine["time"], fine[column]))
        harmonics = folding(noise_run / f"noise_{name}_band.raw", name, frequency)
        stages[name] = {
            "node": node,
            "frequency_hz": float(at_freq[0]),
            "sv_v2_hz": sv,
            "node_total_v2_hz": float(total[0]),
            "poly_fraction": float(poly.get(name, [0.0])[0] / sv),
            "slope_v_s": slope,
            "slope_fine_step_v_s": fine_slope,
            "crossings": int(slopes.size),
            "swing_vpp": float(np.ptp(record[column])),
            "dbc_hz": output_phase_noise_dbc_hz(sv, slope, F_OUT),
            "odd_multiples_db": 10 * math.log10(harmonics),
        }
    floor = power_sum_db(stage["dbc_hz"] for stage in stages.values())
    folded = power_sum_db(stage["dbc_hz"] + stage["odd_multiples_db"] for stage in stages.values())
    step_error = max(abs(stage["slope_v_s"] / stage["slope_fine_step_v_s"] - 1)
                     for stage in stages.values())

    noise_view = ("broken rings built from the half cells (ring 1 from ilfd1_half's schematic "
                  "with ilfd1's extracted wiring as loads, as in the loop-gain bench), every other "
                  "block schematic")
    edge_view = view_of(CONFIG)
    floor_file = {
        "floor_dbc_hz": round(floor, 2),
        "stages": stages,
        "corner": CORNER,
        "estimate": True,
        "method": ".noise of each stage at its own frequency, white additive noise turned into "
                  "jitter by the slope at the crossings of a whole-chip transient",
        "fin_hz": FIN,
        "f_out_hz": F_OUT,
        "noise_view": noise_view,
        "edge_view": edge_view,
    }
    (out / "floor.json").write_text(json.dumps(floor_file, indent=2) + "\n")

    rows = []
    for name, stage in stages.items():
        rows.append(f"| {name} | {stage['node']} | {stage['frequency_hz'] / 1e9:.4g} | "
                    f"{math.sqrt(stage['sv_v2_hz']) * 1e9:.2f} | "
                    f"{math.sqrt(stage['node_total_v2_hz']) * 1e9:.2f} | "
                    f"{100 * stage['poly_fraction']:.0f} | "
                    f"{stage['swing_vpp'] * 1e3:.0f} | {stage['slope_v_s'] * 1e-9:.2f} | "
                    f"{stage['dbc_hz']:.1f} | {stage['odd_multiples_db']:+.1f} |")
    lines = [
        "# Output phase-noise floor (estimate)\n",
        f"The floor is an estimate from .noise at {CORNER}, not a simulation of phase noise, "
        "because ngspice has no periodic noise analysis and its devices are silent in transient. "
        f"`python3 runs/noise.py --out {args.out}` (`make runs-noise`) ran the two benches of "
        f"{CONFIG} at {CORNER}, the edge bench twice, with {FIN / 1e9:g} GHz in and "
        f"{F_OUT / 1e9:.6g} GHz out.\n",
        f"- benches/noise.sp linearises every stage at its crossing, on {noise_view}. Rings 1 to "
        "4 are opened after pair B as in the loop-gain bench, so each sits balanced and its "
        "unstable loop does not enter the small-signal solution. Ring 4's load is predrv, which "
        "drives outdrv and the 100 ohm output load, so the output path sits at its crossing. "
        ".noise gives the differential noise at each stage's output at its own frequency, and "
        "each device's share of it. A stage's own noise is the sum over its devices. The next "
        "stage's input devices count with the next stage, and the output load with outdrv.",
        f"- benches/noise_edges.sp is the chain bench at {VPAD * 1e3:g} mVpp ({edge_view}), which "
        "also saves predrv's output. The slope is taken at every zero crossing of the last "
        f"{EDGE_PERIODS} output periods (1 over the root-mean-square of 1/slope). The output runs "
        f"at {f_measured / 1e9:.5f} GHz. The same bench at a {FINE_STEP_PS:g} ps step bound gives "
        f"every slope within {100 * step_error:.1f} %.\n",
        "Each stage's own noise S_v becomes jitter S_v/SR^2 at its crossings, which the output "
        "edge carries as L = (2 pi f_out)^2 S_v / SR^2. This assumes white additive noise taken "
        "at the stage's own frequency, two crossings a period, jitter that passes the following "
        "dividers unchanged, and rings that do not filter it further, so the estimate is "
        "conservative. The floor is the power sum of the stages.\n",
        "| stage | output node | f (GHz) | S_v own (nV/rtHz) | S_v node total (nV/rtHz) | "
        "own from rppd (%) | swing (mVpp) | slope (mV/ps) | at the output (dBc/Hz) | "
        "odd multiples (dB) |",
        "|---|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"Floor: {floor:.1f} dBc/Hz at the output (estimate from .noise, {CORNER}).\n",
        "The node total holds the upstream noise that the stage amplifies, which is counted once, "
        "at the stage that makes it. The last column is what the noise at the odd multiples of "
        "each stage's frequency (to 200 GHz) would add if the crossings sampled it as ideal "
        "samplers: 10 log10 of the sum of S_v at f, 3f, 5f and on over S_v at f. Noise at low "
        "frequencies and at even multiples moves rising and falling crossings apart (duty "
        f"cycle), not the phase. With it the floor would read {folded:.1f} dBc/Hz.\n",
        f"A lone rppd of {rppd_ohm:.0f} ohm in benches/noise.sp reads {rppd_ratio:.3f} of 4kTR at "
        "100 MHz, so the kit's poly resistors make noise in .noise. Every .noise run used "
        "ngspice's default sparse solver, not KLU, which breaks .noise.\n",
        f"CPU time of the three runs (user, one ngspice thread each): {cpu:.0f} s.",
    ]
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
