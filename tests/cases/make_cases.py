#!/usr/bin/env python3
"""Known-answer waveforms for the harmonic extractor (scripts/harmonics.py), in ngspice's wrdata format.

The tests import this module and write their cases into pytest's tmp_path; nothing generated is committed.
Run as a script, it writes a few example files into a folder for a look by hand:

    python3 tests/cases/make_cases.py OUT_DIR

Waveforms are trapezoid pulse trains (finite linear edges, mid-level crossings at the given edge times) sampled
at non-uniform, seeded random times that include every corner of the trapezoids, so the piecewise-linear
waveform through the samples is the ideal train itself, and its Fourier coefficients are known in closed form
(trapezoid_coefficient). A smooth sum of sines, finely and randomly sampled, is the one case that is not
piecewise linear.
"""

import math
import sys
from pathlib import Path

import numpy as np

AMP = 1.8  # V, rail to rail
EDGE = 20e-12  # s, 0 to 100% linear edge time of the trapezoids


def periodic_pulses(period, offsets, t_stop, t_first=0.0):
    """Absolute (rise, fall) mid-level times: one pulse per (rise, fall) offset pair in each period up to t_stop."""
    pulses = []
    m = 0
    while t_first + m * period < t_stop:
        base = t_first + m * period
        pulses += [(base + rise, base + fall) for rise, fall in offsets]
        m += 1
    return pulses


def stepped_pulses(period, before, after, t_step, t_stop):
    """Absolute (rise, fall) times: the offsets `before` in pulses rising before t_step, `after` from t_step on.

    No pulse may straddle t_step, so that the waveform on each side of it is one periodic train.
    """
    pulses = [p for p in periodic_pulses(period, before, t_stop) if p[0] < t_step]
    pulses += [p for p in periodic_pulses(period, after, t_stop) if p[0] >= t_step]
    assert not any(rise < t_step < fall for rise, fall in pulses), "a pulse straddles the step"
    return pulses


def trapezoid(pulses, t_stop, edge=EDGE, amp=AMP, seed=1, flat_step=40e-12, edge_points=2):
    """Sample a train of trapezoid pulses (low 0, high amp) at non-uniform times from 0 to t_stop.

    pulses: absolute (rise, fall) mid-level crossing times, in order, each pulse wider than edge. Every corner
    (rise -+ edge/2, fall -+ edge/2) inside [0, t_stop] is a sample; random extra samples, about one per
    flat_step on the flat parts and up to edge_points on each edge, stand for ngspice's adaptive steps.
    """
    knot_t, knot_v = [0.0], [0.0]
    for rise, fall in pulses:
        assert fall - rise > edge and rise - edge / 2 > knot_t[-1], "pulses overlap"
        knot_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        knot_v += [0.0, amp, amp, 0.0]
    knot_t.append(max(knot_t[-1], t_stop) + 1e-9)
    knot_v.append(0.0)
    knot_t, knot_v = np.array(knot_t), np.array(knot_v)

    rng = np.random.default_rng(seed)
    inside = knot_t[(knot_t >= 0) & (knot_t < t_stop)]
    times = [inside, [t_stop]]
    bounds = np.append(inside, t_stop)
    for left, right in zip(bounds[:-1], bounds[1:]):
        span = right - left
        most = edge_points if span <= edge * 1.0001 else int(math.ceil(span / flat_step)) + 1
        count = int(rng.integers(0, most + 1))
        times.append(left + span * rng.uniform(0.02, 0.98, count))
    t = np.unique(np.concatenate(times))
    t = t[np.append(True, np.diff(t) > 1e-15)]  # keep printed times distinct
    return t, np.interp(t, knot_t, knot_v)


def trapezoid_coefficient(offsets, period, f, edge=EDGE, amp=AMP):
    """Fourier coefficient (1/period) integral v exp(-j 2 pi f t) dt of the periodic trapezoid train, f = k / period.

    A rectangle from a to b gives amp (exp(-j w a) - exp(-j w b)) / (j w period); a linear edge of duration
    edge is the rectangle convolved with a box of that width, which multiplies every term by sinc(f edge).
    """
    w = 2 * math.pi * f
    total = sum(np.exp(-1j * w * rise) - np.exp(-1j * w * fall) for rise, fall in offsets)
    return amp * total / (1j * w * period) * np.sinc(f * edge)


def sines(t_stop, fin, parts, offset=0.9, seed=1, mean_step=2e-12):
    """Sample offset + sum of a sin(2 pi k fin t + phase), parts = [(k, a, phase)], at random steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, int(t_stop / mean_step * 1.2) + 10) * mean_step
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = np.append(t[t < t_stop], t_stop)
    v = offset + sum(a * np.sin(2 * math.pi * k * fin * t + phase) for k, a, phase in parts)
    return t, v


def wrdata_text(t, columns):
    """Text as ngspice writes it with wr_singlescale, wr_vecnames and numdgt=10: header, then one row a sample."""
    names = ["time"] + list(columns)
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    data = np.column_stack([t] + [np.asarray(v, dtype=float) for v in columns.values()])
    lines += [" " + "  ".join(f"{x:.10e}" for x in row) + " " for row in data]
    return "\n".join(lines) + "\n"


def write_wrdata(path, t, v, name="v(lo_out)", extra=None):
    """Write one waveform (and any extra {name: values} columns) to path; return the path."""
    columns = {name: v} | dict(extra or {})
    Path(path).write_text(wrdata_text(t, columns))
    return Path(path)


def doubler(fin, widths, t_stop, first=0.1, **options):
    """Output of a doubler: pulses every half input period, widths cycling through `widths` (s).

    Rising edges sit at (first + m/2) T; returns (t, v, offsets) with offsets the (rise, fall) pairs of one input
    period, for trapezoid_coefficient.
    """
    period = 1.0 / fin
    half = period / 2
    offsets = [(first * period + i * half, first * period + i * half + w) for i, w in enumerate(widths)]
    if len(widths) == 1:
        offsets.append((offsets[0][0] + half, offsets[0][1] + half))
    t, v = trapezoid(periodic_pulses(period, offsets, t_stop), t_stop, **options)
    return t, v, offsets


def doubler_offsets(period, rise_shifts=(0.0, 0.0), fall_shifts=(0.0, 0.0), first=0.1, duty=0.5):
    """One input period's (rise, fall) pairs of a doubler with its edges moved: two pulses of `duty` (of half a
    period) rising at first T and first T + T/2, each edge then moved by its shift in s (pulse 1, pulse 2).

    Moving pulse 1's rise by +s makes the rising spacings T/2 - s and T/2 + s; moving pulse 2's makes them
    T/2 + s and T/2 - s. Either way the alternate rising edges are s off their even spacing.
    """
    half = period / 2
    return [(first * period + i * half + rise_shifts[i], first * period + i * half + duty * half + fall_shifts[i])
            for i in range(2)]


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().split("\n\n")[1], file=sys.stderr)
        return 2
    out = Path(argv[1])
    out.mkdir(parents=True, exist_ok=True)
    fin = 6.6e8
    period = 1 / fin
    t_stop = 20e-9 + 16 * period
    t, v, _ = doubler(fin, [period / 4], t_stop)
    write_wrdata(out / "doubler_equal.txt", t, v)
    t, v, _ = doubler(fin, [period / 4 + 5e-12, period / 4 - 5e-12], t_stop)
    write_wrdata(out / "doubler_dw10ps.txt", t, v)
    t, v, _ = doubler(fin, [0.45 * period / 2], t_stop)
    write_wrdata(out / "doubler_duty45.txt", t, v)
    t, v = trapezoid(periodic_pulses(period, [(0.1 * period, 0.6 * period)], t_stop), t_stop)
    write_wrdata(out / "square_at_fin.txt", t, v)
    print(f"wrote 4 files for fin = {fin:g} Hz into {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
