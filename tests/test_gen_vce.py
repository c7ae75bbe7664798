"""benches/gen_vce.py on the test cells in tests/cases/vce_cells."""

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = pathlib.Path(__file__).resolve().parent / "cases" / "vce_cells"
sys.path.insert(0, str(ROOT / "benches"))

import gen_vce  # noqa: E402

# tcase: five quads on P1, one on P2 and one nested two levels down on P2. Each quad's HBTs
# see VC-VE, (VC-VE)/2 on an inner net, VC and VE.

# Stand-ins for the kit's devices, for the ngspice run only (the kit is not needed).
STAND_INS = """
.subckt npn13G2 c b e bn Nx=1
Rbe b e 1e12
.ends
.subckt rppd 1 2 bn w=1u l=3.6u
R1 1 2 {1k*(l/3.6u)/(w/1u)}
.ends
"""


def generate(tmp_path, *extra, cells=CELLS):
    out, script = tmp_path / "vce.inc", tmp_path / "vce.cmd"
    status = gen_vce.main(["--cells", str(cells), "--top", "tcase", "--inst", "xdut",
                           "-o", str(out), "--script", str(script), *extra])
    return status, out, script


def lets(text):
    """[(vector, expression)] of the script's let lines, in order."""
    return re.findall(r"(?m)^let (\w+) = (.*)$", text)


def evaluate(text, voltages):
    """{vector: value} after running the script's lets on the given node voltages."""
    values = {}

    def v(node):
        return voltages[node]           # KeyError: a node name that the test did not expect

    for vector, expression in lets(text):
        python = re.sub(r"v\(([^)]*)\)", r'v("\1")', expression)
        values[vector] = eval(python, {"v": v, "abs": abs, **values})
    return values


def tcase_voltages(p1, p2, lo):
    """Every net that the HBTs of tcase touch, by ngspice's hierarchical name."""
    nets = {"p1": p1, "p2": p2, "lo": lo}
    for k in range(1, 6):
        nets[f"xdut.xa{k}.n2"] = (p1 + lo) / 2
    nets["xdut.xb1.n2"] = (p2 + lo) / 2
    mid = lo + (p2 - lo) / 3            # 2 kohm of quad over 1 kohm to LO
    nets["xdut.xn1.mid"] = mid
    nets["xdut.xn1.x1.n2"] = (p2 + mid) / 2
    return nets


@pytest.mark.parametrize("p1, p2", [(1.7, 1.3), (1.3, 1.7)])
def test_largest_first_or_last(tmp_path, p1, p2):
    status, out, script = generate(tmp_path)
    assert status == 0
    values = evaluate(script.read_text(), tcase_voltages(p1, p2, 0.2))
    assert values["vce_all"] == pytest.approx(max(p1, p2))


def test_inner_net_can_be_largest(tmp_path):
    # LO below ground: VC-VE beats VC; and (VC-VE)/2 of the nested quad is checked by name
    status, out, script = generate(tmp_path)
    values = evaluate(script.read_text(), tcase_voltages(0.5, 0.9, -1.5))
    assert values["vce_all"] == pytest.approx(2.4)


def test_header_saves_and_terms(tmp_path):
    status, out, script = generate(tmp_path)
    for text in (out.read_text(), script.read_text()):
        lines = text.splitlines()
        assert "GENERATED" in lines[0] and "do not edit" in lines[0]
        assert "gen_vce.py --cells" in lines[1] and "--top tcase --inst xdut" in lines[1]
    found = lets(script.read_text())
    assert [vector for vector, _ in found] == ["vce_all"] * 14  # 28 HBTs read 14 distinct terms
    text = script.read_text()
    assert "v(xdut.xn1.x1.n2)-v(xdut.xn1.mid)" in text and "v(xdut.xa1.n2)-v(lo)" in text
    saved = set(re.findall(r"v\(([^)]*)\)", out.read_text()))
    assert saved == set(re.findall(r"v\(([^)]*)\)", text))
    assert {"p1", "p2", "lo", "xdut.xn1.mid", "xdut.xn1.x1.n2"} <= saved


@pytest.mark.parametrize("p1, p2, lo, smallest", [
    (2.5, 1.2, 0.9, 0.1),      # the nested quad's (P2 - mid) / 2 is the least
    (1.2, 2.5, 0.9, 0.15),     # xa1's (P1 - LO) / 2 is the least
])
def test_sources_by_base_and_cell(tmp_path, p1, p2, lo, smallest):
    status, out, script = generate(tmp_path, "--source-base", "xdut.xa1.b", "--source-cell", "nest")
    assert status == 0
    text = script.read_text()
    sources = [expression for vector, expression in lets(text) if vector == "vce_src"]
    assert len(sources) == 8                               # xa1's four terms and nest's four
    assert not any("xdut.xa2." in e or "xdut.xb1." in e for e in sources)
    values = evaluate(text, tcase_voltages(p1, p2, lo))
    assert values["vce_src"] == pytest.approx(smallest)


def test_sources_everywhere(tmp_path):
    # every HBT sits below a quad: the least is LO
    status, out, script = generate(tmp_path, "--source-cell", "quad")
    values = evaluate(script.read_text(), tcase_voltages(1.7, 1.3, 0.2))
    assert values["vce_src"] == pytest.approx(0.2)


@pytest.mark.parametrize("option, value, message", [
    ("--source-base", "xdut.nowhere", "no HBT has its base on that net"),
    ("--source-cell", "rppd", "no HBT lies below an instance of it"),
])
def test_sources_that_select_nothing(tmp_path, capsys, option, value, message):
    status, out, script = generate(tmp_path, option, value)
    assert status != 0 and not out.exists() and not script.exists()
    assert message in capsys.readouterr().err


def test_ports_from_deck_and_by_hand(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("xdut is the title line, not an instance\n"
                    "XDUT vp1 vp2\n+ vlo 0 tcase ; the device\n.end\n")
    status, out, script = generate(tmp_path, "--deck", str(deck), "--port", "P2=other")
    assert status == 0
    text = script.read_text()
    assert "v(vp1)-v(vlo)" in text and "v(other)-v(vlo)" in text
    assert "v(p1)" not in text and "v(vp2)" not in text


def test_gnd_port_is_ground(tmp_path):
    status, out, script = generate(tmp_path)
    for text in (out.read_text(), script.read_text()):
        assert "v(gnd)" not in text and "v(0)" not in text


def write_cells(folder, text):
    folder.mkdir()
    (folder / "cells.spice").write_text(text)
    return folder


@pytest.mark.parametrize("body, message", [
    (".subckt tcase P1 P2 LO GND\nxa1 P1 LO GND quadd\n.ends\n", "unknown subcircuit quadd"),
    (".subckt tcase P1 P2 LO GND\nxq1 P1 LO GND npn13G2\n.ends\n", "npn13g2 has 4 ports"),
    (".subckt tcase P1 P2 LO GND\nxr1 P1 LO GND rppd w=1u l=1u\n.ends\n", "no npn13G2"),
    (".subckt tcase P1 P2 LO GND\nxa1 P1 LO quad\n.ends\n"
     ".subckt quad A B GND\nxq1 A B B GND npn13G2\n.ends\n", "quad has 3 ports"),
    (".subckt other A\n.ends\n", "no subcircuit tcase"),
    (".subckt tcase P1 P2 LO GND\nxa1 P1 P2 LO GND tcase\n.ends\n", "contains itself"),
])
def test_refusals(tmp_path, capsys, body, message):
    cells = write_cells(tmp_path / "cells", body)
    status, out, script = generate(tmp_path, cells=cells)
    assert status != 0 and not out.exists() and not script.exists()
    assert message in capsys.readouterr().err


def test_exit_status_from_command_line(tmp_path):
    cells = write_cells(tmp_path / "cells", ".subckt tcase A\nxa1 A quadd\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gen_vce.py"), "--cells",
                           str(cells), "--top", "tcase", "--inst", "xdut", "-o",
                           str(tmp_path / "x.inc"), "--script", str(tmp_path / "x.cmd")], capture_output=True, text=True)
    assert done.returncode != 0 and "unknown subcircuit" in done.stderr


@pytest.mark.parametrize("p1, p2", [(1.7, 1.3), (1.3, 1.7)])
def test_ngspice_reads_the_same(tmp_path, p1, p2):
    assert shutil.which("ngspice"), "ngspice is not installed: this test cannot run"
    status, out, script = generate(tmp_path, "--source-cell", "nest")
    assert status == 0
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""gen_vce check
{STAND_INS}
.include {CELLS / 'quad.spice'}
.include {CELLS / 'tcase.spice'}
.include {out}
V1 p1 0 pwl(0 0 1n {p1})
V2 p2 0 pwl(0 0 1n {p2})
V3 lo 0 dc 0.2
xdut p1 p2 lo 0 tcase
.save v(p1)
.control
set num_threads=1
tran 10p 1n
source {script}
meas tran vce_max_v max vce_all
meas tran vce_min_v find vce_src at=1n
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=60)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    assert float(found["vce_max_v"]) == pytest.approx(max(p1, p2), rel=1e-6)
    # nest's least: (P2 - mid) / 2 = (P2 - LO) / 3 at the end of the ramp
    assert float(found["vce_min_v"]) == pytest.approx((p2 - 0.2) / 3, rel=1e-6)


def peak_devices(text):
    """[device] in the order the per-device script prints them."""
    return re.findall(r"(?m)^echo vce_peak \$&vce_peak (\S+)$", text)


def test_peaks_name_every_hbt_once(tmp_path):
    peaks = tmp_path / "peaks.cmd"
    status, out, script = generate(tmp_path, "--peaks", str(peaks))
    assert status == 0
    text = peaks.read_text()
    devices = peak_devices(text)
    assert len(devices) == 28 and len(set(devices)) == 28
    assert "xdut.xn1.x1.xq2" in devices and "xdut.xa5.xq4" in devices
    assert len(re.findall(r"(?m)^let vce_peak = ", text)) == 14   # one per distinct term
    saved = set(re.findall(r"v\(([^)]*)\)", out.read_text()))
    assert set(re.findall(r"v\(([^)]*)\)", text)) <= saved


def test_no_peaks_unless_asked(tmp_path):
    status, out, script = generate(tmp_path)
    assert status == 0 and sorted(path.name for path in tmp_path.iterdir()) == ["vce.cmd", "vce.inc"]


@pytest.mark.parametrize("start, early", [("0.5n", False), ("0", True)])
def test_ngspice_peaks_by_device(tmp_path, start, early):
    assert shutil.which("ngspice"), "ngspice is not installed: this test cannot run"
    peaks = tmp_path / "peaks.cmd"
    status, out, script = generate(tmp_path, "--peaks", str(peaks))
    assert status == 0
    p1, p2, lo = 1.3, 1.7, 0.2
    deck = tmp_path / "deck.sp"
    deck.write_text(f"""gen_vce peaks check
{STAND_INS}
.include {CELLS / 'quad.spice'}
.include {CELLS / 'tcase.spice'}
.include {out}
V1 p1 0 pwl(0 0 0.2n 2.0 0.5n {p1})
V2 p2 0 pwl(0 0 1n {p2})
V3 lo 0 dc {lo}
xdut p1 p2 lo 0 tcase
.save v(p1)
.control
set num_threads=1
tran 10p 1n
let vce_from = {start}
source {peaks}
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=60)
    found = {name: float(value) for value, name in
             re.findall(r"(?m)^vce_peak\s+(\S+)\s+(\S+)\s*$", done.stdout)}
    assert len(found) == 28, done.stdout + done.stderr
    mid = lo + (p2 - lo) / 3
    first = 2.0 if early else p1                # P1's early pulse only when counted from 0
    expected = {"xdut.xa3.xq1": first - lo, "xdut.xa3.xq2": (first - lo) / 2, "xdut.xa3.xq3": first,
                "xdut.xa3.xq4": lo, "xdut.xb1.xq1": p2 - lo, "xdut.xn1.x1.xq1": p2 - mid,
                "xdut.xn1.x1.xq2": (p2 - mid) / 2, "xdut.xn1.x1.xq4": mid}
    for device, value in expected.items():
        assert found[device] == pytest.approx(value, abs=1e-3), device


def test_committed_probe_is_current(tmp_path, monkeypatch):
    """benches/vce_chain.inc and .cmd equal what their own command makes from today's cells."""
    committed = ROOT / "benches" / "vce_chain.inc"
    lines = committed.read_text().splitlines()
    command = lines[1].lstrip("* ").split()
    assert command[:2] == ["python3", "benches/gen_vce.py"], lines[1]
    args = command[2:]
    args[args.index("-o") + 1] = str(tmp_path / "fresh.inc")
    args[args.index("--script") + 1] = str(tmp_path / "fresh.cmd")
    files = [("vce_chain.inc", "fresh.inc"), ("vce_chain.cmd", "fresh.cmd")]
    if "--peaks" in args:
        index = args.index("--peaks") + 1
        files.append((pathlib.Path(args[index]).name, "fresh_peaks.cmd"))
        args[index] = str(tmp_path / "fresh_peaks.cmd")
    monkeypatch.chdir(ROOT)
    assert gen_vce.main(args) == 0
    for name, fresh in files:
        now = (tmp_path / fresh).read_text().splitlines()
        kept = (ROOT / "benches" / name).read_text().splitlines()
        assert now[2:] == kept[2:], f"benches/{name} is stale: rerun the command on its line 2"
