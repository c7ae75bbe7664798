#!/usr/bin/env python3
"""Figures of the ONARD chain and test-mode benches, from ngspice wrdata records.

The decks write their records with

    set wr_singlescale
    set wr_vecnames
    wrdata FILE time-scaled vectors ...

which gives a first line of names (the first is the scale, `time`) and then rows of numbers
separated by white space. Give every vector a plain name with `let` first: ngspice writes an
expression such as `v(a) - v(b)` with its spaces, and such a header is refused here.

    measure.py chain [FILE] [--vdd V] [--vpad V]
        FILE (default $SIGNOFF_DIR/chain.dat) has the columns
        time vpad s1 s2 s3 s4 vout ivcc
        and prints ratio, vout_pp_mv, p_mw, vpad_pp_mv, settle_ns.
    measure.py stage1 [FILE] [--vpad V]
        FILE (default $SIGNOFF_DIR/stage1.dat) has the columns time vpad s1 and prints
        ratio1 (pad edges over 32 periods of the first stage, divided by 32) and vpad_pp_mv.
    measure.py testmode [FILE ...]
        each FILE (default $SIGNOFF_DIR/testmode.dat) has the columns time vout s1 and
        prints f16_ghz and chain_ratio for each file, in the order given.

--vdd and --vpad default to $SIGNOFF_VDD and $SIGNOFF_VPAD. A relative FILE is read from
$SIGNOFF_DIR when that is set (signoff starts post-scripts in the project's root), else from the
working folder.

Definitions (all times are the record's own, interpolated where a crossing falls between rows):
- Final swing of a signal: its peak-to-peak over the last 25 % of the record's time.
- Rising edge: the signal was below -10 % of its final swing, then rises above +10 %; the edge
  time is the last zero crossing before it passes +10 % (hysteresis, so noise near zero adds
  no edge). The crossing is the root of the cubic through the two rows on either side of it
  (linear at the record's ends, or where the cubic's root leaves the two rows' interval). On a
  record with rows 1.5 ps apart, a straight line between rows moves the pad count over each
  first-stage period at 60.5 GHz by up to 3.4e-4 (2.1e-4 rms), in a pattern that beats with the
  row grid and can set the halves of a settled count 2e-4 apart; the cubic leaves 3.7e-5 rms.
- Envelope of a stage: peak-to-peak over a window of two of its own periods (period = median
  edge spacing in the last 25 %), the window centred on the time it is given for.
- Settling time of a stage: the first time from which its envelope stays at or above 80 % of
  its final swing to the end of the record; the chain's settle_ns is the latest over s1..s4.
- ratio: rising edges of vpad over the last 32 full vout periods of the record, divided by 32; at
  least 33 vout edges must follow the settling time. (The last periods, not the first after
  settling: an injection-locked stage reaches its swing well before its phase has pulled in.) The count is interpolated: whole pad periods between the two output edges plus
  the fractions at both ends (from the pad edges on either side). A locked /16 reads 16 to about
  1e-4 once settled, whatever the output's delay; a plain integer count would read 15.97 or 16.03 at random
  when an output edge falls on a pad edge. Fewer than 33 vout edges after settling fails the run.
- vout_pp_mv, vpad_pp_mv: peak-to-peak of the record's rows inside that counting window.
- p_mw: vdd times the time-weighted mean of ivcc over the counting window.
- The pad check fails the run when vpad_pp_mv > 1000 vpad (over-driven) or < 970 vpad.
- f16_ghz: 16 times the mean output frequency over the full vout periods in the last half of the
  record, after both vout and s1 settled (the later rings pull in to the first one for a few
  periods after their swing is up); fewer than 8 such periods fails.
- chain_ratio: the first stage's rising edges over those vout periods (interpolated as the pad
  count is), divided by their number: 8 when rings 2 to 4 follow the first ring, whatever their
  own free-running frequencies; a ring that runs free reads as a ratio off 8.
- Steady state: every counted ratio (ratio, ratio1, chain_ratio) is also counted over the first
  and the second half of its window. When the two differ by more than 2e-4 the record has not
  settled (an output that still drifts against its reference) and the run fails. A difference
  over 1e-2, or a ratio more than 1e-2 from a whole number, is no settling drift of a divider
  but an output that slips against its reference (a ring that runs free): the record holds no
  steady ratio, and the half farther from a whole number is given, with a note on stderr.

Any missing file or column, unparsable line, NaN, too-short record or figure that cannot be
computed ends the run with a message on stderr and exit status 1, and no figure on stdout.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

HYSTERESIS = 0.10       # edge thresholds, fraction of the final peak-to-peak
SETTLED = 0.80          # envelope fraction of the final swing that counts as settled
TAIL = 0.25             # last fraction of the record that defines the final swing
COUNT_PERIODS = 32      # output periods in the counting window of the ratio
MIN_TESTMODE_PERIODS = 8
TESTMODE_WINDOW = 0.5   # last fraction of a test-mode record that is measured
GRID_PER_PERIOD = 32    # envelope grid points per period of the stage
ENVELOPE_PERIODS = 2    # envelope window, in periods of the stage
MIN_ROWS = 16
PAD_BAND = (0.97, 1.0)  # pad amplitude over vpad: never over-driven, at most 3 % under
STEADY = 2e-4           # largest difference of a ratio between the halves of its window
SLIP = 1e-2             # a larger difference is an output that does not follow its reference

CHAIN_COLUMNS = ("time", "vpad", "s1", "s2", "s3", "s4", "vout", "ivcc")
STAGE1_COLUMNS = ("time", "vpad", "s1")
STAGES = ("s1", "s2", "s3", "s4")

_NUMBER = re.compile(r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15}


class MeasureError(Exception):
    """A figure that cannot be given; the message says why."""


class PadError(MeasureError):
    """The pad is not driven as stated: off its amplitude, or without edges to count."""


# ----------------------------------------------------------------------------- reading

def read_record(path, required, optional=()):
    """{name: array} of the wrdata file's required (and present optional) columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = handle.read().splitlines()
    numbered = [(at + 1, line) for at, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")
    names = [_column_name(name) for name in numbered[0][1].split()]
    if names[0] != "time":
        raise MeasureError(f"{path}: the first column is {numbered[0][1].split()[0]!r}, not the time "
                           "scale (write the record with set wr_singlescale and set wr_vecnames)")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names in {numbered[0][1].strip()!r}")
    wanted = list(required) + [name for name in optional if name in names]
    missing = [name for name in required if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(names)})")
    row = re.compile(r"\s*" + r"\s+".join([_NUMBER.pattern] * len(names)) + r"\s*")
    for number, line in numbered[1:]:
        if not row.fullmatch(line):
            _refuse_row(path, number, line, len(names))
    if len(numbered) - 1 < MIN_ROWS:
        raise MeasureError(f"{path}: {len(numbered) - 1} rows, too short a record (at least {MIN_ROWS})")
    table = np.array(" ".join(line for _, line in numbered[1:]).split(), dtype=float)
    table = table.reshape(len(numbered) - 1, len(names))
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value overflows to infinity")
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        at = int(np.argmax(np.diff(time) < 0))
        raise MeasureError(f"{path}: time runs backwards after {time[at]:.6g} s (two runs in one file?)")
    if not time[-1] > time[0]:
        raise MeasureError(f"{path}: the record spans no time")
    return {name: table[:, names.index(name)] for name in wanted}


def _refuse_row(path, number, line, count):
    """Raise the reason why a data line is not `count` numbers."""
    fields = line.split()
    if len(fields) != count:
        raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {count} "
                           "(an expression with spaces in the header, or a garbled line?)")
    for field in fields:
        if not _NUMBER.fullmatch(field):
            kind = "NaN or infinity" if re.search(r"(?i)nan|inf", field) else "not a number"
            raise MeasureError(f"{path}:{number}: {field!r} is {kind}")
    raise MeasureError(f"{path}:{number}: unreadable line {line!r}")


def _column_name(name):
    """A header name in lower case, v(NAME) read as NAME."""
    name = name.lower()
    wrapped = re.fullmatch(r"v\((.+)\)", name)
    return wrapped[1] if wrapped else name


# ----------------------------------------------------------------------------- signals

def tail_mask(time, fraction=TAIL):
    """Rows in the last fraction of the record's time."""
    return time >= time[-1] - fraction * (time[-1] - time[0])


def final_swing(time, x, name):
    """Peak-to-peak over the last 25 % of the record."""
    swing = float(np.ptp(x[tail_mask(time)]))
    if not swing > 0:
        raise MeasureError(f"{name} does not move in the last {TAIL:.0%} of the record")
    return swing


def rising_edges(time, x, hysteresis):
    """Interpolated times at which x rises through zero, with hysteresis.

    An edge counts once x was below -hysteresis and then exceeds +hysteresis; its time is the
    last zero crossing before it passes +hysteresis.
    """
    side = np.where(x < -hysteresis, -1, np.where(x > hysteresis, 1, 0))
    marked = np.nonzero(side)[0]
    if marked.size < 2:
        return np.empty(0)
    turns = (side[marked[:-1]] == -1) & (side[marked[1:]] == 1)
    above = marked[1:][turns]                       # first row above +hysteresis after a low
    last_low = np.maximum.accumulate(np.where(x <= 0, np.arange(x.size), -1))
    before = last_low[above - 1]                    # last row at or below zero before it
    return crossing_times(time, x, before)


def crossing_times(time, x, before):
    """Times at which x crosses zero between rows `before` and `before + 1`: the root of the
    cubic through rows before - 1 to before + 2, found by Newton's method from the straight
    line's root; the straight line's root where those rows do not exist, two of them share a
    time (no cubic passes through both), or the cubic's root leaves the interval."""
    x0, x1 = x[before], x[before + 1]
    t0, step = time[before], time[before + 1] - time[before]
    line = -x0 / (x1 - x0)                          # the root as a fraction of the step
    times = t0 + step * line
    inner = np.nonzero((before >= 1) & (before + 2 < x.size))[0]
    rows = before[inner]
    rising = np.all(np.diff(np.stack([time[rows + k] for k in (-1, 0, 1, 2)], axis=1)) > 0, axis=1)
    inner, rows = inner[rising], rows[rising]
    if inner.size == 0:
        return times
    nodes = np.stack([(time[rows + k] - time[rows]) / step[inner] for k in (-1, 0, 1, 2)], axis=1)
    values = np.stack([x[rows + k] for k in (-1, 0, 1, 2)], axis=1)
    c = np.linalg.solve(nodes[:, :, None] ** np.arange(4), values[:, :, None])[:, :, 0]
    root = line[inner]
    with np.errstate(divide="ignore", invalid="ignore"):
        for _ in range(8):
            value = ((c[:, 3] * root + c[:, 2]) * root + c[:, 1]) * root + c[:, 0]
            slope = (3 * c[:, 3] * root + 2 * c[:, 2]) * root + c[:, 1]
            root = root - value / slope
    good = np.isfinite(root) & (root >= 0) & (root <= 1)
    times[inner[good]] = t0[inner[good]] + step[inner[good]] * root[good]
    return times


def edges_of(time, x, name):
    """Rising edges of x with the hysteresis of its own final swing."""
    return rising_edges(time, x, HYSTERESIS * final_swing(time, x, name))


def sliding_max(x, width):
    """Maximum over each window of `width` consecutive samples (van Herk / Gil-Werman)."""
    size = x.size
    blocks = -(-size // width)
    padded = np.full(blocks * width, -np.inf)
    padded[:size] = x
    shaped = padded.reshape(blocks, width)
    prefix = np.maximum.accumulate(shaped, axis=1).ravel()
    suffix = np.maximum.accumulate(shaped[:, ::-1], axis=1)[:, ::-1].ravel()
    return np.maximum(suffix[:size - width + 1], prefix[width - 1:size])


def settling(time, x, name):
    """(settling time, final swing, period) of a stage; see the module's definitions."""
    swing = final_swing(time, x, name)
    tail = tail_mask(time)
    edges = rising_edges(time[tail], x[tail], HYSTERESIS * swing)
    if edges.size < 3:
        raise MeasureError(f"{name} has {edges.size} rising edges in the last {TAIL:.0%} of the "
                           "record: no period to measure its envelope with")
    period = float(np.median(np.diff(edges)))
    step = period / GRID_PER_PERIOD
    width = ENVELOPE_PERIODS * GRID_PER_PERIOD + 1
    grid = time[0] + step * np.arange(int((time[-1] - time[0]) / step) + 1)
    if grid.size < width + 1:
        raise MeasureError(f"{name}: the record is shorter than {ENVELOPE_PERIODS + 1} of its periods")
    sampled = np.interp(grid, time, x)
    envelope = sliding_max(sampled, width) + sliding_max(-sampled, width)
    centres = grid[width // 2: width // 2 + envelope.size]
    low = np.nonzero(envelope < SETTLED * swing)[0]
    if low.size and low[-1] == envelope.size - 1:
        raise MeasureError(f"{name} never settles: its envelope is below {SETTLED:.0%} of its final "
                           "swing at the end of the record")
    settled = centres[low[-1] + 1] if low.size else centres[0]
    return float(settled), swing, period


def mean_frequency(time, x, settle, least, name):
    """Mean frequency of x from its rising zero crossings after `settle`, the hysteresis taken
    from its peak-to-peak there; fewer than `least` full periods fails."""
    late = time >= settle
    if np.count_nonzero(late) < 2:
        raise MeasureError(f"{name}: the record ends before {settle * 1e9:g} ns")
    edges = rising_edges(time[late], x[late], HYSTERESIS * np.ptp(x[late]))
    return edge_frequency(edges, least, f"{name} after {settle * 1e9:g} ns")


def edge_frequency(edges, least, what):
    """Mean frequency over the full periods between the first and the last edge."""
    periods = edges.size - 1
    if periods < least:
        raise MeasureError(f"{what}: {max(periods, 0)} full periods, fewer than the {least} needed")
    return periods / (edges[-1] - edges[0])


def window_mean(time, x, start, stop):
    """Time-weighted mean of x over [start, stop] (trapezoids, ends interpolated)."""
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, x)], x[inside], [np.interp(stop, time, x)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


# ----------------------------------------------------------------------------- modes

def chain(path, vdd, vpad):
    """[(name, value)] of the chain bench; raises MeasureError."""
    if vdd is None or not vdd > 0:
        raise MeasureError("no supply voltage: give --vdd or set SIGNOFF_VDD")
    if vpad is None or not vpad > 0:
        raise MeasureError("no pad amplitude: give --vpad or set SIGNOFF_VPAD")
    record = read_record(path, CHAIN_COLUMNS)
    time = record["time"]
    settle = max(settling(time, record[stage], stage)[0] for stage in STAGES)
    out_edges = edges_of(time, record["vout"], "vout")
    counted = within_pad(time, record["vpad"], out_edges[out_edges >= settle])
    if counted.size < COUNT_PERIODS + 1:
        raise MeasureError(f"{path}: {counted.size} rising vout edges after the stages settled at "
                           f"{settle * 1e9:.4g} ns, fewer than the {COUNT_PERIODS + 1} needed "
                           "(not locked, not settled or too short a record)")
    start, stop = counted[-COUNT_PERIODS - 1], counted[-1]
    count, vpad_pp = pad_count(path, time, record["vpad"], start, stop, vpad)
    ratio = steady(path, "ratio", pad_edges_of(time, record["vpad"]),
                   counted[-COUNT_PERIODS - 1:], count / COUNT_PERIODS)
    inside = (time >= start) & (time <= stop)
    vout_pp = float(np.ptp(record["vout"][inside]))
    current = window_mean(time, record["ivcc"], start, stop)
    if not current > 0:
        raise MeasureError(f"{path}: mean ivcc over the counting window is {current:.4g} A; "
                           "ivcc must be the current drawn from the supply, positive")
    return [("ratio", ratio),
            ("vout_pp_mv", vout_pp * 1e3),
            ("p_mw", vdd * current * 1e3),
            ("vpad_pp_mv", vpad_pp * 1e3),
            ("settle_ns", settle * 1e9)]


def pad_edges_of(time, vpad_rec):
    """Rising edges of the pad; a pad that does not move is not driven as stated."""
    try:
        return edges_of(time, vpad_rec, "vpad")
    except MeasureError as error:
        raise PadError(str(error)) from error


def within_pad(time, vpad_rec, edges):
    """The edges that have a pad edge before and after them (so the count can be interpolated)."""
    pad_edges = pad_edges_of(time, vpad_rec)
    if pad_edges.size < 2:
        return edges[:0]
    return edges[(edges >= pad_edges[0]) & (edges <= pad_edges[-1])]


def pad_count(path, time, vpad_rec, start, stop, vpad, band=PAD_BAND):
    """(interpolated pad edges between start and stop, pad peak-to-peak there); the pad check,
    which fails a pad amplitude outside band (fractions of vpad)."""
    pad_edges = pad_edges_of(time, vpad_rec)
    if pad_edges.size < 2 or pad_edges[0] > start or pad_edges[-1] < stop:
        raise PadError(f"{path}: the pad has no rising edges around the counting window "
                       f"{start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    count = count_between(pad_edges, start, stop)
    inside = (time >= start) & (time <= stop)
    vpad_pp = float(np.ptp(vpad_rec[inside]))
    if vpad_pp > band[1] * vpad:
        raise PadError(f"{path}: pad amplitude {vpad_pp * 1e3:.4f} mVpp is above "
                       f"{band[1]:.0%} of the stated {vpad * 1e3:.4g} mVpp: over-driven")
    if vpad_pp < band[0] * vpad:
        raise PadError(f"{path}: pad amplitude {vpad_pp * 1e3:.4f} mVpp is below "
                       f"{band[0]:.0%} of the stated {vpad * 1e3:.4g} mVpp: under-driven")
    return count, vpad_pp


def count_between(reference, start, stop):
    """Interpolated number of reference edges between two times inside the reference's edges."""
    return float(np.diff(np.interp([start, stop], reference, np.arange(reference.size)))[0])


def steady(path, name, reference, edges, whole):
    """The ratio to give for a count over the output periods `edges` (one more edge than
    periods) of the reference's edges, `whole` being the count over all of them. The counts over
    the first and the second half must agree within STEADY. When they are more than SLIP apart,
    or the whole count is more than SLIP from a whole number (no divider reads that), the output
    slips, and the half farther from a whole number is given."""
    half = (edges.size - 1) // 2
    first = count_between(reference, edges[0], edges[half]) / half
    second = count_between(reference, edges[-1 - half], edges[-1]) / half
    apart = abs(first - second)
    if apart <= STEADY:
        return whole
    if apart <= SLIP and abs(whole - round(whole)) <= SLIP:
        raise MeasureError(f"{path}: {name} has not settled: {first:.6f} over the first "
                           f"{half} counted periods and {second:.6f} over the last {half}, "
                           f"{apart:.2g} apart (at most {STEADY:g})")
    worse = max((first, second), key=lambda ratio: abs(ratio - round(ratio)))
    print(f"measure.py: {path}: {name} slips: {first:.6f} over the first {half} counted periods "
          f"and {second:.6f} over the last {half}; {worse:.6f} is given", file=sys.stderr)
    return worse


def stage1(path, vpad):
    """[(name, value)] of the first-stage bench: ratio1 and vpad_pp_mv; raises MeasureError."""
    if vpad is None or not vpad > 0:
        raise MeasureError("no pad amplitude: give --vpad or set SIGNOFF_VPAD")
    record = read_record(path, STAGE1_COLUMNS)
    time = record["time"]
    settle = settling(time, record["s1"], "s1")[0]
    s1_edges = edges_of(time, record["s1"], "s1")
    counted = within_pad(time, record["vpad"], s1_edges[s1_edges >= settle])
    if counted.size < COUNT_PERIODS + 1:
        raise MeasureError(f"{path}: {counted.size} rising s1 edges after it settled at "
                           f"{settle * 1e9:.4g} ns, fewer than the {COUNT_PERIODS + 1} needed")
    start, stop = counted[-COUNT_PERIODS - 1], counted[-1]
    count, vpad_pp = pad_count(path, time, record["vpad"], start, stop, vpad)
    ratio = steady(path, "ratio1", pad_edges_of(time, record["vpad"]),
                   counted[-COUNT_PERIODS - 1:], count / COUNT_PERIODS)
    return [("ratio1", ratio), ("vpad_pp_mv", vpad_pp * 1e3)]


def testmode(path):
    """[("f16_ghz", value), ("chain_ratio", value)] of one test-mode record; raises MeasureError."""
    record = read_record(path, ("time", "vout", "s1"))
    time = record["time"]
    settle = max(settling(time, record[name], name)[0] for name in ("vout", "s1"))
    s1_edges = edges_of(time, record["s1"], "s1")
    edges = edges_of(time, record["vout"], "vout")
    start = max(settle, time[-1] - TESTMODE_WINDOW * (time[-1] - time[0]))
    edges = edges[edges >= start]
    if s1_edges.size >= 2:
        edges = edges[(edges >= s1_edges[0]) & (edges <= s1_edges[-1])]
    frequency = edge_frequency(edges, MIN_TESTMODE_PERIODS,
                               f"{path}: vout after {start * 1e9:.4g} ns")
    ratio = steady(path, "chain_ratio", s1_edges, edges,
                   count_between(s1_edges, edges[0], edges[-1]) / (edges.size - 1))
    return [("f16_ghz", 16 * frequency / 1e9), ("chain_ratio", ratio)]


# ----------------------------------------------------------------------------- command line

def spice_number(text):
    """A float from '0.25', '250m', '2.5e0' (ngspice's suffixes), or None."""
    if text is None or not str(text).strip():
        return None
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*\s*",
                         str(text).lower())
    if not match:
        raise MeasureError(f"{text!r} is not a number")
    return float(match[1]) * _SUFFIX.get(match[2], 1.0)


def locate(name):
    """A relative name is in $SIGNOFF_DIR when that is set (never a stale copy elsewhere)."""
    folder = os.environ.get("SIGNOFF_DIR")
    if os.path.isabs(name) or not folder:
        return name
    return os.path.join(folder, name)


def default_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set (looking for {name})")
    return os.path.join(folder, name)


def print_figures(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    modes = parser.add_subparsers(dest="mode", required=True)
    one = modes.add_parser("chain", help="ratio, swing, power, pad amplitude and settling of the chain")
    one.add_argument("file", nargs="?", help="wrdata record (default $SIGNOFF_DIR/chain.dat)")
    one.add_argument("--vdd", help="supply voltage in V (default $SIGNOFF_VDD)")
    one.add_argument("--vpad", help="stated pad amplitude in V differential peak-to-peak "
                                    "(default $SIGNOFF_VPAD)")
    st1 = modes.add_parser("stage1", help="division ratio of the first stage alone")
    st1.add_argument("file", nargs="?", help="wrdata record (default $SIGNOFF_DIR/stage1.dat)")
    st1.add_argument("--vpad", help="stated pad amplitude in V (default $SIGNOFF_VPAD)")
    two = modes.add_parser("testmode", help="16 x the free-running output frequency and the chain's own ratio")
    two.add_argument("files", nargs="*", help="wrdata records (default $SIGNOFF_DIR/testmode.dat)")
    args = parser.parse_args(argv)
    try:
        if args.mode == "chain":
            path = locate(args.file) if args.file else default_file("chain.dat")
            vdd = spice_number(args.vdd if args.vdd is not None else os.environ.get("SIGNOFF_VDD"))
            vpad = spice_number(args.vpad if args.vpad is not None else os.environ.get("SIGNOFF_VPAD"))
            figures = chain(path, vdd, vpad)
        elif args.mode == "stage1":
            path = locate(args.file) if args.file else default_file("stage1.dat")
            vpad = spice_number(args.vpad if args.vpad is not None else os.environ.get("SIGNOFF_VPAD"))
            figures = stage1(path, vpad)
        else:
            paths = [locate(name) for name in args.files] or [default_file("testmode.dat")]
            figures = [figure for path in paths for figure in testmode(path)]
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"measure.py {args.mode}: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
