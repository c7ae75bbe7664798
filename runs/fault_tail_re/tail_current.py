#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from decks import BenchError, ngspice  # noqa: E402

PROBE = """
* TAIL PROBE
* One tail emitter resistor alone at 0.1 V gives its value at the run's corner.
xrprobe rprobe 0 0 rppd w=10u l={length}
vprobe rprobe 0 dc 0.1
.control
tran 2p 3n
meas tran v_rt1 avg v(x1.rt1) from=2n to=3n
meas tran v_rt2 avg v(x1.rt2) from=2n to=3n
meas tran v_rt3 avg v(x1.rt3) from=2n to=3n
meas tran i_probe avg i(vprobe) from=2n to=3n
let r_tail = -0.1/i_probe
let i_tail_ma = 1000*(v_rt1 + v_rt2 + v_rt3)/r_tail
echo "r_tail = $&r_tail"
echo "i_tail_ma = $&i_tail_ma"
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="a detector run folder that signoff sim left")
    parser.add_argument("--length", default="3.6u", help="the tail emitter resistors' length")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    # the run's deck with the ring running, its own saves and control block dropped
    deck = (args.run / "run.sp").read_text().split(".control")[0]
    deck = "\n".join(line for line in deck.splitlines() if not line.lower().startswith(".save"))
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "cells.spice").write_text((args.run / "cells.spice").read_text())
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (args.out / ".spiceinit").write_text(kit.read_text() + "set num_threads=1\n")

    try:
        ngspice(args.out, "tail", deck + PROBE.format(length=args.length),
                env=dict(os.environ, PDK="ihp-sg13g2"))
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    figures = re.findall(r"^(r_tail|i_tail_ma) = (\S+)", (args.out / "tail.log").read_text(), re.M)
    if len(figures) != 2:
        print(f"no tail figures in {args.out / 'tail.log'}", file=sys.stderr)
        return 1
    measure.print_figures((name, float(value)) for name, value in figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
