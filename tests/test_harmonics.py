"""Known-answer tests of the harmonic extractor, scripts/harmonics.py.

Waveforms come from tests/cases/make_cases.py, written into tmp_path in ngspice's wrdata format with non-uniform
time steps; trapezoid trains have 20 ps linear edges and every corner sampled, so their Fourier coefficients are
known in closed form (make_cases.trapezoid_coefficient) and the extractor must meet them closely.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import harmonics
import make_cases as mc

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "harmonics.py"
FIN = 6.6e8  # Hz, the top of the input band, where a given dw weighs most
T = 1 / FIN
BASE = ["ratio", "duty_pct", "fin_suppression_db", "h4_suppression_db"]  # printed whether or not the edges pair
NAMES = BASE + ["e_r_ps", "e_f_ps"]
LINE = re.compile(r"([a-z0-9_]+) = (-?\d+(?:\.\d*)?(?:e[+-]\d+)?)")


def stop(periods, fin=FIN):
    """A file end that leaves `periods` whole input periods after the default window start (20 ns)."""
    return 20e-9 + (periods + 0.37) / fin


def db(x):
    return 20 * math.log10(x)


def exact(offsets, fin=FIN, edge=mc.EDGE):
    """The analytic (fin_suppression_db, h4_suppression_db) of a trapezoid train with one input period's offsets."""
    c1, c2, c4 = (abs(mc.trapezoid_coefficient(offsets, 1 / fin, k * fin, edge)) for k in (1, 2, 4))
    return db(c2 / c1), db(c2 / c4)


class Result:
    def __init__(self, code, out, err):
        self.code, self.out, self.err = code, out, err
        self.figures = {}
        for line in out.splitlines():
            match = LINE.fullmatch(line)
            assert match, f"not a figure line: {line!r}"
            self.figures[match[1]] = float(match[2])

    def __getitem__(self, name):
        return self.figures[name]

    def ok(self, names=NAMES):
        assert self.code == 0 and self.err == "", self.err
        assert list(self.figures) == names
        return self

    def failed(self, words):
        assert self.code == 2
        assert self.out == "", "a failed run printed figures"
        lines = self.err.splitlines()
        assert len(lines) == 1 and lines[0].startswith("harmonics: error: "), self.err
        assert re.search(words, lines[0], re.I), lines[0]
        return self


@pytest.fixture(autouse=True)
def no_signoff_environment(monkeypatch):
    """Tests set the SIGNOFF_* variables they mean; none leak in from a sign-off run around them."""
    for name in ("SIGNOFF_DIR", "SIGNOFF_FIN", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)


@pytest.fixture
def run(capsys):
    """Run the extractor's main() in this process and return its Result."""

    def call(*args):
        code = harmonics.main([str(arg) for arg in args])
        out, err = capsys.readouterr()
        return Result(code, out, err)

    return call


def doubler_file(tmp_path, widths, periods=12, name="lo_out.txt", fin=FIN, **options):
    t, v, offsets = mc.doubler(fin, widths, stop(periods, fin), **options)
    return mc.write_wrdata(tmp_path / name, t, v), offsets


# ---------------------------------------------------------------------------------------------------------------
# Square waves and the Fourier series


def test_square_fourier_series():
    """A 50% square: |C(3f)|/|C(f)| = 1/3, |C(f)| = A/pi, no even harmonic (each times sinc(f edge) for the edges)."""
    periods = 10
    pulses = mc.periodic_pulses(T, [(0.2 * T, 0.7 * T)], periods * T)
    t, v = mc.trapezoid(pulses, periods * T, seed=3)
    c1, c2, c3, c4, c5 = np.abs(harmonics.fourier(t, v, [FIN * k for k in (1, 2, 3, 4, 5)]))
    edge = lambda k: np.sinc(k * FIN * mc.EDGE)  # noqa: E731
    assert c1 == pytest.approx(mc.AMP / math.pi * edge(1), rel=1e-9)
    assert c3 / c1 == pytest.approx(edge(3) / edge(1) / 3, rel=1e-9)
    assert c5 / c1 == pytest.approx(edge(5) / edge(1) / 5, rel=1e-9)
    assert c3 / c1 == pytest.approx(1 / 3, rel=0.01)  # the edges take less than 1%
    assert c2 < 1e-12 * mc.AMP and c4 < 1e-12 * mc.AMP


def test_square_at_twice_fin_is_a_perfect_doubler(tmp_path, run):
    """A 50% square at 2 fin: two edges per period, no fin component and no even harmonic: both at the floor."""
    path, _ = doubler_file(tmp_path, [T / 4])
    result = run(path, "--fin", FIN).ok()
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(50, abs=1e-6)
    assert result["fin_suppression_db"] == harmonics.FLOOR_DB
    assert result["h4_suppression_db"] == harmonics.FLOOR_DB


def test_square_at_fin_has_no_doubled_tone(tmp_path, run):
    """A 50% square at fin (no doubling): ratio 1, C(2 fin) = 0, so both suppressions read -FLOOR_DB."""
    pulses = mc.periodic_pulses(T, [(0.1 * T, 0.6 * T)], stop(12))
    path = mc.write_wrdata(tmp_path / "sq.txt", *mc.trapezoid(pulses, stop(12)))
    result = run(path, "--fin", FIN).ok(BASE)
    assert result["ratio"] == 1
    assert result["duty_pct"] == pytest.approx(50, abs=1e-6)
    assert result["fin_suppression_db"] == -harmonics.FLOOR_DB
    assert result["h4_suppression_db"] == -harmonics.FLOOR_DB


@pytest.mark.parametrize("d", [0.3, 0.7])
def test_pulse_train_at_fin(tmp_path, run, d):
    """Duty D at fin: |C2|/|C1| = |cos(pi D)| and |C2|/|C4| = 1/|cos(2 pi D)|, each with its edge sinc factors."""
    offsets = [(0.1 * T, (0.1 + d) * T)]
    pulses = mc.periodic_pulses(T, offsets, stop(12))
    path = mc.write_wrdata(tmp_path / "p.txt", *mc.trapezoid(pulses, stop(12), seed=5))
    result = run(path, "--fin", FIN).ok(BASE)
    fin_db, h4_db = exact(offsets)
    assert fin_db == pytest.approx(db(abs(math.cos(math.pi * d))), abs=0.02)
    assert h4_db == pytest.approx(-db(abs(math.cos(2 * math.pi * d))), abs=0.05)
    assert result["ratio"] == 1
    assert result["duty_pct"] == pytest.approx(100 * d, abs=1e-6)
    assert result["fin_suppression_db"] == pytest.approx(fin_db, abs=1e-3)
    assert result["h4_suppression_db"] == pytest.approx(h4_db, abs=1e-3)


# ---------------------------------------------------------------------------------------------------------------
# Duty and the fourth harmonic


@pytest.mark.parametrize("fin", [5.4e8, 6.6e8])
@pytest.mark.parametrize("d", [0.3, 0.45, 0.55, 0.6])
def test_duty_sets_fourth_harmonic(tmp_path, run, d, fin):
    """Pulses of duty D at 2 fin: |C(4 fin)|/|C(2 fin)| = |cos(pi D)|, duty_pct = 100 D, no fin component."""
    path, offsets = doubler_file(tmp_path, [d / (2 * fin)], fin=fin, seed=int(100 * d))
    result = run(path, "--fin", fin).ok()
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(100 * d, abs=1e-6)
    assert result["h4_suppression_db"] == pytest.approx(-db(abs(math.cos(math.pi * d))), abs=0.05)
    assert result["h4_suppression_db"] == pytest.approx(exact(offsets, fin)[1], abs=1e-3)
    assert result["fin_suppression_db"] == harmonics.FLOOR_DB


def test_threshold_moves_the_edges(tmp_path, run, monkeypatch):
    """A crossing of a linear edge moves by edge (vth/A - 1/2): the width by twice that, against the rise."""
    width = 0.5 * T / 2
    path, _ = doubler_file(tmp_path, [width])
    high = run(path, "--fin", FIN, "--vth", 1.35).ok()
    assert high["duty_pct"] == pytest.approx(100 * (width - 2 * mc.EDGE * 0.25) / (T / 2), abs=1e-6)
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")  # vth = 0.81 V
    low = run(path, "--fin", FIN).ok()
    assert low["duty_pct"] == pytest.approx(100 * (width + 2 * mc.EDGE * 0.05) / (T / 2), abs=1e-6)
    assert low["h4_suppression_db"] == high["h4_suppression_db"]  # the spectrum does not depend on vth


def test_smooth_waveform(tmp_path, run):
    """Sines, finely sampled: 0.9 at 2 fin, 0.009 at fin, 0.045 at 4 fin give 40.00 and 26.02 dB."""
    t, v = mc.sines(stop(12), FIN, [(2, 0.9, 0.0), (1, 0.009, 0.3), (4, 0.045, 0.0)])
    path = mc.write_wrdata(tmp_path / "sine.txt", t, v)
    result = run(path, "--fin", FIN, "--vth", 0.9).ok()
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(50, abs=0.05)
    assert result["fin_suppression_db"] == pytest.approx(40, abs=0.01)
    assert result["h4_suppression_db"] == pytest.approx(db(20), abs=0.01)


# ---------------------------------------------------------------------------------------------------------------
# Alternate pulse widths and the fin component


def alternating(dw, order, style):
    """One input period's (rise, fall) pairs for a width difference dw between alternate pulses.

    In the XOR doubler the comparator's edge is at the same end of every pulse, so a threshold error of the
    comparator moves the same kind of edge of both pulses, oppositely. Style "fall": the falling
    edges make the widths (rising edges on the T/2 grid); style "rise": the rising edges do. Style "mixed" moves
    the fall of one pulse and the rise of the other, edges of opposite kind. Order "w2w1" swaps which pulse is
    the wider.
    """
    first, sign = 0.1 * T, 1 if order == "w1w2" else -1
    half = sign * dw / 2
    return {
        "fall": [(first, first + T / 4 + half), (first + T / 2, first + 3 * T / 4 - half)],
        "rise": [(first - half, first + T / 4), (first + T / 2 + half, first + 3 * T / 4)],
        "mixed": [(first, first + T / 4 + half), (first + T / 2 + half, first + 3 * T / 4)],
    }[style]


def train_file(path, offsets, periods=12, seed=1):
    """Write the trapezoid train with one input period's (rise, fall) offsets, ending `periods` after 20 ns."""
    pulses = mc.periodic_pulses(T, offsets, stop(periods))
    return mc.write_wrdata(path, *mc.trapezoid(pulses, stop(periods), seed=seed))


def test_drift_and_window_start(tmp_path, run):
    """A drift a t on a train, window starting between samples: C(f) = C_train(f) exp(j w ts) + a j / w, with ts
    the window start (the time origin of the coefficients); exercises the unequal end values and the start."""
    offsets = alternating(10e-12, "w1w2", "fall")
    pulses = mc.periodic_pulses(T, offsets, stop(12))
    t, v = mc.trapezoid(pulses, stop(12), seed=4)
    slope = 0.05 / 10e-9  # V/s
    path = mc.write_wrdata(tmp_path / "drift.txt", t, v + slope * t)
    t_start = stop(12) - 12 * T
    c1, c2, c4 = (mc.trapezoid_coefficient(offsets, T, k * FIN) * np.exp(2j * math.pi * k * FIN * t_start)
                  + slope * 1j / (2 * math.pi * k * FIN) for k in (1, 2, 4))
    direct = harmonics.fourier(*harmonics.window(*harmonics.read_wrdata(path), FIN, 20e-9)[:2], [FIN, 2 * FIN])
    assert direct == pytest.approx([c1, c2], rel=1e-8)
    result = run(path, "--fin", FIN).ok()
    assert result["ratio"] == 2
    assert result["fin_suppression_db"] == pytest.approx(db(abs(c2 / c1)), abs=1e-4)
    assert result["h4_suppression_db"] == pytest.approx(db(abs(c2 / c4)), abs=1e-4)
    assert abs(db(abs(c2 / c1)) - exact(offsets)[0]) > 0.1  # the drift is seen


@pytest.mark.parametrize("style", ["fall", "rise"])
@pytest.mark.parametrize("dw", [10e-12, 20e-12])
def test_alternating_widths_both_orders(tmp_path, run, dw, style):
    """w1, w2, w1, ... and w2, w1, w2, ...: the same fin suppression, the exact Fourier figure for that dw."""
    offsets = alternating(dw, "w1w2", style)
    one = train_file(tmp_path / "w1w2.txt", offsets, seed=11)
    other = train_file(tmp_path / "w2w1.txt", alternating(dw, "w2w1", style), seed=12)
    a, b = run(one, "--fin", FIN).ok(), run(other, "--fin", FIN).ok()
    fin_db = exact(offsets)[0]
    assert a["fin_suppression_db"] == pytest.approx(b["fin_suppression_db"], abs=0.01)
    assert a["fin_suppression_db"] == pytest.approx(fin_db, abs=0.01)
    # the small-dw relation |C(fin)|/|C(2 fin)| = pi dw / T, within the edges' and the sine's corrections
    assert fin_db == pytest.approx(db(T / (math.pi * dw)), abs=0.05)
    # a factor of 2 in dw would read 6 dB off: the check above is 600 times tighter
    assert abs(a["fin_suppression_db"] - exact(alternating(2 * dw, "w1w2", style))[0]) > 5
    for result in (a, b):
        assert result["ratio"] == 2
        assert result["duty_pct"] == pytest.approx(50, abs=1e-6)


@pytest.mark.parametrize("dw", [10e-12, 20e-12])
def test_edge_kind_is_seen(tmp_path, run, dw):
    """The same dw made by edges of opposite kind (the fall of one pulse, the rise of the next) reads
    20 log10(sqrt 2) = 3.01 dB better than pi dw / T: a swapped edge in the extractor would show here."""
    same = run(train_file(tmp_path / "same.txt", alternating(dw, "w1w2", "fall")), "--fin", FIN).ok()
    mixed = run(train_file(tmp_path / "mixed.txt", alternating(dw, "w1w2", "mixed")), "--fin", FIN).ok()
    assert mixed["fin_suppression_db"] == pytest.approx(exact(alternating(dw, "w1w2", "mixed"))[0], abs=0.01)
    assert mixed["fin_suppression_db"] == pytest.approx(db(math.sqrt(2) * T / (math.pi * dw)), abs=0.05)
    assert mixed["fin_suppression_db"] - same["fin_suppression_db"] == pytest.approx(db(math.sqrt(2)), abs=0.05)
    half = dw / 2  # the periods are T/2 + half and T/2 - half: the mean of the two ratios
    ratios = ((T / 4 + half) / (T / 2 + half), (T / 4 - half) / (T / 2 - half))
    assert mixed["duty_pct"] == pytest.approx(50 * sum(ratios), abs=1e-6)


def test_equal_pulses_give_the_floor(tmp_path, run):
    """Equal pulses: the fin component is numerical residue, and the figure is the stated floor, 100 dB."""
    assert harmonics.FLOOR_DB == 100
    path, _ = doubler_file(tmp_path, [0.47 * T / 2], seed=21)
    result = run(path, "--fin", FIN).ok()
    assert result["fin_suppression_db"] == harmonics.FLOOR_DB
    assert "fin_suppression_db = 100\n" in result.out
    assert "FLOOR_DB (100 dB)" in harmonics.__doc__


@pytest.mark.parametrize("dw", [1e-12, 0.01e-12])
def test_floor_does_not_hide_a_real_dw(tmp_path, run, dw):
    """DR-3: 1 ps (53.7 dB) and even 10 fs (93.7 dB) of alternate-pulse width difference at 0.66 GHz read their
    exact figure, below the floor."""
    path, offsets = doubler_file(tmp_path, [T / 4 + dw / 2, T / 4 - dw / 2], seed=31)
    result = run(path, "--fin", FIN).ok()
    assert result["fin_suppression_db"] == pytest.approx(exact(offsets)[0], abs=0.01)
    assert result["fin_suppression_db"] == pytest.approx(db(T / (math.pi * dw)), abs=0.05)
    assert result["fin_suppression_db"] < harmonics.FLOOR_DB - 5


# ---------------------------------------------------------------------------------------------------------------
# Edges per period and the window


def test_missing_pulse_lowers_the_ratio(tmp_path, run):
    pulses = mc.periodic_pulses(T, [(0.1 * T, 0.35 * T), (0.6 * T, 0.85 * T)], stop(12))
    del pulses[-6]
    path = mc.write_wrdata(tmp_path / "miss.txt", *mc.trapezoid(pulses, stop(12)))
    result = run(path, "--fin", FIN).ok(BASE)
    assert result["ratio"] == pytest.approx(23 / 12, abs=1e-7)
    assert result["ratio"] < 2
    assert result["fin_suppression_db"] < 25


def test_window_ends_at_the_last_sample(tmp_path, run):
    """--from leaves 8.6 periods: the window is the last 8, so a pulse missing before them is not counted."""
    t_stop = stop(12)
    pulses = mc.periodic_pulses(T, [(0.1 * T, 0.35 * T), (0.6 * T, 0.85 * T)], t_stop)
    t_from = t_stop - 8.6 * T
    early = [p for p in pulses if t_from + 0.05 * T < p[0] - mc.EDGE and p[1] + mc.EDGE < t_stop - 8 * T][0]
    pulses.remove(early)
    path = mc.write_wrdata(tmp_path / "early.txt", *mc.trapezoid(pulses, t_stop))
    result = run(path, "--fin", FIN, "--from", t_from).ok()
    assert result["ratio"] == 2
    assert result["fin_suppression_db"] == harmonics.FLOOR_DB
    assert run(path, "--fin", FIN, "--from", t_from - T).ok(BASE)["ratio"] == pytest.approx(17 / 9, abs=1e-7)


def test_eight_periods_are_enough_seven_are_not(tmp_path, run):
    t, v, _ = mc.doubler(FIN, [T / 4], 20e-9 + 8.001 * T)
    assert run(mc.write_wrdata(tmp_path / "eight.txt", t, v), "--fin", FIN).ok()["ratio"] == 2
    t, v, _ = mc.doubler(FIN, [T / 4], 20e-9 + 7.999 * T)
    run(mc.write_wrdata(tmp_path / "seven.txt", t, v), "--fin", FIN).failed(r"only 7 whole input period")


def test_column_choice(tmp_path, run):
    """The first column after time unless --column names another."""
    t, v, _ = mc.doubler(FIN, [T / 4], stop(12))
    other = np.interp(t, *mc.trapezoid(mc.periodic_pulses(T, [(0.1 * T, 0.6 * T)], stop(12)), stop(12)))
    path = mc.write_wrdata(tmp_path / "two.txt", t, v, extra={"v(sq_tap)": other})
    assert run(path, "--fin", FIN).ok()["ratio"] == 2
    assert run(path, "--fin", FIN, "--column", "v(sq_tap)").ok(BASE)["ratio"] == 1
    run(path, "--fin", FIN, "--column", "v(nope)").failed(r"no column 'v\(nope\)'")


def test_repeated_time_keeps_the_later_row(tmp_path, run):
    path, _ = doubler_file(tmp_path, [T / 4 + 5e-12, T / 4 - 5e-12])
    lines = path.read_text().splitlines(keepends=True)
    stamp = lines[400].split()[0]
    twice = lines[:400] + [f" {stamp}  7.0000000000e-01 \n"] + lines[400:]
    copy = tmp_path / "twice.txt"
    copy.write_text("".join(twice))
    t, v = harmonics.read_wrdata(copy)
    assert np.all(np.diff(t) > 0) and len(t) == len(lines) - 1
    assert v[399] == float(lines[400].split()[1])
    assert run(copy, "--fin", FIN).ok().figures == run(path, "--fin", FIN).ok().figures


# ---------------------------------------------------------------------------------------------------------------
# Alternate-edge errors e_r and e_f
#
# The default window opens 0.57 T into the train's period (20 ns is 13.2 input periods and stop() adds 0.37), so
# its first rising and first falling edge, the anchors, are those of the second pulse of mc.doubler_offsets.
# Moving an edge of the first pulse by s then reads +s, moving one of the second pulse reads -s.


def moved(shift, pulse, **options):
    """doubler_offsets with the rise and the fall of one pulse (0 or 1) moved by shift = (rise, fall), in s."""
    rise, fall = [0.0, 0.0], [0.0, 0.0]
    rise[pulse], fall[pulse] = shift
    return mc.doubler_offsets(T, rise, fall, **options)


def expected_duty(offsets, period=T):
    """Duty in % of a two-pulse period: the mean of each pulse's width over its spacing to the next rise."""
    (r0, f0), (r1, f1) = offsets
    return 50 * ((f0 - r0) / (r1 - r0) + (f1 - r1) / (r0 + period - r1))


def ps(seconds):
    return 1e12 * seconds


@pytest.mark.parametrize("pulse", [0, 1], ids=["first-pulse", "second-pulse"])
@pytest.mark.parametrize("shift", [(3e-12, 0.0), (0.0, 4e-12), (2e-12, -5e-12)], ids=["rise", "fall", "both"])
def test_alternate_edge_errors(tmp_path, run, shift, pulse):
    """Rising edges only, falling edges only, and both by different amounts, with the moved edge in the first or
    the second pulse of the period: e_r_ps and e_f_ps read the shifts with their signs, 0 for a kind left alone."""
    offsets = moved(shift, pulse)
    result = run(train_file(tmp_path / "e.txt", offsets, seed=41 + pulse), "--fin", FIN).ok()
    sign = 1 if pulse == 0 else -1
    for name, size in zip(("e_r_ps", "e_f_ps"), shift):
        assert result[name] == pytest.approx(sign * ps(size), abs=0.05)
        if size:
            assert math.copysign(1, result[name]) == sign * math.copysign(1, size)
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(expected_duty(offsets), abs=1e-6)
    assert result["fin_suppression_db"] == pytest.approx(exact(offsets)[0], abs=0.01)


@pytest.mark.parametrize("e_r, e_f", [(4e-12, 1e-12), (1.5e-12, -5e-12), (-3e-12, 3e-12), (2.5e-12, 0.5e-12),
                                      (6e-12, -2e-12)])
def test_alternate_errors_set_the_fin_component(tmp_path, run, e_r, e_f):
    """|C(fin)| / |C(2 fin)| = pi sqrt(e_r^2 + e_f^2) / T from the printed e_r_ps and e_f_ps, within 0.5 dB.

    The two kinds' fin components are in quadrature. Errors on one edge kind would add in line (|e_r| + |e_f| or
    ||e_r| - |e_f||), and a factor of 2 is 6 dB: each of these misses the figure by more than 1 dB here.
    """
    offsets = mc.doubler_offsets(T, (e_r, 0.0), (e_f, 0.0))
    result = run(train_file(tmp_path / "law.txt", offsets, seed=51), "--fin", FIN).ok()
    assert result["e_r_ps"] == pytest.approx(ps(e_r), abs=0.05)
    assert result["e_f_ps"] == pytest.approx(ps(e_f), abs=0.05)
    rise, fall = 1e-12 * result["e_r_ps"], 1e-12 * result["e_f_ps"]

    def law(error):
        return db(T / (math.pi * error))

    fin_db = result["fin_suppression_db"]
    assert law(math.hypot(rise, fall)) == pytest.approx(fin_db, abs=0.5)
    for wrong in (2 * math.hypot(rise, fall), abs(rise) + abs(fall), abs(abs(rise) - abs(fall))):
        assert wrong < 1e-15 or abs(law(wrong) - fin_db) > 1


# ---------------------------------------------------------------------------------------------------------------
# Two windows (--windows 2)
#
# A file that ends at stop(2 N) holds 2 N + 0.37 periods after 20 ns: the span opens 0.37 T after 20 ns, at the
# single window's phase (the second pulse's edges are the anchors), and the later window N periods after that.

WINDOW = 10  # input periods in each window
TWO = NAMES + ["settle_duty_pp", "settle_e_r_ps", "settle_e_f_ps"]


def span_starts(periods=WINDOW):
    """(earlier, later) window starts of a file that ends at stop(2 periods)."""
    t_stop = stop(2 * periods)
    return t_stop - 2 * periods * T, t_stop - periods * T


STEPS = {  # ((rise, fall) shift of the first pulse, duty) in the earlier and in the later window
    "e_r down": (((3e-12, -1e-12), 0.5), ((1e-12, -1e-12), 0.5)),
    "e_r up": (((1e-12, -1e-12), 0.5), ((3e-12, -1e-12), 0.5)),
    "e_r sign": (((2e-12, -1e-12), 0.5), ((-1.5e-12, -1e-12), 0.5)),
    "e_f down": (((2e-12, 4e-12), 0.5), ((2e-12, 1.5e-12), 0.5)),
    "e_f up": (((2e-12, 1.5e-12), 0.5), ((2e-12, 4e-12), 0.5)),
    "duty down": (((2e-12, -1e-12), 0.5), ((2e-12, -1e-12), 0.47)),
    "duty up": (((2e-12, -1e-12), 0.47), ((2e-12, -1e-12), 0.5)),
}


@pytest.mark.parametrize("case", list(STEPS))
def test_two_windows_see_a_step(tmp_path, run, case):
    """Spacing errors or duty that step at the later window's start, each way: the later window's figures, and
    settle figures that are the known differences."""
    (shift_1, duty_1), (shift_2, duty_2) = STEPS[case]
    before, after = moved(shift_1, 0, duty=duty_1), moved(shift_2, 0, duty=duty_2)
    t_stop = stop(2 * WINDOW)
    pulses = mc.stepped_pulses(T, before, after, span_starts()[1], t_stop)
    path = mc.write_wrdata(tmp_path / "step.txt", *mc.trapezoid(pulses, t_stop, seed=62))
    result = run(path, "--fin", FIN, "--windows", 2).ok(TWO)
    for name, earlier, later in zip(("e_r", "e_f"), shift_1, shift_2):
        assert result[f"{name}_ps"] == pytest.approx(ps(later), abs=0.05)
        assert result[f"settle_{name}_ps"] == pytest.approx(ps(abs(later - earlier)), abs=0.05)
    assert result["duty_pct"] == pytest.approx(expected_duty(after), abs=1e-6)
    assert result["settle_duty_pp"] == pytest.approx(abs(expected_duty(after) - expected_duty(before)), abs=1e-6)
    assert result["fin_suppression_db"] == pytest.approx(exact(after)[0], abs=0.01)
    assert result["h4_suppression_db"] == pytest.approx(exact(after)[1], abs=0.01)
    assert result["ratio"] == 2


def test_two_windows_of_a_steady_train(tmp_path, run):
    """A steady train settles to 0, and the later window reads exactly what a single window over it reads."""
    path = train_file(tmp_path / "steady.txt", moved((3e-12, -2e-12), 1, duty=0.46), periods=2 * WINDOW, seed=71)
    two = run(path, "--fin", FIN, "--windows", 2).ok(TWO)
    one = run(path, "--fin", FIN, "--from", span_starts()[1] - T / 2).ok()
    assert {name: two[name] for name in NAMES} == one.figures
    assert two["e_r_ps"] == pytest.approx(-3, abs=0.05) and two["e_f_ps"] == pytest.approx(2, abs=0.05)
    assert two["settle_duty_pp"] < 1e-6
    assert two["settle_e_r_ps"] < 1e-3 and two["settle_e_f_ps"] < 1e-3


def test_two_windows_need_eight_periods_each(tmp_path, run):
    t, v, _ = mc.doubler(FIN, [T / 4], 20e-9 + 16.001 * T)
    assert run(mc.write_wrdata(tmp_path / "sixteen.txt", t, v), "--fin", FIN, "--windows", 2).ok(TWO)["ratio"] == 2
    t, v, _ = mc.doubler(FIN, [T / 4], 20e-9 + 15.999 * T)
    path = mc.write_wrdata(tmp_path / "fifteen.txt", t, v)
    run(path, "--fin", FIN, "--windows", 2).failed(r"only 7 whole input period.* in each of 2 windows")
    assert run(path, "--fin", FIN).ok()["ratio"] == 2


@pytest.mark.parametrize("where", [-1, 0, 1], ids=["before", "at", "after"])
@pytest.mark.parametrize("kind", [0, 1], ids=["rising", "falling"])
def test_edge_at_the_later_window_start(tmp_path, run, kind, where):
    """An edge exactly at the later window's start, or 10 fs to either side, keeps both signs.

    Near the span's start the same edge is nudged into the earlier window (before, at) or out of it (after), so
    that in the off-centre cases each window opens on an edge of the other pulse: anchors taken window by window
    would flip the sign of the later window and read a settle figure of twice the error.
    """
    step = 10e-15
    early, late = span_starts()
    t_stop = stop(2 * WINDOW)
    first = ((late % T) + where * step) / T - (0.25 if kind else 0)  # the first pulse's edge of this kind at `late`
    offsets = mc.doubler_offsets(T, (0.0, 3e-12), (0.0, -2e-12), first=first)
    nudge = (step if where <= 0 else -step) - where * step
    pulses = [(r + nudge, f + nudge) if r < early + T / 2 else (r, f)
              for r, f in mc.periodic_pulses(T, offsets, t_stop)]
    path = mc.write_wrdata(tmp_path / "edge.txt", *mc.trapezoid(pulses, t_stop, seed=81))

    edges = np.array(sorted(pulse[kind] for pulse in pulses))
    opening = [edges[edges > start][0] for start in (early, late)]
    if where:
        assert abs((opening[1] - opening[0]) / T - round((opening[1] - opening[0]) / T)) > 0.25

    result = run(path, "--fin", FIN, "--windows", 2).ok(TWO)
    anchored = 1 if where <= 0 else -1  # +1 where the first pulse's edge anchors this kind
    expected = (3 * anchored, -2) if kind == 0 else (-3, -2 * anchored)
    assert result["e_r_ps"] == pytest.approx(expected[0], abs=0.05)
    assert result["e_f_ps"] == pytest.approx(expected[1], abs=0.05)
    assert result["settle_e_r_ps"] < 0.01 and result["settle_e_f_ps"] < 0.01
    # where a window's two ends lie on opposite sides of vth, its duty counts one output period fewer
    assert result["settle_duty_pp"] < 0.05
    assert result["ratio"] == pytest.approx(2, abs=0.1)


def missing(window):
    """A 25% pulse train at 2 fin over 2 WINDOW periods, one pulse taken out mid-way through a window (0 or 1)."""
    t_stop = stop(2 * WINDOW)
    pulses = mc.periodic_pulses(T, [(0.1 * T, 0.35 * T), (0.6 * T, 0.85 * T)], t_stop)
    middle = span_starts()[window] + WINDOW * T / 2
    pulses.remove(next(p for p in pulses if p[0] > middle))
    return mc.trapezoid(pulses, t_stop)


def square_at_fin():
    return mc.trapezoid(mc.periodic_pulses(T, [(0.1 * T, 0.6 * T)], stop(2 * WINDOW)), stop(2 * WINDOW))


def late_start():
    """A doubler that starts pulsing half-way through a single window of 2 WINDOW periods."""
    t_stop = stop(2 * WINDOW)
    pulses = mc.periodic_pulses(T, [(0.1 * T, 0.35 * T), (0.6 * T, 0.85 * T)], t_stop)
    return mc.trapezoid([p for p in pulses if p[0] > t_stop - WINDOW * T], t_stop)


SHORT = 100 * (18 * 0.5 + 0.25) / 19  # duty of a window with one pulse missing: one output period of T, T/4 high
NOT_DOUBLING = {  # waveform, --windows, the figures printed, known figures
    "square at fin": (square_at_fin, 1, BASE, {"ratio": 1, "duty_pct": 50, "fin_suppression_db": -100}),
    "square at fin, two windows": (square_at_fin, 2, BASE + ["settle_duty_pp"],
                                   {"ratio": 1, "duty_pct": 50, "settle_duty_pp": 0}),
    "pulses from mid-window": (late_start, 1, BASE, {"ratio": 1}),
    "pulse missing from the later window": (lambda: missing(1), 2, BASE + ["settle_duty_pp"],
                                            {"ratio": 1.9, "duty_pct": SHORT, "settle_duty_pp": 50 - SHORT}),
    "pulse missing from the earlier window": (lambda: missing(0), 2, NAMES + ["settle_duty_pp"],
                                              {"ratio": 2, "duty_pct": 50, "settle_duty_pp": 50 - SHORT,
                                               "e_r_ps": 0, "e_f_ps": 0}),
}


@pytest.mark.parametrize("case", list(NOT_DOUBLING))
def test_unpaired_edges_print_no_e(tmp_path, run, case):
    """Edges that do not pair print no e figure for that window and no settle_e figure; the other figures are
    printed as ever."""
    make, windows, names, known = NOT_DOUBLING[case]
    path = mc.write_wrdata(tmp_path / "odd.txt", *make())
    result = run(path, "--fin", FIN, "--windows", windows).ok(names)
    for name, value in known.items():
        assert result[name] == pytest.approx(value, abs=1e-5), name


# ---------------------------------------------------------------------------------------------------------------
# Bad files and settings: exit code 2, one line on stderr, no figure


def good_text():
    t, v, _ = mc.doubler(FIN, [T / 4], stop(12))
    return mc.wrdata_text(t, {"v(lo_out)": v})


def edit_lines(text, index, new):
    lines = text.splitlines(keepends=True)
    lines[index:index + 1] = new
    return "".join(lines)


BAD_FILES = {
    "cut mid-number": (lambda s: s[:-10], r"truncated"),
    "cut in the exponent": (lambda s: s[:-5], r"truncated"),
    "cut after a whole line": (lambda s: s[:-1], r"truncated"),
    "text line inside": (lambda s: edit_lines(s, 300, [s.splitlines(True)[300], "Warning: timestep too small\n"]),
                         r"line 302 is garbled \(not numbers\)"),
    "three columns": (lambda s: edit_lines(s, 300, [" 1.0e-9  0.5  0.5 \n"]), r"line 301 is garbled \(3 columns"),
    "one column": (lambda s: edit_lines(s, 300, [" 1.0e-9 \n"]), r"line 301 is garbled \(1 columns"),
    "blank line": (lambda s: edit_lines(s, 300, ["\n"]), r"line 301 is garbled"),
    "nan": (lambda s: edit_lines(s, 300, [" 1.0e-9  nan \n"]), r"line 301 is garbled"),
    "overflow": (lambda s: edit_lines(s, 300, [s.splitlines()[300].split()[0] + " 1e999\n"]),
                 r"line 301 .*out of range"),
    "time goes back": (lambda s: edit_lines(s, 300, [s.splitlines(True)[301], s.splitlines(True)[300]]),
                       r"line 302: time .* goes back"),
    "empty": (lambda s: "", r"empty"),
    "blank": (lambda s: "\n\n", r"empty"),
    "header only": (lambda s: s.splitlines(True)[0], r"0 data row"),
    "no header": (lambda s: "".join(s.splitlines(True)[1:]), r"no header"),
    "not time first": (lambda s: " v(lo_out) time\n" + "".join(s.splitlines(True)[1:]), r"is not 'time'"),
    "binary": (lambda s: s[:100] + "\x00\xff" + s[100:], r"garbled|not a text"),
    "flat": (lambda s: " time v(lo_out)\n" + "".join(f" {i * 1e-11:.10e}  9.0e-01 \n" for i in range(5000)),
             r"no edges"),
}


@pytest.mark.parametrize("case", list(BAD_FILES))
def test_bad_file_fails(tmp_path, run, case):
    make, words = BAD_FILES[case]
    path = tmp_path / "lo_out.txt"
    path.write_bytes(make(good_text()).encode("latin-1"))
    run(path, "--fin", FIN).failed(words)


def test_missing_file_fails(tmp_path, run):
    run(tmp_path / "none.txt", "--fin", FIN).failed(r"no waveform file .*none\.txt")


@pytest.mark.parametrize("args, words", [
    ([], r"no input frequency"),
    (["--fin", "0.66GHz"], r"--fin '0.66GHz' is not a number"),
    (["--fin", "0"], r"not a positive"),
    (["--fin", FIN, "--from", "1e-6"], r"ends at .* before the window's start"),
    (["--fin", FIN, "--vth", "x"], r"--vth"),
    (["--fin", FIN, "--bogus"], r"unrecognized arguments"),
    (["--fin", FIN, "--windows", "3"], r"--windows: invalid choice"),
])
def test_bad_settings_fail(tmp_path, run, args, words):
    path, _ = doubler_file(tmp_path, [T / 4])
    run(path, *args).failed(words)


def test_defaults_need_signoff_dir(run):
    run("--fin", FIN).failed(r"\$SIGNOFF_DIR is not set")


# ---------------------------------------------------------------------------------------------------------------
# The command line as the sign-off tool runs it: from the project's root, with SIGNOFF_DIR and SIGNOFF_FIN


def command(args, **settings):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")} | settings
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    return Result(done.returncode, done.stdout, done.stderr)


def test_command_line_with_signoff_settings(tmp_path, run):
    path, offsets = doubler_file(tmp_path, [T / 4 + 5e-12, T / 4 - 5e-12])
    result = command([], SIGNOFF_DIR=str(tmp_path), SIGNOFF_FIN=repr(FIN), SIGNOFF_VDD="1.8").ok()
    assert result.out.splitlines()[0] == "ratio = 2"
    assert result["fin_suppression_db"] == pytest.approx(exact(offsets)[0], abs=0.01)
    assert result.figures == run(path, "--fin", FIN).ok().figures


def test_command_line_failures(tmp_path):
    command([], SIGNOFF_DIR=str(tmp_path), SIGNOFF_FIN="6.6e8").failed(r"no waveform file .*lo_out\.txt")
    doubler_file(tmp_path, [T / 4])
    command([], SIGNOFF_DIR=str(tmp_path)).failed(r"no input frequency")


def test_command_line_help():
    done = subprocess.run([sys.executable, str(SCRIPT), "--help"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    text = " ".join(done.stdout.split())
    assert "clipped to +-100 dB" in text
    assert "--windows" in text and "settle_e_r_ps" in text


# ---------------------------------------------------------------------------------------------------------------
# What ngspice itself writes


@pytest.mark.parametrize("digits", [None, 10])
def test_ngspice_wrdata(tmp_path, run, digits):
    """A PWL source with alternating pulse widths, written by ngspice with the doubler bench's wrdata lines
    (signoff's start-up file sets numdgt=10): its own header, number format and adaptive steps."""
    assert shutil.which("ngspice"), "ngspice is needed to check the format it writes"
    dw = 10e-12
    offsets = [(0.1 * T, 0.1 * T + T / 4 + dw / 2), (0.6 * T, 0.6 * T + T / 4 - dw / 2)]
    t_stop = stop(10)
    pulses = mc.periodic_pulses(T, offsets, t_stop)
    knots = ["0 0"] + [f"{t:.12e} {v}" for r, f in pulses for t, v in
                       ((r - 1e-11, 0), (r + 1e-11, 1.8), (f - 1e-11, 1.8), (f + 1e-11, 0))]
    deck = "\n".join([
        "pwl pulses into wrdata",
        "vout lo_out 0 pwl(" + knots[0],
        *[f"+ {knot}" for knot in knots[1:]],
        "+ )",
        "rload lo_out 0 1k",
        ".control",
        *([f"set numdgt={digits}"] if digits else []),
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 10p {t_stop:.6e}",
        "wrdata lo_out.txt v(lo_out)",
        ".endc",
        ".end",
    ])
    (tmp_path / "pwl.sp").write_text(deck + "\n")
    done = subprocess.run(["ngspice", "-b", "pwl.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    result = run(tmp_path / "lo_out.txt", "--fin", FIN).ok()
    assert result["ratio"] == 2
    assert result["duty_pct"] == pytest.approx(50, abs=1e-3)
    assert result["fin_suppression_db"] == pytest.approx(exact(offsets)[0], abs=0.01)
    assert result["h4_suppression_db"] > 60
