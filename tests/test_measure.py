"""benches/measure.py on records with known answers.

The chain records are made here: a 60.5 GHz pad sine, four stages at /2, /4, /8, /16 whose
amplitudes ramp up linearly (so the time each reaches 80 % is known), a /16 output with square
edges and a supply current with a ripple at the output frequency, on an uneven time grid that is
denser where the current is low (so a plain sample mean would read low).
"""

import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

FIN = 60.5e9
VDD = 2.5
I_MEAN = 0.020          # A, mean supply current
I_RIPPLE = 0.004        # A, ripple amplitude at the output frequency
VOUT_AMP = 0.2          # V, output amplitude (400 mVpp)
STAGE_AMP = 0.3         # V
RAMP = 1.0e-9           # s, linear amplitude ramp of each stage
STARTS = (0.4e-9, 0.8e-9, 1.2e-9, 1.6e-9)
COLUMNS = ("time", "vpad", "s1", "s2", "s3", "s4", "vout", "ivcc")


def ramp(time, start):
    return np.clip((time - start) / RAMP, 0.0, 1.0)


def square(phase, sharpness):
    """A sine squashed toward a square wave, unit peak."""
    return np.tanh(sharpness * np.sin(phase)) / np.tanh(sharpness)


def chain_signals(vpad=0.25, out_div=16.0, pad_sign=1.0, starts=STARTS, periods_after=36,
                  grows=None, noise=0.0, seed=7, drift=0.0, drift_tau=1e-9):
    """Columns of a synthetic chain record and its expected settling time."""
    fout = FIN / out_div
    settle = max(starts) + 0.8 * RAMP
    end = settle + periods_after / fout
    step = 1 / FIN / 10
    uniform = np.arange(0.0, end, step)
    warp = 0.6 * np.sin(2 * np.pi * fout * uniform) / (2 * np.pi * fout)
    time = uniform + warp           # dt/du = 1 + 0.6 cos: dense where the ripple is low
    cols = {"time": time, "vpad": pad_sign * vpad / 2 * np.sin(2 * np.pi * FIN * time)}
    for k, start in enumerate(starts, 1):
        amplitude = STAGE_AMP * ramp(time, start)
        if grows == f"s{k}":
            amplitude = STAGE_AMP * time / time[-1]
        cols[f"s{k}"] = amplitude * square(2 * np.pi * FIN / 2 ** k * time + 0.3 * k, 3.0)
    late = drift * np.exp(-time / drift_tau)      # output edges late by this, decaying
    cols["vout"] = VOUT_AMP * ramp(time, starts[3]) * square(2 * np.pi * fout * (time - late), 4.0)
    cols["ivcc"] = I_MEAN + I_RIPPLE * np.cos(2 * np.pi * fout * time)
    if noise:
        rng = np.random.default_rng(seed)
        for name in ("vpad", "vout"):
            swing = np.ptp(cols[name])
            near_zero = np.abs(cols[name]) < 0.08 * swing
            cols[name] = cols[name] + near_zero * noise * swing * rng.uniform(-1, 1, time.size)
    return cols, settle


def write_record(path, cols, names=None):
    """A file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(names or cols)
    table = np.column_stack([cols[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        np.savetxt(handle, table, fmt="%.8e", delimiter=" ", newline=" \n", comments="")
    return path


def run(argv):
    """(exit status, {name: [values]}) of measure.main."""
    out = []
    real = sys.stdout

    class Catch:
        def write(self, text):
            out.append(text)

        def flush(self):
            pass

    sys.stdout = Catch()
    try:
        status = measure.main([str(arg) for arg in argv])
    finally:
        sys.stdout = real
    figures = {}
    for line in "".join(out).splitlines():
        name, value = line.split(" = ")
        figures.setdefault(name, []).append(float(value))
    return status, figures


def chain_file(tmp_path, name="chain.dat", **options):
    cols, settle = chain_signals(**options)
    return write_record(tmp_path / name, cols), settle


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    path, settle = chain_file(tmp_path_factory.mktemp("nominal"))
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    return figures, settle


# ----------------------------------------------------------------------------- chain, passing

def test_ratio_is_16(nominal):
    figures, _ = nominal
    assert figures["ratio"][0] == pytest.approx(16.0, abs=1e-3)


def test_power_is_time_weighted(nominal):
    figures, _ = nominal
    assert figures["p_mw"][0] == pytest.approx(VDD * I_MEAN * 1e3, rel=1e-3)


def test_output_swing(nominal):
    figures, _ = nominal
    assert figures["vout_pp_mv"][0] == pytest.approx(2 * VOUT_AMP * 1e3, rel=1e-3)


def test_pad_swing(nominal):
    figures, _ = nominal
    assert figures["vpad_pp_mv"][0] == pytest.approx(250.0, rel=1e-3)


def test_settle_within_one_period_of_last_stage(nominal):
    figures, settle = nominal
    assert abs(figures["settle_ns"][0] * 1e-9 - settle) < 16 / FIN


def test_settle_set_by_first_stage_when_it_is_last(tmp_path):
    starts = (2.0e-9, 0.4e-9, 0.8e-9, 1.2e-9)
    path, settle = chain_file(tmp_path, starts=starts)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert abs(figures["settle_ns"][0] * 1e-9 - settle) < 2 / FIN
    assert figures["ratio"][0] == pytest.approx(16.0, abs=1e-3)


@pytest.mark.parametrize("divide", [8, 32])
def test_other_division_reads_as_such(tmp_path, divide):
    path, _ = chain_file(tmp_path, out_div=divide)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert figures["ratio"][0] == pytest.approx(divide, abs=1e-3)


def test_swapped_pad_polarity_keeps_ratio(tmp_path):
    path, _ = chain_file(tmp_path, pad_sign=-1.0)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert figures["ratio"][0] == pytest.approx(16.0, abs=1e-3)


def test_unlocked_output_shows_wrong_count(tmp_path):
    path, _ = chain_file(tmp_path, out_div=16.25)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert figures["ratio"][0] == pytest.approx(16.25, abs=1e-3)


def test_noise_near_zero_adds_no_edges(tmp_path):
    clean, _ = chain_signals()
    noisy, _ = chain_signals(noise=0.05)
    for name in ("vpad", "vout"):
        quiet = measure.edges_of(clean["time"], clean[name], name)
        edges = measure.edges_of(noisy["time"], noisy[name], name)
        # the noise moves the edge times by up to a few picoseconds, far less than the pad's
        # 16.5 ps period, and adds no edge
        assert edges.size == quiet.size
        assert np.max(np.abs(edges - quiet)) < 4e-12


def test_drifting_output_fails_the_steady_check(tmp_path, capsys):
    # edges 2 ps late at the start, decaying with 3.7 ns: about 0.6 ps of drift over the first
    # half of the counted periods and 0.2 ps over the second, 1.6e-3 apart in ratio
    path, _ = chain_file(tmp_path, drift=2e-12, drift_tau=3.7e-9)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert "ratio has not settled" in capsys.readouterr().err


def test_settled_drift_passes_the_steady_check(tmp_path):
    # the same start, decaying with 0.2 ns: gone before the counted periods
    path, _ = chain_file(tmp_path, drift=20e-12, drift_tau=0.2e-9)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert figures["ratio"][0] == pytest.approx(16.0, abs=1e-4)


def test_slipping_output_gives_the_worse_half(tmp_path, capsys):
    # an output 0.5 % slower in the second half of the window than in the first does not follow
    # the pad at all: the half farther from a whole number is given, for the row to judge
    cols, _ = chain_signals()
    time = cols["time"]
    fout = FIN / 16.0
    knee = time[-1] - 16 / fout
    phase = 2 * np.pi * fout * np.where(time < knee, time, knee + (time - knee) / 1.005)
    cols["vout"] = VOUT_AMP * ramp(time, STARTS[3]) * square(phase, 4.0)
    path = write_record(tmp_path / "chain.dat", cols)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0
    assert figures["ratio"][0] == pytest.approx(16.08, abs=0.01)      # the slower half
    assert "ratio slips" in capsys.readouterr().err


def test_edge_jitter_fails_the_steady_check(tmp_path, capsys):
    # the same noise jitters the count by more than the steady-state check allows
    path, _ = chain_file(tmp_path, noise=0.05)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert "has not settled" in capsys.readouterr().err


def test_environment_defaults(tmp_path):
    chain_file(tmp_path)
    env = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "2.5", "SIGNOFF_VPAD": "0.25", "PATH": ""}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "chain"],
                          env=env, capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["ratio", "vout_pp_mv", "p_mw", "vpad_pp_mv", "settle_ns"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(16.0, abs=1e-3)


@pytest.mark.parametrize("amplitude", [0.2499, 0.2426])
def test_pad_within_bounds_passes(tmp_path, amplitude):
    path, _ = chain_file(tmp_path, vpad=amplitude)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status == 0


# ----------------------------------------------------------------------------- chain, failing

@pytest.mark.parametrize("amplitude", [0.2502, 0.26, 0.2420])
def test_pad_out_of_bounds_fails(tmp_path, amplitude, capsys):
    path, _ = chain_file(tmp_path, vpad=amplitude)
    status, figures = run(["chain", path, "--vdd", VDD, "--vpad", 0.25])
    assert status != 0 and figures == {}
    assert "pad amplitude" in capsys.readouterr().err


@pytest.mark.parametrize("amplitude", [0.26, 0.2420])
def test_pad_out_of_bounds_raises_pad_error(tmp_path, amplitude):
    path, _ = chain_file(tmp_path, vpad=amplitude)
    with pytest.raises(measure.PadError, match="pad amplitude"):
        measure.chain(str(path), VDD, 0.25)


def test_missing_file_fails(tmp_path):
    assert run(["chain", tmp_path / "none.dat", "--vdd", VDD, "--vpad", 0.25]) == (1, {})


def test_missing_column_fails(tmp_path, capsys):
    cols, _ = chain_signals()
    path = write_record(tmp_path / "chain.dat", cols, [name for name in COLUMNS if name != "ivcc"])
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert "no column ivcc" in capsys.readouterr().err


@pytest.mark.parametrize("damage", ["word", "short", "nan"])
def test_garbled_line_fails(tmp_path, damage, capsys):
    path, _ = chain_file(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[5000].split()
    if damage == "word":
        fields[3] = "abc"
    elif damage == "short":
        fields = fields[:-1]
    else:
        fields[2] = "nan"
    lines[5000] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert ":5001:" in capsys.readouterr().err


def test_too_short_to_count_32_periods_fails(tmp_path, capsys):
    path, _ = chain_file(tmp_path, periods_after=20)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert "fewer than the 33" in capsys.readouterr().err


def test_never_settling_stage_fails(tmp_path):
    path, _ = chain_file(tmp_path, grows="s2")
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})


def test_dead_stage_fails(tmp_path, capsys):
    cols, _ = chain_signals()
    cols["s3"] = np.zeros_like(cols["s3"])
    path = write_record(tmp_path / "chain.dat", cols)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})
    assert "s3 does not move" in capsys.readouterr().err


def test_negative_supply_current_fails(tmp_path):
    cols, _ = chain_signals()
    cols["ivcc"] = -cols["ivcc"]
    path = write_record(tmp_path / "chain.dat", cols)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})


def test_missing_vpad_or_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VPAD", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path, _ = chain_file(tmp_path)
    assert run(["chain", path, "--vdd", VDD]) == (1, {})
    assert run(["chain", path, "--vpad", 0.25]) == (1, {})


def test_header_with_spaces_fails(tmp_path):
    cols, _ = chain_signals()
    path = write_record(tmp_path / "chain.dat", cols)
    text = path.read_text().replace("vout", "v(a) - v(b)", 1)
    path.write_text(text)
    assert run(["chain", path, "--vdd", VDD, "--vpad", 0.25]) == (1, {})


def test_exit_status_from_command_line(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), "chain",
                           str(tmp_path / "none.dat"), "--vdd", "2.5", "--vpad", "0.25"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and done.stdout == "" and "no such file" in done.stderr


# ----------------------------------------------------------------------------- testmode

def make_testmode_record(path, fout, periods, start=0.3e-9, with_s1=True, s1_ratio=8.0):
    end = start + RAMP + periods / fout
    time = np.arange(0.0, end, 1 / fout / 256)
    cols = {"time": time,
            "vout": VOUT_AMP * ramp(time, start) * square(2 * np.pi * fout * time, 4.0)}
    if with_s1:
        cols["s1"] = STAGE_AMP * ramp(time, start) * square(2 * np.pi * s1_ratio * fout * time + 0.7,
                                                           3.0)
    return write_record(path, cols)


def phased_testmode_record(path, vout_phase, s1_ratio=8.0, fout=3.75e9, end=8e-9):
    """A test-mode record whose output has the phase vout_phase(time) (radians) against a first
    stage at s1_ratio times fout."""
    time = np.arange(0.0, end, 1 / fout / 256)
    cols = {"time": time, "vout": VOUT_AMP * ramp(time, 0.3e-9) * square(vout_phase(time), 4.0),
            "s1": STAGE_AMP * ramp(time, 0.3e-9) * square(2 * np.pi * s1_ratio * fout * time, 3.0)}
    return write_record(path, cols)


def test_testmode_frequency_and_ratio(tmp_path):
    path = make_testmode_record(tmp_path / "testmode.dat", 3.75e9, 20)
    status, figures = run(["testmode", path])
    assert status == 0
    assert figures["f16_ghz"][0] == pytest.approx(60.0, rel=1e-4)
    assert figures["chain_ratio"][0] == pytest.approx(8.0, abs=2e-3)


@pytest.mark.parametrize("s1_ratio", [4.0, 8.5, 16.0])
def test_testmode_ratio_off_8_shows(tmp_path, s1_ratio):
    # a later ring running free (or a first ring at another frequency) moves the ratio off 8
    path = make_testmode_record(tmp_path / "testmode.dat", 3.75e9, 20, s1_ratio=s1_ratio)
    status, figures = run(["testmode", path])
    assert status == 0
    assert figures["chain_ratio"][0] == pytest.approx(s1_ratio, abs=2e-3)
    assert figures["f16_ghz"][0] == pytest.approx(60.0, rel=1e-4)


def test_testmode_two_files_in_order(tmp_path):
    first = make_testmode_record(tmp_path / "testmode_open.dat", 3.5e9, 24, s1_ratio=8.0)
    second = make_testmode_record(tmp_path / "testmode_term.dat", 4.0e9, 24, s1_ratio=7.5)
    status, figures = run(["testmode", first, second])
    assert status == 0
    assert figures["f16_ghz"] == pytest.approx([56.0, 64.0], rel=1e-4)
    assert figures["chain_ratio"] == pytest.approx([8.0, 7.5], abs=2e-3)
    status, figures = run(["testmode", second, first])
    assert figures["f16_ghz"] == pytest.approx([64.0, 56.0], rel=1e-4)
    assert figures["chain_ratio"] == pytest.approx([7.5, 8.0], abs=2e-3)


def test_testmode_without_first_stage_fails(tmp_path, capsys):
    path = make_testmode_record(tmp_path / "testmode.dat", 3.75e9, 20, with_s1=False)
    assert run(["testmode", path]) == (1, {})
    assert "s1" in capsys.readouterr().err


def test_testmode_too_few_periods_fails(tmp_path, capsys):
    path = make_testmode_record(tmp_path / "testmode.dat", 3.75e9, 12)     # 7 in the last half
    assert run(["testmode", path]) == (1, {})


def test_testmode_pull_in_is_left_out(tmp_path):
    # the output runs 10 % slow until 3 ns, then follows: only the last half of the record counts
    fout, end = 3.75e9, 8e-9
    time = np.arange(0.0, end, 1 / fout / 64)
    phase = 2 * np.pi * fout * np.where(time < 3e-9, 0.9 * time, time - 0.1 * 3e-9)
    cols = {"time": time, "vout": VOUT_AMP * ramp(time, 0.3e-9) * square(phase, 4.0),
            "s1": STAGE_AMP * ramp(time, 0.3e-9) * square(2 * np.pi * 8 * fout * time, 3.0)}
    path = write_record(tmp_path / "testmode.dat", cols)
    status, figures = run(["testmode", path])
    assert status == 0
    assert figures["f16_ghz"][0] == pytest.approx(60.0, rel=1e-4)
    assert figures["chain_ratio"][0] == pytest.approx(8.0, abs=2e-3)


def test_testmode_one_bad_file_fails_all(tmp_path):
    good = make_testmode_record(tmp_path / "testmode_open.dat", 3.75e9, 20)
    assert run(["testmode", good, tmp_path / "testmode_term.dat"]) == (1, {})


def test_testmode_reads_ngspice_output():
    """A record written by ngspice itself (tests/cases/testmode_ngspice.sp): 3.78 GHz out, 8 x that
    on s1."""
    status, figures = run(["testmode", CASES / "testmode_ngspice.txt"])
    assert status == 0
    assert figures["f16_ghz"][0] == pytest.approx(16 * 3.78, rel=1e-4)
    assert figures["chain_ratio"][0] == pytest.approx(8.0, abs=2e-3)


# ----------------------------------------------------------------------------- helpers

def test_rising_edges_hysteresis():
    time = np.linspace(0, 4, 4001)
    x = np.sin(2 * np.pi * time) + 0.05 * np.sign(np.sin(2 * np.pi * 50 * time))
    edges = measure.rising_edges(time, x, 0.2)
    assert edges.size == 3
    assert np.allclose(edges, [1, 2, 3], atol=0.02)


def test_edges_between_rows_follow_the_signal():
    # a 60.5 GHz sine on the benches' 1.5 ps rows: a straight line between rows is up to 8 fs
    # off the true crossing; the cubic through four rows is within 1 fs
    freq, phase = 60.5e9, 0.3
    time = np.arange(0, 2e-9, 1.5e-12)
    edges = measure.rising_edges(time, np.sin(2 * np.pi * freq * time + phase), 0.1)
    turn = phase / (2 * np.pi)
    exact = (np.round(edges * freq + turn) - turn) / freq
    assert edges.size == 121
    # the last crossing has one row after it, so it takes the straight line
    assert np.max(np.abs(edges[:-1] - exact[:-1])) < 1e-15
    assert 1e-15 < abs(edges[-1] - exact[-1]) < 10e-15


def test_edge_at_the_record_start_is_linear():
    # no row before the crossing: the straight line between the two rows is taken
    time = np.array([0.0, 1.0, 2.0, 3.0])
    x = np.array([-1.0, 1.0, 1.0, -1.0])
    assert measure.rising_edges(time, x, 0.5) == pytest.approx([0.5])


def test_edge_beside_a_repeated_time_is_linear():
    # ngspice may write one time twice; no cubic passes through both rows, so the line is taken
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0])
    x = np.array([-1.0, -0.5, -0.5, 0.5, 1.0, 1.0])
    assert measure.rising_edges(time, x, 0.2) == pytest.approx([1.5])


def test_sliding_max_matches_brute_force():
    rng = np.random.default_rng(3)
    x = rng.standard_normal(101)
    for width in (1, 5, 10, 101):
        brute = [x[i:i + width].max() for i in range(x.size - width + 1)]
        assert np.array_equal(measure.sliding_max(x, width), brute)


@pytest.mark.parametrize("text, value", [("0.25", 0.25), ("250m", 0.25), ("2.5e0", 2.5),
                                         ("60.5e9", 60.5e9), ("1meg", 1e6)])
def test_spice_number(text, value):
    assert math.isclose(measure.spice_number(text), value)


def test_relative_names_read_from_run_folder(tmp_path, monkeypatch):
    run_dir, elsewhere = tmp_path / "run", tmp_path / "root"
    run_dir.mkdir()
    elsewhere.mkdir()
    make_testmode_record(run_dir / "testmode_open.dat", 3.5e9, 24)
    make_testmode_record(run_dir / "testmode_term.dat", 4.0e9, 24)
    make_testmode_record(elsewhere / "testmode_open.dat", 3.0e9, 24)     # a stale copy
    monkeypatch.chdir(elsewhere)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_dir))
    status, figures = run(["testmode", "testmode_open.dat", "testmode_term.dat"])
    assert status == 0
    assert figures["f16_ghz"] == pytest.approx([56.0, 64.0], rel=1e-4)


# ----------------------------------------------------------------------------- stage1

def stage1_file(tmp_path, div=2.0, vpad=0.25, start=0.4e-9, never=False, periods=40, drift=0.0):
    """A pad sine and a first-stage output at fin/div that ramps up from `start`; with drift, its
    edges start that late and catch up with a 1 ns time constant."""
    f1 = FIN / div
    end = start + RAMP + periods / f1
    time = np.arange(0.0, end, 1 / FIN / 12)
    amp = STAGE_AMP * (time / time[-1] if never else ramp(time, start))
    cols = {"time": time,
            "vpad": vpad / 2 * np.sin(2 * np.pi * FIN * time),
            "s1": amp * square(2 * np.pi * f1 * (time - drift * np.exp(-time / 1e-9)) + 0.4, 3.0)}
    return write_record(tmp_path / "stage1.dat", cols)


def test_stage1_ratio_is_2(tmp_path):
    status, figures = run(["stage1", stage1_file(tmp_path), "--vpad", 0.25])
    assert status == 0
    assert figures["ratio1"][0] == pytest.approx(2.0, abs=1e-3)
    assert figures["vpad_pp_mv"][0] == pytest.approx(250.0, rel=1e-3)


@pytest.mark.parametrize("div", [1.0, 4.0])
def test_stage1_wrong_division_shows(tmp_path, div):
    status, figures = run(["stage1", stage1_file(tmp_path, div=div), "--vpad", 0.25])
    assert status == 0
    assert figures["ratio1"][0] == pytest.approx(div, abs=1e-3)


def test_stage1_never_settling_fails(tmp_path):
    status, figures = run(["stage1", stage1_file(tmp_path, never=True), "--vpad", 0.25])
    assert status == 1 and not figures


def test_stage1_overdriven_pad_fails(tmp_path):
    status, figures = run(["stage1", stage1_file(tmp_path, vpad=0.26), "--vpad", 0.25])
    assert status == 1 and not figures


def test_stage1_missing_column_fails(tmp_path):
    cols = {"time": np.linspace(0, 1e-9, 100), "vpad": np.zeros(100)}
    path = write_record(tmp_path / "stage1.dat", cols)
    status, figures = run(["stage1", path, "--vpad", 0.25])
    assert status == 1 and not figures


def test_stage1_short_record_fails(tmp_path):
    status, figures = run(["stage1", stage1_file(tmp_path, periods=12), "--vpad", 0.25])
    assert status == 1 and not figures


def test_stage1_drift_fails_the_steady_check(tmp_path, capsys):
    status, figures = run(["stage1", stage1_file(tmp_path, drift=20e-12), "--vpad", 0.25])
    assert status == 1 and not figures
    assert "ratio1 has not settled" in capsys.readouterr().err


def test_stage1_small_drift_passes(tmp_path):
    status, figures = run(["stage1", stage1_file(tmp_path, drift=0.02e-12), "--vpad", 0.25])
    assert status == 0
    assert figures["ratio1"][0] == pytest.approx(2.0, abs=1e-4)


@pytest.mark.parametrize("late, settled", [(20e-12, False), (0.0, True)])
def test_testmode_drift_against_first_stage(tmp_path, capsys, late, settled):
    # the output edges catch up on the first stage's with a 2 ns time constant
    path = phased_testmode_record(tmp_path / "testmode.dat",
                                  lambda t: 2 * np.pi * 3.75e9 * (t - late * np.exp(-t / 2e-9)))
    status, figures = run(["testmode", path])
    if settled:
        assert status == 0
        assert figures["chain_ratio"][0] == pytest.approx(8.0, abs=1e-4)
    else:
        assert (status, figures) == (1, {})
        assert "chain_ratio has not settled" in capsys.readouterr().err


def test_testmode_slipping_ratio_gives_the_worse_half(tmp_path, capsys):
    # a later ring that runs free: the output 3 % faster from 5 ns on, against a steady first ring
    path = phased_testmode_record(
        tmp_path / "testmode.dat",
        lambda t: 2 * np.pi * 3.75e9 * np.where(t < 5e-9, t, 5e-9 + 1.03 * (t - 5e-9)))
    status, figures = run(["testmode", path])
    assert status == 0
    assert figures["chain_ratio"][0] == pytest.approx(8 / 1.03, abs=2e-3)
    assert "chain_ratio slips" in capsys.readouterr().err


def test_testmode_drift_off_a_whole_ratio_is_no_settling(tmp_path, capsys):
    # the same drift as the unsettled case, on a chain whose first ring runs at 7.4 times the
    # output: no divider reads 7.4, so the record is judged by its worse half, not failed
    path = phased_testmode_record(tmp_path / "testmode.dat",
                                  lambda t: 2 * np.pi * 3.75e9 * (t - 20e-12 * np.exp(-t / 2e-9)),
                                  s1_ratio=7.4)
    status, figures = run(["testmode", path])
    assert status == 0
    assert figures["chain_ratio"][0] == pytest.approx(7.4, abs=5e-3)
    assert "chain_ratio slips" in capsys.readouterr().err


# ----------------------------------------------------------------------------- free-running frequency

def test_mean_frequency_after_settling():
    time = np.arange(0.0, 4e-9, 1 / 30e9 / 64)
    x = STAGE_AMP * ramp(time, 0.2e-9) * square(2 * np.pi * 30e9 * time + 0.5, 3.0)
    assert measure.mean_frequency(time, x, 1.5e-9, 40, "s1") == pytest.approx(30e9, rel=1e-6)


def test_mean_frequency_too_few_periods_fails():
    time = np.arange(0.0, 4e-9, 1 / 30e9 / 64)
    x = STAGE_AMP * square(2 * np.pi * 30e9 * time, 3.0)
    with pytest.raises(measure.MeasureError, match="needed"):
        measure.mean_frequency(time, x, 1.5e-9, 100, "s1")
