"""Shared helper for the table builders: ngspice decks on the SKY130 kit at the project's corners.

The corners are read from signoff/insdbl.limits.toml (tt, ss_cold, ff_hot), so the tables are taken at the very
process, supply, temperature and res/cap corner that the sign-off runs. The model files are included the way a
sign-off run deck includes them (the continuous models with their parameter files, then the corner's discrete
and res/cap files), which skips the 12 s that a .lib call costs.

Standard library only. Every failure (ngspice exit code, an error line, a missing output file or measure) raises
KitError, and the scripts exit non-zero.
"""

import os
import re
import shutil
import subprocess
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "insdbl.limits.toml")
NGSPICE = os.environ.get("NGSPICE", "ngspice")
MAX_PARALLEL = 2  # the machine is shared: at most two simulations at once

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# res/cap corner names of the kit's files
_RES = {None: "nom", "low": "low", "high": "high"}
_CAP = {None: "nom", "low": "low", "high": "high"}
_RESCAP = {None: "typical", "low": "low", "high": "high"}


class KitError(RuntimeError):
    pass


def pdk_combined():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, "sky130A", "libs.tech", "combined")
    if not os.path.isdir(path):
        raise KitError(f"kit models not found: {path}")
    return path


def corners():
    """The locked corners, by name: dict name -> {process, vdd, temp, res, cap}."""
    with open(LIMITS, "rb") as f:
        cfg = tomllib.load(f)
    out = {}
    for c in cfg.get("corner", []):
        out[c["name"]] = {
            "process": c["process"],
            "vdd": float(c["vdd"]),
            "temp": float(c["temp"]),
            "res": c.get("res"),
            "cap": c.get("cap"),
        }
    for need in ("tt", "ss_cold", "ff_hot"):
        if need not in out:
            raise KitError(f"corner {need} missing from {LIMITS}")
    return out


def header(corner):
    """Model includes, temperature and vdd parameter of one corner (a dict from corners())."""
    p = pdk_combined()
    proc = corner["process"]
    res, cap = corner["res"], corner["cap"]
    if (res is None) != (cap is None) or (res is not None and res != cap):
        raise KitError(f"sky130 needs res and cap both low or both high: {res}, {cap}")
    lines = [
        f"* models: {proc}, res {res or 'nominal'}, cap {cap or 'nominal'}, {corner['temp']:g} C, {corner['vdd']:g} V",
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {p}/continuous/parameters_fet_{proc}.spice",
        f".include {p}/continuous/parameters_res_{_RES[res]}.spice",
        f".include {p}/continuous/parameters_cap_{_CAP[cap]}.spice",
    ]
    for f in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {p}/continuous/models_{f}.spice")
    rc = _RESCAP[res]
    lines += [
        f".include {p}/corners/{proc}.spice",
        f".include {p}/corners/{proc}/specialized_cells.spice",
        f".include {p}/rescap/res_{rc}__cap_{rc}.spice",
        f".include {p}/rescap/res_{rc}__cap_{rc}__lin.spice",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def mos(name, d, g, s, b, model, w, l, m=1, nf=1):
    """One kit MOSFET (W, L in um; W the total over nf fingers) with its junction areas and perimeters.

    Each diffusion strip is 0.29 um long and W/nf wide, its perimeter the strip's whole outline. One finger: one
    strip each side. nf fingers: nf + 1 strips, the drain on the inner ones (nf/2 of them for an even nf), the
    source on the rest.
    """
    wf = w / nf
    n_d = nf // 2 if nf % 2 == 0 else (nf + 1) // 2
    n_s = nf + 1 - n_d
    a_d, a_s = n_d * 0.29 * wf, n_s * 0.29 * wf
    p_d, p_s = n_d * 2 * (wf + 0.29), n_s * 2 * (wf + 0.29)
    fingers = f" nf={nf}" if nf != 1 else ""
    return (f"X{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} m={m}{fingers} "
            f"as={a_s:.4g} ad={a_d:.4g} ps={p_s:.4g} pd={p_d:.4g}")


def inst_path(xname, model):
    """Operating-point vector prefix of a top-level kit MOSFET instance X<xname>."""
    return f"@m.x{xname.lower()}.m{model}"


# "Transient op started": every DC method failed and ngspice fell back to a transient operating point, which
# can leave a circuit in a state it would never settle to; a table must not take its figures from one.
_ERR = re.compile(r"^(error|.*\berror\b:|.*could not find a valid modelname|.*singular matrix|"
                  r".*timestep too small|.*no such vector|.*measure.*failed|.*\bfailed!|"
                  r".*transient op started)", re.I | re.M)


def run(decks, expect_files=None):
    """Run {name: deck_text} in a scratch folder, two at a time; return {name: (log_text, {file: text})}.

    expect_files: {name: [files the deck must write]}; each is read into memory, and a missing or empty one
    is an error. The scratch folder is removed after a clean run and kept (its path in the error) otherwise.
    """
    expect_files = expect_files or {}
    tmp = tempfile.mkdtemp(prefix="insdbl_kit_")

    def one(name):
        # each deck in its own folder: decks write files of the same name
        here = os.path.join(tmp, name)
        os.makedirs(here)
        with open(os.path.join(here, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        path = os.path.join(here, "run.sp")
        with open(path, "w") as f:
            f.write(decks[name])
        try:
            proc = subprocess.run([NGSPICE, "-b", path], cwd=here, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as e:
            raise KitError(f"ngspice did not run on {path}: {e}") from e
        log = proc.stdout + proc.stderr
        with open(os.path.join(here, "run.log"), "w") as f:
            f.write(log)
        if proc.returncode != 0:
            raise KitError(f"ngspice exited {proc.returncode} on {path}:\n{log[-3000:]}")
        m = _ERR.search(log)
        if m:
            raise KitError(f"ngspice reported '{m.group(0).strip()}' on {path}:\n{log[-3000:]}")
        files = {}
        for fn in expect_files.get(name, []):
            fp = os.path.join(here, fn)
            if not os.path.isfile(fp) or os.path.getsize(fp) == 0:
                raise KitError(f"{path} did not write {fn}:\n{log[-3000:]}")
            with open(fp) as f:
                files[fn] = f.read()
        return log, files

    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as ex:
        futs = {n: ex.submit(one, n) for n in decks}
        out = {n: f.result() for n, f in futs.items()}
    shutil.rmtree(tmp, ignore_errors=True)
    return out


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def measures(log, names):
    """Values of 'name = number' lines; KitError if any of names is missing."""
    found = {}
    for k, v in _MEAS.findall(log):
        try:
            found[k.lower()] = float(v)
        except ValueError:
            pass
    missing = [n for n in names if n.lower() not in found]
    if missing:
        raise KitError(f"measures missing from the log: {missing[:10]}")
    return {n: found[n.lower()] for n in names}


def wrdata_columns(text, nvec):
    """Parse ngspice wrdata output of nvec vectors (x y pairs) into a list of (x, [y...]) rows."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts:
            continue
        try:
            vals = [float(v) for v in parts]
        except ValueError:
            continue
        if len(vals) != 2 * nvec:
            raise KitError(f"wrdata line has {len(vals)} columns, expected {2 * nvec}")
        rows.append(vals)
    if not rows:
        raise KitError("wrdata file has no data")
    return rows


def write_csv(path, generator, columns, rows):
    """A CSV with one comment line naming its generator, then the header and the rows."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as f:
        f.write(f"# generated by {generator}; do not edit by hand (rerun: python3 {generator})\n")
        f.write(",".join(columns) + "\n")
        for r in rows:
            f.write(",".join(_fmt(v) for v in r) + "\n")


def _fmt(v):
    if isinstance(v, float):
        return f"{v:.5g}"
    return str(v)
