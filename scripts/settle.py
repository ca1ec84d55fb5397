#!/usr/bin/env python3
"""Start-up settling of the self-biased stages, from the startup bench's ngspice wrdata file.

Input: the text file that benches/startup.sp writes with

    set wr_singlescale
    set wr_vecnames
    wrdata startup.txt v(vdd) inbuf cmpinv

(read with harmonics.read_wrdata, so the same strict checks apply: header, columns, numbers, line end, time order).
Every column after time other than the supply is a stage, named by its column (the deck names the vectors), unless
--stage picks columns and names.

For each stage its bias is the mean of its gate node over each input period T = 1/fin: consecutive whole periods
aligned to end at the last sample, each mean integrated exactly for the piecewise-linear waveform through the
samples. A period's mean is taken to hold at the end of its period (a causal running mean).

The run's span is from the supply's first crossing of 90% of its final value (the last sample of v(vdd)) to the
last sample. A stage's final value is the mean of its last FINAL_PERIODS periods. The settle time runs from the
crossing to the end of the last period whose mean is more than BAND (10 mV) from the final value, and is 0 if none
after the crossing is. The final value is held to a straight line fitted (least squares) to the period means that
end in the last TAIL_FRACTION of the span, at least 2 FINAL_PERIODS of them.

A stage that has not settled prints a failing settle time, the span plus 1 ns, where any of these holds:
    - ramp: the fitted slope times the span is more than BAND. A bias still moving at that rate would leave the
      band within another run of the same length, so the final value is not known to within the band. A slow
      ramp fails here where the last periods alone would pass it: the 100x coupling-capacitor slip moves the
      input stage's bias 12 to 16 mV per 100 ns at the end of the startup bench's run, 2 mV over the last
      8 periods;
    - band: one of the last FINAL_PERIODS periods' means is more than BAND from the final value;
    - drift: the mean of the last FINAL_PERIODS periods differs from that of the FINAL_PERIODS before them by
      more than DRIFT (2 mV).

Figures, one a line as `name = number`:

    settle_<stage>_ns   each stage's settle time in ns
    settle_ns           the worst (largest) of them
    bias_<stage>_v      each stage's final value in V
    ramp_<stage>_mv     the fitted slope times the span, in mV (signed; a settled stage is well inside +-10)

Errors (a file harmonics.read_wrdata refuses, a missing column, no stage, a stage name that is not a figure name,
a supply that never reaches 90%, fewer than 2 FINAL_PERIODS whole periods in the fitted tail, no fin) print one
line `settle: error: ...` on stderr and exit with code 2; no figure is printed.
"""

import argparse
import os
import re
import sys

import numpy as np

from harmonics import ExtractError, read_wrdata

BAND = 0.010  # V: a period's mean further than this from the final value is unsettled
DRIFT = 0.002  # V: largest change between the last two groups of FINAL_PERIODS means of a settled stage
FINAL_PERIODS = 8  # periods averaged for the final value
TAIL_FRACTION = 0.2  # the line is fitted over the periods ending in this last part of the span
SUPPLY_FRACTION = 0.9  # the span starts where the supply first reaches this fraction of its final value
DEFAULT_FILE = "startup.txt"  # in $SIGNOFF_DIR
DEFAULT_SUPPLY = "v(vdd)"
STAGE_NAME = re.compile(r"[a-z][a-z0-9_]*")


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


def tail_slope(ends, means, period, t_start, t_end, final_periods=FINAL_PERIODS, fraction=TAIL_FRACTION):
    """Return the slope in V/s of a line through the period means that end in the span's last part."""
    span = t_end - t_start
    inside = (ends - period >= t_start) & (ends >= t_end - fraction * span)
    if np.count_nonzero(inside) < 2 * final_periods:
        inside = ends - period >= t_start
        inside[: max(0, len(ends) - 2 * final_periods)] = False
    if np.count_nonzero(inside) < 2 * final_periods:
        raise ExtractError(f"only {np.count_nonzero(ends - period >= t_start)} whole period(s) after the supply's "
                           f"crossing at {t_start:.6g} s; {2 * final_periods} needed")
    slope, _offset = np.polyfit(ends[inside] - t_end, means[inside], 1)
    return float(slope)


def settle(t, v, period, t_start, band=BAND, drift=DRIFT, final_periods=FINAL_PERIODS):
    """Return (settle_s, final_v, ramp_v, settled) for one stage's gate node v(t).

    ramp_v is the tail fit's slope times the span from t_start to the last sample.
    """
    ends, means = period_means(t, v, period)
    span = float(t[-1] - t_start)
    ramp = tail_slope(ends, means, period, t_start, float(t[-1]), final_periods) * span
    final = float(np.mean(means[-final_periods:]))
    before = float(np.mean(means[-2 * final_periods:-final_periods]))
    off = np.abs(means - final) > band
    settled = abs(ramp) <= band and not np.any(off[-final_periods:]) and abs(final - before) <= drift
    if not settled:
        return span + 1e-9, final, ramp, False
    bad = np.flatnonzero(off)
    if len(bad) == 0:
        return 0.0, final, ramp, True
    return max(0.0, float(ends[bad[-1]] - t_start)), final, ramp, True


def header(path):
    """Return the vector names on the first line of a wrdata file that read_wrdata has accepted."""
    with open(path, "r", encoding="ascii") as stream:
        return stream.readline().split()


def default_stages(path, supply):
    """Every column after time but the supply, each named by its column."""
    names = [name for name in header(path)[1:] if name.lower() != supply.lower()]
    if not names:
        raise ExtractError(f"{path} has no stage column besides the supply '{supply}'")
    return tuple((name, name) for name in names)


def analyse(path, fin, stages=None, supply=DEFAULT_SUPPLY):
    """Return the figures as a list of (name, value) for the stages [(name, column), ...] in the file."""
    t_sup, vdd = read_wrdata(path, supply)
    if stages is None:
        stages = default_stages(path, supply)
    if not stages:
        raise ExtractError("no stage to analyse")
    for name, _column in stages:
        if not STAGE_NAME.fullmatch(name):
            raise ExtractError(f"stage name '{name}' is not a figure name (lower-case letters, digits, _)")
    t_start = supply_crossing(t_sup, vdd)
    period = 1.0 / fin
    settles, biases, ramps = [], [], []
    for name, column in stages:
        t, v = read_wrdata(path, column)
        seconds, final, ramp, _settled = settle(t, v, period, t_start)
        settles.append((f"settle_{name}_ns", seconds * 1e9))
        biases.append((f"bias_{name}_v", final))
        ramps.append((f"ramp_{name}_mv", ramp * 1e3))
    worst = max(value for _name, value in settles)
    return settles + [("settle_ns", worst)] + biases + ramps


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
                        help="NAME=COLUMN, repeatable (default: every column but time and the supply)")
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
        figures = analyse(path, fin, tuple(args.stage) if args.stage else None, args.supply)
    except ExtractError as error:
        print(f"settle: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
