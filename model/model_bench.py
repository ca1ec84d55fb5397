#!/usr/bin/env python3
"""The model's command benches: block runs of the extracted core, the SystemVerilog model, the whole doubler.

Run from the project's root by signoff, which sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER,
SIGNOFF_VDD, SIGNOFF_VIN_PP and SIGNOFF_FIN. Every simulation runs in its own folder under SIGNOFF_DIR; nothing
is shared with another bench or kept between runs. Modes:

    agreement   the block run (60 ns) at the case's amplitude and 0.6 GHz, the model at the case's frequency, and
                the whole doubler (benches/doubler.sp, run 60 ns) at the case: duty_error_pp, model_duty_pct,
                transistor_duty_pct
    blocks      the block run and the model at the case alone: the model's figures and the block parameters
    mc          at tt: block runs of 100 ns at both amplitudes, DRAWS mismatch draws of the block run at 0.3 Vpp
                for the parameters' sigmas, then 200 fixed-seed draws of the model over the four input
                extremes: h4_worst_db. At 60 ns the comparator's up and down delays have not settled in each
                draw, and their sigmas read about three times those of 100 ns runs.
    sweep       records outside CI: settled (140 ns) block runs at both amplitudes, then the model over 0.54
                to 0.66 GHz in 5 MHz steps and its spectrum at 0.6 GHz, written to sweep.csv and spectrum.csv

A failed simulation, a measurement that can't be made or a model run that prints no figure exits non-zero.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import blocks  # noqa: E402
import harmonics  # noqa: E402

BLOCK_FREQUENCY = 6e8
BLOCK_STOP = "60n"
DOUBLER_STOP = "60n"
DOUBLER_FROM = 45e-9
MODEL_SOURCES = ["model/insdbl_model.sv", "model/model_tb.sv"]
PARAMETERS = ["sq_duty_ps", "tau1_ns", "tau2_ns", "cmp_up_ps", "cmp_down_ps", "dir_up_ps", "dir_down_ps",
              "xor_dir_up_ps", "xor_dir_down_ps", "xor_cmp_up_ps", "xor_cmp_down_ps", "dir_lo_rises"]
MISMATCH = [name for name in PARAMETERS if name.endswith("_ps")]
MC_DRAWS = 200
MC_SEED = 7
EXTREMES = [(0.3, 5.4e8), (0.3, 6.6e8), (1.2, 5.4e8), (1.2, 6.6e8)]
SWEEP_STOP = "140n"
MC_STOP = "100n"
SWEEP_STEPS = 24
SWEEP_FIGURES = ["duty_pct", "e_r_ps", "e_f_ps", "fin_suppression_db", "h4_suppression_db"]
SPECTRUM_HARMONICS = 10


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def ngspice(folder, deck_text, name):
    """Run one deck in its own folder with one thread; fail on an error or a missing output."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as init:
        init.write("set ngbehavior=hsa\nset num_threads=1\n")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as stream:
        stream.write(deck_text)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        text = stream.read()
    if status.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck} (exit {status.returncode}); see {log}")
    return text


def includes(env, header=None):
    header = header or env["SIGNOFF_HEADER"]
    return f".include {header}\n.include {env['SIGNOFF_NETLIST']}\n"


def block_run(env, folder, vin_pp, header=None, stop=None):
    """The block run at vin_pp and 0.6 GHz: the model's parameters."""
    with open(os.path.join(ROOT, "model", "blocks.sp")) as stream:
        text = stream.read()
    text = text.replace(".include $SIGNOFF_HEADER\n.include $SIGNOFF_NETLIST\n", includes(env, header))
    text = text.replace(".include ../benches/", f".include {ROOT}/benches/")
    if not re.search(r"^\.param fb=\S+ vb=\S+$", text, re.M):
        raise BenchError("model/blocks.sp has no '.param fb=... vb=...' line to set")
    text = re.sub(r"^\.param fb=.*$", f".param fb={BLOCK_FREQUENCY:g} vb={vin_pp:g}", text, flags=re.M)
    text = re.sub(r"^\.tran 1p \S+ ", f".tran 1p {stop or BLOCK_STOP} ", text, flags=re.M)
    ngspice(folder, text, "blocks")
    try:
        return blocks.measure(os.path.join(folder, "blocks.txt"), BLOCK_FREQUENCY, float(env["SIGNOFF_VDD"]))
    except blocks.BlockError as error:
        raise BenchError(f"block run in {folder}: {error}") from None


def compile_model(folder):
    os.makedirs(folder, exist_ok=True)
    image = os.path.join(folder, "model_tb.vvp")
    status = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image] +
                            [os.path.join(ROOT, source) for source in MODEL_SOURCES],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise BenchError(f"iverilog failed: {status.stderr.strip()}")
    return image


def run_model(image, parameters, fin, vdd, harmonics=0):
    """The model's figures at fin with the given block parameters (and its spectrum up to a harmonic)."""
    arguments = [f"+fin={fin:.10g}", f"+vdd={vdd:.10g}", f"+harmonics={harmonics}"]
    arguments += [f"+{name}={parameters[name]:.10g}" for name in PARAMETERS]
    status = subprocess.run(["vvp", "-n", image] + arguments, capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", status.stdout, re.M))
    wanted = ["ratio", "duty_pct", "e_r_ps", "e_f_ps", "fin_suppression_db", "h4_suppression_db"]
    wanted += [f"harmonic_{k}_dbc" for k in range(1, harmonics + 1)]
    if status.returncode != 0 or any(name not in figures for name in wanted):
        raise BenchError(f"the model printed no figures (exit {status.returncode}): {status.stdout[-300:]}")
    return {name: float(figures[name]) for name in wanted}


def doubler_run(env, folder, vin_pp, fin):
    """The whole doubler of benches/doubler.sp at the case, for 60 ns: its duty from the harmonic extractor over its last 15 ns."""
    with open(os.path.join(ROOT, "benches", "doubler.sp")) as stream:
        text = stream.read()
    with open(os.path.join(ROOT, "cells", "insdbl_top.spice")) as stream:
        top = "".join(line for line in stream if not line.lower().startswith(".include"))
    if ".include ../cells/insdbl_top.spice" not in text or ".param tstop=140n" not in text:
        raise BenchError("benches/doubler.sp no longer has the lines this bench replaces")
    text = text.replace(".include ../cells/insdbl_top.spice\n", includes(env) + top)
    text = text.replace(".param vin_pp=0.6 fin=6e8", f".param vin_pp={vin_pp:g} fin={fin:g}")
    text = text.replace(".param tstop=140n", f".param tstop={DOUBLER_STOP}")
    ngspice(folder, text, "doubler")
    try:
        t, v = harmonics.read_wrdata(os.path.join(folder, "lo_out.txt"))
        return harmonics.extract(t, v, fin, DOUBLER_FROM, float(env["SIGNOFF_VDD"]) / 2)
    except harmonics.ExtractError as error:
        raise BenchError(f"whole doubler in {folder}: {error}") from None


def case():
    try:
        return float(os.environ["SIGNOFF_VIN_PP"]), float(os.environ["SIGNOFF_FIN"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VIN_PP and SIGNOFF_FIN must be set (the rows' input extremes)") from None


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def blocks_and_model(env):
    """The block run at the case's amplitude and the model at its frequency: (parameters, model figures)."""
    vin_pp, fin = case()
    directory = env["SIGNOFF_DIR"]
    parameters = block_run(env, os.path.join(directory, "blocks"), vin_pp)
    model = run_model(compile_model(os.path.join(directory, "model")), parameters, fin, float(env["SIGNOFF_VDD"]))
    print_figures({name: parameters[name] for name in PARAMETERS}, "block_")
    return parameters, model


def agreement(env):
    _, model = blocks_and_model(env)
    vin_pp, fin = case()
    transistors = doubler_run(env, os.path.join(env["SIGNOFF_DIR"], "doubler"), vin_pp, fin)
    print_figures({"model_" + name: value for name, value in model.items() if name != "duty_pct"})
    print(f"model_duty_pct = {model['duty_pct']:.4f}")
    print(f"transistor_duty_pct = {transistors['duty_pct']:.4f}")
    print(f"duty_error_pp = {abs(model['duty_pct'] - transistors['duty_pct']):.4f}")


def block_figures(env):
    print_figures(blocks_and_model(env)[1])


def mismatch_header(env, seed):
    """signoff's header at tt with the kit's mismatch switched on and the draw's seed."""
    with open(env["SIGNOFF_HEADER"]) as stream:
        text = stream.read()
    if ".param MC_MM_SWITCH=0" not in text or not re.search(r"^\.option seed=\d+", text, re.M):
        raise BenchError("the header has no MC_MM_SWITCH or seed line to set for a mismatch draw")
    text = text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    return re.sub(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)


def monte_carlo(env, draws):
    if env["SIGNOFF_CORNER"] != "tt":
        raise BenchError("the model's mismatch draws are taken about the typical corner")
    directory = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    nominal = {vin_pp: block_run(env, os.path.join(directory, f"blocks_{vin_pp:g}"), vin_pp, stop=MC_STOP)
               for vin_pp in sorted({vin for vin, _ in EXTREMES})}
    samples = []
    for seed in range(1, draws + 1):
        folder = os.path.join(directory, f"blocks_mm_{seed}")
        header = os.path.join(folder, "header_mm.spice")
        os.makedirs(folder, exist_ok=True)
        with open(header, "w") as stream:
            stream.write(mismatch_header(env, seed))
        samples.append(block_run(env, folder, 0.3, header, stop=MC_STOP))
    sigma = {name: float(np.std([sample[name] for sample in samples], ddof=1)) for name in MISMATCH}
    for name in MISMATCH:
        print(f"sigma_{name} = {sigma[name]:.4g}")

    image = compile_model(os.path.join(directory, "model"))
    generator = np.random.default_rng(MC_SEED)
    worst = None
    for vin_pp, fin in EXTREMES:
        for _ in range(MC_DRAWS):
            parameters = dict(nominal[vin_pp])
            for name in MISMATCH:
                parameters[name] += generator.normal(0.0, sigma[name])
            h4 = run_model(image, parameters, fin, vdd)["h4_suppression_db"]
            worst = h4 if worst is None else min(worst, h4)
        print(f"h4_nominal_{vin_pp:g}vpp_{fin / 1e9:g}ghz_db = "
              f"{run_model(image, nominal[vin_pp], fin, vdd)['h4_suppression_db']:.4f}")
    print(f"h4_worst_db = {worst:.4f}")


def sweep(env):
    """Records outside CI: settled block runs at both amplitudes, the model over 0.54 to 0.66 GHz in 5 MHz
    steps and its spectrum at 0.6 GHz, into sweep.csv and spectrum.csv in SIGNOFF_DIR."""
    directory = env["SIGNOFF_DIR"]
    corner, vdd = env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    image = compile_model(os.path.join(directory, "model"))
    rows, spectra = [], []
    for vin_pp in sorted({vin for vin, _ in EXTREMES}):
        parameters = block_run(env, os.path.join(directory, f"blocks_{vin_pp:g}"), vin_pp, stop=SWEEP_STOP)
        for name in PARAMETERS:
            print(f"block_{vin_pp:g}vpp_{name} = {parameters[name]:.6g}")
        for step in range(SWEEP_STEPS + 1):
            fin = 5.4e8 + step * (6.6e8 - 5.4e8) / SWEEP_STEPS
            model = run_model(image, parameters, fin, vdd)
            rows.append([corner, vin_pp, fin] + [model[name] for name in SWEEP_FIGURES])
        model = run_model(image, parameters, 6e8, vdd, SPECTRUM_HARMONICS)
        spectra += [[corner, vin_pp, k, model[f"harmonic_{k}_dbc"]] for k in range(1, SPECTRUM_HARMONICS + 1)]
    with open(os.path.join(directory, "sweep.csv"), "w") as stream:
        stream.write("corner,vin_pp,fin_hz," + ",".join(SWEEP_FIGURES) + "\n")
        stream.writelines(",".join(f"{value:.6g}" if not isinstance(value, str) else value for value in row) + "\n"
                          for row in rows)
    with open(os.path.join(directory, "spectrum.csv"), "w") as stream:
        stream.write("corner,vin_pp,harmonic,dbc\n")
        stream.writelines(f"{c},{v:g},{k},{d:.4f}\n" for c, v, k, d in spectra)
    duty = [row[3] for row in rows]
    suppression = [row[3 + SWEEP_FIGURES.index("fin_suppression_db")] for row in rows]
    print(f"duty_min_pct = {min(duty):.4f}")
    print(f"duty_max_pct = {max(duty):.4f}")
    print(f"fin_suppression_min_db = {min(suppression):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("mode", choices=["agreement", "blocks", "mc", "sweep"])
    parser.add_argument("--draws", type=int, default=12, help="mismatch draws of the block run (mc)")
    args = parser.parse_args(argv)
    try:
        env = environment()
        if args.mode == "agreement":
            agreement(env)
        elif args.mode == "blocks":
            block_figures(env)
        elif args.mode == "sweep":
            sweep(env)
        else:
            monte_carlo(env, args.draws)
    except BenchError as error:
        print(f"model_bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
