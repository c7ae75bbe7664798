#!/usr/bin/env python3
"""Recorded run: the model bench's figures against its transient step bounds. The first stage's
edges are bisected as the bench does, then the bracket ends
that close each search are run again at one hundredth; the block deck's free-running ring is
run at the bench's 0.25 ps, at 0.125 ps and at the earlier 1.5 ps, and the model is fitted to
each. Run as a command bench of runs/model_step.toml (make runs-model-step), so signoff supplies
the corner's models and the extracted netlist. Writes $SIGNOFF_DIR/step.md."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import model_bench  # noqa: E402
from decks import BenchError, deck, ngspice  # noqa: E402

FREE_STEPS = ("0.25p", "0.125p", "1.5p")     # the bench's first
REFERENCE_PER_PERIOD = 100
BENCH = model_bench.STEPS_PER_PERIOD


def block(work, header, netlist, step):
    folder = work / f"block_{step}"
    ngspice(folder, "block", deck("benches/model_block.sp", header, netlist, f".param tfree={step}"))
    return folder


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    log, pads = [], []
    try:
        with ThreadPoolExecutor(max_workers=len(FREE_STEPS)) as pool:
            blocks = [pool.submit(block, work, header, netlist, step) for step in FREE_STEPS]
            found = model_bench.stage_edges(work, header, netlist, log, pads)
            folders = [job.result() for job in blocks]
        ends = [(side, end) for side in ("lower", "upper") for end in found[side]]
        with ThreadPoolExecutor(max_workers=4) as pool:
            again = list(pool.map(lambda job: model_bench.divides(
                work, header, netlist, job[1], log, pads, per_period=REFERENCE_PER_PERIOD), ends))
        vpad = float(np.mean(pads))
        fits = [model_bench.fitted(folder, temp) for folder in folders]
        edges = [model_bench.model_edges(p, vpad) for p in fits]
    except (BenchError, ValueError, measure.MeasureError) as error:
        print("\n".join(log), file=sys.stderr)
        print(f"model step: {error}", file=sys.stderr)
        return 1
    (work / "lock.log").write_text("\n".join(sorted(log)) + "\n")

    stage = (sum(found["lower"]) / 2, sum(found["upper"]) / 2)
    lines = ["# Model bench against its step bounds\n",
             f"`signoff sim runs/model_step.toml model_step --corner {os.environ['SIGNOFF_CORNER']}` "
             f"(extracted ilfd1 with its loads as the top loads it). Pads {min(pads) * 1e3:.1f} to "
             f"{max(pads) * 1e3:.1f} mVpp over every lock run, mean {vpad * 1e3:.1f}.\n",
             "## Lock runs\n",
             f"| side | frequency (GHz) | 1/({BENCH} fin) | 1/({REFERENCE_PER_PERIOD} fin) |", "|---|---|---|---|"]
    for (side, frequency), divided in zip(ends, again):
        bench = "divides" if frequency == found[side][0] else "does not divide"
        lines.append(f"| {side} | {frequency / 1e9:.4f} | {bench} | "
                     f"{'divides' if divided else 'does not divide'} |")
    lines += ["", "## Free-running ring and the model\n",
              "| free-running step | f0 (GHz) | swing (mV peak) | kappa | model lower (GHz) | "
              "model upper (GHz) | edge_err (GHz) |", "|---|---|---|---|---|---|---|"]
    for step, p, edge in zip(FREE_STEPS, fits, edges):
        error = model_bench.edge_error(edge, stage)
        lines.append(f"| {step} | {p['f0_hz'] / 1e9:.3f} | {p['swing_peak_v'] * 1e3:.1f} | "
                     f"{p['kappa']:.3f} | {edge[0] / 1e9:.3f} | {edge[1] / 1e9:.3f} | {error / 1e9:.3f} |")
    lines += ["", f"Stage edges at 1/({BENCH} fin): {stage[0] / 1e9:.3f} and {stage[1] / 1e9:.3f} GHz.", ""]
    (work / "step.md").write_text("\n".join(lines))
    print("\n".join(lines))
    agree = all(divided == (frequency == found[side][0])
                for (side, frequency), divided in zip(ends, again))
    print(f"reference_agrees = {int(agree)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
