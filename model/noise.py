"""Output phase noise of the divider: the input's, divided by the ratio N, and the chain's own
floor, added as powers.

    L_out(f) = 10 log10( 10^((L_in(f) - 20 log10 N) / 10) + 10^(L_floor / 10) )    dBc/Hz

The floor is white, an estimate from .noise of the chain's stages (runs/noise).
"""
import json
import math

import numpy as np


def output_phase_noise(offset_hz, input_dbc_hz, floor_dbc_hz, ratio=16):
    """L_out (dBc/Hz) at each offset, given the input's phase noise there."""
    offset = np.asarray(offset_hz, dtype=float)
    divided = np.asarray(input_dbc_hz, dtype=float) - 20 * np.log10(ratio)
    floor = np.asarray(floor_dbc_hz, dtype=float)
    total = 10 ** (divided / 10) + 10 ** (floor / 10)
    shape = np.broadcast_shapes(offset.shape, divided.shape, floor.shape)
    return np.broadcast_to(10 * np.log10(total), shape)


def load_floor(path):
    """floor_dbc_hz of a floor.json written by runs/noise.py."""
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or "floor_dbc_hz" not in data:
        raise ValueError(f"{path}: no floor_dbc_hz")
    floor = data["floor_dbc_hz"]
    if isinstance(floor, bool) or not isinstance(floor, (int, float)) or not math.isfinite(floor):
        raise ValueError(f"{path}: floor_dbc_hz is {floor!r}, not a number")
    if floor >= 0:
        raise ValueError(f"{path}: floor_dbc_hz is {floor}, not below the carrier")
    if data.get("estimate") is not True:
        raise ValueError(f"{path}: not marked as an estimate")
    return float(floor)
