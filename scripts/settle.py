#!/usr/bin/env python3
"""Start-up settling of the self-biased stages, from the startup bench's ngspice wrdata file.

Input: the text file that benches/startup.sp writes with

    set wr_singlescale
    set wr_vecnames
    wrdata startup.txt v(vdd) v(xtop.xin.g) v(xtop.xcore.xcmp.cg)

(read with harmonics.read_wrdata, so the same strict checks apply: header, columns, numbers, line end, time order).

For each stage its bias is the mean of its gate node over each input period T = 1/fin: consecutive whole periods
aligned to end at the last sample, each mean integrated exactly for the piecewise-linear waveform through the
samples. Its final value is the mean of the last FINAL_PERIODS periods. A period's mean is taken to hold at the
end of its period (a causal running mean). The settle time is from the supply's first crossing of 90% of its
final value (the last sample of v(vdd)) to the end of the last period whose mean is more than BAND (10 mV) from
the final value, and 0 if none after the crossing is.

A stage that has not settled by the end of the run prints a failing settle time, the run's length plus 1 ns:
    - one of the last FINAL_PERIODS periods' means is more than BAND from the final value, or
    - the mean of the last FINAL_PERIODS periods differs from that of the FINAL_PERIODS before them by more than
      DRIFT (2 mV): the bias is still moving, so the final value itself is not yet known to within the band.

Figures, one a line as `name = number`:

    settle_<stage>_ns   each stage's settle time in ns (inbuf, cmpinv by default)
    settle_ns           the worst (largest) of them
    bias_<stage>_v      each stage's final bias in V

Errors (a file harmonics.read_wrdata refuses, a missing column, a supply that never reaches 90%, fewer than
2 FINAL_PERIODS whole periods after the crossing, no fin) print one line `settle: error: ...` on stderr and exit
with code 2; no figure is printed.
"""

import argparse
import os
import sys

import numpy as np

from harmonics import ExtractError, read_wrdata

BAND = 0.010  # V: a period's mean further than this from the final value is unsettled
DRIFT = 0.002  # V: largest change between the last two groups of FINAL_PERIODS means of a settled stage
FINAL_PERIODS = 8  # periods averaged for the final value
SUPPLY_FRACTION = 0.9  # the settle time starts where the supply first reaches this fraction of its final value
DEFAULT_FILE = "startup.txt"  # in $SIGNOFF_DIR
DEFAULT_SUPPLY = "v(vdd)"
DEFAULT_STAGES = (("inbuf", "v(xtop.xin.g)"), ("cmpinv", "v(xtop.xcore.xcmp.cg)"))


def supply_crossing(t, vdd, fraction=SUPPLY_FRACTION):
    """Return the first time v(vdd) reaches fraction x its last value, linearly interpolated."""
    final = vdd[-1]
    if not final > 0:
        raise ExtractError(f"the supply ends at {final:.6g} V: no supply to time from")
    level = fraction * final
    above = np.flatnonzero(vdd >= level)
    if len(above) == 0:
        raise ExtractError(f"the supply never reaches {fraction:.0%} of its final {final:.6g} V")
    i = int(above[0])
    if i == 0:
        return float(t[0])
    return float(t[i - 1] + (level - vdd[i - 1]) / (vdd[i] - vdd[i - 1]) * (t[i] - t[i - 1]))


def period_means(t, v, period):
    """Return (ends, means): the mean of v over each whole period, periods aligned to end at t[-1], oldest first."""
    count = int(np.floor((t[-1] - t[0]) / period * (1 + 1e-12)))
    if count < 1:
        raise ExtractError(f"the waveform spans {t[-1] - t[0]:.6g} s, less than one period of {period:.6g} s")
    edges = t[-1] - period * np.arange(count, -1, -1)
    edges[0] = max(edges[0], t[0])
    area = np.concatenate(([0.0], np.cumsum(0.5 * (v[1:] + v[:-1]) * np.diff(t))))
    # The integral is piecewise quadratic in time: take it exactly within the segment each edge falls in.
    seg = np.clip(np.searchsorted(t, edges, side="right") - 1, 0, len(t) - 2)
    dt = edges - t[seg]
    slope = (v[seg + 1] - v[seg]) / (t[seg + 1] - t[seg])
    at = area[seg] + v[seg] * dt + 0.5 * slope * dt * dt
    means = np.diff(at) / np.diff(edges)
    return edges[1:], means


def settle(t, v, period, t_start, band=BAND, drift=DRIFT, final_periods=FINAL_PERIODS):
    """Return (settle_s, final_v, settled) for one stage's gate node v(t)."""
    ends, means = period_means(t, v, period)
    after = np.count_nonzero(ends - period >= t_start)
    if after < 2 * final_periods:
        raise ExtractError(f"only {after} whole period(s) after the supply's crossing at {t_start:.6g} s; "
                           f"{2 * final_periods} needed")
    final = float(np.mean(means[-final_periods:]))
    before = float(np.mean(means[-2 * final_periods:-final_periods]))
    off = np.abs(means - final) > band
    settled = not np.any(off[-final_periods:]) and abs(final - before) <= drift
    if not settled:
        return float(t[-1] - t_start + 1e-9), final, False
    bad = np.flatnonzero(off)
    if len(bad) == 0:
        return 0.0, final, True
    return max(0.0, float(ends[bad[-1]] - t_start)), final, True


def analyse(path, fin, stages=DEFAULT_STAGES, supply=DEFAULT_SUPPLY):
    """Return the figures as a list of (name, value) for the stages [(name, column), ...] in the file."""
    if not stages:
        raise ExtractError("no stage to analyse")
    t_sup, vdd = read_wrdata(path, supply)
    t_start = supply_crossing(t_sup, vdd)
    period = 1.0 / fin
    figures, worst = [], 0.0
    biases = []
    for name, column in stages:
        t, v = read_wrdata(path, column)
        seconds, final, _settled = settle(t, v, period, t_start)
        figures.append((f"settle_{name}_ns", seconds * 1e9))
        biases.append((f"bias_{name}_v", final))
        worst = max(worst, seconds * 1e9)
    figures.append(("settle_ns", worst))
    return figures + biases


def _stage(text):
    name, sep, column = text.partition("=")
    if not sep or not name or not column:
        raise argparse.ArgumentTypeError(f"stage '{text}' is not NAME=COLUMN")
    return name, column


def main(argv=None):
    parser = argparse.ArgumentParser(prog="settle", description=__doc__.split("\n\n")[0])
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/%s)" % DEFAULT_FILE)
    parser.add_argument("--fin", help="input frequency in Hz (default: $SIGNOFF_FIN)")
    parser.add_argument("--stage", action="append", type=_stage,
                        help="NAME=COLUMN, repeatable (default: inbuf=v(xtop.xin.g) cmpinv=v(xtop.xcore.xcmp.cg))")
    parser.add_argument("--supply", default=DEFAULT_SUPPLY, help="supply column (default: v(vdd))")
    args = parser.parse_args(argv)
    try:
        path = args.file
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ExtractError("no waveform file given and $SIGNOFF_DIR is not set")
            path = os.path.join(folder, DEFAULT_FILE)
        text = args.fin if args.fin is not None else os.environ.get("SIGNOFF_FIN")
        if text is None:
            raise ExtractError("no input frequency: give --fin or set $SIGNOFF_FIN")
        try:
            fin = float(text)
        except ValueError:
            raise ExtractError(f"input frequency '{text}' is not a number") from None
        if not np.isfinite(fin) or fin <= 0:
            raise ExtractError(f"input frequency '{text}' is not a positive number")
        figures = analyse(path, fin, tuple(args.stage) if args.stage else DEFAULT_STAGES, args.supply)
    except ExtractError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
