"""Benches instantiate the cells and never carry a copy of a circuit of the IP."""

import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = pathlib.Path(__file__).resolve().parent / "cases"
BENCHES = sorted(path for path in (ROOT / "benches").rglob("*")
                 if path.is_file() and "__pycache__" not in path.parts)

# Replica loads: unit current sources that stand for the chain's load on the bias lines.
FIXTURES = {("benches/ptat.sp", "units"), ("benches/startup.sp", "unit1"),
            ("benches/startup.sp", "unit10")}

HBT = re.compile(r"(?<![\w.])npn13g2\w*(?![\w.])", re.IGNORECASE)


def subcircuits(path):
    """{name: holds an HBT} for every subcircuit defined in a file."""
    found, name = {}, None
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r";|\s\$\s|//", raw.strip(), maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            name = words[1]
            found[name] = False
        elif head == ".ends":
            name = None
        elif name is not None and HBT.search(text):
            found[name] = True
    return found


def copies(path):
    """Subcircuits of a file that hold an HBT and are no known replica load."""
    where = str(path.relative_to(ROOT))
    return sorted(name for name, hbt in subcircuits(path).items()
                  if hbt and (where, name) not in FIXTURES)


@pytest.mark.parametrize("path", BENCHES, ids=[str(path.relative_to(ROOT)) for path in BENCHES])
def test_bench_defines_no_circuit_of_the_ip(path):
    assert copies(path) == []


def test_fixture_without_transistor_is_allowed():
    assert subcircuits(ROOT / "benches" / "input.inc") == {"input_net": False}


@pytest.mark.parametrize("where, name", sorted(FIXTURES))
def test_replica_load_is_still_there(where, name):
    assert subcircuits(ROOT / where).get(name) is True


def test_ring_copy_is_found():
    path = CASES / "bench_ring_copy.sp"
    assert subcircuits(path) == {"ring2_copy": True, "choke": False}
    assert copies(path) == ["ring2_copy"]


def device_line(path, name):
    """The words of one device line (comment dropped) of a file."""
    for raw in path.read_text().splitlines():
        words = raw.split(";")[0].split()
        if words and words[0].lower() == name:
            return words
    raise AssertionError(f"{name} not found in {path}")


def test_band_unit_is_ilfd1s_fb0_capacitor():
    # the loop-gain bench's Q unit must be the device the cell holds, nodes apart
    unit = device_line(ROOT / "benches" / "loopgain.sp", "xmu1")
    cell = device_line(ROOT / "cells" / "ilfd1_half.spice", "xmc01")
    assert unit[5:] == cell[5:]


def test_probe_users_wire_the_chip_as_the_chain():
    # the VCE probe names the nets of benches/chain.sp's xdut line, so every deck that includes
    # it must connect the chip the same way
    users = [path for path in BENCHES if path.suffix == ".sp" and "vce_chain.inc" in path.read_text()]
    assert {path.name for path in users} >= {"chain.sp", "soa.sp"}
    wiring = {path.name: device_line(path, "xdut") for path in users}
    assert len({tuple(words) for words in wiring.values()}) == 1, wiring


def tail_units(text, pattern):
    return sum(int(units) for units in re.findall(pattern + r"\S* \S+ npn13G2 Nx=(\d+)", text, re.M))


@pytest.mark.parametrize("ring", [1, 2, 3, 4])
def test_broken_rings_carry_their_cells_tail(ring):
    # open_rings.inc rebuilds each ring's tail beside its half cells, once for the loop and once
    # for the dummy stage; both must have as many units as the ring cell's own tail
    cell = (ROOT / f"cells/ilfd{ring}.spice").read_text()
    bench = (ROOT / "benches/open_rings.inc").read_text()
    own = tail_units(cell, r"^xqt\d* et VCS rt")
    assert own > 0
    assert tail_units(bench, rf"^xqr{ring}t\d+ r{ring}et vcs r{ring}rt") == own
    assert tail_units(bench, rf"^xqr{ring}td\d+ r{ring}etd vcs r{ring}rtd") == own


def test_model_decks_load_the_first_stage_as_the_top_does():
    # the route estimates on ring 1's outputs must be the top's, nodes renamed to the stage's
    for name in ("xw1", "xw2", "xw3", "xw4"):
        cell = [word.lower() for word in device_line(ROOT / "cells/onard.spice", name)[1:]]
        load = [word.lower() for word in device_line(ROOT / "benches/stage1_loads.inc", name)[1:]]
        assert ["gnd" if word == "0" else word for word in load] == cell, name
    for deck in ("model_block.sp", "model_lock.sp"):
        assert ".include benches/stage1_loads.inc" in (ROOT / "benches" / deck).read_text()


def test_model_lock_deck_holds_the_pad_as_the_bench_judges_it():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    text = (ROOT / "benches/model_lock.sp").read_text()
    low = float(re.search(r"^set pad_low = (\S+)", text, re.M).group(1))
    high = float(re.search(r"^set pad_high = (\S+)", text, re.M).group(1))
    assert (low, high) == model_bench.PAD_BAND


def test_a_pad_on_both_sides_of_its_band_straddles():
    import sys
    sys.path.insert(0, str(ROOT / "benches"))
    import model_bench
    both = "pad_ratio_first = 0.974196\npad_ratio_record_2 = 1.02544\npad_ratio_record_3 = 0.975422\n"
    assert model_bench.pad_straddles(both)
    assert model_bench.pad_straddles("pad_ratio_first = 1.02\npad_ratio_record_2 = 0.98\n")
    assert not model_bench.pad_straddles("pad_ratio_first = 0.97\npad_ratio_record_2 = 0.985\n")
    assert not model_bench.pad_straddles("pad_ratio_first = 0.995\n")
    assert not model_bench.pad_straddles("")
