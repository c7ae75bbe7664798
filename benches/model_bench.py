#!/usr/bin/env python3
"""The behavioural model against the first stage: ilfd1's lock edges at 250 mVpp found on the
transistors by bisection, and the model's edges from parameters that this run extracts from
block simulations of the same stage at the same corner."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from decks import BenchError, deck, ngspice, table  # noqa: E402
from model import extract, params, ring  # noqa: E402

VPAD = 0.25                         # V peak-to-peak at the pad
PAD_BAND = (0.99, 1.01)             # of vpad, as model_lock.sp holds the pad
RESOLUTION = 0.25e9                 # bisection stops when the bracket is this narrow
# Fixed brackets, inner end first: the inner end must divide and the outer must not. Each is
# 8 GHz wide, so five halvings reach RESOLUTION, and holds the edges at 250 mVpp, 35.6 and
# 80.4 GHz at tt, with 3.6 GHz or more to spare on either side.
BRACKETS = {"lower": (40e9, 32e9), "upper": (76e9, 84e9)}
# Lock runs bound the step at 1/35 of an input period. Eight steps a period moved the upper
# edge 1 GHz low; the bracket ends read the same at a hundred (runs/model/step).
STEPS_PER_PERIOD = 35
LOCKED = (1.999, 2.001)             # input over first-stage frequency that counts as divided
STEERING_POINTS = ("-20u", "-15u", "-10u", "-5u", "0", "5u", "10u", "15u", "20u")
FREE_SETTLE = 1.5e-9                # free-running periods are counted after this
MIN_FREE_PERIODS = 40


# BLOCK SIMULATIONS
def block_parameters(folder, temp):
    """The model's parameters (all but the tail node) from the block deck's results."""
    sweep = table(folder / "steering.dat", 4)
    steer_v, steer_share = extract.steering(sweep[:, 1], sweep[:, 2], sweep[:, 3])
    level = table(folder / "level_0.dat", 4)[0]
    swing = level[2] + level[3]                 # RL (IA + IB) / 2 = RL I0
    vt = ring.thermal_voltage(temp)

    shares, gains, fast, slow = {"a": [], "b": []}, {"a": [], "b": []}, {"a": [], "b": []}, {"a": [], "b": []}
    for point in STEERING_POINTS:
        level = table(folder / f"level_{point}.dat", 4)[0]
        for stage, drop in (("a", level[2]), ("b", level[3])):
            data = table(folder / f"stage_{stage}_{point}.dat", 3)
            gain, tau_slow, tau_fast = extract.stage_poles(data[:, 0], data[:, 1] + 1j * data[:, 2])
            shares[stage].append(2 * drop / swing)
            gains[stage].append(gain)
            slow[stage].append(tau_slow)
            fast[stage].append(tau_fast)
    rho = extract.degeneration(shares["a"] + shares["b"], gains["a"] + gains["b"], swing, vt)
    transit = [extract.transit(shares[stage], fast[stage]) for stage in "ab"]
    centre = STEERING_POINTS.index("0")
    tau1 = [slow[stage][centre] for stage in "ab"]
    load = [extract.slow_load(shares["b"], slow["a"]), extract.slow_load(shares["a"], slow["b"])]

    pad = table(folder / "pad.dat", 5)
    collector = table(folder / "collector.dat", 3)
    frequency = pad[:, 0]
    base = np.abs(pad[:, 1] + 1j * pad[:, 2])
    tail = np.abs(2 * (pad[:, 3] + 1j * pad[:, 4]) / (collector[:, 1] + 1j * collector[:, 2]))

    return {
        "temp_c": temp,
        "swing_v": float(swing),
        "rho_v": rho,
        "tau1_s": [float(t) for t in tau1],
        "tau1_per_i0_s": load,
        "tau2_s": [t[0] for t in transit],
        "tau2_per_i0_s": [t[1] for t in transit],
        "steer_v": [float(v) for v in steer_v],
        "steer_share": [float(v) for v in steer_share],
        "base_freq_hz": [float(f) for f in frequency],
        "base_per_pad": [float(b) for b in base],
        "tail_freq_hz": [float(f) for f in frequency],
        "tail_rolloff": [float(t) for t in tail / tail[np.argmin(frequency)]],
    }


def loop_figures(folder):
    a = table(folder / "stage_a_0.dat", 3)
    b = table(folder / "stage_b_0.dat", 3)
    return extract.loop_gain(a[:, 0], a[:, 1] + 1j * a[:, 2], b[:, 1] + 1j * b[:, 2])


def free_running(folder):
    """(frequency, peak swing at pair B's bases) of the first ring running free."""
    data = table(folder / "free.dat", 3)
    time, s1, base = data[:, 0], data[:, 1], data[:, 2]
    frequency = measure.mean_frequency(time, s1, FREE_SETTLE, MIN_FREE_PERIODS,
                                       "the first ring running free")
    return frequency, float(np.ptp(base[time >= FREE_SETTLE]) / 2)


# LOCK RUNS
def pad_straddles(log_text, band=PAD_BAND):
    """True when the deck's records put the pad both over and under its band (the ratios that
    record.inc echoes): at the lower edge the ring falls into 2:1 or 3:2 with the source, and
    the two states load the pad differently, so no source holds it within the band."""
    ratios = [float(value) for value in re.findall(r"^pad_ratio_\w+ = (\S+)$", log_text, re.M)]
    return any(r > band[1] for r in ratios) and any(r < band[0] for r in ratios)


def divides(work, header, netlist, frequency, log, pads, vpad=VPAD, per_period=STEPS_PER_PERIOD):
    """Does the first stage divide `frequency` by 2 at the pad amplitude vpad? Yes when each
    half of the last 32 counted first-stage periods spans 1.999 to 2.001 pad periods, so a ring
    that beats against the input by 0.05 % of its frequency or more is not divided. A ring that
    never settles or gives too few periods counts as no, and so does a pad that its records put
    both over and under its band; any other pad more than 1 % off its amplitude fails the
    bench."""
    folder = work / (f"lock_{frequency / 1e9:.4f}" if vpad == VPAD
                     else f"lock_{frequency / 1e9:.4f}_{vpad * 1e3:.1f}mv")
    if per_period != STEPS_PER_PERIOD:
        folder = folder.with_name(f"{folder.name}_n{per_period}")
    step = 1 / (per_period * frequency)
    ngspice(folder, "lock", deck("benches/model_lock.sp", header, netlist,
                                 f".param fin={frequency:.6g} vpad={vpad:.6g} tstep={step:.6g}"))
    path = folder / "stage1.dat"
    record = measure.read_record(path, measure.STAGE1_COLUMNS)
    time = record["time"]
    try:
        settle = measure.settling(time, record["s1"], "s1")[0]
        ring_edges = measure.edges_of(time, record["s1"], "s1")
        counted = measure.within_pad(time, record["vpad"], ring_edges[ring_edges >= settle])
        if counted.size < measure.COUNT_PERIODS + 1:
            raise measure.MeasureError(f"{counted.size} first-stage edges after it settled")
        counted = counted[-measure.COUNT_PERIODS - 1:]
        pads.append(measure.pad_count(path, time, record["vpad"], counted[0], counted[-1], vpad,
                                      PAD_BAND)[1])
    except measure.PadError as error:
        if not pad_straddles((folder / "lock.log").read_text()):
            raise
        log.append(f"{frequency / 1e9:.4f} GHz, {vpad * 1e3:.1f} mVpp: not divided (the ring changes "
                   f"state with the source and no record holds the pad in its band: {error})")
        return False
    except measure.MeasureError as error:
        log.append(f"{frequency / 1e9:.4f} GHz, {vpad * 1e3:.1f} mVpp: not divided ({error})")
        return False
    pad_edges = measure.pad_edges_of(time, record["vpad"])
    half = measure.COUNT_PERIODS // 2
    ratios = [measure.count_between(pad_edges, counted[0], counted[half]) / half,
              measure.count_between(pad_edges, counted[half], counted[-1]) / half]
    good = all(LOCKED[0] <= ratio <= LOCKED[1] for ratio in ratios)
    log.append(f"{frequency / 1e9:.4f} GHz, {vpad * 1e3:.1f} mVpp: {ratios[0]:.5f} and "
               f"{ratios[1]:.5f} pad periods per first-stage period, "
               f"{'divided' if good else 'not divided'}")
    return good


def stage_edges(work, header, netlist, log, pads):
    """Both edges on the transistors: {side: (divided end, undivided end)} in Hz. Each side is
    halved from its bracket, the two sides side by side. A bracket's end is simulated only when
    the search closes on it, that is when every run on that side came out the same way: then
    the inner end must divide and the outer end must not, or the edge lies outside the search."""
    def bisect(side):
        inner, outer = BRACKETS[side]
        inside, outside = inner, outer
        while abs(outside - inside) > RESOLUTION:
            middle = (inside + outside) / 2
            if divides(work, header, netlist, middle, log, pads):
                inside = middle
            else:
                outside = middle
        if inside == inner and not divides(work, header, netlist, inner, log, pads):
            raise BenchError(f"the first stage does not divide {inner / 1e9:g} GHz, the inner end "
                             f"of its {side} bracket: the {side} edge lies outside the search")
        if outside == outer and divides(work, header, netlist, outer, log, pads):
            raise BenchError(f"the first stage still divides {outer / 1e9:g} GHz, the outer end "
                             f"of its {side} bracket: the {side} edge lies outside the search")
        return inside, outside

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = {side: pool.submit(bisect, side) for side in BRACKETS}
        return {side: job.result() for side, job in found.items()}


def fitted(folder, temp):
    """The model's parameters from one block run, the tail node and kappa calibrated on the
    free-running ring."""
    p = block_parameters(folder, temp)
    f0, swing = free_running(folder)
    p["f0_hz"], p["swing_peak_v"] = float(f0), swing
    p["kappa"], p["tau_e_s_per_v"] = extract.calibrate(p, f0, swing)
    return p


def model_edges(p, vpad):
    """The model's (lower, upper) edges at vpad, searched inside the stage's brackets."""
    return ring.edges(p, vpad, [BRACKETS["lower"][0], BRACKETS["upper"][0]],
                      [BRACKETS["lower"][1], BRACKETS["upper"][1]])


def edge_error(model, stage):
    """The larger distance between the model's and the stage's (lower, upper) edges."""
    return max(abs(model[0] - stage[0]), abs(model[1] - stage[1]))


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    log, pads = [], []
    try:
        with ThreadPoolExecutor(max_workers=1) as pool:
            blocks = pool.submit(ngspice, work / "block", "block",
                                 deck("benches/model_block.sp", header, netlist))
            found = stage_edges(work, header, netlist, log, pads)
            blocks.result()
        p = fitted(work / "block", temp)
        params.save(p, work / "model.json")
        gain, crossing = loop_figures(work / "block")
        # the model gets the pad amplitude that the transistor runs had
        if not pads:
            raise BenchError("no lock run measured its pad amplitude")
        vpad = float(np.mean(pads))
        model = model_edges(p, vpad)
    except (BenchError, ValueError, measure.MeasureError) as error:
        print("\n".join(log), file=sys.stderr)
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    (work / "lock.log").write_text("\n".join(sorted(log)) + "\n")

    stage = {side: sum(found[side]) / 2 for side in found}
    figures = [("f0_ghz", p["f0_hz"] / 1e9), ("loop_gain", gain),
               ("loop_crossing_ghz", crossing / 1e9), ("swing_peak_mv", p["swing_peak_v"] * 1e3),
               ("tail_node_ff_per_ma", p["tau_e_s_per_v"] * 1e12), ("kappa", p["kappa"]),
               ("collector_load_ps_per_i0", float(np.mean(p["tau1_per_i0_s"])) * 1e12)]
    for side in ("lower", "upper"):
        divided, undivided = found[side]
        figures += [(f"stage_{side}_divided_ghz", divided / 1e9),
                    (f"stage_{side}_undivided_ghz", undivided / 1e9),
                    (f"stage_{side}_ghz", stage[side] / 1e9)]
    figures += [("vpad_pp_mv", vpad * 1e3), ("model_lower_ghz", model[0] / 1e9),
                ("model_upper_ghz", model[1] / 1e9),
                ("edge_err_ghz", edge_error(model, (stage["lower"], stage["upper"])) / 1e9)]
    lines = [f"{name} = {value:.3f}" for name, value in figures]
    (work / "figures.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
