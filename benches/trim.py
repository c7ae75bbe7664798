#!/usr/bin/env python3
"""Production trim of ONARD, run for the corner's die: f16 at the band codes that the production
rule needs at the tester's conditions, the code the rule keeps, and the code that benches/band.inc
gives. With --corner-conditions (runs/band), f16 at every code at the corner's own conditions."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
from decks import ngspice

# TESTER'S CONDITIONS
TESTER_TEMP = 27
TESTER_VDD = 2.5

# TESTER'S WINDOW
# The acceptance window of testmode_f16, shrunk by the largest drift from the tester's reading to
# any corner of the same die (test-mode records over this bench's f16 at the die's code, ilfd1
# extracted; runs/trim, `make runs-trim`), and by 3 % margin for what those runs do not cover.
ACCEPT_LOW, ACCEPT_HIGH = 48.0, 72.0
DRIFT_DOWN = 54.99 / 61.40   # ss_hot's lowest record over the slow die's code 7; tt 59.56 / 61.58
DRIFT_UP = 62.21 / 61.40     # ss_cold's highest record over the slow die; ff_cold 62.61 / 62.51
MARGIN = 1.03
WINDOW_LOW = ACCEPT_LOW / DRIFT_DOWN * MARGIN
WINDOW_HIGH = ACCEPT_HIGH / DRIFT_UP / MARGIN
WINDOW_CENTRE = (WINDOW_LOW + WINDOW_HIGH) / 2

CODES = range(8)
FIRST_CODES = (1, 3, 5, 7)   # the search's first round: every other code
WORKERS = 4
SETTLE = 1.5e-9          # ring and bias settled; periods are counted after this
MIN_PERIODS = 20


def deck(root, header, netlist, code, tester):
    """The deck for one code: the corner's models, at the tester's temperature and supply when
    tester is set, else at the corner's own."""
    lines = []
    for line in Path(header).read_text().splitlines():
        if not tester:
            pass
        elif line.lower().startswith(".temp"):
            line = f".temp {TESTER_TEMP}"
        elif re.match(r"\.param\s+vdd\s*=", line, re.I):
            line = f".param vdd={TESTER_VDD}"
        lines.append(line)
    body = (root / "benches/trim.sp").read_text().split("\n", 1)[1]
    return "\n".join(["* ONARD trim, band code %d" % code] + lines + [
        f".include {netlist}",
        f".include {root / 'benches/input.inc'}",
        f".param band={code}",
        body])


def frequency(path):
    """Mean frequency of the first ring's output after SETTLE, from its rising zero crossings."""
    data = np.loadtxt(path, skiprows=1)
    time, s1 = data[:, 0], data[:, 1]
    swing = np.ptp(s1[time >= SETTLE])
    if not swing > 0.02:
        raise ValueError(f"{path}: the first ring does not oscillate ({swing * 1e3:.1f} mVpp)")
    try:
        return measure.mean_frequency(time, s1, SETTLE, MIN_PERIODS, "s1")
    except measure.MeasureError as error:
        raise ValueError(f"{path}: {error}") from error


def run(root, header, netlist, work, code, tester):
    folder = work / f"code{code}"
    ngspice(folder, "trim", deck(root, header, netlist, code, tester))
    if not (folder / "trim.dat").exists():
        raise RuntimeError(f"ngspice wrote no record at code {code}, see {folder / 'trim.log'}")
    return 2 * frequency(folder / "trim.dat") / 1e9


def bench_code(root, work, die):
    """The code that benches/band.inc gives this die, as ngspice evaluates it for every deck."""
    folder = work / "band"
    ngspice(folder, "band", "\n".join([
        "* band code of the die",
        f".include {root / 'benches/band.inc'}",
        f".param die={die}",
        "vband code 0 {band}",
        "rband code 0 1",
        ".control", "op", "print v(code)", ".endc", ".end", ""]))
    found = re.search(r"v\(code\)\s*=\s*(\S+)", (folder / "band.log").read_text())
    if not found:
        raise RuntimeError(f"band.inc gave no code for die {die}")
    return int(round(float(found.group(1))))


def pick(f16):
    """The production rule: the code whose f16 (GHz) lies inside the window nearest its centre,
    or None when no code lies inside."""
    inside = [code for code in f16 if WINDOW_LOW <= f16[code] <= WINDOW_HIGH]
    if not inside:
        return None
    return min(inside, key=lambda code: abs(f16[code] - WINDOW_CENTRE))


def rising(f16):
    """Raise ValueError unless f16 (GHz by code) rises with the code, as the bank gives it: each
    band bit switches off a binary-weighted share of the ring's capacitance."""
    codes = sorted(f16)
    for low, high in zip(codes, codes[1:]):
        if not f16[high] > f16[low]:
            raise ValueError(f"f16 does not rise with the code: {f16[low]:.3f} GHz at code {low}, "
                             f"{f16[high]:.3f} GHz at code {high}; the trim search needs it to")


def next_code(f16):
    """After the first round (f16 at codes 1, 3, 5 and 7, rising), the one code still needed to
    tell which code lies nearest the window's centre, or None. The nearest code is one of the two
    that straddle the centre (either one when the centre lies past an end); the window is centred,
    so when that code lies outside the window every code does. On a rising f16 the rule over
    these codes keeps what it keeps over all eight."""
    if WINDOW_CENTRE >= f16[7]:
        return None
    below = [code for code in FIRST_CODES if f16[code] <= WINDOW_CENTRE]
    return below[-1] + 1 if below else 0


def evaluate(pool, codes, root, header, netlist, work, tester):
    """f16 (GHz) at each code, run side by side."""
    jobs = {code: pool.submit(run, root, header, netlist, work, code, tester) for code in codes}
    return {code: job.result() for code, job in jobs.items()}


def main():
    # runs/band reuses this bench with --corner-conditions: f16 at every code, no rule
    tester = "--corner-conditions" not in sys.argv[1:]
    root = Path.cwd()
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            if not tester:
                f16 = evaluate(pool, CODES, root, header, netlist, work, tester)
            else:
                f16 = evaluate(pool, FIRST_CODES, root, header, netlist, work, tester)
                rising(f16)
                more = next_code(f16)
                if more is not None:
                    f16.update(evaluate(pool, [more], root, header, netlist, work, tester))
                    rising(f16)
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    if not tester:
        for code in CODES:
            print(f"f16_code{code}_ghz = {f16[code]:.3f}")
        return 0

    rule = pick(f16)
    if rule is None:
        print(f"no code inside the tester's window [{WINDOW_LOW:.2f}, {WINDOW_HIGH:.2f}] GHz",
              file=sys.stderr)
        return 1
    try:
        given = bench_code(root, work, float(os.environ["SIGNOFF_DIE"]))
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    print(f"window_low_ghz = {WINDOW_LOW:.3f}")
    print(f"window_high_ghz = {WINDOW_HIGH:.3f}")
    for code in sorted(f16):
        print(f"f16_code{code}_ghz = {f16[code]:.3f}")
    print(f"rule_code = {rule}")
    print(f"bench_code = {given}")
    print(f"code_error = {rule - given}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
