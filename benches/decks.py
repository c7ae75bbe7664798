"""What the project's command benches share: a deck made from a bench template with the
corner's header and netlist, one ngspice run in its own folder, and a wrdata table read back."""
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


class BenchError(RuntimeError):
    pass


def deck(template, header, netlist, settings=""):
    """A deck from a bench template: the netlist and the fixtures first, the template's body,
    the run's own parameters, then the corner's header. ngspice takes the last value given to a
    parameter, so the corner's die reaches band.inc's code and the settings beat the template's."""
    title, body = (ROOT / template).read_text().split("\n", 1)
    for folder in ("benches", "cells"):
        body = body.replace(f".include {folder}/", f".include {ROOT}/{folder}/")
    body = body.rstrip()
    if not body.endswith(".end"):
        raise BenchError(f"{template} does not end with .end")
    return "\n".join([title, f".include {netlist}", f".include {ROOT}/benches/input.inc",
                      f".include {ROOT}/benches/band.inc", body[:-len(".end")], settings,
                      Path(header).read_text(), ".end", ""])


def ngspice(folder, name, text, env=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed in {folder}, see {name}.log")


def table(path, columns):
    """The numeric columns of a wrdata file, checked against the expected count."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from error
    if data.shape[1] != columns or data.shape[0] == 0:
        raise BenchError(f"{path}: {data.shape[1]} columns, {columns} expected")
    return data
