"""model/noise.py and the stage-to-output step of runs/noise.py, on known answers."""

import importlib.util
import json
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("noise_model", "model/noise.py")
record = load("noise_record", "runs/noise.py")


# OUTPUT PHASE NOISE

def test_divided_input_far_above_the_floor():
    out = model.output_phase_noise(1e6, -100.0, -200.0)
    assert out == pytest.approx(-100.0 - 24.0824, abs=1e-3)


def test_equal_contributions_add_3db():
    floor = -140.0
    out = model.output_phase_noise(1e6, floor + 20 * math.log10(16), floor)
    assert out == pytest.approx(floor + 3.0103, abs=1e-3)


def test_other_ratio_and_offsets():
    offsets = np.array([1e3, 1e5, 1e7])
    out = model.output_phase_noise(offsets, np.array([-80.0, -110.0, -150.0]), -300.0, ratio=8)
    assert out.shape == (3,)
    assert out == pytest.approx([-80 - 18.0618, -110 - 18.0618, -150 - 18.0618], abs=1e-3)


def test_flat_input_broadcasts_over_offsets():
    out = model.output_phase_noise(np.logspace(3, 7, 5), -120.0, -150.0)
    assert out.shape == (5,)
    assert np.all(out == out[0])


# FLOOR FILE

def write(tmp_path, text):
    path = tmp_path / "floor.json"
    path.write_text(text)
    return path


def test_floor_file_is_read(tmp_path):
    path = write(tmp_path, json.dumps({"floor_dbc_hz": -141.5, "stages": {}, "corner": "tt",
                                       "estimate": True}))
    assert model.load_floor(path) == -141.5


@pytest.mark.parametrize("text", [
    '{"floor_dbc_hz": -141.5, "estimate": tr',
    '{"stages": {}, "corner": "tt", "estimate": true}',
    '{"floor_dbc_hz": "-141.5", "estimate": true}',
    '{"floor_dbc_hz": NaN, "estimate": true}',
    '{"floor_dbc_hz": 12.0, "estimate": true}',
    '{"floor_dbc_hz": -141.5}',
    '[-141.5]',
    '',
])
def test_garbled_floor_file_fails(tmp_path, text):
    with pytest.raises(ValueError):
        model.load_floor(write(tmp_path, text))


def test_missing_floor_file_fails(tmp_path):
    with pytest.raises(OSError):
        model.load_floor(tmp_path / "floor.json")


def test_recorded_floor_is_an_estimate_at_tt():
    path = ROOT / "runs" / "noise" / "floor.json"
    floor = model.load_floor(path)
    data = json.loads(path.read_text())
    assert data["corner"] == "tt"
    stages = [stage["dbc_hz"] for stage in data["stages"].values()]
    assert floor == pytest.approx(10 * math.log10(sum(10 ** (l / 10) for l in stages)), abs=0.01)


# STAGE TO OUTPUT

def test_sine_gives_sv_over_amplitude_squared():
    # additive white noise on a sine of amplitude A: L = S_v / A^2
    amplitude, frequency, sv = 0.2, 3.78e9, 1e-16
    slope = 2 * math.pi * frequency * amplitude
    expected = 10 * math.log10(sv / amplitude ** 2)
    assert record.output_phase_noise_dbc_hz(sv, slope, frequency) == pytest.approx(expected)


def test_slope_of_a_sine_at_its_crossings():
    amplitude, frequency = 0.2, 3.78e9
    time = np.arange(0.0, 4e-9, 1.5e-12)
    slopes = record.crossing_slopes(time, amplitude * np.sin(2 * np.pi * frequency * time + 0.3))
    assert slopes.size == 30
    assert record.effective_slope(slopes) == pytest.approx(2 * math.pi * frequency * amplitude,
                                                           rel=1e-3)


def test_devices_go_to_their_stage():
    names = {
        "onoise_q.xr4a.xq1.qnpn13g2": "ring4",
        "onoise_n.xrr1t0.nr1": "ring1",
        "onoise_q.xqr3f1.qnpn13g2": "ring3",
        "onoise_q.xr2l.xqi1.qnpn13g2": "other",
        "onoise_q.xr1d.xq1.qnpn13g2": "other",
        "onoise_q.xr4l.xq1.qnpn13g2": "predrv",
        "onoise_n.xod.xrtp.nr1": "outdrv",
        "onoise_n.xrl.nr1": "outdrv",
        "onoise_n.xbias.xm1.nsg13_hv_pmos": "other",
        "onoise_rinp": "other",
    }
    assert {name: record.owner(name) for name in names} == names


def test_device_totals_leave_out_their_generators():
    names = ["frequency", "inoise_spectrum", "onoise_q.xr4a.xq1.qnpn13g2",
             "onoise_q.xr4a.xq1.qnpn13g2_ic", "onoise_q.xr4a.xq1.qnpn13g2_rb",
             "onoise_n.xrl.nr1", "onoise_n.xrl.nr1_body thermal noise", "onoise_spectrum"]
    assert record.device_totals(names) == [2, 5]
