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
to END at the last sample, N >= 8. With --windows 2 the span is 2 N whole input periods ending at the last
sample, N = floor((t_end - from) / 2 T) >= 8, cut into an earlier and a later window of N periods each. Each
window is measured on its own exactly as the single window is, and the figures printed are the later window's,
followed by the settling figures that compare the two.

Figures, one a line as `name = number`:

    ratio               rising edges of the output per input period over the window (2 for a doubler)
    duty_pct            mean over output periods (rising edge to rising edge) of high time / period, in %;
                        the window counts as one cycle of a periodic waveform (see duty())
    fin_suppression_db  20 log10(|C(2 fin)| / |C(fin)|): the doubled tone over the input-frequency component
    h4_suppression_db   20 log10(|C(2 fin)| / |C(4 fin)|): the doubled tone over the fourth input harmonic
    e_r_ps              spacing error of alternate rising edges, in ps, signed (see below)
    e_f_ps              spacing error of alternate falling edges, in ps, signed

and with --windows 2 also

    settle_duty_pp      |duty_pct(later) - duty_pct(earlier)|, in percentage points
    settle_e_r_ps       |e_r(later) - e_r(earlier)|, in ps
    settle_e_f_ps       |e_f(later) - e_f(earlier)|, in ps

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

Alternate edges: in the XOR doubler each output pulse runs from a direct-path edge to a comparator-path edge, so
lo_out's rising edges come from one path and its falling edges from the other. Rising edges are sorted into two
classes by their phase against the anchor, the first rising edge of the span: class A lies within T/4 of the
anchor plus a whole number of input periods, class B is the rest. e_r is the mean, over the class-A edges whose
next rising edge is in the window, of that spacing minus T/2, which is half the difference of the two spacings
between consecutive rising edges. e_f is found alike from the falling edges, with the first falling edge of the
span as their anchor. The sign is relative to the anchor, so a span that opens on the other pulse reads the
opposite sign. With --windows 2 both windows use the anchors of the earlier window, so an edge drifting across
the later window's start cannot flip a sign. Rising and falling edges sit about a quarter input period apart, so
their fin components are in quadrature: |C(fin)| / |C(2 fin)| = pi sqrt(e_r^2 + e_f^2) / T at 50% duty.

The edges of one kind pair when, counted in input periods from their anchor, they run A, B, A, B, ... with none
missing or doubled, and number 2 N give or take one (an edge drifting across an end of the window). Where the
rising or the falling edges of the window do not pair (a square at fin, a missing pulse, a glitch, an error
beyond T/4), neither e_r_ps nor e_f_ps is printed. With --windows 2 that holds for the later window, and
settle_e_r_ps and settle_e_f_ps are printed only where both windows pair. The other figures do not change; the
ratio row catches such a waveform.

Errors (unreadable, empty, truncated or garbled file, time going backwards, fewer than 8 whole input periods
in a window, no edges, no fin) print one line `harmonics: error: ...` on stderr and exit with code 2; no figure
is printed.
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


def windows(t, v, fin, t_from, count=1):
    """Cut (t, v) into `count` back-to-back windows of N whole input periods, the last ending at the last sample.

    N is the largest number that fits between t_from and the last sample, at least MIN_PERIODS. Returns
    ([(t, v), ...], N), earliest window first, each window's end samples interpolated.
    """
    period = 1.0 / fin
    t_end = t[-1]
    start_limit = max(t_from, t[0])
    if start_limit >= t_end:
        raise ExtractError(f"the waveform ends at {t_end:.6g} s, before the window's start {start_limit:.6g} s")
    periods = math.floor((t_end - start_limit) / (count * period) * (1 + 1e-12))
    if periods < MIN_PERIODS:
        each = "" if count == 1 else f" in each of {count} windows"
        raise ExtractError(f"only {periods} whole input period(s) of {period:.6g} s{each} between "
                           f"{start_limit:.6g} s and the last sample at {t_end:.6g} s; {MIN_PERIODS} needed")
    bounds = [t_end - (count - k) * periods * period for k in range(count)] + [t_end]
    bounds[0] = max(bounds[0], t[0])
    pieces = []
    for start, end in zip(bounds[:-1], bounds[1:]):
        inside = (t > start) & (t < end)
        pieces.append((np.concatenate(([start], t[inside], [end])),
                       np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))))
    return pieces, periods


def window(t, v, fin, t_from):
    """Cut (t, v) to the last N whole input periods after t_from; return (t, v, N), the first sample interpolated."""
    (piece,), periods = windows(t, v, fin, t_from)
    return (*piece, periods)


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


def alternate_error(edges, anchor, period, periods):
    """Mean spacing from a class-A edge to the next edge of its kind, minus T/2; None where the edges do not pair.

    Each edge gets a slot counted in half input periods from the anchor (2 m for class A, 2 m + 1 for class B),
    and the edges pair when the slots rise by exactly one from edge to edge. Then the edge after a class-A edge
    is its own period's class-B edge, and the mean runs over the pairs that the window holds whole.
    """
    if anchor is None or abs(len(edges) - 2 * periods) > 1:
        return None
    phase = (edges - anchor) / period
    nearest = np.round(phase)
    first = np.abs(phase - nearest) <= 0.25
    slot = np.where(first, 2 * nearest, 2 * np.floor(phase) + 1)
    if np.any(np.diff(slot) != 1):
        return None
    pairs = np.flatnonzero(first[:-1])
    return float(np.mean(edges[pairs + 1] - edges[pairs])) - 0.5 * period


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


def measure(t_win, v_win, fin, periods, vth=None):
    """Return the figures {name: value} of one window (ratio, duty and both suppressions) and its edges."""
    low, high = float(np.min(v_win)), float(np.max(v_win))
    if vth is None:
        vth = 0.5 * (low + high)
    rising, falling = crossings(t_win, v_win, vth)
    if len(rising) + len(falling) == 0:
        raise ExtractError(f"no edges: the waveform stays {'above' if low >= vth else 'below'} vth = {vth:.6g} V "
                           f"in the window ({low:.6g} to {high:.6g} V)")
    c1, c2, c4 = fourier(t_win, v_win, [fin, 2 * fin, 4 * fin])
    zero = ZERO_REL * (high - low)
    figures = {
        "ratio": len(rising) / periods,
        "duty_pct": 100 * duty(t_win, v_win, vth, rising, falling),
        "fin_suppression_db": suppression_db(c2, c1, zero),
        "h4_suppression_db": suppression_db(c2, c4, zero),
    }
    return figures, (rising, falling)


def extract(t, v, fin, t_from=DEFAULT_FROM, vth=None, count=1):
    """Return the figures {name: value} of the waveform (t, v) with input frequency fin, over `count` windows."""
    pieces, periods = windows(t, v, fin, t_from, count)
    measured = []
    for index, (t_win, v_win) in enumerate(pieces):
        try:
            measured.append(measure(t_win, v_win, fin, periods, vth))
        except ExtractError as error:
            if count == 1:
                raise
            which = "later" if index == count - 1 else "earlier"
            raise ExtractError(f"{which} window from {t_win[0]:.6g} s: {error}") from None

    # anchors from the earliest window
    anchors = [edges[0] if len(edges) else None for edges in measured[0][1]]
    errors = []
    for _, edges in measured:
        pair = [alternate_error(e, anchor, 1.0 / fin, periods) for e, anchor in zip(edges, anchors)]
        errors.append(None if None in pair else pair)

    figures = dict(measured[-1][0])
    if errors[-1] is not None:
        figures["e_r_ps"], figures["e_f_ps"] = (1e12 * e for e in errors[-1])
    if count > 1:
        figures["settle_duty_pp"] = abs(measured[-1][0]["duty_pct"] - measured[0][0]["duty_pct"])
        if errors[0] is not None and errors[-1] is not None:
            figures["settle_e_r_ps"], figures["settle_e_f_ps"] = (
                1e12 * abs(later - earlier) for later, earlier in zip(errors[-1], errors[0]))
    return figures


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
        description="Print ratio, duty_pct, fin_suppression_db, h4_suppression_db, e_r_ps and e_f_ps of an "
                    "ngspice wrdata waveform (time v(lo_out)). Both dB figures are clipped to +-%g dB (FLOOR_DB): "
                    "equal pulses print %g. e_r_ps and e_f_ps are the signed spacing errors of alternate rising "
                    "and of alternate falling edges, against the span's first edge of each kind, and are left out "
                    "where the edges do not pair. Errors: one line on stderr, exit code 2." % (FLOOR_DB, FLOOR_DB))
    parser.add_argument("file", nargs="?", help="wrdata file (default: $SIGNOFF_DIR/%s)" % DEFAULT_FILE)
    parser.add_argument("--fin", help="input frequency in Hz (default: $SIGNOFF_FIN)")
    parser.add_argument("--from", dest="t_from", default=str(DEFAULT_FROM),
                        help="earliest window start in s (default %g); the window is the last N >= %d whole input "
                             "periods, ending at the last sample" % (DEFAULT_FROM, MIN_PERIODS))
    parser.add_argument("--vth", help="edge threshold in V (default: $SIGNOFF_VDD / 2, else the midpoint of the "
                                      "waveform's minimum and maximum in the window)")
    parser.add_argument("--column", help="vector name to read (default: the first column after time)")
    parser.add_argument("--windows", choices=["1", "2"], default="1",
                        help="1 (default): one window. 2: two back-to-back windows of N >= %d whole input periods "
                             "each, ending at the last sample; the later window's figures are printed, then "
                             "settle_duty_pp, settle_e_r_ps and settle_e_f_ps, the differences between the two "
                             "windows (the settle_e figures only where both windows' edges pair)" % MIN_PERIODS)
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
        figures = extract(t, v, fin, t_from, vth, int(args.windows))
    except ExtractError as error:
        print(f"harmonics: error: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
