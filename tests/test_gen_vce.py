"""benches/gen_vce.py on the test cells in tests/cases/vce_cells.

tcase holds 28 HBTs: five quads on P1 (group 1, HBTs 1-20), one quad on P2 and one quad nested
two levels down behind a resistor on P2 (group 2). In each quad the HBTs see VC-VE, (VC-VE)/2
(an inner collector net), VC (emitter on 0) and VE (emitter on gnd). The largest is put first
in group 1, then in group 2, and read back both by evaluating the generated expressions here
and, where ngspice is installed, by ngspice itself (which also checks the node names).
"""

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
    out = tmp_path / "vce.inc"
    status = gen_vce.main(["--cells", str(cells), "--top", "tcase", "--inst", "xdut",
                           "-o", str(out), *extra])
    return status, out


def bsources(text):
    """{node: expression} of the B-sources in a generated file, '+' lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    return {m[1]: m[2] for m in re.finditer(r"(?m)^B\w+ (\w+) 0 V=(.*)$", joined)}


def evaluate(text, voltages):
    """{node: value} of every B-source, evaluated on the given node voltages."""
    values = dict(voltages, **{"0": 0.0})

    def v(node):
        return values[node]             # KeyError: a node name that the test did not expect

    for node, expression in bsources(text).items():
        python = re.sub(r"v\(([^)]*)\)", r'v("\1")', expression)
        values[node] = eval(python, {"v": v, "max": max, "min": min})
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
def test_largest_in_either_group(tmp_path, p1, p2):
    status, out = generate(tmp_path)
    assert status == 0
    values = evaluate(out.read_text(), tcase_voltages(p1, p2, 0.2))
    assert values["vce_g1"] == pytest.approx(p1)
    assert values["vce_g2"] == pytest.approx(p2)
    assert values["vce_all"] == pytest.approx(max(p1, p2))


def test_inner_net_can_be_largest(tmp_path):
    # LO below ground: VC-VE beats VC; and (VC-VE)/2 of the nested quad is checked by name
    status, out = generate(tmp_path)
    values = evaluate(out.read_text(), tcase_voltages(0.5, 0.9, -1.5))
    assert values["vce_all"] == pytest.approx(2.4)
    assert values["vce_g2"] == pytest.approx(2.4)


def test_groups_and_header(tmp_path):
    status, out = generate(tmp_path)
    text = out.read_text()
    lines = text.splitlines()
    assert "GENERATED" in lines[0] and "do not edit" in lines[0]
    assert "gen_vce.py --cells" in lines[1] and "--top tcase --inst xdut" in lines[1]
    sources = bsources(text)
    assert list(sources) == ["vce_g1", "vce_g2", "vce_all"]
    assert sources["vce_g1"].count("v(") == 20 + 10   # 20 HBTs, 10 of them with e not on 0
    assert sources["vce_g2"].count("max(") == 7       # 8 HBTs
    assert sources["vce_all"] == "max(v(vce_g1), v(vce_g2))"
    assert "v(xdut.xn1.x1.n2)-v(xdut.xn1.mid)" in sources["vce_g2"]
    assert "v(xdut.xa1.n2)-v(lo)" in sources["vce_g1"]


@pytest.mark.parametrize("p1, p2, lo, smallest", [
    (2.5, 1.2, 0.9, 0.1),      # the nested quad's (P2 - mid) / 2 is the least
    (1.2, 2.5, 0.9, 0.15),     # xa1's (P1 - LO) / 2 is the least
])
def test_sources_by_base_and_cell(tmp_path, p1, p2, lo, smallest):
    status, out = generate(tmp_path, "--source-base", "xdut.xa1.b", "--source-cell", "nest")
    assert status == 0
    text = out.read_text()
    sources = bsources(text)
    assert list(sources) == ["vce_g1", "vce_g2", "vce_all", "vcs_g1", "vce_src"]
    assert sources["vcs_g1"].count("min(") == 7            # xa1's four HBTs and nest's four
    assert "xdut.xa2." not in sources["vcs_g1"] and "xdut.xb1." not in sources["vcs_g1"]
    values = evaluate(text, tcase_voltages(p1, p2, lo))
    assert values["vce_src"] == pytest.approx(smallest)


def test_sources_across_groups(tmp_path):
    # every HBT sits below a quad: 28 sources in two groups; the least is LO in either
    status, out = generate(tmp_path, "--source-cell", "quad")
    sources = bsources(out.read_text())
    assert sources["vce_src"] == "min(v(vcs_g1), v(vcs_g2))"
    values = evaluate(out.read_text(), tcase_voltages(1.7, 1.3, 0.2))
    assert values["vce_src"] == pytest.approx(0.2)
    assert values["vcs_g2"] == pytest.approx(0.2)


@pytest.mark.parametrize("option, value, message", [
    ("--source-base", "xdut.nowhere", "no HBT has its base on that net"),
    ("--source-cell", "rppd", "no HBT lies below an instance of it"),
])
def test_sources_that_select_nothing(tmp_path, capsys, option, value, message):
    status, out = generate(tmp_path, option, value)
    assert status != 0 and not out.exists()
    assert message in capsys.readouterr().err


def test_ports_from_deck_and_by_hand(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("xdut is the title line, not an instance\n"
                    "XDUT vp1 vp2\n+ vlo 0 tcase ; the device\n.end\n")
    status, out = generate(tmp_path, "--deck", str(deck), "--port", "P2=other")
    assert status == 0
    text = out.read_text()
    assert "v(vp1)-v(vlo)" in text and "v(other)-v(vlo)" in text
    assert "v(p1)" not in text and "v(vp2)" not in text


def test_gnd_port_is_ground(tmp_path):
    status, out = generate(tmp_path)
    assert "v(gnd)" not in out.read_text() and "v(0)" not in out.read_text()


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
    status, out = generate(tmp_path, cells=cells)
    assert status != 0 and not out.exists()
    assert message in capsys.readouterr().err


def test_exit_status_from_command_line(tmp_path):
    cells = write_cells(tmp_path / "cells", ".subckt tcase A\nxa1 A quadd\n.ends\n")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "gen_vce.py"), "--cells",
                           str(cells), "--top", "tcase", "--inst", "xdut", "-o",
                           str(tmp_path / "x.inc")], capture_output=True, text=True)
    assert done.returncode != 0 and "unknown subcircuit" in done.stderr


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
@pytest.mark.parametrize("p1, p2", [(1.7, 1.3), (1.3, 1.7)])
def test_ngspice_reads_the_same(tmp_path, p1, p2):
    status, out = generate(tmp_path, "--source-cell", "nest")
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
.meas tran vce_max_v max v(vce_all)
.meas tran vce_min_v find v(vce_src) at=1n
.meas tran g1_max max v(vce_g1)
.meas tran g2_max max v(vce_g2)
.control
set num_threads=1
tran 10p 1n
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                          cwd=tmp_path, timeout=60)
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s*(\S+)", done.stdout))
    assert float(found["vce_max_v"]) == pytest.approx(max(p1, p2), rel=1e-6)
    # nest's least: (P2 - mid) / 2 = (P2 - LO) / 3 at the end of the ramp
    assert float(found["vce_min_v"]) == pytest.approx((p2 - 0.2) / 3, rel=1e-6)
    assert float(found["g1_max"]) == pytest.approx(p1, rel=1e-6)
    assert float(found["g2_max"]) == pytest.approx(p2, rel=1e-6)


def test_committed_include_is_current(tmp_path, monkeypatch):
    """benches/vce_chain.inc, where present, equals what its own command makes from today's cells."""
    committed = ROOT / "benches" / "vce_chain.inc"
    if not committed.exists():
        pytest.skip("benches/vce_chain.inc has not been generated yet")
    lines = committed.read_text().splitlines()
    command = lines[1].lstrip("* ").split()
    assert command[:2] == ["python3", "benches/gen_vce.py"], lines[1]
    args = command[2:]
    at = args.index("-o") if "-o" in args else args.index("--output")
    args[at + 1] = str(tmp_path / "fresh.inc")
    monkeypatch.chdir(ROOT)
    assert gen_vce.main(args) == 0
    fresh = (tmp_path / "fresh.inc").read_text().splitlines()
    assert fresh[2:] == lines[2:], "benches/vce_chain.inc is stale: rerun the command on its line 2"
