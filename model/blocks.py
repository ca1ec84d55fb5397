#!/usr/bin/env python3
"""The doubler's block parameters, measured at each block's own ports inside the extracted core.

Reads the waveform file of model/blocks.sp (ngspice wrdata with a header: time, then sq_int, tri, g2, ref, cmp,
dd and lo_out as the deck writes them) over the last whole input periods of the run, and returns the model's
parameters:

    sq_duty_ps        high time of sq_int less T/2: the squared input's duty error
    tri_swing_v       the triangle's peak to peak at tri
    tau1_ns           effective R1C1 from the swing, A = VDD tanh(T / (4 R1C1))
    ref_lag_ps        how much earlier the pair decides (g2 crossing ref) than the triangle crosses its own mean,
                      the mean of both directions
    tau2_ns           effective time constant of that lag, lag = T^2 / (32 tau2)
    cmp_up_ps         g2 rising through ref to the edge of cmp that follows (the comparator, up to its output)
    cmp_down_ps       g2 falling through ref to the next edge of cmp
    dir_up_ps         sq_int rising to the next edge of dd (the squarer's direct-path driver, the front splitter's
                      true side and the true chain)
    dir_down_ps       sq_int falling to the next edge of dd
    xor_dir_up_ps     that dd edge (after sq_int rising) to the next edge of lo_out, which the complement chain
                      makes (the two chains' difference, an output inverter, the XOR and the output buffer); the
                      model uses only the sum with dir_up_ps
    xor_dir_down_ps   the dd edge after sq_int falling to the next edge of lo_out
    xor_cmp_up_ps     the cmp edge after g2 rising through ref to the next edge of lo_out (the cmp splitter, the
                      XOR and the output buffer)
    xor_cmp_down_ps   the cmp edge after g2 falling through ref to the next edge of lo_out
    dir_lo_rises      1 where the edges of lo_out that the direct path makes are rising ones, else 0

and, from lo_out itself, the block run's own duty_pct (the doubler's figure at the block run's frequency).
Every delay is the mean over the measured periods. A net that does not switch once in each period, a delay
longer than half a period or a missing column raises BlockError.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import harmonics  # noqa: E402

COLUMNS = {
    "sq_int": "v(xcore.sq_int)",
    "tri": "v(xcore.tri)",
    "g2": "v(xcore.xcmp_g2)",
    "ref": "v(xcore.xcmp_ref)",
    "cmp": "v(xcore.cmp)",
    "dd": "v(xcore.xxor_dd)",
    "lo": "v(lo_out)",
}
MEASURED_PERIODS = 16


class BlockError(Exception):
    pass


def read(path):
    """{name: (t, v)} for every column of COLUMNS."""
    waves = {}
    for name, column in COLUMNS.items():
        try:
            waves[name] = harmonics.read_wrdata(path, column)
        except harmonics.ExtractError as error:
            raise BlockError(str(error)) from None
    return waves


def edges(t, v, level, start, end):
    """Rising and falling crossings of `level` between start and end."""
    inside = (t >= start) & (t <= end)
    rise, fall = harmonics.crossings(t[inside], v[inside], level)
    return rise, fall


def delay(sources, targets, period, what):
    """Mean time from each source edge to the first target edge after it; each must fall within T/2."""
    later = np.searchsorted(targets, sources, side="right")
    keep = later < len(targets)
    if keep.sum() < len(sources) - 1 or keep.sum() < MEASURED_PERIODS - 2:
        raise BlockError(f"{what}: {keep.sum()} of {len(sources)} edges have a following edge")
    gaps = targets[later[keep]] - sources[keep]
    if np.any(gaps > period / 2):
        raise BlockError(f"{what}: a delay of {gaps.max() * 1e12:.0f} ps, over half a period")
    return float(np.mean(gaps))


def offset(sources, targets, period, what):
    """Mean signed time from each source edge to the nearest target edge, each within a quarter period."""
    if len(targets) < 2:
        raise BlockError(f"{what}: {len(targets)} edges")
    later = np.clip(np.searchsorted(targets, sources), 1, len(targets) - 1)
    gaps = np.where(np.abs(targets[later] - sources) < np.abs(targets[later - 1] - sources),
                    targets[later] - sources, targets[later - 1] - sources)
    if np.any(np.abs(gaps) > period / 4):
        raise BlockError(f"{what}: {np.abs(gaps).max() * 1e12:.0f} ps apart, over a quarter period")
    return float(np.mean(gaps))


def following(sources, targets, period, what):
    """(mean delay, the target edges) from each source edge to the first target edge after it."""
    later = np.searchsorted(targets, sources, side="right")
    keep = later < len(targets)
    mean = delay(sources[keep], targets, period, what)
    return mean, targets[later[keep]]


def xor_delays(inputs, lo_edges, lo_rise, period):
    """Delay from each XOR input edge to the lo_out edge that it makes, by kind of input edge.

    The XOR toggles lo_out once for each edge at either input, so the input edges of both paths in time order
    map one to one onto lo_out's edges in time order, from the first lo_out edge that comes after the first
    input edge. That holds while the two inputs' delays differ by less than the spacing of their edges (about
    T/4), even where a delay is longer than that spacing, as at ss_cold.
    """
    times = np.concatenate(list(inputs.values()))
    kinds = np.concatenate([[kind] * len(edges) for kind, edges in inputs.items()])
    order = np.argsort(times)
    times, kinds = times[order], kinds[order]
    times, kinds = times[times < lo_edges[-1] - period / 2], kinds[times < lo_edges[-1] - period / 2]
    for shift in range(np.searchsorted(lo_edges, times[0]), len(lo_edges) - len(times) + 1):
        gaps = lo_edges[shift:shift + len(times)] - times
        if np.all((gaps > 0) & (gaps < period / 2)):
            break
    else:
        raise BlockError("lo_out's edges do not follow the XOR's input edges one to one within T/2")
    result = {kind: float(np.mean(gaps[kinds == kind])) for kind in inputs}
    made = lo_edges[shift:shift + len(times)][np.char.startswith(kinds.astype(str), "dir")]
    rises = np.isin(made, lo_rise)
    if 0 < rises.sum() < len(rises):
        raise BlockError("the direct path's edges make both rising and falling edges of lo_out")
    result["dir_lo_rises"] = int(rises.all())
    return result


def measure(path, fin, vdd):
    """The block parameters of a run at input frequency `fin` and supply `vdd`, as a dict (times in ps, ns)."""
    waves = read(path)
    period = 1.0 / fin
    t_end = min(t[-1] for t, _ in waves.values())
    start = t_end - MEASURED_PERIODS * period
    if start <= 0:
        raise BlockError(f"the run ends at {t_end:.3g} s, under {MEASURED_PERIODS} periods")
    half = vdd / 2

    def level_edges(name, level=half):
        t, v = waves[name]
        rise, fall = edges(t, v, level, start, t_end)
        if abs(len(rise) - MEASURED_PERIODS) > 1 or abs(len(fall) - MEASURED_PERIODS) > 1:
            raise BlockError(f"{name}: {len(rise)} rising and {len(fall)} falling edges in {MEASURED_PERIODS} periods")
        return rise, fall

    sq_rise, sq_fall = level_edges("sq_int")
    high = delay(sq_rise, sq_fall, period * 2, "sq_int high time")
    sq_duty = high - period / 2

    t, v = waves["tri"]
    inside = (t >= start) & (t <= t_end)
    swings = []
    for k in range(MEASURED_PERIODS):
        piece = v[inside & (t >= start + k * period) & (t < start + (k + 1) * period)]
        swings.append(piece.max() - piece.min())
    swing = float(np.mean(swings))
    if not 0 < swing < vdd:
        raise BlockError(f"tri swings {swing:.3f} V at VDD {vdd} V")
    tau1 = period / (4 * math.atanh(swing / vdd))

    # the triangle's own mean crossing against the pair's decision (g2 through ref)
    t_in, v_in = t[inside], v[inside]
    mean = float(np.sum(np.diff(t_in) * (v_in[1:] + v_in[:-1]) / 2) / (t_in[-1] - t_in[0]))
    tri_rise, tri_fall = level_edges("tri", mean)
    tg, g2 = waves["g2"]
    tr, ref = waves["ref"]
    difference = g2 - np.interp(tg, tr, ref)
    pair_rise, pair_fall = edges(tg, difference, 0.0, start, t_end)
    lag_up = offset(pair_rise, tri_rise, period, "g2 rising through ref against the triangle's mean")
    lag_down = offset(pair_fall, tri_fall, period, "g2 falling through ref against the triangle's mean")
    lag = (lag_up + lag_down) / 2
    if lag <= 0:
        raise BlockError(f"the pair decides {-lag * 1e12:.1f} ps after the triangle's mean crossing")

    cmp_rise, cmp_fall = level_edges("cmp")
    dd_rise, dd_fall = level_edges("dd")
    lo_rise, lo_fall = edges(*waves["lo"], half, start, t_end)
    if abs(len(lo_rise) - 2 * MEASURED_PERIODS) > 1:
        raise BlockError(f"lo_out: {len(lo_rise)} rising edges in {MEASURED_PERIODS} periods, not twice as many")
    cmp_edges = np.sort(np.concatenate((cmp_rise, cmp_fall)))
    dd_edges = np.sort(np.concatenate((dd_rise, dd_fall)))
    lo_edges = np.sort(np.concatenate((lo_rise, lo_fall)))

    # each path's edges after a rising (up) and a falling (down) squared input
    cmp_up = following(pair_rise, cmp_edges, period, "g2 rising through ref to cmp")
    cmp_down = following(pair_fall, cmp_edges, period, "g2 falling through ref to cmp")
    dd_up = following(sq_rise, dd_edges, period, "sq_int rising to dd")
    dd_down = following(sq_fall, dd_edges, period, "sq_int falling to dd")
    xor = xor_delays({"dir_up": dd_up[1], "dir_down": dd_down[1], "cmp_up": cmp_up[1], "cmp_down": cmp_down[1]},
                     lo_edges, lo_rise, period)

    (window_t, window_v), = harmonics.windows(*waves["lo"], fin, start)[0]
    duty = harmonics.duty(window_t, window_v, half, *harmonics.crossings(window_t, window_v, half))

    figures = {
        "sq_duty_ps": sq_duty * 1e12,
        "tri_swing_v": swing,
        "tau1_ns": tau1 * 1e9,
        "ref_lag_ps": lag * 1e12,
        "tau2_ns": period ** 2 / (32 * lag) * 1e9,
        "cmp_up_ps": cmp_up[0] * 1e12,
        "cmp_down_ps": cmp_down[0] * 1e12,
        "dir_up_ps": dd_up[0] * 1e12,
        "dir_down_ps": dd_down[0] * 1e12,
        "xor_dir_up_ps": xor["dir_up"] * 1e12,
        "xor_dir_down_ps": xor["dir_down"] * 1e12,
        "xor_cmp_up_ps": xor["cmp_up"] * 1e12,
        "xor_cmp_down_ps": xor["cmp_down"] * 1e12,
        "dir_lo_rises": xor["dir_lo_rises"],
        "duty_pct": 100 * duty,
    }
    return figures


if __name__ == "__main__":
    result = measure(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]))
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
