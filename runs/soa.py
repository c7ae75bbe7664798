#!/usr/bin/env python3
"""Recorded run: every HBT's largest collector-emitter voltage at 2.7 V and 125 C, at each
process with its own die and band code, on the chain's full record at 64 GHz and on the short
record of benches/soa.sp at 57 and 64 GHz, 250 mVpp at the pad.

Usage: python3 runs/soa.py --out runs/soa [--jobs 3] [--collect]
Writes OUT/vce_by_device.csv (largest first), OUT/summary.md and OUT/log.txt.
"""
import csv
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import command_line, parallel, sim, view_of  # noqa: E402

CONFIG = "signoff/onard.toml"
LIMIT = 1.5
POINT = {"vdd": 2.7, "temp": 125, "vpad": 0.25}
# the corner that carries each process's models and die (ss_hot and ss_cold share both)
PROCESSES = [("tt", "tt"), ("ss", "ss_hot"), ("ff", "ff_cold")]
RECORDS = [("chain", 64e9), ("soa", 64e9), ("soa", 57e9)]
PEAK = re.compile(r"^vce_peak\s+(\S+)\s+(\S+)\s*$", re.M)
LARGEST = re.compile(r"^vce_max_v\s*=\s*(\S+)\s+at=\s*(\S+)", re.M)
CPU = re.compile(r"^cpu_user_s = (\S+)", re.M)


def column(bench, fin, process):
    return f"{bench}_{fin / 1e9:g}g_{process}"


def read_run(folder, bench):
    """({device: largest VCE}, (largest, time)) from the one run of a `signoff sim` folder."""
    logs = sorted(Path(folder, "spec", bench).glob("*/run.log"))
    if len(logs) != 1:
        return {}, None
    text = logs[0].read_text(errors="replace")
    peaks = {name: float(value) for value, name in PEAK.findall(text)}
    found = LARGEST.search(text)
    return peaks, (float(found[1]), float(found[2])) if found else None


def main():
    args, out = command_line(__doc__.split("\n\n")[0], jobs=3,
                             collect="read the output folders of an earlier run again, simulating nothing")

    def run(job):
        process, corner, bench, fin = job
        folder = f"build/runs/soa/{column(bench, fin, process)}"
        figs, cmd, text = sim(CONFIG, bench, corner, dict(POINT, fin=fin), folder,
                              collect_only=args.collect, timed=True)
        return figs, cmd, text, read_run(folder, bench)

    jobs = [(process, corner, bench, fin) for process, corner in PROCESSES for bench, fin in RECORDS]
    results = parallel(jobs, run, args.jobs)

    log, table, cpu, largest, figures = [], {}, {}, {}, {}
    failed = []
    for (process, corner, bench, fin), (figs, cmd, text, (peaks, top)) in zip(jobs, results):
        name = column(bench, fin, process)
        log.append(f"$ {cmd}\n{text}")
        if not peaks or top is None:
            failed.append(name)
            continue
        table[name], largest[name], figures[name] = peaks, top, figs
        spent = CPU.search(text)
        cpu[name] = float(spent[1]) if spent else None
    if not args.collect:
        (out / "log.txt").write_text("\n".join(log) + "\n")
    if failed:
        print(f"soa.py: no per-device figures from {', '.join(failed)}; see {out / 'log.txt'}",
              file=sys.stderr)
        return 1

    # PER-DEVICE TABLE
    names = list(table)
    devices = sorted(set().union(*(table[name] for name in names)))
    rows = []
    for device in devices:
        values = {name: table[name].get(device) for name in names}
        worst = max((value, name) for name, value in values.items() if value is not None)
        rows.append((worst[0], device, worst[1], values))
    rows.sort(key=lambda row: (-row[0], row[1]))
    with open(out / "vce_by_device.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "largest_v", "record"] + [f"{name}_v" for name in names])
        for worst, device, where, values in rows:
            writer.writerow([device, f"{worst:.4f}", where] +
                            ["" if values[name] is None else f"{values[name]:.4f}" for name in names])

    # SUMMARY
    text = [
        "# Safe operating area at 2.7 V and 125 C",
        "",
        f"`make runs-soa` (runs/soa.py) ran the chain at 2.7 V and 125 C with 250 mVpp at the pad, at each "
        f"process with its own die and band code ({view_of(CONFIG)}). The chain bench's full record "
        "(7 ns lead-in and 33 output periods) ran at 64 GHz, and the short record of benches/soa.sp "
        "(the same deck cut at 5 ns, which row hbt_vce_max_2v7_125c judges) at 57 and 64 GHz. Each "
        "figure is a device's largest VCE from 1 ns to the end of its record, as hbt_vce_max reads "
        f"it; the limit is {LIMIT} V. vce_by_device.csv lists every HBT, largest first.",
        "",
        "| process (corner) | record | largest VCE (V) | at (ns) | device | next device | CPU (s) |",
        "|---|---|---|---|---|---|---|",
    ]
    for process, corner in PROCESSES:
        for bench, fin in RECORDS:
            name = column(bench, fin, process)
            ranked = sorted(table[name].items(), key=lambda item: -item[1])
            first = ranked[0]
            following = next(item for item in ranked if not same_pair(item[0], first[0]))
            value, at = largest[name]
            spent = "" if cpu[name] is None else f"{cpu[name]:.0f}"
            text.append(f"| {process} ({corner}) | {bench}, {fin / 1e9:g} GHz | {value:.4f} | {at * 1e9:.2f} | "
                        f"{pair(first[0], table[name])} | {following[0]} {following[1]:.4f} | {spent} |")
    text += ["", "The first device's matched partner is named with it. CPU is the user time of one "
             "`signoff sim` of the record, the extraction of ilfd1 included.", ""]

    text += ["The short record against the full one at 64 GHz, device by device (short less full; "
             "a device whose VCE still rises after 5 ns reads low):", "",
             "| process | devices | the same to 0.05 mV | lowest | next lowest | chain's figures, full record |",
             "|---|---|---|---|---|---|"]
    for process, _ in PROCESSES:
        full, short = table[column("chain", 64e9, process)], table[column("soa", 64e9, process)]
        differences = sorted((short[device] - full[device], device) for device in full if device in short)
        same = sum(abs(difference) < 5e-5 for difference, _ in differences)
        low, next_low = differences[0], differences[1]
        figs = figures[column("chain", 64e9, process)]
        chain = ", ".join(f"{key} {figs[key][-1]}" for key in ("ratio", "vout_pp_mv", "p_mw") if key in figs)
        text.append(f"| {process} | {len(differences)} of {len(full)} | {same} | {low[1]} {low[0] * 1e3:+.1f} mV | "
                    f"{next_low[1]} {next_low[0] * 1e3:+.1f} mV | {chain} |")
    text.append("")
    (out / "summary.md").write_text("\n".join(text))
    return 0


def partner(device):
    """The matched device's name by the cells' naming (p and n, 1 and 2), or None."""
    for a, b in (("p", "n"), ("n", "p"), ("1", "2"), ("2", "1")):
        if device.endswith(a):
            return device[:-1] + b
    return None


def same_pair(device, other):
    return device == other or partner(device) == other


def pair(device, peaks):
    mate = partner(device)
    if mate in peaks and abs(peaks[mate] - peaks[device]) < 2e-3:
        return f"{device} ({mate.rsplit('.', 1)[-1]}) {peaks[device]:.4f}"
    return f"{device} {peaks[device]:.4f}"


if __name__ == "__main__":
    sys.exit(main())
