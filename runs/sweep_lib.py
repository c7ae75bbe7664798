"""Shared helpers of the recorded sweeps: run one bench through `signoff sim` and read its
figures. Each run gets its own output folder; runs go in parallel, one ngspice thread each."""
import argparse
import re
import subprocess
import tomllib
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

# "name = value", also as ngspice's meas prints it ("name = value at= time")
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(?:\s+at=\s*\S+)?\s*$")


def drawn_cells(config):
    """Cells that a configuration (with its includes) gives a layout, so its benches simulate
    their extracted netlists."""
    data = tomllib.loads(Path(config).read_text())
    included = data.get("include", [])
    cells = []
    for path in [included] if isinstance(included, str) else included:
        cells += drawn_cells(path)
    return cells + [cell["name"] for cell in data.get("cell", []) if cell.get("layout")]


def view_of(config, schematic=False):
    """How the sweep's netlists were made, for its record."""
    drawn = [] if schematic else drawn_cells(config)
    return "schematic" if not drawn else "schematic, " + ", ".join(drawn) + " extracted"


def figures_in(out, bench):
    """{name: [values]} printed by the nominal run(s) of a bench in a `signoff sim` output
    folder: a command bench's output (command.log), the post-script's output (post.log) and the
    deck's own "name = value" lines."""
    figs = {}
    base = Path(out) / "spec" / bench
    for run in sorted(base.glob("*")):
        if "_sample_" in run.name:
            continue
        for name in ("command.log", "run.log", "post.log"):
            path = run / name
            if not path.exists():
                continue
            for line in path.read_text(errors="replace").splitlines():
                m = FIG.match(line)
                if m:
                    figs.setdefault(m[1], []).append(m[2])
    return figs


def sim(config, bench, corner, at, out, collect_only=False, schematic=False, timed=False):
    """Run one bench at one corner with parameters `at` (dict), unless collect_only; return
    (figures, command, log text). figures maps each printed name to its values, in order.
    With schematic, drawn blocks are simulated as their schematics. With timed, the log ends
    with a line "cpu_user_s = N", the user CPU time of the run and every process it waited for."""
    cmd = ["signoff", "sim", config, bench, "--corner", corner, "--samples", "0", "--out", out]
    if timed:
        cmd = ["/usr/bin/time", "-f", "cpu_user_s = %U"] + cmd
    if schematic:
        cmd.append("--schematic")
    for k, v in at.items():
        cmd += ["--at", f"{k}={v}"]
    if collect_only:
        log = "(collected from the existing output folder)"
    else:
        p = subprocess.run(cmd, capture_output=True, text=True)
        log = p.stdout + p.stderr
    return figures_in(out, bench), " ".join(cmd), log


def parallel(jobs, fn, workers=4):
    with ThreadPoolExecutor(max_workers=workers) as ex:
        return list(ex.map(fn, jobs))


def command_line(description, jobs=4, collect=None):
    """(arguments, output folder) of a recorded run that takes --out and --jobs, and --collect
    with that help text when collect is given; the folder is made."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=jobs)
    if collect:
        parser.add_argument("--collect", action="store_true", help=collect)
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    return args, out
