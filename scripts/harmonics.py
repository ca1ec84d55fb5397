#!/usr/bin/env python3
"""Harmonic extractor for the doubler bench: edges, duty and spurs of lo_out from an ngspice wrdata file.

Input: the text file that the doubler deck writes with

    set wr_singlescale
    set wr_vecnames
    wrdata lo_out.txt v(lo_out)

a header of vector names (`time v(lo_out)`, perhaps more columns), then rows of whitespace-separated numbers:
time in s, values in V, at ngspice's adaptive (non-uniform) time steps. The first data column after time is
used unless --column names another.

Window: the largest whole number N of input periods T = 1/fin between --from and the last time sample, aligned
to END at the last sample, N >= 8.

Figures, one a line as `name = number`:

    ratio               rising edges of the output per input period over the window (2 for a doubler)
    duty_pct            mean over output periods (rising edge to rising edge) of high time / period, in %;
                        the window counts as one cycle of a periodic waveform (see duty())
    fin_suppression_db  20 log10(|C(2 fin)| / |C(fin)|): the doubled tone over the input-frequency component
    h4_suppression_db   20 log10(|C(2 fin)| / |C(4 fin)|): the doubled tone over the fourth input harmonic

Edges are the crossings of the threshold vth (default VDD/2 from $SIGNOFF_VDD, else the midpoint of the
waveform's minimum and maximum in the window), placed by linear interpolation between samples; no hysteresis,
so a glitch through vth counts as edges. C(f) is the Fourier coefficient (1/W) integral of v(t) exp(-j 2 pi f t)
over the window W = N T, integrated exactly for the piecewise-linear waveform through the samples (closed form
per segment), with no resampling.

Floor: with equal pulses the input-frequency component is numerical residue only, so both dB figures are
clipped to +-FLOOR_DB (100 dB). A coefficient below ZERO_REL times the waveform's peak-to-peak swing counts as
zero: a zero doubled tone gives -FLOOR_DB, a zero spur under a doubled tone gives +FLOOR_DB. For a small
difference dw between the widths of alternate pulses, made by edges of one kind (in the XOR doubler the
comparator's edge is at the same end of every pulse), |C(fin)| / |C(2 fin)| = pi dw / T; so at 0.66 GHz the
floor stands for dw = T 1e-5 / pi = 4.8 fs, while 1 ps reads 53.7 dB (the tests check both sides).

Errors (unreadable, empty, truncated or garbled file, time going backwards, fewer than 8 whole input periods,
no edges, no fin) print one line `harmonics: error: ...` on stderr and exit with code 2; no figure is printed.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

FLOOR_DB = 100.0  # both suppression figures are clipped to +-FLOOR_DB
ZERO_REL = 1e-9  # a Fourier coefficient below ZERO_REL x peak-to-peak swing counts as zero (180 dB down)
MIN_PERIODS = 8  # whole input periods the window must hold
DEFAULT_FROM = 20e-9  # s: the window may not start before this time
DEFAULT_FILE = "lo_out.txt"  # in $SIGNOFF_DIR

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_RE = re.compile(_NUMBER)


class ExtractError(Exception):
    """A file or setting from which no figure can be given."""


# ----------------------------------------------------------------------------------------------------------------
# Reading the waveform


def read_wrdata(path, column=None):
    """Return (t, v) from an ngspice wrdata file with a header line, strictly checked.

    A repeated time (the same printed value on two consecutive rows) keeps the later row. ngspice-45 writes each
    breakpoint once (checked on PULSE, PWL and inverter decks), but two steps closer than the printed digits
    (numdgt) would print equal times. Time going backwards, a row that is not all numbers or has a column count
    other than the header's, a non-finite number, a last line without its line end (a cut file) or fewer than
    two samples are errors.
    """
    try:
        with open(path, "rb") as stream:
            raw = stream.read()
    except FileNotFoundError:
        raise ExtractError(f"no waveform file {path}") from None
    except OSError as error:
        raise ExtractError(f"cannot read {path}: {error.strerror}") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise ExtractError(f"{path} is not a text file") from None
    if not text.strip():
        raise ExtractError(f"{path} is empty")
    if not text.endswith("\n"):
        tail = text.rsplit("\n", 1)[-1].strip()
        raise ExtractError(f"{path} is truncated: its last line '{tail[:60]}' has no line end")
    lines = text[:-1].split("\n")

    names = lines[0].split()
    if not names or _NUMBER_RE.fullmatch(names[0]):
        raise ExtractError(f"{path} has no header of vector names on line 1 (write it with 'set wr_vecnames')")
    if names[0].lower() != "time" or len(names) < 2:
        raise ExtractError(f"{path}: header '{lines[0].strip()}' is not 'time' followed by vector names")
    if column is None:
        index = 1
    else:
        matches = [i for i, name in enumerate(names) if name.lower() == column.lower() and i > 0]
        if not matches or names[matches[0]].lower() == "time":
            raise ExtractError(f"{path}: no column '{column}' in header '{' '.join(names)}'")
        index = matches[0]

    count = len(names)
    row = re.compile(r"[ \t]*" + _NUMBER + (r"[ \t]+" + _NUMBER) * (count - 1) + r"[ \t]*\r?")
    body = lines[1:]
    for number, line in enumerate(body, start=2):
        if not row.fullmatch(line):
            fields = line.split()
            numbers = all(map(_NUMBER_RE.fullmatch, fields))
            what = f"{len(fields)} columns, header has {count}" if numbers else "not numbers"
            raise ExtractError(f"{path} line {number} is garbled ({what}): '{line.strip()[:60]}'")
    if len(body) < 2:
        raise ExtractError(f"{path} holds {len(body)} data row(s): no waveform")

    data = np.array(" ".join(body).split(), dtype=np.float64).reshape(len(body), count)
    if not np.all(np.isfinite(data)):
        bad = int(np.argwhere(~np.isfinite(data))[0][0])
        raise ExtractError(f"{path} line {bad + 2} has a number out of range: '{body[bad].strip()[:60]}'")
    t, v = data[:, 0], data[:, index]
    step = np.diff(t)
    if np.any(step < 0):
        bad = int(np.argmax(step < 0)) + 1
        raise ExtractError(f"{path} line {bad + 2}: time {t[bad]:.10g} s goes back from {t[bad - 1]:.10g} s")
    keep = np.append(step > 0, True)  # of two equal times keep the later row
    t, v = t[keep], v[keep]
    if len(t) < 2:
        raise ExtractError(f"{path} spans no time")
    return t, v


# ----------------------------------------------------------------------------------------------------------------
# Window, edges, Fourier coefficients


def window(t, v, fin, t_from):
    """Cut (t, v) to the last N whole input periods after t_from; return (t, v, N), the first sample interpolated."""
    period = 1.0 / fin
    t_end = t[-1]
    start_limit = max(t_from, t[0])
    if start_limit >= t_end:
        raise ExtractError(f"the waveform ends at {t_end:.6g} s, before the window's start {start_limit:.6g} s")
    periods = math.floor((t_end - start_limit) / period * (1 + 1e-12))
    if periods < MIN_PERIODS:
        raise ExtractError(f"only {periods} whole input period(s) of {period:.6g} s between {start_limit:.6g} s "
                           f"and the last sample at {t_end:.6g} s; {MIN_PERIODS} needed")
    t_start = max(t_end - periods * period, t[0])
    inside = t > t_start
    t_win = np.concatenate(([t_start], t[inside]))
    v_win = np.concatenate(([np.interp(t_start, t, v)], v[inside]))
    return t_win, v_win, periods


def crossings(t, v, vth):
    """Return (rising, falling) threshold-crossing times, linearly interpolated. High means v >= vth."""
    high = v >= vth
    rise = np.flatnonzero(~high[:-1] & high[1:])
    fall = np.flatnonzero(high[:-1] & ~high[1:])

    def place(i):
        return t[i] + (vth - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])

    return place(rise), place(fall)


def duty(t_win, v_win, vth, rising, falling):
    """Mean over output periods (rising edge to next rising edge) of high time / period.

    As for the Fourier coefficients, the window is one cycle of a periodic waveform: where the waveform is on
    the same side of vth at both ends of the window, the last rising edge's period closes on the first rising
    edge plus the window length, so N whole input periods of a doubler give 2 N output periods and alternate
    pulses weigh equally. Otherwise only the periods between rising edges inside the window count.
    """
    width = t_win[-1] - t_win[0]
    if (v_win[0] >= vth) == (v_win[-1] >= vth) and len(rising) >= 1:
        start, end = rising, np.append(rising[1:], rising[0] + width)
        falls = np.append(falling, falling + width)
    elif len(rising) >= 2:
        start, end, falls = rising[:-1], rising[1:], falling
    else:
        raise ExtractError(f"{len(rising)} rising edge(s) in the window: no whole output period")
    fall = falls[np.searchsorted(falls, start, side="right")]  # high and low alternate: one fall in each period
    return float(np.mean((fall - start) / (end - start)))


def fourier(t, v, freqs):
    """(1/W) integral over [t0, t_end] of v(t) exp(-j 2 pi f t) dt for the piecewise-linear v through the samples.

    Per segment (v linear with slope s), integrating by parts:
        integral = (j/w) [v e]  +  s (e1 - e0) / w^2,   e = exp(-j w t), w = 2 pi f,
    the first term summing to its end values over the window; e1 - e0 = e0 (exp(-j w dt) - 1) is formed from
    -2 sin^2(w dt / 2) - j sin(w dt) so that short steps keep their precision. Time runs from the window start.
    """
    tau = t - t[0]
    dt = np.diff(tau)
    slope = np.diff(v) / dt
    result = []
    for f in np.atleast_1d(freqs):
        w = 2 * math.pi * f
        e = np.exp(-1j * w * tau)
        half = np.sin(0.5 * w * dt)
        de = e[:-1] * (-2 * half * half - 1j * np.sin(w * dt))
        total = 1j / w * (v[-1] * e[-1] - v[0] * e[0]) + np.sum(slope * de) / (w * w)
        result.append(total / tau[-1])
    return np.array(result)


def suppression_db(tone, spur, zero):
    """20 log10(|tone| / |spur|), clipped to +-FLOOR_DB; magnitudes below zero count as zero (see the docstring)."""
    tone, spur = abs(tone), abs(spur)
    if tone < zero:
        return -FLOOR_DB
    if spur < zero:
        return FLOOR_DB
    return min(max(20 * math.log10(tone / spur), -FLOOR_DB), FLOOR_DB)


def extract(t, v, fin, t_from=DEFAULT_FROM, vth=None):
    """Return the figures {name: value} of the waveform (t, v) with input frequency fin."""
    t_win, v_win, periods = window(t, v, fin, t_from)
    low, high = float(np.min(v_win)), float(np.max(v_win))
    if vth is None:
        vth = 0.5 * (low + high)
    rising, falling = crossings(t_win, v_win, vth)
    if len(rising) + len(falling) == 0:
        raise ExtractError(f"no edges: the waveform stays {'above' if low >= vth else 'below'} vth = {vth:.6g} V "
                           f"in the window ({low:.6g} to {high:.6g} V)")
    c1, c2, c4 = fourier(t_win, v_win, [fin, 2 * fin, 4 * fin])
    zero = ZERO_REL * (high - low)
    return {
        "ratio": len(rising) / periods,
        "duty_pct": 100 * duty(t_win, v_win, vth, rising, falling),
        "fin_suppression_db": suppression_db(c2, c1, zero),
        "h4_suppression_db": suppression_db(c2, c4, zero),
    }


# ----------------------------------------------------------------------------------------------------------------
# Command line


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ExtractError(message)


def _number(text, what, positive=False):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ExtractError(f"{what} '{text}' is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ExtractError(f"{what} '{text}' is not a {'positive ' if positive else ''}finite number")
    return value


def main(argv=None):
    parser = _Parser(
        prog="harmonics",
        description="Print ratio, duty_pct, fin_suppression_db and h4_suppression_db of an ngspice wrdata "
                    "waveform (time v(lo_out)). Both dB figures are clipped to +-%g dB (FLOOR_DB): equal pulses "
                    "print %g. Errors: one line on stderr, exit code 2." % (FLOOR_DB, FLOOR_DB))
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/%s)" % DEFAULT_FILE)
    parser.add_argument("--fin", help="input frequency in Hz (default: $SIGNOFF_FIN)")
    parser.add_argument("--from", dest="t_from", default=str(DEFAULT_FROM),
                        help="earliest window start in s (default %g); the window is the last N >= %d whole input "
                             "periods, ending at the last sample" % (DEFAULT_FROM, MIN_PERIODS))
    parser.add_argument("--vth", help="edge threshold in V (default: $SIGNOFF_VDD / 2, else the midpoint of the "
                                      "waveform's minimum and maximum in the window)")
    parser.add_argument("--column", help="vector name to read (default: the first column after time)")
    try:
        args = parser.parse_args(argv)
        if args.file is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ExtractError("no waveform file given and $SIGNOFF_DIR is not set")
            args.file = os.path.join(folder, DEFAULT_FILE)
        if args.fin is None:
            args.fin = os.environ.get("SIGNOFF_FIN")
            if args.fin is None or not args.fin.strip():
                raise ExtractError("no input frequency: give --fin or set $SIGNOFF_FIN")
            fin = _number(args.fin, "$SIGNOFF_FIN", positive=True)
        else:
            fin = _number(args.fin, "--fin", positive=True)
        t_from = _number(args.t_from, "--from")
        if args.vth is not None:
            vth = _number(args.vth, "--vth")
        elif os.environ.get("SIGNOFF_VDD"):
            vth = 0.5 * _number(os.environ["SIGNOFF_VDD"], "$SIGNOFF_VDD", positive=True)
        else:
            vth = None
        t, v = read_wrdata(args.file, args.column)
        figures = extract(t, v, fin, t_from, vth)
    except ExtractError as error:
        print(f"harmonics: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
