#!/usr/bin/env python3
"""Recorded run: how long the chain's record needs before its count settles, at each corner."""
import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
from sweep_lib import command_line, sim, view_of  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
FIN = 60.5e9
VPAD = 0.25
RECORD_LEAD = "14n"
PERIODS = measure.COUNT_PERIODS
STEADY = measure.STEADY
LEAD = 7e-9             # the chain bench's lead-in (benches/chain.sp, tlead)


def windows(time, record):
    """Per 32-period window of the output, counted as the chain bench counts: (start time,
    ratio, difference between its two halves)."""
    pad = measure.edges_of(time, record["vpad"], "vpad")
    out = measure.edges_of(time, record["vout"], "vout")
    out = out[(out > pad[0]) & (out < pad[-1])]
    half = PERIODS // 2
    rows = []
    for k in range(out.size - PERIODS):
        edges = out[k:k + PERIODS + 1]
        ratio = measure.count_between(pad, edges[0], edges[-1]) / PERIODS
        first = measure.count_between(pad, edges[0], edges[half]) / half
        second = measure.count_between(pad, edges[half], edges[-1]) / half
        rows.append((edges[0], ratio, second - first))
    return rows


def stage_delays(time, record, at):
    """Delay (s) from each stage's rising edge to the next stage's, at the output edge nearest
    each time in `at`: pad to s1, s1 to s2, ..., s4 to vout."""
    names = ["vpad", "s1", "s2", "s3", "s4", "vout"]
    edges = {name: measure.edges_of(time, record[name], name) for name in names}
    result = []
    for moment in at:
        out = edges["vout"][np.argmin(np.abs(edges["vout"] - moment))]
        later, row = out, []
        for name in reversed(names[:-1]):
            before = edges[name][edges[name] <= later]
            row.append(later - before[-1])
            later = before[-1]
        result.append(list(reversed(row)))
    return names, result


def main():
    args, out = command_line(__doc__)
    view = view_of("signoff/onard.toml")

    def one(corner):
        folder = f"build/runs/settle/{corner}"
        _, command, text = sim("signoff/onard.toml", "chain", corner,
                               {"fin": f"{FIN:.6g}", "vpad": VPAD, "tlead": RECORD_LEAD}, folder)
        return corner, folder, command, text

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, CORNERS))

    lines = [f"# Settling of the chain's record\n",
             f"`python3 runs/settle.py --out {args.out}` ran benches/chain.sp at each corner at "
             f"{FIN / 1e9:g} GHz and {VPAD * 1e3:g} mVpp with a {RECORD_LEAD}s lead-in ({view}), "
             f"and counted every window of {PERIODS} output periods as measure.py does. The "
             f"settle time is the start of the first window from which every later window's two "
             f"halves agree within {STEADY:g}. The bench's own window starts after its "
             f"{LEAD * 1e9:g} ns lead-in; its ratio and the largest difference of the halves of any "
             "window from there on are given. The output path's delay is from ilfd4's output edge to "
             "the output pins' edge.\n",
             "| corner | settle time (ns) | ratio, window at the lead-in | halves apart, largest "
             "after the lead-in | halves apart, window at 2 ns | output-path delay at 2 ns and at "
             "the end (ps) |",
             "|---|---|---|---|---|---|"]
    with open(out / "log.txt", "w") as log, open(out / "windows.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["corner", "start_ns", "ratio", "halves_apart"])
        for corner, folder, command, text in done:
            log.write(f"$ {command}\n{text}\n")
            data = next(Path(folder, "spec", "chain").glob("*/chain.dat"), None)
            if data is None:
                lines.append(f"| {corner} | no record (see log.txt) | | | | |")
                continue
            record = measure.read_record(str(data), measure.CHAIN_COLUMNS)
            time = record["time"]
            rows = windows(time, record)
            for start, ratio, apart in rows:
                writer.writerow([corner, f"{start * 1e9:.4f}", f"{ratio:.7f}", f"{apart:.2e}"])
            bad = [k for k, (_, _, apart) in enumerate(rows) if abs(apart) > STEADY]
            first = bad[-1] + 1 if bad else 0
            settle = f"{rows[first][0] * 1e9:.2f}" if first < len(rows) else "not within the record"
            late = [row for row in rows if row[0] >= LEAD]
            at_lead = late[0][1] if late else float("nan")
            worst = max(abs(apart) for _, _, apart in late) if late else float("nan")
            at2 = min(rows, key=lambda row: abs(row[0] - 2e-9))
            _, delays = stage_delays(time, record, [2e-9, time[-1] - 0.5e-9])
            path = [delay[-1] * 1e12 for delay in delays]
            lines.append(f"| {corner} | {settle} | {at_lead:.6f} | {worst:.1e} | {at2[2]:.1e} | "
                         f"{path[0]:.3f}, {path[1]:.3f} |")
    (out / "summary.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
