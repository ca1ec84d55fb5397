"""Known-answer tests of the start-up settling measure, scripts/settle.py.

Waveforms are written into tmp_path in ngspice's wrdata format (header `time v(vdd) inbuf cmpinv`, as the startup
bench names its vectors) with non-uniform time steps: a supply ramp, and gate nodes made of a bias, a sine at fin
(zero mean over each period) and an exponential tail whose per-period means are known in closed form, so the settle
time is known exactly; ramps have known slopes.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import settle

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "settle.py"
FIN = 5.4e8  # Hz
T = 1 / FIN
VDD = 1.8
RAMP = 20e-9  # supply ramp 0 to VDD: the 90% crossing is at 18 ns
END = 400e-9
LINE = re.compile(r"([a-z0-9_]+) = (-?\d+(?:\.\d*)?(?:e[+-]\d+)?)")
G, CG = "inbuf", "cmpinv"
BENCH_END = 1020e-9  # the startup bench's run


def times(end=END, seed=1):
    """Non-uniform steps of 5 to 25 ps, as ngspice's adaptive steps."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 25e-12, int(end / 5e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t < end]
    return np.append(t, end)


def supply(t, ramp=RAMP):
    return VDD * np.clip(t / ramp, 0, 1)


def node(t, bias=0.9, step=0.2, tau=40e-9, t0=20e-9, amp=0.3, phase=0.3):
    """bias + amp sin(2 pi fin t) + step exp(-(t - t0)/tau) after t0 (step before it)."""
    tail = step * np.exp(-np.clip(t - t0, 0, None) / tau)
    return bias + amp * np.sin(2 * math.pi * FIN * t + phase) + tail


def expected_settle(step, tau, t0=20e-9, t_start=0.9 * RAMP, end=END, band=settle.BAND):
    """The settle time from the closed-form per-period means of the exponential tail (the sine averages out)."""
    count = int(math.floor(end / T * (1 + 1e-12)))
    last = None
    means = []
    for j in range(count):
        a = end - (count - j) * T
        b = a + T

        def integral(x):  # integral of the tail from 0 to x
            if x <= t0:
                return step * x
            return step * t0 + step * tau * (1 - math.exp(-(x - t0) / tau))

        means.append((b, (integral(b) - integral(a)) / T))
    final = sum(m for _, m in means[-settle.FINAL_PERIODS:]) / settle.FINAL_PERIODS
    for b, m in means:
        if abs(m - final) > band:
            last = b
    return (0.0 if last is None else max(0.0, last - t_start)), final


def write(path, t, columns, digits=8):
    names = ["time", *columns]
    rows = np.column_stack([t, *columns.values()])
    with open(path, "w") as out:
        out.write(" " + " ".join(f"{n:<15s}" for n in names) + "\n")
        for row in rows:
            out.write(" " + " ".join(f"{x:.{digits}e}" for x in row) + " \n")
    return path


def run(*args, env_extra=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(env_extra or {})
    done = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        match = LINE.fullmatch(line)
        assert match, f"not a figure line: {line!r}"
        figures[match[1]] = float(match[2])
    return done.returncode, figures, done.stderr


def test_period_means_are_exact_for_a_ramp():
    t = times(100e-9)
    ends, means = settle.period_means(t, 3.0 * t, T)
    assert len(ends) == int(100e-9 / T)
    assert ends[-1] == pytest.approx(100e-9)
    np.testing.assert_allclose(means, 3.0 * (ends - T / 2), rtol=0, atol=1e-15)


def test_supply_crossing():
    t = times(60e-9)
    assert settle.supply_crossing(t, supply(t)) == pytest.approx(18e-9, abs=1e-13)
    assert settle.supply_crossing(t, supply(t, 40e-9)) == pytest.approx(36e-9, abs=1e-13)


@pytest.mark.parametrize("step, tau", [(0.2, 40e-9), (-0.2, 40e-9), (0.5, 50e-9), (-0.05, 20e-9)])
def test_exponential_tail_known_answer(tmp_path, step, tau):
    t = times()
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t, step=step, tau=tau),
                                         CG: node(t, bias=0.85, step=0.0, amp=0.1)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    want, tail = expected_settle(step, tau)
    want *= 1e9
    # tau ln(|step|/band) is the continuous answer; the exact per-period figure is within a period of it.
    assert abs(want - (20 + tau * 1e9 * math.log(abs(step) / 0.01) - 18)) < T * 1e9 + 0.5
    assert fig["settle_inbuf_ns"] == pytest.approx(want, abs=0.02)
    assert fig["settle_cmpinv_ns"] == 0.0
    assert fig["settle_ns"] == pytest.approx(want, abs=0.02)
    assert fig["bias_inbuf_v"] == pytest.approx(0.9 + tail, abs=2e-5)
    assert fig["bias_cmpinv_v"] == pytest.approx(0.85, abs=1e-4)


def test_doubling_tau_roughly_doubles_the_tail(tmp_path):
    t = times()
    out = {}
    for tau in (30e-9, 60e-9):
        path = write(tmp_path / f"s{tau}.txt", t, {"v(vdd)": supply(t), G: node(t, tau=tau), CG: node(t, step=0)})
        out[tau] = run(path, "--fin", FIN)[1]["settle_inbuf_ns"]
    # 20 + tau ln 20 - 18: 91.9 and 181.7 ns
    assert out[30e-9] == pytest.approx(2 + 30 * math.log(20), abs=2)
    assert out[60e-9] == pytest.approx(2 + 60 * math.log(20), abs=2)


@pytest.mark.parametrize("order", ["inbuf_slower", "cmpinv_slower"])
def test_worst_stage_in_both_orders(tmp_path, order):
    t = times()
    slow, fast = node(t, tau=60e-9), node(t, bias=0.85, tau=20e-9, step=-0.2)
    g, cg = (slow, fast) if order == "inbuf_slower" else (fast, slow)
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: g, CG: cg})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    assert fig["settle_ns"] == max(fig["settle_inbuf_ns"], fig["settle_cmpinv_ns"])
    slower = fig["settle_inbuf_ns"] if order == "inbuf_slower" else fig["settle_cmpinv_ns"]
    faster = fig["settle_cmpinv_ns"] if order == "inbuf_slower" else fig["settle_inbuf_ns"]
    assert slower == pytest.approx(2 + 60 * math.log(20), abs=2)
    assert faster == pytest.approx(2 + 20 * math.log(20), abs=2)
    assert fig["settle_ns"] == slower


def test_supply_start_moves_the_figure(tmp_path):
    """The same tail timed from a 40 ns ramp's 90% (36 ns) reads 18 ns less."""
    t = times()
    g = node(t, tau=40e-9)
    a = run(write(tmp_path / "a.txt", t, {"v(vdd)": supply(t), G: g, CG: node(t, step=0)}), "--fin", FIN)[1]
    b = run(write(tmp_path / "b.txt", t, {"v(vdd)": supply(t, 40e-9), G: g, CG: node(t, step=0)}), "--fin", FIN)[1]
    assert a["settle_inbuf_ns"] - b["settle_inbuf_ns"] == pytest.approx(18, abs=0.01)


def test_still_moving_fails(tmp_path):
    """A tail of 400 ns in a 400 ns run: the last periods drift, so the figure is the run's length plus 1 ns."""
    t = times()
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t), CG: node(t, tau=400e-9)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    assert fig["settle_cmpinv_ns"] == pytest.approx(END * 1e9 - 18 + 1, abs=1e-6)
    assert fig["settle_ns"] == fig["settle_cmpinv_ns"]


def test_alternating_period_means_fail(tmp_path):
    """A subharmonic whose per-period means alternate by +-15 mV never settles within 10 mV."""
    t = times()
    sub = 0.015 * np.sign(np.sin(math.pi * FIN * t + 1e-3))  # a square at fin/2: each period's mean is +-15 mV
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t, step=0) + sub, CG: node(t, step=0)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    assert fig["settle_inbuf_ns"] == pytest.approx(END * 1e9 - 18 + 1, abs=1e-6)


def test_small_subharmonic_passes(tmp_path):
    t = times()
    sub = 0.004 * np.sign(np.sin(math.pi * FIN * t + 1e-3))
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t, step=0) + sub, CG: node(t, step=0)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    assert fig["settle_inbuf_ns"] == 0.0


def test_signoff_environment(tmp_path):
    t = times()
    write(tmp_path / "startup.txt", t, {"v(vdd)": supply(t), G: node(t), CG: node(t, step=0)})
    code, fig, err = run(env_extra={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_FIN": str(FIN)})
    assert code == 0, err
    assert list(fig) == ["settle_inbuf_ns", "settle_cmpinv_ns", "settle_ns", "bias_inbuf_v", "bias_cmpinv_v",
                         "ramp_inbuf_mv", "ramp_cmpinv_mv"]


def _bad_cases(tmp_path):
    t = times()
    good = {"v(vdd)": supply(t), G: node(t), CG: node(t)}
    cases = {}
    path = write(tmp_path / "trunc.txt", t, good)
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    cases["truncated"] = (path, "truncated")
    path = write(tmp_path / "garbled.txt", t, good)
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    cases["garbled"] = (path, "garbled")
    cases["no stage"] = (write(tmp_path / "nostage.txt", t, {"v(vdd)": supply(t)}), "no stage column")
    cases["no supply column"] = (write(tmp_path / "nosupcol.txt", t, {G: node(t), CG: node(t)}), "no column")
    cases["node name"] = (write(tmp_path / "node.txt", t, {"v(vdd)": supply(t), "v(xtop.xin.g)": node(t)}),
                          "not a figure name")
    cases["no supply"] = (write(tmp_path / "nosup.txt", t, {"v(vdd)": 0 * t, G: node(t), CG: node(t)}), "supply")
    low = supply(t)
    low[-1] = VDD  # a supply that jumps at the last sample: reaches 90% only there, no periods after it
    low[:-1] = np.minimum(low[:-1], 0.5)
    cases["late supply"] = (write(tmp_path / "late.txt", t, {"v(vdd)": low, G: node(t), CG: node(t)}), "period")
    short = times(25e-9)
    cases["short run"] = (write(tmp_path / "short.txt", short, {"v(vdd)": supply(short), G: node(short),
                                                                 CG: node(short)}), "period")
    cases["missing"] = (tmp_path / "none.txt", "no waveform file")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    cases["empty"] = (empty, "empty")
    return cases


@pytest.mark.parametrize("case", ["truncated", "garbled", "no stage", "no supply column", "node name", "no supply",
                                  "late supply", "short run", "missing", "empty"])
def test_bad_input_fails(tmp_path, case):
    path, words = _bad_cases(tmp_path)[case]
    code, fig, err = run(path, "--fin", FIN)
    assert code == 2 and fig == {}
    assert err.startswith("settle: error:") and words in err, err


@pytest.mark.parametrize("args, words", [(["--fin", "abc"], "not a number"), (["--fin=-5e8"], "positive"),
                                         ([], "input frequency")])
def test_bad_settings_fail(tmp_path, args, words):
    t = times()
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t), CG: node(t)})
    code, fig, err = run(path, *args)
    assert code == 2 and fig == {} and words in err, err


def test_no_signoff_dir_fails():
    code, fig, err = run("--fin", FIN)
    assert code == 2 and fig == {} and "SIGNOFF_DIR" in err


def test_stage_option_picks_and_names_columns(tmp_path):
    t = times()
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), "v(xtop.xin.g)": node(t, step=0),
                                         "v(xtop.xcore.xcmp.cg)": node(t, tau=60e-9)})
    code, fig, err = run(path, "--fin", FIN, "--stage", "cmpinv=v(xtop.xcore.xcmp.cg)")
    assert code == 0, err
    assert list(fig) == ["settle_cmpinv_ns", "settle_ns", "bias_cmpinv_v", "ramp_cmpinv_mv"]
    assert fig["settle_cmpinv_ns"] == pytest.approx(2 + 60 * math.log(20), abs=2)
    code, fig, err = run(path, "--fin", FIN, "--stage", "inbuf=v(xtop.xin.gate)")
    assert code == 2 and fig == {} and "no column" in err, err


# Ramps: the startup bench's own length (1020 ns, supply crossing at 18 ns, a span of 1002 ns), so that the limit
# is the bench's: a fitted slope that carries the bias 10 mV over 1002 ns, 1 mV per 100 ns.
SPAN_NS = BENCH_END * 1e9 - 18


def ramp_run(tmp_path, slope_mv_per_100ns, start=0.0, name="s.txt"):
    """inbuf settled at 0.9 V plus a ramp of the given slope from start on; cmpinv settled."""
    t = times(BENCH_END)
    ramp = 1e-3 * slope_mv_per_100ns * np.clip(t - start, 0, None) / 100e-9
    path = write(tmp_path / name, t, {"v(vdd)": supply(t), G: node(t, step=0) + ramp, CG: node(t, step=0)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    return fig


@pytest.mark.parametrize("slope", [3.0, -3.0])
def test_slow_ramp_fails(tmp_path, slope):
    """3 mV over every 100 ns, up or down: each period's mean is near the last ones, yet the bias is not settled."""
    fig = ramp_run(tmp_path, slope)
    assert fig["ramp_inbuf_mv"] == pytest.approx(slope * SPAN_NS / 100, abs=0.1)
    assert fig["settle_inbuf_ns"] == pytest.approx(SPAN_NS + 1, abs=1e-6)
    assert fig["settle_ns"] == fig["settle_inbuf_ns"]
    assert fig["settle_cmpinv_ns"] == 0.0


def test_ramp_in_the_last_100_ns_fails(tmp_path):
    """Flat, then 3 mV over the run's last 100 ns: the last 8 periods drift by only 0.4 mV."""
    fig = ramp_run(tmp_path, 3.0, start=BENCH_END - 100e-9)
    assert fig["ramp_inbuf_mv"] > 10
    assert fig["settle_inbuf_ns"] == pytest.approx(SPAN_NS + 1, abs=1e-6)


@pytest.mark.parametrize("slope, settles", [(0.5, True), (0.8, True), (1.2, False), (2.0, False)])
def test_ramp_limit_is_the_band_over_the_span(tmp_path, slope, settles):
    """The limit sits at 1 mV per 100 ns: 0.8 passes and 1.2 fails, so a factor of 2 either way is caught."""
    fig = ramp_run(tmp_path, slope)
    assert fig["ramp_inbuf_mv"] == pytest.approx(slope * SPAN_NS / 100, abs=0.1)
    failing = SPAN_NS + 1
    assert (fig["settle_inbuf_ns"] < failing) == settles
    if settles:
        # the final value is the mean of the last 8 periods: the ramp 4 periods before the end
        assert fig["bias_inbuf_v"] == pytest.approx(0.9 + 1e-5 * slope * (BENCH_END - 4 * T) * 1e9, abs=2e-5)


def test_coupling_slip_ramp_fails(tmp_path):
    """The 100x Cc slip: the gate ramps from 0.13 V towards 0.9 V with a 10 us time constant, 0.2 V at the end."""
    t = times(BENCH_END)
    gate = node(t, bias=0.9, step=-0.77, tau=10e-6, t0=0.0)
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: gate, CG: node(t, step=0)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    assert fig["bias_inbuf_v"] == pytest.approx(0.9 - 0.77 * math.exp(-BENCH_END / 10e-6), abs=1e-3)
    assert fig["ramp_inbuf_mv"] == pytest.approx(77e-3 * math.exp(-BENCH_END / 10e-6) * SPAN_NS, rel=0.02)
    assert fig["settle_inbuf_ns"] == pytest.approx(SPAN_NS + 1, abs=1e-6)


@pytest.mark.parametrize("step, tau", [(0.3, 60e-9), (-0.4, 80e-9)])
def test_exponential_inside_the_bench_run_passes(tmp_path, step, tau):
    """A tail that settles well inside the bench's 1020 ns passes with the closed-form time."""
    t = times(BENCH_END)
    path = write(tmp_path / "s.txt", t, {"v(vdd)": supply(t), G: node(t, step=step, tau=tau),
                                         CG: node(t, bias=0.85, step=0.0, amp=0.1)})
    code, fig, err = run(path, "--fin", FIN)
    assert code == 0, err
    want, tail = expected_settle(step, tau, end=BENCH_END)
    assert want * 1e9 == pytest.approx(2 + tau * 1e9 * math.log(abs(step) / 0.01), abs=T * 1e9 + 0.5)
    assert fig["settle_inbuf_ns"] == pytest.approx(want * 1e9, abs=0.02)
    assert fig["settle_ns"] == fig["settle_inbuf_ns"]
    assert abs(fig["ramp_inbuf_mv"]) < 0.2  # the sine's sampling residue in the period means
    assert fig["bias_inbuf_v"] == pytest.approx(0.9 + tail, abs=2e-5)
