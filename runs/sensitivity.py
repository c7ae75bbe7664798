#!/usr/bin/env python3
"""Recorded run: the least pad amplitude at which the extracted first stage divides, against
input frequency, by bisection in amplitude on the model bench's lock runs (benches/model_bench.py).
Run as a command bench of runs/sensitivity.toml (make runs-sensitivity), so signoff supplies the
corner's models and the extracted netlist. Prints one figure a frequency and writes
$SIGNOFF_DIR/points.csv."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402

FREQUENCIES = (40e9, 45e9, 50e9, 60e9, 70e9, 75e9, 80e9)
LOW, HIGH = 0.05, 0.40          # V peak-to-peak: the bracket; at 20 mVpp the ring's kickback already lifts the pad over its stated amplitude
RESOLUTION = 0.01
WORKERS = 4


def least(work, header, netlist, frequency, log):
    pads = []
    if not model_bench.divides(work, header, netlist, frequency, log, pads, vpad=HIGH):
        return frequency, None, f"not divided at {HIGH * 1e3:g} mVpp"
    if model_bench.divides(work, header, netlist, frequency, log, pads, vpad=LOW):
        return frequency, LOW, f"divided at {LOW * 1e3:g} mVpp, the bracket's low end"
    low, high = LOW, HIGH
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if model_bench.divides(work, header, netlist, frequency, log, pads, vpad=middle):
            high = middle
        else:
            low = middle
    return frequency, high, f"between {low * 1e3:.1f} and {high * 1e3:.1f} mVpp"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    log = []
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            found = list(pool.map(lambda f: least(work, header, netlist, f, log), FREQUENCIES))
    except (model_bench.BenchError, measure.MeasureError) as error:
        print("\n".join(log), file=sys.stderr)
        print(f"sensitivity: {error}", file=sys.stderr)
        return 1
    (work / "lock.log").write_text("\n".join(sorted(log)) + "\n")
    with open(work / "points.csv", "w") as handle:
        handle.write("fin_ghz,least_vpad_mv,note\n")
        for frequency, vpad, note in found:
            value = "" if vpad is None else f"{vpad * 1e3:.1f}"
            handle.write(f"{frequency / 1e9:g},{value},{note}\n")
    for frequency, vpad, note in found:
        if vpad is not None:
            print(f"least_vpad_{frequency / 1e9:g}ghz_mv = {vpad * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
