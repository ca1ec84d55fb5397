"""Known-answer tests of the doubler's model: model/blocks.py, model/insdbl_model.sv and model/model_bench.py."""

import cmath
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import make_cases as mc

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402
import model_bench  # noqa: E402

MODEL = [ROOT / "model" / "insdbl_model.sv", ROOT / "model" / "model_tb.sv"]
FIN = 6e8
T = 1 / FIN
VDD = 1.8
PS = 1e-12


# ---------------------------------------------------------------------------------------------------------------
# Block parameters from a block run's waveforms (model/blocks.py)
#
# Every logic net is piecewise linear with 2 ps edges whose mid-level crossings are the known edge times. tri is
# the exact periodic RC response of the square that sq_int stands for (ideal steps at its crossings), and g2 and
# ref are tri and its mean moved onto 0.65 VDD, ref held during each half period at the level that g2 passes a
# known time before tri crosses its own mean. lo_out toggles a known delay after each edge of dd and cmp.

EDGE = 2e-12
STEP = 10e-12
PERIODS = 20

BLOCK_CASES = {
    "xnor": dict(sq_duty_ps=4.0, tau1_ns=3.15, lag_up_ps=15.0, lag_down_ps=9.0,
                 cmp_up_ps=375.7, cmp_down_ps=352.0, dir_up_ps=305.9, dir_down_ps=290.0,
                 xor_dir_up_ps=287.0, xor_dir_down_ps=300.0, xor_cmp_up_ps=265.0, xor_cmp_down_ps=279.0, xnor=True),
    # dd's falling edge reaches lo_out 500 ps later (over T/4), after cmp's next edge has already arrived
    "xor, long xor delay": dict(sq_duty_ps=-6.0, tau1_ns=2.5, lag_up_ps=8.0, lag_down_ps=14.0,
                                cmp_up_ps=340.0, cmp_down_ps=380.0, dir_up_ps=290.0, dir_down_ps=310.0,
                                xor_dir_up_ps=287.0, xor_dir_down_ps=500.0, xor_cmp_up_ps=265.0,
                                xor_cmp_down_ps=279.0, xnor=False),
}
DELAYS = ["cmp_up_ps", "cmp_down_ps", "dir_up_ps", "dir_down_ps",
          "xor_dir_up_ps", "xor_dir_down_ps", "xor_cmp_up_ps", "xor_cmp_down_ps"]


def logic(toggles, low_first=True):
    """Knots of a rail-to-rail net toggling at the given mid-level times."""
    level = 0.0 if low_first else VDD
    knots_t, knots_v = [-1.0], [level]
    for t in toggles:
        knots_t += [t - EDGE / 2, t + EDGE / 2]
        knots_v += [level, VDD - level]
        level = VDD - level
    return np.array(knots_t + [1.0]), np.array(knots_v + [level])


def block_waves(case, periods=PERIODS, frozen=None):
    """(t, {column: values}, expected figures) of a block run with the case's parameters.

    frozen = (net, time) holds that net at its value from that time on.
    """
    th = T / 2 + case["sq_duty_ps"] * PS
    tau = case["tau1_ns"] * 1e-9
    low = VDD * (1 - math.exp(-th / tau)) * math.exp(-(T - th) / tau) / (1 - math.exp(-T / tau))
    high = VDD - (VDD - low) * math.exp(-th / tau)
    mean = VDD * th / T
    up = tau * math.log((VDD - low) / (VDD - mean))
    down = tau * math.log(high / mean)
    lag_up, lag_down = case["lag_up_ps"] * PS, case["lag_down_ps"] * PS
    ref_up = VDD - (VDD - low) * math.exp(-(up - lag_up) / tau)
    ref_down = high * math.exp(-(down - lag_down) / tau)

    # edges
    first = 0.2 * T
    sq_rise = first + np.arange(-2, periods + 2) * T
    sq_fall = sq_rise + th
    pair_rise, pair_fall = sq_rise + up - lag_up, sq_fall + down - lag_down
    cmp_rise, cmp_fall = pair_rise + case["cmp_up_ps"] * PS, pair_fall + case["cmp_down_ps"] * PS
    dd_rise, dd_fall = sq_rise + case["dir_up_ps"] * PS, sq_fall + case["dir_down_ps"] * PS
    lo = np.stack([dd_rise + case["xor_dir_up_ps"] * PS, cmp_rise + case["xor_cmp_up_ps"] * PS,
                   dd_fall + case["xor_dir_down_ps"] * PS, cmp_fall + case["xor_cmp_down_ps"] * PS], axis=1).ravel()
    assert np.all(np.diff(lo) > 2 * EDGE), "lo_out's edges must keep the order of the XOR's input edges"
    nets = {"sq_int": logic(np.sort(np.r_[sq_rise, sq_fall])), "cmp": logic(np.sort(np.r_[cmp_rise, cmp_fall])),
            "dd": logic(np.sort(np.r_[dd_rise, dd_fall])), "lo": logic(lo, low_first=not case["xnor"])}

    # samples
    t_stop = periods * T
    start = t_stop - blocks.MEASURED_PERIODS * T
    # A sample just inside the measured span keeps tri's mean to whole periods.
    t = np.concatenate([np.arange(0, t_stop, STEP), [start + 2e-17, t_stop], sq_rise, sq_fall, sq_rise + up,
                        sq_fall + down, pair_rise, pair_fall] + [knots for knots, _ in nets.values()])
    t = np.unique(t[(t >= 0) & (t <= t_stop)])
    t = t[np.append(True, np.diff(t) > 1e-16)]
    phase = np.mod(t - first, T)
    rising = phase < th
    tri = np.where(rising, VDD - (VDD - low) * np.exp(-phase / tau), high * np.exp(-(phase - th) / tau))
    shift = 0.65 * VDD - mean
    waves = {"sq_int": np.interp(t, *nets["sq_int"]), "tri": tri, "g2": tri + shift,
             "ref": np.where(rising, ref_up, ref_down) + shift, "cmp": np.interp(t, *nets["cmp"]),
             "dd": np.interp(t, *nets["dd"]), "lo": np.interp(t, *nets["lo"])}
    if frozen:
        net, time = frozen
        waves[net] = np.where(t < time, waves[net], np.interp(time, t, waves[net]))

    # lo_out's rising edges: the cmp edges for an XNOR, the dd edges for an XOR
    made = lo[4:8] - lo[4]  # one input period, from a dd rising edge
    rises, falls = (made[1::2], made[0::2]) if case["xnor"] else (made[0::2], made[1::2])
    falls = np.r_[falls, falls + T]
    duty = np.mean((falls[np.searchsorted(falls, rises)] - rises) / (np.r_[rises[1:], rises[0] + T] - rises))
    swing = high - low
    lag = (lag_up + lag_down) / 2
    expected = {
        "sq_duty_ps": case["sq_duty_ps"],
        "tri_swing_v": swing,
        "tau1_ns": T / (4 * math.atanh(swing / VDD)) * 1e9,
        "ref_lag_ps": lag / PS,
        "tau2_ns": T ** 2 / (32 * lag) * 1e9,
        **{name: case[name] for name in DELAYS},
        "dir_lo_rises": 0 if case["xnor"] else 1,
        "duty_pct": 100 * duty,
    }
    return t, {blocks.COLUMNS[net]: values for net, values in waves.items()}, expected


def block_file(path, case, **options):
    t, columns, expected = block_waves(case, **options)
    path.write_text(mc.wrdata_text(t, columns))
    return path, expected


TOLERANCE = {"tri_swing_v": 1e-6, "tau1_ns": 1e-5, "tau2_ns": 1e-4, "dir_lo_rises": 0, "duty_pct": 1e-4}


@pytest.mark.parametrize("name", list(BLOCK_CASES))
def test_block_parameters(tmp_path, name):
    """Every figure within 0.01 ps (or its own tolerance) of the waveform's known value."""
    path, expected = block_file(tmp_path / "blocks.txt", BLOCK_CASES[name])
    measured = blocks.measure(str(path), FIN, VDD)
    assert list(measured) == list(expected)
    misses = {key: (measured[key], value) for key, value in expected.items()
              if abs(measured[key] - value) > TOLERANCE.get(key, 0.01)}
    assert not misses
    assert measured["tau1_ns"] == pytest.approx(BLOCK_CASES[name]["tau1_ns"], abs=1e-3)


def edit(text, line, new):
    lines = text.splitlines(keepends=True)
    lines[line:line + 1] = new
    return "".join(lines)


def without_cmp(text):
    rows = [line.split() for line in text.splitlines()]
    index = rows[0].index(blocks.COLUMNS["cmp"])
    return "".join(" " + "  ".join(row[:index] + row[index + 1:]) + " \n" for row in rows)


BAD_TEXTS = {
    "missing column": (without_cmp, r"no column 'v\(xcore\.cmp\)'"),
    "garbled line": (lambda text: edit(text, 500, ["Warning: timestep too small\n"]), r"line 501 is garbled"),
    "truncated": (lambda text: text[:len(text) // 2], r"truncated"),
}


@pytest.mark.parametrize("name", list(BAD_TEXTS))
def test_bad_block_file_fails(tmp_path, name):
    make, words = BAD_TEXTS[name]
    t, columns, _ = block_waves(BLOCK_CASES["xnor"])
    path = tmp_path / "blocks.txt"
    path.write_text(make(mc.wrdata_text(t, columns)))
    with pytest.raises(blocks.BlockError, match=words):
        blocks.measure(str(path), FIN, VDD)


STOPPED = {
    "sq_int": r"sq_int: .* edges in 16 periods",
    "tri": r"tri: .* edges in 16 periods",
    "g2": r"g2 (rising|falling) through ref to cmp: .* edges have a following edge",
    "cmp": r"cmp: .* edges in 16 periods",
    "dd": r"dd: .* edges in 16 periods",
    "lo": r"lo_out: .* rising edges in 16 periods",
}


@pytest.mark.parametrize("net", list(STOPPED))
def test_net_that_stops_switching_fails(tmp_path, net):
    """A net held still from the middle of the measured periods."""
    middle = (PERIODS - blocks.MEASURED_PERIODS / 2) * T
    path, _ = block_file(tmp_path / "blocks.txt", BLOCK_CASES["xnor"], frozen=(net, middle))
    with pytest.raises(blocks.BlockError, match=STOPPED[net]):
        blocks.measure(str(path), FIN, VDD)


def test_short_block_run_fails(tmp_path):
    path, _ = block_file(tmp_path / "blocks.txt", BLOCK_CASES["xnor"], periods=blocks.MEASURED_PERIODS - 1)
    with pytest.raises(blocks.BlockError, match=r"under 16 periods"):
        blocks.measure(str(path), FIN, VDD)


def test_missing_block_file_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match=r"no waveform file"):
        blocks.measure(str(tmp_path / "none.txt"), FIN, VDD)


# ---------------------------------------------------------------------------------------------------------------
# The real-number model (model/insdbl_model.sv in model/model_tb.sv)

DEFAULTS = {real or integer: float(real_value or integer_value)
            for real, real_value, integer, integer_value in re.findall(
                r"^\s*(?:`BLOCK_PARAMETER\((\w+), ([-+.\deE]+)\)|integer (\w+) = ([-+.\deE]+);)",
                MODEL[0].read_text(), re.M)}
CHOSEN = dict(vdd=1.62, sq_duty_ps=-7.5, tau1_ns=2.4, tau2_ns=5.5, cmp_up_ps=420.0, cmp_down_ps=395.0,
              dir_up_ps=280.0, dir_down_ps=318.0, xor_dir_up_ps=301.0, xor_dir_down_ps=262.0,
              xor_cmp_up_ps=255.0, xor_cmp_down_ps=290.0, dir_lo_rises=1)
SYMMETRIC = dict(vdd=1.8, sq_duty_ps=0.0, tau1_ns=3.15, tau2_ns=7.0, cmp_up_ps=370.0, cmp_down_ps=370.0,
                 dir_up_ps=300.0, dir_down_ps=300.0, xor_dir_up_ps=290.0, xor_dir_down_ps=290.0,
                 xor_cmp_up_ps=270.0, xor_cmp_down_ps=270.0, dir_lo_rises=1)
FIGURES = ["duty_pct", "e_r_ps", "e_f_ps", "fin_suppression_db", "h4_suppression_db"]
PROBE = """`timescale 1ns/1fs
module edge_probe;
  always @(posedge model_tb.lo_in) $display("lo_in_rise = %.6f", $realtime);
  always @(model_tb.lo_out) $display("lo_out_%0d = %.6f", model_tb.lo_out, $realtime);
endmodule
"""


def compile_sv(folder, sources, top=None):
    image = folder / "image.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + (["-s", top] if top else [])
                          + [str(source) for source in sources], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return image


@pytest.fixture(scope="session")
def model_image(tmp_path_factory):
    return compile_sv(tmp_path_factory.mktemp("model"), MODEL)


@pytest.fixture(scope="session")
def probed_image(tmp_path_factory):
    folder = tmp_path_factory.mktemp("probed")
    (folder / "edge_probe.sv").write_text(PROBE)
    return compile_sv(folder, MODEL + [folder / "edge_probe.sv"])


def simulate(image, fin, parameters, harmonics=0):
    """The printed lines of one model run as (name, value) pairs."""
    arguments = [f"+fin={fin:.10g}", f"+harmonics={harmonics}"]
    arguments += [f"+{name}={value:.10g}" for name, value in parameters.items()]
    done = subprocess.run(["vvp", "-n", str(image)] + arguments, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return [(name, float(value)) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)]


def figures(image, fin, parameters=None, harmonics=0):
    return dict(simulate(image, fin, parameters or {}, harmonics))


def edges(parameters, fin):
    """(T, a, b, c, d) in ps: the output's four edges after a rising lo_in, from the model's equations.

    The triangle's levels are taken relative to VDD, which cancels from every crossing.
    """
    period = 2 * round(0.5e15 / fin) / 1e3  # the bench's half periods, each rounded to 1 fs
    th = period / 2 + parameters["sq_duty_ps"]
    tau = parameters["tau1_ns"] * 1e3
    low = (1 - math.exp(-th / tau)) * math.exp(-(period - th) / tau) / (1 - math.exp(-period / tau))
    high = 1 - (1 - low) * math.exp(-th / tau)
    mean = th / period
    lag = period ** 2 / (32 * parameters["tau2_ns"] * 1e3)
    a = parameters["dir_up_ps"] + parameters["xor_dir_up_ps"]
    b = tau * math.log((1 - low) / (1 - mean)) - lag + parameters["cmp_up_ps"] + parameters["xor_cmp_up_ps"]
    c = th + parameters["dir_down_ps"] + parameters["xor_dir_down_ps"]
    d = th + tau * math.log(high / mean) - lag + parameters["cmp_down_ps"] + parameters["xor_cmp_down_ps"]
    return period, a, b, c, d


def coefficient(k, period, pulses):
    """Fourier coefficient at k / period of a unit waveform high over each (start, end) pulse."""
    w = 2 * math.pi * k / period
    return sum(cmath.exp(-1j * w * start) - cmath.exp(-1j * w * end) for start, end in pulses) / (1j * w * period)


def expected(parameters, fin):
    period, a, b, c, d = edges(parameters, fin)
    duty = 100 * ((b - a) + (d - c)) / period
    c1, c2, c4 = (abs(coefficient(k, period, [(a, b), (c, d)])) for k in (1, 2, 4))
    return {
        "duty_pct": duty if parameters["dir_lo_rises"] else 100 - duty,
        "e_r_ps": (c - a) - period / 2,
        "e_f_ps": (d - b) - period / 2,
        "fin_suppression_db": 20 * math.log10(c2 / c1),
        "h4_suppression_db": 20 * math.log10(c2 / c4),
    }


def assert_follows_equations(result, parameters, fin):
    want = expected(parameters, fin)
    misses = {name: (result[name], value) for name, value in want.items() if abs(result[name] - value) > 1e-3}
    assert not misses
    assert result["ratio"] == 2


def test_defaults_are_read_from_the_model():
    assert set(DEFAULTS) == set(model_bench.PARAMETERS) | {"vdd"}


@pytest.mark.parametrize("fin", [5.4e8, 6e8, 6.6e8])
def test_model_defaults_follow_its_equations(model_image, fin):
    assert_follows_equations(figures(model_image, fin), DEFAULTS, fin)


@pytest.mark.parametrize("fin", [5.4e8, 6.6e8])
def test_model_chosen_parameters_follow_its_equations(model_image, fin):
    """Each chosen parameter differs from its default, so a plusarg that the model ignored would show."""
    assert all(CHOSEN[name] != DEFAULTS[name] for name in model_bench.PARAMETERS if name != "dir_lo_rises")
    assert_follows_equations(figures(model_image, fin, CHOSEN), CHOSEN, fin)


@pytest.mark.parametrize("up, down, e_r", [(310.0, 300.0, -10.0), (300.0, 310.0, 10.0)])
def test_e_r_follows_the_direct_path(model_image, up, down, e_r):
    """e_r = dir_down - dir_up with the rest symmetric: swapping the two delays changes its sign."""
    result = figures(model_image, FIN, dict(SYMMETRIC, dir_up_ps=up, dir_down_ps=down))
    assert result["e_r_ps"] == pytest.approx(e_r, abs=1e-3)
    assert result["e_f_ps"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("up, down, e_f", [(380.0, 370.0, -10.0), (370.0, 380.0, 10.0)])
def test_e_f_follows_the_comparator_path(model_image, up, down, e_f):
    result = figures(model_image, FIN, dict(SYMMETRIC, cmp_up_ps=up, cmp_down_ps=down))
    assert result["e_f_ps"] == pytest.approx(e_f, abs=1e-3)
    assert result["e_r_ps"] == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("tau1_ns", [20.0, 80.0])
def test_crossing_tends_to_first_order(model_image, tau1_ns):
    """With equal path delays and no lag the duty is 2 x crossing / T, so 50 (1 - T / (8 tau1)) for a large tau1."""
    parameters = dict(SYMMETRIC, tau1_ns=tau1_ns, tau2_ns=1e9, cmp_up_ps=300.0, cmp_down_ps=300.0,
                      xor_cmp_up_ps=290.0, xor_cmp_down_ps=290.0)
    duty = figures(model_image, FIN, parameters)["duty_pct"]
    assert duty == pytest.approx(50 * (1 - T / (8 * tau1_ns * 1e-9)), abs=1e-3)


def half_duty(parameters, duty):
    """The symmetric parameters with both comparator delays set for pulses of the given duty (of T/2)."""
    period, a, b, _, _ = edges(parameters, FIN)
    cmp = parameters["cmp_up_ps"] + duty * period / 2 - (b - a)
    return dict(parameters, cmp_up_ps=cmp, cmp_down_ps=cmp)


@pytest.mark.parametrize("e_r, e_f", [(3.0, 0.0), (0.0, -4.0), (2.0, 3.0), (-2.5, 1.5), (5.0, -5.0)])
def test_fin_suppression_follows_the_edge_errors(model_image, e_r, e_f):
    """About 50% duty: |C(fin)| / |C(2 fin)| = pi sqrt(e_r^2 + e_f^2) / T, within 0.1 dB."""
    base = half_duty(SYMMETRIC, 0.5)
    parameters = dict(base, dir_down_ps=base["dir_down_ps"] + e_r, cmp_down_ps=base["cmp_down_ps"] + e_f)
    result = figures(model_image, FIN, parameters)
    assert (result["e_r_ps"], result["e_f_ps"]) == pytest.approx((e_r, e_f), abs=1e-3)
    law = 20 * math.log10(T / (math.pi * math.hypot(e_r, e_f) * PS))
    assert result["fin_suppression_db"] == pytest.approx(law, abs=0.1)


@pytest.mark.parametrize("duty", [0.42, 0.47, 0.56])
def test_h4_suppression_of_equal_pulses(model_image, duty):
    """Equal pulses of duty D: |C(2 fin)| / |C(4 fin)| = 1 / |cos(pi D)|, and no input-frequency component."""
    result = figures(model_image, FIN, half_duty(SYMMETRIC, duty))
    assert result["duty_pct"] == pytest.approx(100 * duty, abs=1e-3)
    assert result["h4_suppression_db"] == pytest.approx(-20 * math.log10(abs(math.cos(math.pi * duty))), abs=2e-3)
    assert (result["e_r_ps"], result["e_f_ps"]) == pytest.approx((0, 0), abs=1e-3)
    assert result["fin_suppression_db"] > 100


def test_falling_direct_edges_give_the_complementary_duty(model_image):
    rising = figures(model_image, FIN, CHOSEN)
    falling = figures(model_image, FIN, dict(CHOSEN, dir_lo_rises=0))
    assert rising["duty_pct"] + falling["duty_pct"] == pytest.approx(100, abs=1e-3)
    assert abs(rising["duty_pct"] - 50) > 1
    for name in FIGURES[1:]:
        assert falling[name] == rising[name]
    assert falling["ratio"] == 2


@pytest.mark.parametrize("rises", [1, 0])
def test_model_edges_and_spectrum(probed_image, rises):
    """lo_out's edges sit at a, b, c, d after a rising lo_in, and each harmonic line is their Fourier series."""
    parameters = dict(CHOSEN, dir_lo_rises=rises)
    lines = simulate(probed_image, FIN, parameters, harmonics=10)
    period, *offsets = edges(parameters, FIN)
    start = [value for name, value in lines if name == "lo_in_rise"][-2] * 1e3
    seen = [(value * 1e3, int(name[-1])) for name, value in lines if name.startswith("lo_out_")]
    for offset, level in zip(offsets, [rises, 1 - rises] * 2):
        time, got = min(seen, key=lambda edge: abs(edge[0] - start - offset))
        assert (time - start, got) == pytest.approx((offset, level), abs=1e-3)

    # Compare the lines with the unrounded edges, because the simulator places each edge to 1 fs and that
    # moves a -53 dBc line by 0.005 dB.
    line = dict(lines)
    a, b, c, d = offsets
    pulses = [(a, b), (c, d)]
    c2 = abs(coefficient(2, period, pulses))
    for k in range(1, 11):
        dbc = 20 * math.log10(abs(coefficient(k, period, pulses)) / c2)
        assert line[f"harmonic_{k}_dbc"] == pytest.approx(dbc, abs=2e-3), k
    assert line["fin_suppression_db"] == pytest.approx(-line["harmonic_1_dbc"], abs=1e-4)
    assert line["h4_suppression_db"] == pytest.approx(-line["harmonic_4_dbc"], abs=1e-4)


DIV8_BENCH = """`timescale 1ns/1ps
module div8_tb;
  logic clk = 1'b0, en = 1'b0, q;
  insdbl_div8_model dut (.clk(clk), .en(en), .q(q));
  always #5 clk = ~clk;
  always @(q) $display("q_%0d = %.3f", q, $realtime);
  initial begin
    #102 en = 1'b1;
    #299 en = 1'b0;
    #106 en = 1'b1;
    #193 $finish;
  end
endmodule
"""


def test_prescaler_model(tmp_path):
    """Clock rising at 5 + 10 k ns. en rises at 102 ns (clock low), falls at 401 ns with q high, rises again at
    507 ns (clock high). q divides by 8 from the first rising clock after en, falls at once with en, and after
    507 ns first rises on the fourth clock from 515 ns: an edge counted at 507 ns would bring it to 535 ns."""
    (tmp_path / "div8_tb.sv").write_text(DIV8_BENCH)
    image = compile_sv(tmp_path, [MODEL[0], tmp_path / "div8_tb.sv"], top="div8_tb")
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    events = [(name, float(value)) for name, value in re.findall(r"^(q_\w+) = (\S+)$", done.stdout, re.M)]
    assert events == [("q_0", 0.0), ("q_1", 135.0), ("q_0", 175.0), ("q_1", 215.0), ("q_0", 255.0),
                      ("q_1", 295.0), ("q_0", 335.0), ("q_1", 375.0), ("q_0", 401.0),
                      ("q_1", 545.0), ("q_0", 585.0), ("q_1", 625.0), ("q_0", 665.0)]


# ---------------------------------------------------------------------------------------------------------------
# The command benches (model/model_bench.py)

SIGNOFF = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]


@pytest.fixture
def outside_signoff(monkeypatch):
    for name in SIGNOFF + ["SIGNOFF_VIN_PP", "SIGNOFF_FIN"]:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def printing(tmp_path, lines):
    """A vvp image that prints the given lines and ends."""
    shows = "".join(f'    $display("{line}");\n' for line in lines)
    (tmp_path / "other.sv").write_text(f"module other;\n  initial begin\n{shows}    $finish;\n  end\nendmodule\n")
    return compile_sv(tmp_path, [tmp_path / "other.sv"])


def test_run_model_passes_every_parameter(model_image):
    result = model_bench.run_model(str(model_image), CHOSEN, 6.6e8, CHOSEN["vdd"], harmonics=3)
    assert list(result) == ["ratio"] + FIGURES + ["harmonic_1_dbc", "harmonic_2_dbc", "harmonic_3_dbc"]
    assert_follows_equations(result, CHOSEN, 6.6e8)
    assert result["harmonic_2_dbc"] == 0


def test_run_model_fails_on_an_image_that_is_not_the_model(tmp_path):
    image = printing(tmp_path, ["hello = 1"])
    with pytest.raises(model_bench.BenchError, match=r"printed no figures \(exit 0\)"):
        model_bench.run_model(str(image), CHOSEN, FIN, VDD)


def test_run_model_fails_without_the_spectrum_it_asks_for(tmp_path):
    image = printing(tmp_path, [f"{name} = {index}.5" for index, name in enumerate(["ratio"] + FIGURES)])
    assert model_bench.run_model(str(image), CHOSEN, FIN, VDD) == {
        name: index + 0.5 for index, name in enumerate(["ratio"] + FIGURES)}
    with pytest.raises(model_bench.BenchError, match=r"printed no figures"):
        model_bench.run_model(str(image), CHOSEN, FIN, VDD, harmonics=2)


def test_run_model_fails_on_a_missing_image(tmp_path):
    with pytest.raises(model_bench.BenchError, match=r"printed no figures \(exit [1-9]"):
        model_bench.run_model(str(tmp_path / "none.vvp"), CHOSEN, FIN, VDD)


HEADER = """* models: tt, res nominal, cap nominal, 27 C, 1.8 V
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include /pdk/continuous/parameters_fet_tt.spice
.option seed=1
.temp 27
.param vdd=1.8
"""


def test_mismatch_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = model_bench.mismatch_header({"SIGNOFF_HEADER": str(header)}, 17)
    assert text == HEADER.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1").replace("seed=1\n", "seed=17\n")


@pytest.mark.parametrize("line, left", [(".param MC_MM_SWITCH=0 ", ".param "), (".option seed=1\n", "")],
                         ids=["no switch", "no seed"])
def test_mismatch_header_needs_switch_and_seed(tmp_path, line, left):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(line, left))
    with pytest.raises(model_bench.BenchError, match=r"no MC_MM_SWITCH or seed line"):
        model_bench.mismatch_header({"SIGNOFF_HEADER": str(header)}, 17)


def test_environment_outside_signoff(outside_signoff):
    with pytest.raises(model_bench.BenchError, match=r"not run by signoff: " + ", ".join(SIGNOFF) + " unset"):
        model_bench.environment()
    for name in SIGNOFF:
        outside_signoff.setenv(name, name.lower())
    assert model_bench.environment() == {name: name.lower() for name in SIGNOFF}
    outside_signoff.setenv("SIGNOFF_NETLIST", "")
    with pytest.raises(model_bench.BenchError, match=r"not run by signoff: SIGNOFF_NETLIST unset$"):
        model_bench.environment()


@pytest.mark.parametrize("mode", ["agreement", "blocks", "mc", "sweep"])
def test_main_exits_1_outside_signoff(outside_signoff, capsys, mode):
    assert model_bench.main([mode]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert err.startswith("model_bench: error: not run by signoff: SIGNOFF_DIR")
