"""The ring model's parameter file: one JSON object, every value checked on reading."""
import json
import math

SCALARS = {
    "temp_c": (-60, 200),           # simulated temperature
    "swing_v": (0.05, 3.0),         # S = RL I0
    "rho_v": (0.0, 1.0),            # I0 RE
    "tau_e_s_per_v": (0.0, 1e-9),   # Ce / I0
    "kappa": (0.2, 5.0),            # large-signal over small-signal collector capacitance
    "f0_hz": (1e9, 100e9),          # the first stage's free-running frequency, transistors
    "swing_peak_v": (0.01, 2.0),    # and its peak swing at the next base
}
PAIRS = {
    "tau1_s": (1e-13, 1e-9),        # collector pole, pair A and pair B
    "tau1_per_i0_s": (-1e-11, 1e-11),   # its rise with the next pair's tail
    "tau2_s": (1e-15, 1e-10),       # transit lag at zero tail current
    "tau2_per_i0_s": (-1e-11, 1e-10),
}
TABLES = (("base_freq_hz", "base_per_pad"), ("tail_freq_hz", "tail_rolloff"),
          ("steer_v", "steer_share"))
BOUNDS = {"base_per_pad": (0, 10), "tail_rolloff": (0, 10), "steer_share": (-1, 1)}


class ParameterError(ValueError):
    pass


def check(p):
    """Raise ParameterError unless p is a complete, finite and plausible parameter set."""
    if not isinstance(p, dict):
        raise ParameterError("the parameter file is not a JSON object")
    for name, (low, high) in SCALARS.items():
        value = p.get(name)
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"{name} is missing or not a number")
        if not low <= value <= high:
            raise ParameterError(f"{name} = {value:g} is outside {low:g} to {high:g}")
    for name, (low, high) in PAIRS.items():
        value = p.get(name)
        if not (isinstance(value, list) and len(value) == 2
                and all(isinstance(v, (int, float)) and math.isfinite(v) for v in value)):
            raise ParameterError(f"{name} must be two numbers, pair A and pair B")
        if not all(low <= v <= high for v in value):
            raise ParameterError(f"{name} = {value} is outside {low:g} to {high:g}")
    for frequency, value in TABLES:
        x, y = p.get(frequency), p.get(value)
        if not (isinstance(x, list) and isinstance(y, list) and len(x) == len(y) >= 2):
            raise ParameterError(f"{frequency} and {value} must be lists of equal length, two or more")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in x + y):
            raise ParameterError(f"{frequency} or {value} holds a value that is not a number")
        if any(b <= a for a, b in zip(x, x[1:])):
            raise ParameterError(f"{frequency} does not rise")
        low, high = BOUNDS[value]
        if not all(low < v < high for v in y):
            raise ParameterError(f"{value} holds a value outside {low:g} to {high:g}")
    return p


def load(path):
    try:
        with open(path) as handle:
            p = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    return check(p)


def save(p, path):
    check(p)
    with open(path, "w") as handle:
        json.dump(p, handle, indent=1, sort_keys=True)
        handle.write("\n")
