"""The behavioural model (model/) and its fits on cases with known answers."""

import json
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import extract, params, ring  # noqa: E402
import model_bench  # noqa: E402

TAU1, TAU2 = 10e-12, 2.5e-12
STEER = 0.1                     # V of base drive for full steering, linear below


def hard_ring(**changes):
    """A ring with a hard-limiting pair, no degeneration, a fixed lag and a linear injection
    pair: f0 = 1 / (2 pi sqrt(tau1 tau2)), and its weak-injection lock range has a closed form."""
    p = {
        "temp_c": 27.0, "swing_v": 1.0, "rho_v": 0.0, "kappa": 1.0, "tau_e_s_per_v": 0.0,
        "f0_hz": 30e9, "swing_peak_v": 0.5,
        "tau1_s": [TAU1, TAU1], "tau1_per_i0_s": [0.0, 0.0], "tau2_s": [TAU2, TAU2], "tau2_per_i0_s": [0.0, 0.0],
        "base_freq_hz": [1e9, 200e9], "base_per_pad": [1.0, 1.0],
        "tail_freq_hz": [1e9, 200e9], "tail_rolloff": [1.0, 1.0],
        "steer_v": [-STEER, STEER], "steer_share": [-0.999999, 0.999999],
    }
    p.update(changes)
    return p


def adler_half_width(vpad):
    """Half the input lock range (Hz) of hard_ring at a small pad amplitude.

    The tails carry 1 +- mu sin(2 w t + theta) with mu = (vpad / 2) / STEER. Times the square
    wave of a hard-switched pair, the quadrature part of the fundamental is at most 2 mu / 3 of
    the ring's own, so each stage can turn its phase by asin(2 mu / 3). Each stage's phase
    slope at f0 is 2 tau1 tau2 / (tau1 + tau2), and the input runs at twice the ring."""
    mu = vpad / 2 / STEER
    slope = 2 * TAU1 * TAU2 / (TAU1 + TAU2)
    return 2 * math.asin(2 * mu / 3) / slope / (2 * math.pi)


def test_free_running_frequency_is_the_phase_condition():
    f0 = 1 / (2 * math.pi * math.sqrt(TAU1 * TAU2))
    assert ring.free_frequency(hard_ring()) == pytest.approx(f0, rel=0.06)


def test_weak_injection_lock_range_is_adlers():
    # The closed form takes the fundamental of a square wave; the model's tanh pair has a
    # finite transition and its waveform harmonics, which widen the range by about a fifth.
    p = hard_ring()
    centre = 2 * ring.free_frequency(p)
    widths = []
    for vpad in (0.002, 0.004):
        half = adler_half_width(vpad)
        lower, upper = ring.edges(p, vpad, [centre, centre], [centre - 4 * half, centre + 4 * half],
                                  resolution=half / 20)
        assert (upper - lower) / 2 == pytest.approx(half, rel=0.25)
        assert (upper + lower) / 2 == pytest.approx(centre, abs=0.2 * half)
        widths.append(upper - lower)
    assert widths[1] / widths[0] == pytest.approx(2.0, rel=0.05)


def test_brackets_in_either_order_find_the_same_edges():
    p = hard_ring()
    centre = 2 * ring.free_frequency(p)
    half = adler_half_width(0.004)
    inner = [centre, centre]
    outer = [centre - 4 * half, centre + 4 * half]
    forward = ring.edges(p, 0.004, inner, outer, resolution=half / 20)
    backward = ring.edges(p, 0.004, inner[::-1], outer[::-1], resolution=half / 20)
    assert backward[::-1] == pytest.approx(forward, abs=half / 10)


def test_an_edge_outside_the_bracket_fails():
    p = hard_ring()
    centre = 2 * ring.free_frequency(p)
    half = adler_half_width(0.004)
    with pytest.raises(ValueError, match="outside the search"):
        ring.edges(p, 0.004, [centre, centre], [centre - 0.2 * half, centre + 4 * half])


@pytest.mark.parametrize("model, stage, expected", [
    ((36.0e9, 81.0e9), (35.0e9, 80.5e9), 1.0e9),
    ((35.5e9, 83.0e9), (35.0e9, 80.5e9), 2.5e9),
    ((35.0e9, 80.5e9), (36.0e9, 81.0e9), 1.0e9),
    ((35.0e9, 80.5e9), (35.5e9, 83.0e9), 2.5e9),
])
def test_edge_error_is_the_larger_distance(model, stage, expected):
    assert model_bench.edge_error(model, stage) == pytest.approx(expected)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model.json"
    params.save(hard_ring(), path)
    assert params.load(path) == hard_ring()


@pytest.mark.parametrize("garble", [
    lambda text: text[: len(text) // 2],                                   # cut short
    lambda text: text.replace('"rho_v": 0.0', '"rho_v": "none"'),          # not a number
    lambda text: text.replace('"kappa": 1.0,', ""),                        # missing
    lambda text: text.replace('"tau1_s": [\n  1e-11,\n  1e-11\n ]', '"tau1_s": [1e-11]'),
    lambda text: text.replace('"tail_freq_hz": [\n  1000000000.0,\n  200000000000.0\n ]',
                              '"tail_freq_hz": [\n  200000000000.0,\n  1000000000.0\n ]'),
])
def test_garbled_parameter_file_fails(tmp_path, garble):
    path = tmp_path / "model.json"
    params.save(hard_ring(), path)
    text = path.read_text()
    garbled = garble(text)
    assert garbled != text
    path.write_text(garbled)
    with pytest.raises(params.ParameterError):
        params.load(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(params.ParameterError):
        params.load(tmp_path / "absent.json")


# FITS
@pytest.mark.parametrize("sign", [-1, 1])
def test_stage_poles_of_a_known_transfer(sign):
    frequency = np.logspace(8, 11.5, 80)
    s = 2j * np.pi * frequency
    transfer = sign * 7.0 / ((1 + s * 25e-12) * (1 + s * 1.3e-12))
    gain, slow, fast = extract.stage_poles(frequency, transfer)
    assert gain == pytest.approx(7.0, rel=1e-3)
    assert slow == pytest.approx(25e-12, rel=0.01)
    assert fast == pytest.approx(1.3e-12, rel=0.03)


def test_steering_of_a_known_pair():
    vd = np.linspace(-0.3, 0.3, 61)
    share = np.tanh(vd / 0.084)
    da, db = 0.4 * (1 + share), 0.4 * (1 - share)
    volts, found = extract.steering(vd[::-1], da[::-1], db[::-1])
    assert np.all(np.diff(volts) > 0)
    assert found == pytest.approx(np.tanh(volts / 0.084), abs=1e-9)


def test_steering_turned_the_wrong_way_fails():
    vd = np.linspace(-0.3, 0.3, 61)
    share = np.tanh(vd / 0.084)
    with pytest.raises(ValueError):
        extract.steering(vd, 0.4 * (1 - share), 0.4 * (1 + share))


def test_degeneration_of_known_gains():
    vt, swing, rho = 0.0259, 0.79, 0.06
    share = np.array([0.3, 0.6, 1.0, 1.4, 1.7])
    gain = swing * share / (2 * vt + share * rho)
    assert extract.degeneration(share, gain, swing, vt) == pytest.approx(rho, rel=1e-6)


def test_transit_line():
    share = np.array([0.3, 0.6, 1.0, 1.4, 1.7, 1.95])
    offset, slope = extract.transit(share, 0.9e-12 + 0.35e-12 * share)
    assert offset == pytest.approx(0.9e-12, rel=1e-6)
    assert slope == pytest.approx(0.35e-12, rel=1e-6)


def test_slow_load_is_the_line_in_the_next_pairs_tail():
    next_share = np.array([1.65, 1.5, 1.35, 1.0, 0.65, 0.5, 0.35])
    slow = 27e-12 + 2.3e-12 * (next_share - 1)
    assert extract.slow_load(next_share, slow) == pytest.approx(2.3e-12, rel=1e-6)
    assert extract.slow_load(next_share[::-1], slow[::-1]) == pytest.approx(2.3e-12, rel=1e-6)


def test_next_pair_load_speeds_a_free_ring():
    # Balanced tails load each node with c only while the next pair passes through its linear
    # region, so the swinging ring sees less than the small-signal pole and runs faster.
    p = hard_ring(rho_v=0.05)
    plain = ring.run(p, np.array([60e9]), np.array([0.0]), free=True)[1][0]
    loaded = ring.run(dict(p, tau1_per_i0_s=[2e-12, 2e-12]), np.array([60e9]), np.array([0.0]),
                      free=True)[1][0]
    assert loaded > 1.01 * plain


def test_loop_gain_of_two_known_stages():
    frequency = np.logspace(8, 11.5, 400)
    s = 2j * np.pi * frequency
    stage = 7.0 / ((1 + s * 25e-12) * (1 + s * 1.3e-12))
    gain, crossing = extract.loop_gain(frequency, -stage, stage)
    f0 = 1 / (2 * np.pi * math.sqrt(25e-12 * 1.3e-12))
    assert crossing == pytest.approx(f0, rel=0.01)
    assert gain == pytest.approx(49.0 / ((1 + (2 * np.pi * f0 * 25e-12) ** 2)
                                         * (1 + (2 * np.pi * f0 * 1.3e-12) ** 2)), rel=0.02)
