#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as bench  # noqa: E402
from model import extract, ring  # noqa: E402


def stage_fits(folder, points):
    level0 = bench.table(folder / "level_0.dat", 4)[0]
    swing = level0[2] + level0[3]
    fits = []
    for point in points:
        level = bench.table(folder / f"level_{point}.dat", 4)[0]
        for stage, drop in (("a", level[2]), ("b", level[3])):
            data = bench.table(folder / f"stage_{stage}_{point}.dat", 3)
            try:
                fit = extract.stage_poles(data[:, 0], data[:, 1] + 1j * data[:, 2])
            except ValueError as error:
                fit = str(error)
            fits.append((point, stage, 2 * drop / swing, fit))
    return swing, fits


def held_points(folder, temp, points):
    """The bench's parameters from the steering points whose stage fits hold."""
    swing, fits = stage_fits(folder, points)
    share = {"a": [], "b": []}
    gain = {"a": [], "b": []}
    fast = {"a": [], "b": []}
    for point, stage, x, fit in fits:
        if isinstance(fit, tuple):
            share[stage].append(x)
            gain[stage].append(fit[0])
            fast[stage].append(fit[2])
    sweep = bench.table(folder / "steering.dat", 4)
    centre = {stage: fit[1] for point, stage, _, fit in fits if point == "0"}
    return {
        "tau1_s": [centre["a"], centre["b"]],
        "swing_v": float(swing),
        "vt_inj_v": extract.steering_width(sweep[:, 1], sweep[:, 2], sweep[:, 3]),
        "rho_v": extract.degeneration(share["a"] + share["b"], gain["a"] + gain["b"], swing,
                                      ring.thermal_voltage(temp)),
        "tau2_s": [extract.transit(share[s], fast[s])[0] for s in "ab"],
        "tau2_per_i0_s": [extract.transit(share[s], fast[s])[1] for s in "ab"],
        "f0_hz": bench.free_running(folder),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("block", type=Path, help="the model bench's block folder")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()

    swing, fits = stage_fits(args.block, bench.STEERING_POINTS)
    for point, stage, share, fit in fits:
        if isinstance(fit, tuple):
            print(f"{point:>5} {stage}  share {share:.3f}  gain {fit[0]:.3f}  "
                  f"tau_slow {fit[1] * 1e12:.3f} ps  tau_fast {fit[2] * 1e12:.3f} ps")
        else:
            print(f"{point:>5} {stage}  share {share:.3f}  {fit}")
    gain, crossing = bench.loop_figures(args.block)
    print(f"loop_gain = {gain:.3f}")
    print(f"loop_crossing_ghz = {crossing / 1e9:.3f}")

    # the bench's own extraction, as it writes model.json
    try:
        p = bench.block_parameters(args.block, args.temp)
        p["f0_hz"] = bench.free_running(args.block)
        p["tau_e_s_per_v"] = extract.tail_node(p, p["f0_hz"])
        print("bench extraction:")
        print(json.dumps({k: v for k, v in p.items() if not k.startswith(("base_", "tail_"))},
                         indent=1, sort_keys=True))
    except ValueError as error:
        print(f"bench extraction fails: {error}")

    # the same without the steering points whose fit fails on the patched stage
    held = [point for point in bench.STEERING_POINTS if point not in ("-20u", "20u")]
    print(f"from the steering points {', '.join(held)} alone:")
    print(json.dumps(held_points(args.block, args.temp, held), indent=1, sort_keys=True))

if __name__ == "__main__":
    sys.exit(main())
