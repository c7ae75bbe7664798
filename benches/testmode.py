#!/usr/bin/env python3
"""ONARD test mode: the chain free-running with TEST high and no input signal, in each of the
tester's three input conditions, simulated side by side (one ngspice run a condition, each in
its own folder), then measured as one record each: f16 and the chain's own ratio."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from decks import BenchError, deck, ngspice  # noqa: E402

# INPUT CONDITIONS, in the order their figures are printed (f16_ghz and chain_ratio for each):
# rsrc per side, rdct per pad to ground
CONDITIONS = {
    "open": ".param rsrc=1e12 rdct=1e12",     # input open
    "term": ".param rsrc=50 rdct=1e12",       # terminated by the 100 ohm source at rest
    "dcterm": ".param rsrc=1e12 rdct=50",     # pads DC-terminated in 50 ohm to ground
}


def record(work, header, netlist, condition):
    folder = work / condition
    ngspice(folder, "testmode", deck("benches/testmode.sp", header, netlist, CONDITIONS[condition]))
    return folder / "testmode.dat"


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    try:
        with ThreadPoolExecutor(max_workers=len(CONDITIONS)) as pool:
            jobs = {name: pool.submit(record, work, header, netlist, name) for name in CONDITIONS}
            paths = {name: job.result() for name, job in jobs.items()}
        figures = [figure for condition in CONDITIONS
                   for figure in measure.testmode(str(paths[condition]))]
    except (BenchError, measure.MeasureError) as error:
        print(f"testmode bench: {error}", file=sys.stderr)
        return 1
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
