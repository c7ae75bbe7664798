"""benches/trim.py: the first ring's frequency from a record with a known answer."""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402


def record(path, frequency, amplitude=0.2, end=3.5e-9, step=1e-12):
    time = np.arange(0.0, end, step)
    s1 = amplitude * np.sin(2 * np.pi * frequency * time + 0.4)
    with open(path, "w") as handle:
        handle.write(" time            s1\n")
        np.savetxt(handle, np.column_stack([time, s1]), fmt="%.8e")
    return path


@pytest.mark.parametrize("frequency", [27.3e9, 30.0e9, 34.1e9])
def test_known_frequency(tmp_path, frequency):
    found = trim.frequency(record(tmp_path / "trim.dat", frequency))
    assert found == pytest.approx(frequency, rel=1e-4)


def test_half_and_double_are_told_apart(tmp_path):
    low = trim.frequency(record(tmp_path / "a.dat", 15e9, end=6e-9))
    high = trim.frequency(record(tmp_path / "b.dat", 30e9))
    assert high / low == pytest.approx(2.0, rel=1e-3)


def test_stopped_ring_fails(tmp_path):
    with pytest.raises(ValueError, match="does not oscillate"):
        trim.frequency(record(tmp_path / "trim.dat", 30e9, amplitude=0.005))


def test_too_few_periods_fail(tmp_path):
    with pytest.raises(ValueError, match="full periods, fewer than"):
        trim.frequency(record(tmp_path / "trim.dat", 5e9))


def test_garbled_record_fails(tmp_path):
    path = record(tmp_path / "trim.dat", 30e9)
    text = path.read_text().splitlines()
    text[100] = "1.0e-10 garbage"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        trim.frequency(path)


def test_rule_keeps_the_code_nearest_the_centre():
    centre = trim.WINDOW_CENTRE
    f16 = {0: centre - 3.0, 1: centre - 0.5, 2: centre + 0.7, 3: centre + 4.0}
    assert trim.pick(f16) == 1
    flipped = {0: centre + 3.0, 1: centre + 0.5, 2: centre - 0.7, 3: centre - 4.0}
    assert trim.pick(flipped) == 1


def test_rule_ignores_codes_outside_the_window():
    # a code just outside the window is never kept, and with none inside there is no code
    f16 = {0: trim.WINDOW_LOW - 0.1, 1: trim.WINDOW_HIGH - 0.2}
    assert trim.pick(f16) == 1
    assert trim.pick({0: trim.WINDOW_LOW - 1.0, 1: trim.WINDOW_HIGH + 1.0}) is None


def test_window_from_acceptance_drift_and_margin():
    assert trim.WINDOW_LOW == pytest.approx(48 / (54.99 / 61.40) * 1.03, rel=1e-9)
    assert trim.WINDOW_HIGH == pytest.approx(72 / (62.21 / 61.40) / 1.03, rel=1e-9)
    assert trim.WINDOW_LOW == pytest.approx(55.20, abs=0.01)
    assert trim.WINDOW_HIGH == pytest.approx(68.99, abs=0.01)


def searched(f16):
    """The bench's search on a full table: the first round, then the one code it asks for."""
    seen = {code: f16[code] for code in trim.FIRST_CODES}
    trim.rising(seen)
    more = trim.next_code(seen)
    if more is not None:
        seen[more] = f16[more]
    trim.rising(seen)
    return trim.pick(seen), len(seen)


@pytest.mark.parametrize("seed", range(40))
def test_search_keeps_what_the_rule_keeps_over_every_code(seed):
    rng = np.random.default_rng(seed)
    start = rng.uniform(30.0, 70.0)
    steps = rng.uniform(0.5, 6.0, size=7)
    f16 = dict(enumerate(np.concatenate([[start], start + np.cumsum(steps)])))
    kept, runs = searched(f16)
    assert kept == trim.pick(f16)
    assert runs <= 5


@pytest.mark.parametrize("table", ["tt", "ss", "ff"])
def test_search_on_the_dies_recorded_curves(table):
    # f16 by code at the tester's conditions, shaped as the dies' curves: centre crossed between
    # codes 5 and 7 (tt), past code 7 (ss), and between 3 and 5 (ff)
    curves = {"tt": [42.6, 45.0, 47.6, 50.6, 53.8, 57.6, 61.9, 66.9],
              "ss": [37.0, 39.0, 41.1, 43.4, 46.0, 48.9, 52.0, 58.3],
              "ff": [46.0, 48.9, 52.0, 55.7, 60.1, 64.9, 70.1, 75.8]}
    f16 = dict(enumerate(curves[table]))
    assert searched(f16)[0] == trim.pick(f16)


def test_search_refuses_a_falling_curve():
    f16 = {1: 50.0, 3: 48.0, 5: 55.0, 7: 60.0}
    with pytest.raises(ValueError, match="does not rise"):
        trim.rising(f16)
