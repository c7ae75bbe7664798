"""Shared helpers of the recorded sweeps: run one bench through `signoff sim` and read its
figures. Each run gets its own output folder; runs go in parallel, one ngspice thread each."""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor

FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def sim(config, bench, corner, at, out):
    """Run one bench at one corner with parameters `at` (dict); return (figures, log text).
    figures maps each printed name to the list of values printed under it, in order."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--out", out]
    for k, v in at.items():
        cmd += ["--at", f"{k}={v}"]
    p = subprocess.run(cmd, capture_output=True, text=True)
    figs = {}
    for line in p.stdout.splitlines():
        # signoff prints "BENCH CORNER: a=1 b=2" lines
        if line.startswith(f"{bench} {corner}:"):
            for k, v in re.findall(r"([A-Za-z_][A-Za-z0-9_]*)=([-+0-9.eE]+|failed|nan)", line.split(":", 1)[1]):
                figs.setdefault(k, []).append(v)
    return figs, " ".join(cmd), p.stdout + p.stderr


def parallel(jobs, fn, workers=4):
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(fn, jobs))
