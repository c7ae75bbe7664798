#!/usr/bin/env python3
"""Recorded run: the benches' figures at tt against the transient step bound."""
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
from sweep_lib import command_line, sim, view_of  # noqa: E402

STEPS = {"chain": ["0.5p", "1p", "1.5p", "2p"],
         "testmode": ["0.5p", "1p", "2p"],
         "detector": ["0.5p", "1p", "2p"]}
AT = {"chain": {"fin": "60.5e9", "vpad": 0.25}, "testmode": {}, "detector": {}}
FIGURES = {"chain": ["ratio", "vout_pp_mv", "p_mw", "vpad_pp_mv", "vce_max_v", "vce_min_v"],
           "testmode": ["f16_ghz", "chain_ratio"],
           "detector": ["delta_mv"]}


def main():
    args, out = command_line(__doc__)
    jobs = [(bench, step) for bench, steps in STEPS.items() for step in steps]

    def one(job):
        bench, step = job
        folder = f"build/runs/step_bound/{bench}_{step}"
        at = dict(AT[bench], tstep=step)
        figures, command, text = sim("signoff/onard.toml", bench, "tt", at, folder, timed=True)
        cpu = re.findall(r"^cpu_user_s = (\S+)$", text, re.M)
        failed = next(Path(folder).glob("spec/*/*/post.log"), None)
        reason = failed.read_text().strip() if failed and "measure.py" in failed.read_text() else ""
        return bench, step, figures, command, text, float(cpu[-1]) if cpu else float("nan"), reason

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(one, jobs))

    lines = ["# Figures against the step bound\n",
             f"`python3 runs/step_bound.py --out {args.out}` ran each bench at tt with the "
             f"transient step bound tstep ({view_of('signoff/onard.toml')}), {args.jobs} runs at "
             "a time, one ngspice thread each. CPU is the user time of the run's processes.\n"]
    with open(out / "log.txt", "w") as log:
        for bench in STEPS:
            names = FIGURES[bench]
            lines += [f"## {bench}\n", "| tstep | " + " | ".join(names) + " | CPU (s) |",
                      "|---" * (len(names) + 2) + "|"]
            notes = []
            for name, step, figures, command, text, cpu, reason in done:
                if name != bench:
                    continue
                log.write(f"$ {command}\n{text}\n")
                cells = [", ".join(figures.get(figure, ["none"])) for figure in names]
                lines.append(f"| {step} | " + " | ".join(cells) + f" | {cpu:.0f} |")
                if reason:
                    notes.append(f"- {step}: {reason.split(': ', 2)[-1]}")
            lines += [""] + notes + ([""] if notes else [])
    (out / "summary.md").write_text("\n".join(lines))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
