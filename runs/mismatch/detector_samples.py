#!/usr/bin/env python3
"""Record the detector's delta over 30 fixed-seed mismatch samples at tt.

    runs/mismatch/detector_samples.py [--out DIR] [--jobs N] [--collect-only]

Runs `signoff sim signoff/onard.toml detector --corner tt --samples 30` (sample k draws seed k,
so samples 1 to 6 are CI's own) and writes samples.csv, summary.md and log.txt beside this
script. --collect-only reads an existing output folder instead of simulating.
"""

import argparse
import pathlib
import re
import statistics
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SAMPLES = 30
LIMIT_MV = 100.0
TARGET_MV = 300.0
FIGURE = re.compile(r"^(delta_mv|ring_pp_mv) = ([-+0-9.eE]+)\s*$")


def command(out, jobs):
    return ["signoff", "sim", "signoff/onard.toml", "detector", "--corner", "tt",
            "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)]


def figures(log):
    found = {}
    if log.exists():
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build/runs/mismatch"))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--collect-only", action="store_true")
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)

    # RUN
    shown = "$ " + " ".join(command(out, args.jobs))
    if args.collect_only:
        printed = "(collected from the existing output folder)\n"
    else:
        done = subprocess.run(command(out, args.jobs), cwd=ROOT, capture_output=True, text=True)
        printed = done.stdout + done.stderr
    (HERE / "log.txt").write_text(f"{shown}\n{printed}")

    # PER SAMPLE
    runs = out / "spec" / "detector"
    rows = []
    for sample in range(1, SAMPLES + 1):
        found = figures(runs / f"tt_sample_{sample}" / "run.log")
        rows.append((sample, found.get("delta_mv"), found.get("ring_pp_mv")))
    nominal = figures(runs / "tt" / "run.log")
    with open(HERE / "samples.csv", "w") as table:
        table.write("sample,seed,delta_mv,ring_pp_mv\n")
        for sample, delta, ring in rows:
            table.write(f"{sample},{sample},{'' if delta is None else f'{delta:.1f}'},"
                        f"{'' if ring is None else f'{ring:.1f}'}\n")

    # SUMMARY
    values = [delta for _, delta, _ in rows if delta is not None]
    missing = [sample for sample, delta, _ in rows if delta is None]
    misses = [(sample, delta) for sample, delta, _ in rows if delta is not None and delta < LIMIT_MV]
    lines = ["# Detector delta over mismatch samples at tt (schematic)", "",
             f"Made by `runs/mismatch/detector_samples.py`, which ran `{' '.join(command(out, args.jobs))}`"
             " from the project root (log.txt). Sample k draws seed k, so samples 1 to 6 are the"
             " ones CI runs. Figures are from ngspice on the schematic of benches/detector.sp.", ""]
    if values:
        lines += ["| | delta (mV) |", "|---|---|",
                  f"| nominal tt | {nominal.get('delta_mv', float('nan')):.1f} |",
                  f"| samples | {len(values)} of {SAMPLES} |",
                  f"| least | {min(values):.1f} |",
                  f"| mean | {statistics.mean(values):.1f} |",
                  f"| standard deviation | {statistics.stdev(values) if len(values) > 1 else 0:.1f} |",
                  f"| largest | {max(values):.1f} |", ""]
        lines.append(f"{sum(v >= TARGET_MV for v in values)} of {len(values)} samples reach the "
                     f"{TARGET_MV:.0f} mV design target.")
    if misses:
        lines.append("Samples under the 100 mV row: " +
                     ", ".join(f"{sample} ({delta:.1f} mV)" for sample, delta in misses) + ".")
    else:
        lines.append("No sample falls under the 100 mV row.")
    if missing:
        lines.append("Samples without a figure (not run or failed, see log.txt): " +
                     ", ".join(str(sample) for sample in missing) + ".")
    lines.append("Per-sample figures with the ring's swing at the detector input are in samples.csv.")
    (HERE / "summary.md").write_text("\n".join(lines) + "\n")
    return 0 if values and not missing else 1


if __name__ == "__main__":
    sys.exit(main())
