#!/usr/bin/env python3
"""insdbl_core layout: the squarer, integrator, comparator and XOR drawn as one GDS top cell."""

import argparse
import math
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005

# GDS layers of the kit
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}
PIN = {MET1: (68, 16), MET2: (69, 16), MET3: (70, 16), MET4: (71, 16)}

# Spacing rules checked on our own shapes, by layer
SPACE = {LI: 0.17, MET1: 0.14, MET2: 0.14, MET3: 0.3, MET4: 0.3, POLY: 0.21}

# Row geometry (um)
CONT = 0.17           # licon and mcon
GATE_CONT = 0.055     # diffusion contact to gate
DIFF_ENC = 0.06       # diffusion around an end contact
STRIPE = 0.26         # S/D met1 stripe, wide enough for via1
PAD_OFFSET = 0.45     # last stripe to gate pad
TRACK = 0.28          # met2 track, wide enough for via2
TRACK_PITCH = 0.42
RAIL = 0.48           # met1 supply rail over its tap strip
DIFF_TO_TAP = 0.30
WMAX = 4.0            # widest finger: wider devices are folded (gate resistance)
BLOCK_GAP = 1.8       # between transistor blocks: room for a met2 jog clear of both blocks' tracks


def snap(v):
    return round(round(v / GRID) * GRID, 3)


# ----------------------------------------------------------------------------------------------------------------
# Schematics


class Device:
    def __init__(self, name, model, nets, params):
        self.name = name
        self.model = model
        self.nets = nets
        self.params = params

    @property
    def kind(self):
        if "fet" in self.model:
            return "mos"
        if "res_" in self.model:
            return "res"
        if "cap_mim" in self.model:
            return "cap"
        raise ValueError(f"{self.name}: no layout for model {self.model}")

    def __getitem__(self, key):
        return self.params[key]


def _number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([+-]?[\d.]+(?:e[+-]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def read_subckt(path, name):
    """Devices of subcircuit NAME in PATH (kit devices only; ideal C and R are listed apart)."""
    with open(path) as stream:
        lines = []
        for raw in stream:
            line = raw.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            elif line and not line.startswith("*"):
                lines.append(line)
    devices, ideal, inside = {}, [], False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and words[1] == name:
            inside = True
            ports = words[2:]
        elif head == ".ends" and inside:
            return ports, devices, ideal
        elif inside and head[0] == "x":
            plain = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            device = Device(words[0], plain[-1], plain[:-1], {k.lower(): _number(v) for k, v in params.items()})
            device.kind
            devices[words[0]] = device
        elif inside and head[0] in "cr":
            ideal.append(words[0])
    raise ValueError(f"no subcircuit {name} in {path}")


def cell_devices(block):
    path = os.path.join(ROOT, "cells", f"{block}.spice")
    return read_subckt(path, block)


def core_instances():
    """{block: (instance, {port: core net})} from the core's own schematic."""
    path = os.path.join(ROOT, "cells", "insdbl_core.spice")
    found = {}
    with open(path) as stream:
        for line in stream:
            words = line.split()
            if words and words[0].lower().startswith("x"):
                block = words[-1]
                ports = cell_devices(block)[0]
                found[block] = (words[0], dict(zip(ports, words[1:-1])))
    return found


def block_devices(block):
    """The block's devices with their nets named as in the core (inner nets as INSTANCE/NET), and the
    renaming function."""
    ports, devices, _ = cell_devices(block)
    instance, mapping = core_instances()[block]
    rename = lambda net: mapping.get(net, f"{instance}/{net}")
    renamed = {name: Device(d.name, d.model, [rename(n) for n in d.nets], d.params) for name, d in devices.items()}
    return renamed, rename


# ----------------------------------------------------------------------------------------------------------------
# Passive devices from the kit's own Magic procedures


# Long resistors are drawn as series segments side by side in one guard ring, and LVS merges each chain back
# into its schematic device. Each segment past the first adds the kit's end resistance (590 ohm for the 0.35 um
# kind) to its resistor: 2.9% on Rf, 2.6% on R2, and 4.5% and 4.9% on Rt and Ru, which moves vb by 1.3 mV.
FOLDS = {
    "divider": ("insdbl_comparator", 10.0, [("XRt", 7), ("XRu", 13)]),
    "rf": ("insdbl_comparator", 13.5, [("XRf", 4)]),
    "r2": ("insdbl_comparator", 10.0, [("XR2", 2)]),
}


def passive_key(device, segments=1, length=None):
    short = device.model.replace("sky130_fd_pr__", "")
    if device.kind == "res":
        key = f"{short}_l{length if length is not None else device['l']:g}"
        return (key + (f"_n{segments}" if segments > 1 else "")).replace(".", "p")
    return f"{short}_w{device['w']:g}_l{device['l']:g}".replace(".", "p")


def folded_names():
    return {name for _, _, chain in FOLDS.values() for name, _ in chain}


def fold_key(fold):
    block, length, chain = FOLDS[fold]
    devices = cell_devices(block)[1]
    first = devices[chain[0][0]]
    for name, count in chain:
        device = devices[name]
        if device.model != first.model or abs(count * length - device["l"]) > 1e-6:
            raise ValueError(f"fold {fold}: {name} is {device.model} l={device['l']:g}, not {count} x {length:g}")
    return passive_key(first, sum(count for _, count in chain), length), first.model


def magic_passives(devices, folder):
    """Draw each distinct resistor, resistor array and MIM capacitor with Magic's kit procedures; return
    {key: gds path}."""
    todo = {}
    folded = folded_names()
    for device in devices:
        if device.kind == "res" and device.name not in folded:
            params = {"l": device["l"], "viagl": 100, "viagr": 100}
        elif device.kind == "cap":
            params = {"w": device["w"], "l": device["l"]}
        else:
            continue
        model = device.model.replace("sky130_fd_pr__", "")
        todo[passive_key(device)] = (model, params)
    for fold, (_, length, chain) in FOLDS.items():
        key, model = fold_key(fold)
        todo[key] = (model.replace("sky130_fd_pr__", ""),
                     {"l": length, "nx": sum(count for _, count in chain), "viagl": 100, "viagr": 100})
    folder = os.path.abspath(folder)
    os.makedirs(folder, exist_ok=True)
    script = []
    for key, (model, params) in sorted(todo.items()):
        sets = " ".join(f"dict set p {k} {v:g};" for k, v in params.items())
        script.append(f"load {key}\nset p [sky130::sky130_fd_pr__{model}_defaults]\n{sets}\n"
                      f"sky130::sky130_fd_pr__{model}_draw $p\nsave {key}\ngds write {key}.gds\n")
    script.append("quit -noprompt\n")
    text = "".join(script)
    stamp = os.path.join(folder, "passives.tcl")
    paths = {key: os.path.join(folder, f"{key}.gds") for key in todo}
    if os.path.exists(stamp) and open(stamp).read() == text and all(map(os.path.exists, paths.values())):
        return paths
    fresh = os.path.join(folder, "passives.new.tcl")
    with open(fresh, "w") as stream:
        stream.write(text)
    rcfile = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, fresh], cwd=folder,
                         capture_output=True, text=True, timeout=300)
    missing = [p for p in paths.values() if not os.path.exists(p)]
    if run.returncode != 0 or missing:
        sys.stderr.write(run.stdout[-2000:] + run.stderr[-2000:])
        raise RuntimeError(f"magic could not draw the passive devices: {missing}")
    os.replace(fresh, stamp)
    return paths


# ----------------------------------------------------------------------------------------------------------------
# Drawing with nets


class Canvas:
    """A cell and a list of its own shapes with the net of each, to check spacing between nets."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.shapes = []

    def box(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty box on {layer}: {x0} {y0} {x1} {y1}")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        self.shapes.append((layer, (x0, y0, x1, y1), net))
        return (x0, y0, x1, y1)

    def label(self, layer, x, y, text):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def pin(self, layer, x0, y0, x1, y1, text):
        self.box(layer, x0, y0, x1, y1, text)
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=PIN[layer][0], datatype=PIN[layer][1]))
        self.label(layer, (x0 + x1) / 2, (y0 + y1) / 2, text)

    def check(self):
        """Shorts and spacing errors between different nets on our own wires."""
        errors = []
        by_layer = {}
        for layer, box, net in self.shapes:
            if net is not None and layer in SPACE:
                by_layer.setdefault(layer, []).append((box, net))
        for layer, items in by_layer.items():
            space = SPACE[layer] - 1e-6
            items.sort(key=lambda item: item[0][0])
            for i, (a, net_a) in enumerate(items):
                for b, net_b in items[i + 1:]:
                    if b[0] > a[2] + space:
                        break
                    if net_a == net_b:
                        continue
                    if b[1] <= a[3] + space and a[1] <= b[3] + space:
                        touching = b[0] <= a[2] and b[1] <= a[3] and a[1] <= b[3]
                        errors.append(f"{'short' if touching else 'spacing'} on {layer}: {net_a} {a} / {net_b} {b}")
        return errors


def via1_on(canvas, x, y, net):
    x, y = snap(x), snap(y)
    canvas.box(VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def licons(canvas, x, u0, u1, mapy, layer=LICON, size=CONT, space=0.17):
    """A column of contacts centred on x between u0 and u1 (edges); returns the span (first, last) used."""
    count = max(1, int((u1 - u0 - size) / (size + space) + 1e-9) + 1)
    span = count * size + (count - 1) * space
    start = snap((u0 + u1) / 2 - span / 2)
    for k in range(count):
        a = start + k * (size + space)
        y0, y1 = sorted((mapy(a), mapy(a + size)))
        canvas.box(layer, x - size / 2, y0, x + size / 2, y1)
    return start, start + span


def licon_row(canvas, x0, x1, y, size=CONT, space=0.17, layer=LICON):
    """A row of contacts centred on y between x0 and x1 (edges)."""
    count = max(1, int((x1 - x0 - size) / (size + space) + 1e-9) + 1)
    span = count * size + (count - 1) * space
    start = snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        a = start + k * (size + space)
        canvas.box(layer, a, y - size / 2, a + size, y + size / 2)
    return start, start + span


# ----------------------------------------------------------------------------------------------------------------
# Transistor rows


def is_pmos(model):
    return "pfet" in model


def is_lvt(model):
    return model.endswith("_lvt")


def fingers_of(device):
    """Finger count and finger width: the schematic's nf, folded further where a finger would pass WMAX."""
    w, nf = device["w"], int(device.params.get("nf", 1))
    count = nf * max(1, math.ceil(w / nf / WMAX - 1e-9))
    while abs(w / count / GRID - round(w / count / GRID)) > 1e-6:
        count += nf
        if count > 32 * nf:
            raise ValueError(f"{device.name}: w={w:g} splits into no equal fingers on the {GRID * 1000:g} nm grid")
    return count, snap(w / count)


class Row:
    """One device (or a matched group) drawn as a diffusion row of vertical fingers.

    u runs from the rail-side edge of the diffusion (u = 0) towards the channel; for an NMOS row the channel is
    above (y = y0 + u), for a PMOS row below (y = y0 - u). stripes[i] is the net of source/drain stripe i and
    gates[j] the net of finger j. Fingers on the first finger's gate net join the gate bar beyond u = width,
    whose pad (mcon and met1) lies PAD_OFFSET beyond the outer stripe on the pad side; fingers on a second gate
    net join a bar on the rail side, padded at the other end. A dummy finger (at an end) has its gate, source
    and drain on one net, its gate tied through a poly contact at a free end, so that LVS drops it.
    """

    def __init__(self, model, length, width, stripes, gates, name="", dummies=()):
        self.model, self.length, self.width = model, length, width
        self.stripes, self.gates, self.name = stripes, gates, name
        self.dummies = set(dummies)
        if len(stripes) != len(gates) + 1:
            raise ValueError(f"{name}: {len(gates)} fingers need {len(gates) + 1} stripes")
        for j in self.dummies:
            if j not in (0, len(gates) - 1) or len({stripes[j], stripes[j + 1], gates[j]}) != 1:
                raise ValueError(f"{name}: dummy finger {j} must be at an end with gate, source and drain on one net")
        live = [g for j, g in enumerate(gates) if j not in self.dummies]
        if len(set(live)) > 2:
            raise ValueError(f"{name}: at most two gate nets a row")
        self.pitch = snap(length + CONT + 2 * GATE_CONT)
        self.pmos = is_pmos(model)
        self.near = live[0]
        self.far = next((g for g in live if g != self.near), None)
        # Two gate nets: each bar passes the other net's gate ends, so both stand off a poly space further.
        self.bar = 0.32 if self.far is None else 0.475
        self.clearance = DIFF_TO_TAP if self.far is None and not self.dummies else 0.85
        self.reach = width + self.bar + 0.145

    @property
    def span(self):
        """x from the first stripe's centre to the last's."""
        return self.pitch * (len(self.stripes) - 1)

    def extent(self, pad="right"):
        """(left, right) of the row's drawn metal and diffusion, relative to the first stripe's centre."""
        left = -(CONT / 2 + DIFF_ENC + 0.125)
        right = self.span + CONT / 2 + DIFF_ENC + 0.125
        pads = {pad} if self.far is None else {"left", "right"}
        if "right" in pads:
            right = max(right, self.span + PAD_OFFSET + STRIPE / 2)
        if "left" in pads:
            left = min(left, -PAD_OFFSET - STRIPE / 2)
        if is_lvt(self.model):
            left, right = left - 0.1, right + 0.1
        return left, right

    def terminals(self, x0, pad="right"):
        """(x, net) of each stripe and gate pad of the row placed with its first stripe at x0."""
        xs = [x0 + i * self.pitch for i in range(len(self.stripes))]
        found = list(zip(xs, self.stripes))
        other = "left" if pad == "right" else "right"
        for net, side in ((self.near, pad), (self.far, other)):
            if net is not None:
                found.append((xs[-1] + PAD_OFFSET if side == "right" else xs[0] - PAD_OFFSET, net))
        return found

    def draw(self, canvas, x0, y0, pad="right"):
        sign = -1 if self.pmos else 1
        mapy = lambda u: y0 + sign * u
        box = lambda layer, xa, ua, xb, ub, net=None: canvas.box(layer, xa, mapy(ua), xb, mapy(ub), net)
        w, length, pitch = self.width, self.length, self.pitch
        xs = [x0 + i * pitch for i in range(len(self.stripes))]
        half = CONT / 2

        # diffusion and implants
        dx0, dx1 = xs[0] - half - DIFF_ENC, xs[-1] + half + DIFF_ENC
        box(DIFF, dx0, 0, dx1, w)
        box(PSDM if self.pmos else NSDM, dx0 - 0.125, -0.125, dx1 + 0.125, w + 0.125)
        if is_lvt(self.model):
            low = -(self.bar + 0.135 + 0.18) if self.far else -0.13 - 0.18
            box(LVTN, dx0 - 0.18, low, dx1 + 0.18, w + self.bar + 0.135 + 0.18)

        # gates, bars and their pads
        gate_x = [x0 + (j + 0.5) * pitch for j in range(len(self.gates))]
        self.pads = []
        bars = [(self.near, w + self.bar, pad)]
        if self.far is not None:
            bars.append((self.far, -self.bar, "left" if pad == "right" else "right"))
        ties = {}
        for j in self.dummies:
            left = j == 0
            if self.far is None:
                ties[j] = "far"
            else:
                ties[j] = "near" if (pad == "right") == left else "far"
        for j, (gx, net) in enumerate(zip(gate_x, self.gates)):
            if j in ties:
                self._tie(canvas, box, gx, xs[j] if j == 0 else xs[j + 1], ties[j], net)
            elif net == self.near:
                box(POLY, gx - length / 2, -0.13, gx + length / 2, w + self.bar - 0.135)
            else:
                box(POLY, gx - length / 2, -self.bar + 0.135, gx + length / 2, w + 0.13)
        for net, ub, side in bars:
            on = [j for j, g in enumerate(self.gates) if g == net and j not in ties]
            # The bar stops at the outer live finger where a tied dummy sits beside it.
            bx0 = gate_x[on[0]] - length / 2 - (0 if on[0] - 1 in ties else 0.1)
            bx1 = gate_x[on[-1]] + length / 2 + (0 if on[-1] + 1 in ties else 0.1)
            if bx1 - bx0 < 0.33:
                mid = (bx0 + bx1) / 2
                bx0, bx1 = mid - 0.165, mid + 0.165
            box(POLY, bx0, ub - 0.135, bx1, ub + 0.135)
            first, last = licon_row_u(canvas, bx0 + 0.08, bx1 - 0.08, ub, mapy)
            box(NPC, first - 0.1, ub - 0.185, last + 0.1, ub + 0.185)
            pad_x = xs[-1] + PAD_OFFSET if side == "right" else xs[0] - PAD_OFFSET
            lx0, lx1 = min(first - 0.08, pad_x - half), max(last + 0.08, pad_x + half)
            box(LI, lx0, ub - half, lx1, ub + half, net)
            box(MCON, pad_x - half, ub - half, pad_x + half, ub + half)
            box(MET1, pad_x - STRIPE / 2, ub - half - 0.06, pad_x + STRIPE / 2, ub + half + 0.06, net)
            self.pads.append((pad_x, mapy(ub), net))

        # source and drain stripes
        self.stripe_met = []
        for x, net in zip(xs, self.stripes):
            c0, c1 = licons(canvas, x, DIFF_ENC, w - DIFF_ENC, mapy)
            l0, l1 = c0 - 0.08, c1 + 0.08
            if l1 - l0 < 0.36:
                mid = (l0 + l1) / 2
                l0, l1 = mid - 0.18, mid + 0.18
            box(LI, x - half, l0, x + half, l1, net)
            m0, m1 = licons(canvas, x, l0, l1, mapy, layer=MCON, space=0.19)
            box(MET1, x - STRIPE / 2, m0 - 0.06, x + STRIPE / 2, m1 + 0.06, net)
            self.stripe_met.append((x, net, mapy(m0 - 0.06), mapy(m1 + 0.06)))
        self.x0, self.y0, self.sign = x0, y0, sign
        return self

    def _tie(self, canvas, box, gx, x_outer, side, net):
        """A dummy finger's gate tied to its own source and drain: a poly contact beyond the diffusion on
        SIDE, joined by li to the outer stripe."""
        w, length = self.width, self.length
        ut = w + self.bar if side == "near" else -self.bar
        if side == "near":
            box(POLY, gx - length / 2, -0.13, gx + length / 2, ut)
        else:
            box(POLY, gx - length / 2, ut, gx + length / 2, w + 0.13)
        box(POLY, gx - 0.135, ut - 0.165, gx + 0.135, ut + 0.165)
        box(LICON, gx - 0.085, ut - 0.085, gx + 0.085, ut + 0.085)
        box(NPC, gx - 0.185, ut - 0.185, gx + 0.185, ut + 0.185)
        xa, xb = sorted((x_outer, gx))
        box(LI, xa - 0.165, ut - 0.085, xb + 0.165, ut + 0.085, net)
        reach = min(0.5, w / 2)
        edge = w - reach if side == "near" else reach
        box(LI, x_outer - 0.085, min(ut, edge), x_outer + 0.085, max(ut, edge), net)


def licon_row_u(canvas, x0, x1, u, mapy):
    count = max(1, int((x1 - x0 - CONT) / (CONT + 0.17) + 1e-9) + 1)
    span = count * CONT + (count - 1) * 0.17
    start = snap((x0 + x1) / 2 - span / 2)
    for k in range(count):
        a = start + k * (CONT + 0.17)
        y0, y1 = sorted((mapy(u - CONT / 2), mapy(u + CONT / 2)))
        canvas.box(LICON, a, y0, a + CONT, y1)
    return start, start + span


def check_body(device, vss="vss", vdd="vdd"):
    body = device.nets[3]
    if body != (vdd if is_pmos(device.model) else vss):
        raise ValueError(f"{device.name}: body on {body}; rows tie PMOS bodies to {vdd} and NMOS bodies to {vss}")


def device_row(device, vss="vss", vdd="vdd", dummies=False):
    """A Row for one schematic transistor: source stripes outermost, fingers folded beyond WMAX. Dummies are
    one more finger at each end, shorted to the outer stripe's net."""
    drain, gate, source, body = device.nets
    check_body(device, vss, vdd)
    count, width = fingers_of(device)
    stripes = [source if i % 2 == 0 else drain for i in range(count + 1)]
    gates = [gate] * count
    ends = ()
    if dummies:
        gates = [stripes[0]] + gates + [stripes[-1]]
        stripes = stripes[:1] + stripes + stripes[-1:]
        ends = (0, len(gates) - 1)
    return Row(device.model, device["l"], width, stripes, gates, device.name, ends)


# ----------------------------------------------------------------------------------------------------------------
# Two-row channel blocks: NMOS over a vss rail, PMOS under a vdd rail, met2 tracks between


def tap_strip(canvas, x0, x1, y0, pmos_tap, net):
    """A supply rail: met1 over a tap strip (n tap for a PMOS row's well, p tap for the substrate)."""
    canvas.box(MET1, x0, y0, x1, y0 + RAIL, net)
    t0, t1 = y0 + 0.07, y0 + RAIL - 0.07
    canvas.box(TAP, x0, t0, x1, t1)
    # The implant encloses the tap by 0.125 um on all four sides (nsd.5a, psd.5a), its ends too: a strip that
    # ends at the core's edge has no implant beyond it to borrow.
    canvas.box(NSDM if pmos_tap else PSDM, x0 - 0.125, t0 - 0.125, x1 + 0.125, t1 + 0.125)
    canvas.box(LI, x0, t0, x1, t1, net)
    licon_row(canvas, x0 + 0.05 + 0.12, x1 - 0.05 - 0.12, (t0 + t1) / 2)
    licon_row(canvas, x0 + 0.1, x1 - 0.1, (t0 + t1) / 2, space=0.19, layer=MCON)


class Block:
    """Placed rows, tracks and rails of one block; ports give where the block's nets can be reached."""

    def __init__(self, name):
        self.name = name
        self.ports = {}
        self.x0 = self.x1 = self.y0 = self.y1 = 0.0


def channel_block(canvas, name, devices, nrow, prow, order, x0, y0, height=None, vss="vss", vdd="vdd",
                  first="p", equal=(), extra=None, outer=()):
    """Draw NMOS devices NROW above a vss rail at y0 and PMOS devices PROW below a vdd rail.

    The channel between them holds two sets of met2 tracks, one a net: the lower set takes the NMOS row's
    terminals and the upper set the PMOS row's, each by a straight met1 riser, so risers never cross. A net on
    both sets is joined by a met3 strap with a via2 at each end. ORDER lists the nets bottom first; the tracks of
    each group in EQUAL are drawn over one span, and EXTRA gives {net: [x, ...]} where the lower set's track
    must reach for wires from outside. With OUTER, the upper set is laid from the PMOS row down, the nets in
    OUTER first, so that their risers from the PMOS row cross no other track. Each row entry is (device name,
    x offset from x0 or None to follow the previous device, pad side).
    """
    block = Block(name)
    rows_n, rows_p = [], []
    placed = {}
    sequence = ((prow, rows_p), (nrow, rows_n))
    for entries, rows in (sequence if first == "p" else sequence[::-1]):
        cursor = 0.0
        for item, offset, pad in entries:
            row = item if isinstance(item, Row) else device_row(devices[item], vss, vdd)
            left, right = row.extent(pad)
            if isinstance(offset, str):
                offset = max(placed[offset], cursor - left)
            elif offset is None:
                offset = cursor - left
            rows.append((row, x0 + offset, pad))
            placed[row.name] = offset
            cursor = offset + right + 0.40

    def terminal_nets(rows, rail):
        nets = set()
        for row, _, _ in rows:
            nets.update(n for n in row.stripes + row.gates if n != rail)
        return nets

    nets_n, nets_p = terminal_nets(rows_n, vss), terminal_nets(rows_p, vdd)
    extra = extra or {}
    nets_n |= set(extra)
    unknown = (nets_n | nets_p) - set(order)
    if unknown:
        raise ValueError(f"{name}: no place in the track order for {sorted(unknown)}")
    xs = [x + row.extent(pad)[0] for row, x, pad in rows_n + rows_p]
    xe = [x + row.extent(pad)[1] for row, x, pad in rows_n + rows_p]
    bx0, bx1 = min(xs) - 0.3, max(xe) + 0.3
    edge = {}
    for net, nets in ((vdd, nets_n), (vss, nets_p)):
        if net in nets:
            bx1 += 0.7
            edge[net] = bx1 - 0.35

    # track spans and straps
    reach = {}
    for rows, rail_net, half in ((rows_n, vss, "low"), (rows_p, vdd, "up")):
        for row, x, pad in rows:
            for xt, net in row.terminals(x, pad):
                if net != rail_net:
                    reach.setdefault((net, half), []).append(xt)
    for net, x in edge.items():
        reach.setdefault((net, "low" if net == vdd else "up"), []).append(x)
    for net, points in extra.items():
        reach.setdefault((net, "low"), []).extend(points)
    spans = {key: (min(v) - 0.16, max(v) + 0.16) for key, v in reach.items()}
    for net, points in extra.items():
        a, b = spans[(net, "low")]
        spans[(net, "low")] = (min(a, min(points) - 0.3), max(b, max(points) + 0.3))
    straps = {}
    for net in [n for n in order if (n, "low") in spans and (n, "up") in spans]:
        (a0, b0), (a1, b1) = spans[(net, "low")], spans[(net, "up")]
        lo, hi = max(a0, a1) + 0.3, min(b0, b1) - 0.3
        x = snap((lo + hi) / 2 if lo <= hi else (b0 if b0 < a1 else a0))
        while (any(abs(x - other) < 0.8 for other in straps.values())
               or any(abs(x - point) < 0.9 for points in extra.values() for point in points)):
            x = snap(x + 0.4)
        straps[net] = x
        for half in ("low", "up"):
            a, b = spans[(net, half)]
            spans[(net, half)] = (min(a, x - 0.3), max(b, x + 0.3))
    for group in equal:
        for half in ("low", "up"):
            found = [spans[(net, half)] for net in group if (net, half) in spans]
            if len(found) == len(group):
                union = (min(a for a, _ in found), max(b for _, b in found))
                for net in group:
                    spans[(net, half)] = union

    # Tracks share a lane where their spans leave a gap, taken in ORDER from the lowest lane up (the upper set
    # from the highest lane down where OUTER is given).
    lanes = {"low": [], "up": []}
    lane_of = {}
    for half in ("low", "up"):
        nets = [n for n in order if (n, half) in spans]
        down = half == "up" and bool(outer)
        if down:
            nets = [n for n in nets if n in outer] + [n for n in nets[::-1] if n not in outer]
        for net in nets:
            a, b = spans[(net, half)]
            for k, used in enumerate(lanes[half]):
                if all(b + 0.4 <= c or d + 0.4 <= a for c, d in used):
                    used.append((a, b))
                    lane_of[(net, half)] = k
                    break
            else:
                lanes[half].append([(a, b)])
                lane_of[(net, half)] = len(lanes[half]) - 1
        if down:
            lane_of.update({(net, half): len(lanes[half]) - 1 - lane_of[(net, half)] for net in nets})

    ydiff_n = y0 + RAIL + max(r.clearance for r, _, _ in rows_n)
    chan0 = ydiff_n + max(r.reach for r, _, _ in rows_n) + 0.30
    chan_mid = chan0 + TRACK_PITCH * len(lanes["low"]) + 0.3
    base = {"low": chan0, "up": chan_mid}
    track_y = {key: snap(base[key[1]] + TRACK_PITCH * (k + 0.5)) for key, k in lane_of.items()}
    low_y = {net: y for (net, half), y in track_y.items() if half == "low"}
    up_y = {net: y for (net, half), y in track_y.items() if half == "up"}
    chan1 = chan_mid + TRACK_PITCH * len(lanes["up"])
    clear_p = max(r.clearance for r, _, _ in rows_p)
    ydiff_p = chan1 + 0.30 + max(r.reach for r, _, _ in rows_p)
    top = ydiff_p + clear_p
    if height is not None:
        if y0 + height < top + RAIL - 1e-9:
            raise ValueError(f"{name}: needs a height of {top + RAIL - y0:.3f} um, given {height}")
        top = y0 + height - RAIL
        ydiff_p = top - clear_p
    block.height = top + RAIL - y0

    for row, x, pad in rows_n:
        row.draw(canvas, x, ydiff_n, pad)
    for row, x, pad in rows_p:
        row.draw(canvas, x, ydiff_p, pad)

    # rails, taps and well
    tap_strip(canvas, bx0, bx1, y0, False, vss)
    tap_strip(canvas, bx0, bx1, top, True, vdd)
    pdiff_low = min(ydiff_p - r.width for r, _, _ in rows_p)
    canvas.box(NWELL, bx0 - 0.2, pdiff_low - 0.18 - 0.2, bx1 + 0.2, top + RAIL + 0.2)
    rail_y = {vss: y0 + RAIL / 2, vdd: top + RAIL / 2}

    # risers from terminals to rails and tracks
    for rows, rail_net, tracks in ((rows_n, vss, low_y), (rows_p, vdd, up_y)):
        for row, _, _ in rows:
            ends = [(x, net, ya, yb) for x, net, ya, yb in row.stripe_met]
            ends += [(px, gnet, py, py) for px, py, gnet in row.pads]
            for x, net, ya, yb in ends:
                if net == rail_net:
                    end = rail_y[net]
                else:
                    end = tracks[net] + 0.16 * row.sign
                    via1_on(canvas, x, tracks[net], net)
                canvas.box(MET1, x - STRIPE / 2, min(ya, yb, end), x + STRIPE / 2, max(ya, yb, end), net)
    for net, x in edge.items():
        tracks = low_y if net == vdd else up_y
        canvas.box(MET1, x - STRIPE / 2, min(rail_y[net], tracks[net] - 0.16), x + STRIPE / 2,
                   max(rail_y[net], tracks[net] + 0.16), net)
        via1_on(canvas, x, tracks[net], net)

    # tracks and straps
    for net, x in straps.items():
        y_a, y_b = low_y[net], up_y[net]
        canvas.box(MET3, x - 0.17, y_a - 0.17, x + 0.17, y_b + 0.17, net)
        for y in (y_a, y_b):
            canvas.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for (net, half), (a, b) in spans.items():
        y = track_y[(net, half)]
        canvas.box(MET2, a, y - TRACK / 2, b, y + TRACK / 2, net)
        block.ports.setdefault(net, []).append((a, y, b))
    block.strap_spans = {x: (low_y[net], up_y[net]) for net, x in straps.items()}
    block.strap_of = dict(straps)
    straps = list(straps.values())
    block.straps = straps
    block.x0, block.x1, block.y0, block.y1 = bx0, bx1, y0, top + RAIL
    block.rails = {vss: (y0, y0 + RAIL), vdd: (top, top + RAIL)}
    return block


# ----------------------------------------------------------------------------------------------------------------
# Passive placement


def placed_box(b, x, y, rotation, mirror=False):
    """Box B of a cell placed at (x, y), flipped left to right if MIRROR, then turned by ROTATION degrees."""
    points = []
    for px, py in ((b[0], b[1]), (b[2], b[3])):
        if mirror:
            px = -px
        for _ in range(round(rotation / 90) % 4):
            px, py = -py, px
        points.append((x + px, y + py))
    (ax, ay), (bx, by) = points
    return (snap(min(ax, bx)), snap(min(ay, by)), snap(max(ax, bx)), snap(max(ay, by)))


class Passive:
    """A Magic-drawn resistor or capacitor placed in the canvas, with its terminals' metal where it lands.

    A resistor's terminals are its two met1 heads and its guard ring's met1 sides (guard); a capacitor's are
    its met4 top plate, its met3 bottom plate and the met4 strip that reaches the bottom plate (bottom_strip).
    MIRROR flips the cell left to right before ROTATION (multiples of 90 degrees, counter-clockwise).
    """

    def __init__(self, canvas, device, cells, x, y, rotation=0, mirror=False):
        cell = cells[passive_key(device)]
        canvas.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation) + (
            math.pi if mirror else 0), x_reflection=mirror))
        self.device = device
        shapes = {}
        for polygon in cell.polygons:
            (ax, ay), (bx, by) = polygon.bounding_box()
            shapes.setdefault((polygon.layer, polygon.datatype), []).append((ax, ay, bx, by))

        def moved(b):
            return placed_box(b, x, y, rotation, mirror)

        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        self.bbox = moved((cx0, cy0, cx1, cy1))
        if device.kind == "res":
            pads = sorted((b for b in shapes[MET1] if abs((b[0] + b[2]) / 2) < 0.01), key=lambda b: b[1])
            guard = [b for b in shapes[MET1] if abs((b[0] + b[2]) / 2) >= 0.01]
            self.terminals = {device.nets[0]: moved(pads[1]), device.nets[1]: moved(pads[0])}
            self.guard = [moved(b) for b in guard]
            for b in self.guard:
                canvas.shapes.append((MET1, b, device.nets[2]))
            for net, b in self.terminals.items():
                canvas.shapes.append((MET1, b, net))
        else:
            plates = sorted(shapes[MET4], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            bottom = max(shapes[MET3], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            self.terminals = {device.nets[0]: moved(plates[-1]), device.nets[1]: moved(bottom)}
            self.bottom_strip = moved(plates[0])
            self.capm = moved(shapes[(89, 44)][0])
            canvas.shapes.append((MET4, self.terminals[device.nets[0]], device.nets[0]))
            canvas.shapes.append((MET4, self.bottom_strip, device.nets[1]))
            canvas.shapes.append((MET3, self.terminals[device.nets[1]], device.nets[1]))


class ResArray:
    """A Magic-drawn array of resistor segments in one guard ring, placed with its cell origin at (x, y) and
    turned by ROTATION (multiples of 90 degrees, counter-clockwise), with the fold's chains wired in series.

    ends[i] holds segment i's two heads as {"a": box, "b": box}, "a" being the end at +y in the cell. A chain
    enters its first segment at the "a" end; each join is a met1 bar across two neighbouring heads.
    terminals[net] is the head where a chain's net ends (a net between two chains is the join's bar).
    """

    def __init__(self, canvas, fold, cells, x, y, rotation=0):
        block, _, chain = FOLDS[fold]
        key, _ = fold_key(fold)
        cell = cells[key]
        canvas.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=math.radians(rotation)))
        devices, _ = block_devices(block)

        def moved(b):
            return placed_box(b, x, y, rotation)

        (cx0, cy0), (cx1, cy1) = cell.bounding_box()
        self.bbox = moved((cx0, cy0, cx1, cy1))
        met1 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET1]
        met1 = [(ax, ay, bx, by) for (ax, ay), (bx, by) in met1]
        tall = max(b[3] - b[1] for b in met1)
        guard = [b for b in met1 if b[3] - b[1] > tall - 1e-6]
        heads = [b for b in met1 if b[3] - b[1] < tall - 1e-6]
        columns = sorted({round((b[0] + b[2]) / 2, 3) for b in heads})
        self.ends = []
        for cx in columns:
            pair = sorted((b for b in heads if abs((b[0] + b[2]) / 2 - cx) < 1e-3), key=lambda b: b[1])
            self.ends.append({"a": moved(pair[1]), "b": moved(pair[0])})
        self.guard = [moved(b) for b in guard]
        body = devices[chain[0][0]].nets[2]
        for b in self.guard:
            canvas.shapes.append((MET1, b, body))

        self.terminals = {}
        segment, end = 0, "a"
        previous = None
        for name, count in chain:
            first, last = devices[name].nets[0], devices[name].nets[1]
            if previous is None:
                self.terminals[first] = self.ends[segment][end]
            elif previous != first:
                raise ValueError(f"fold {fold}: {name} does not start where the chain before it ends")
            for k in range(count):
                net = first if k == 0 else f"{name}.{k}"
                canvas.shapes.append((MET1, self.ends[segment + k][end], net))
                end = "b" if end == "a" else "a"
                inner = last if k == count - 1 else f"{name}.{k + 1}"
                canvas.shapes.append((MET1, self.ends[segment + k][end], inner))
                if k < count - 1 or name != chain[-1][0]:
                    self._join(canvas, segment + k, end, inner)
            segment += count
            previous = last
            if name == chain[-1][0]:
                self.terminals[last] = self.ends[segment - 1][end]
            else:
                self.terminals[last] = self.bar

    def _join(self, canvas, k, end, net):
        a, b = self.ends[k][end], self.ends[k + 1][end]
        self.bar = canvas.box(MET1, min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]), net)


def load_passives(library, devices, folder):
    paths = magic_passives(devices, folder)
    cells = {}
    for key, path in paths.items():
        source = gdstk.read_gds(path)
        top = source.top_level()[0]
        for cell in source.cells:
            cell.name = f"insdbl_{key}" if cell is top else f"insdbl_{key}_{cell.name}"
            library.add(cell)
        cells[key] = top
    return cells


# ----------------------------------------------------------------------------------------------------------------
# Blocks


def squarer(canvas, x0, y0, height=None, extra=None):
    """Drivers on the left, towards the XOR and R1; the first stages and the Schmitt tap on the right, where
    the input enters."""
    devices, net = block_devices("insdbl_squarer")
    prow = [("XMip", None, "right"), ("XMdp", None, "right"), ("XM2pl", None, "right"), ("XM1pl", None, "right"),
            ("XMs4", None, "right"), ("XMs5", None, "right"), ("XMs6", None, "right"), ("XMtp", None, "right")]
    nrow = [("XMin", "XMip", "right"), ("XMdn", "XMdp", "right"), ("XM2n", "XM2pl", "right"),
            ("XM1nl", "XM1pl", "right"), ("XM1n", None, "right"), ("XMs1", "XMs4", "right"),
            ("XMs2", "XMs5", "right"), ("XMs3", "XMs6", "right"), ("XMtn", "XMtp", "right")]
    order = [net(n) for n in ["vdd", "sq_int", "sq_dir", "sq", "n1", "in", "sa", "sb", "sq_tap", "sc", "vss"]]
    return channel_block(canvas, "squarer", devices, nrow, prow, order, x0, y0, height=height, extra=extra)


def via_array(canvas, x, y, bottom, top, net, nx=2, ny=2):
    """An nx by ny array of vias at each level from BOTTOM up to TOP, centred on (x, y), with pads."""
    x, y = snap(x), snap(y)
    order = [MET1, MET2, MET3, MET4]
    cut = {MET1: (VIA1, 0.15, 0.17, 0.085), MET2: (VIA2, 0.20, 0.20, 0.085), MET3: (VIA3, 0.20, 0.20, 0.09)}
    levels = order[order.index(bottom):order.index(top) + 1]
    need = {}
    for lower, upper in zip(levels, levels[1:]):
        layer, size, space, enc = cut[lower]
        w = nx * size + (nx - 1) * space
        h = ny * size + (ny - 1) * space
        for k in range(nx):
            for m in range(ny):
                cx = x - w / 2 + k * (size + space)
                cy = y - h / 2 + m * (size + space)
                canvas.box(layer, cx, cy, cx + size, cy + size)
        for level in (lower, upper):
            pw, ph = need.get(level, (0, 0))
            need[level] = (max(pw, w + 2 * enc), max(ph, h + 2 * enc))
    for level, (w, h) in need.items():
        least = 0.5 if level in (MET3, MET4) else 0.34
        w, h = max(w, least), max(h, least)
        canvas.box(level, x - w / 2, y - h / 2, x + w / 2, y + h / 2, net)


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def xor(canvas, x0, y0, height=None, extra=None):
    """The comparator's splitter (cmp) on the left, then the transmission gates and the output buffer; beyond
    them the direct path's two delay chains, each its output inverter and two stages, and the front splitter at
    the right end, where sq_dir enters. The chains are one column sequence drawn twice, so that their slow
    nodes carry the same wiring; build() places their capacitors under them. The splitters' outputs run on
    tracks of equal span."""
    devices, net = block_devices("insdbl_xor")
    left = [("cg", "left"), ("ca", "left"), ("cb", "left"), ("ct", "left")]
    centre_ = [("t1", "left"), ("o1", "right"), ("o", "right"), ("t2", "right")]
    front = [("fc", "right"), ("fg", "right"), ("ft", "right"), ("fa", "right")]
    columns = [([f"XM{stage}p"], [f"XM{stage}n"], pad) for stage, pad in left + centre_]

    # delay chains, each stage drawn as the comparator's i2
    for out, stages in (("dt", ("k2", "k1")), ("db", ("l2", "l1"))):
        columns.append(([f"XM{out}p"], [f"XM{out}n"], "right"))
        for stage in stages:
            columns.append(([f"XM{stage}c"], [f"XM{stage}a", f"XM{stage}b"], "right"))
    columns += [([f"XM{stage}p"], [f"XM{stage}n"], pad) for stage, pad in front]
    prow, nrow = column_rows(devices, columns)

    # The slow nodes take the lanes next to their rows, with vdd and vss between them and the fast tracks. The
    # order of the others gives dt and db, and ft and fc, equal loads on the extracted core (within 0.3 fF).
    slow = [net(n) for n in ("kd", "dd", "k1", "l1")]
    order = slow + [net(n) for n in ["vdd", "dt", "cmp", "ca", "cp", "ct", "cb", "x", "xo", "lo", "ft", "fc", "db",
                                     "fp", "fa", "dir", "vss"]]
    equal = [(net("ct"), net("cb")), (net("dt"), net("db")), (net("fc"), net("ft"))]
    return channel_block(canvas, "xor", devices, nrow, prow, order, x0, y0, height=height, equal=equal,
                         extra=extra, outer=slow)


def column_rows(devices, columns):
    """PROW and NROW entries at fixed offsets for channel_block from COLUMNS (PMOS names, NMOS names, pad
    side): each column's first devices start together, where both rows are free, so that a column's layout
    depends on its own devices only."""
    cursor = {"p": 0.0, "n": 0.0}
    entries = {"p": [], "n": []}
    for pnames, nnames, pad in columns:
        rows = {"p": [device_row(devices[n]) for n in pnames], "n": [device_row(devices[n]) for n in nnames]}
        start = max(cursor[side] - rows[side][0].extent(pad)[0] for side in rows)
        for side, placed in rows.items():
            offset = start
            for k, row in enumerate(placed):
                left, right = row.extent(pad)
                if k:
                    offset = cursor[side] - left
                entries[side].append((row, offset, pad))
                cursor[side] = offset + right + 0.40
    return entries["p"], entries["n"]


def matched_row(model, length, width, pairs, name, source):
    """Two devices interleaved A B B A in groups of two fingers that share a drain, sources (tail or
    supply) between groups, repeated; one dummy finger at each end on the source net.
    pairs = ((drain_a, gate_a), (drain_b, gate_b)); fingers a device = 4 x repeats."""
    (drain_a, gate_a), (drain_b, gate_b) = pairs
    fingers = max(1, math.ceil(width / (4 * WMAX) - 1e-9))
    while abs(width / (4 * fingers) / GRID - round(width / (4 * fingers) / GRID)) > 1e-6:
        fingers += 1
    finger_w = snap(width / (4 * fingers))
    stripes, gates = [source, source], [source]
    for _ in range(fingers):
        for drain, gate in ((drain_a, gate_a), (drain_b, gate_b), (drain_b, gate_b), (drain_a, gate_a)):
            stripes += [drain, source]
            gates += [gate, gate]
    stripes.append(source)
    gates.append(source)
    return Row(model, length, finger_w, stripes, gates, name, (0, len(gates) - 1))


def comparator(canvas, x0, y0, height=None, extra=None):
    """The tail mirror, the pair (common centroid, dummies) and the two inverters' NMOS in the NMOS row; the
    load mirror (common centroid, dummies) over the pair and the inverters' PMOS in the PMOS row. The diode
    and the tail's gate pad sit at the left end, where ibias enters."""
    devices, net = block_devices("insdbl_comparator")
    m1, m2, m3, m4 = (devices[n] for n in ("XM1", "XM2", "XM3", "XM4"))
    for device in (m1, m2, m3, m4):
        check_body(device)
    if (m1.model, m1["w"], m1["l"]) != (m2.model, m2["w"], m2["l"]) or m1.nets[2] != m2.nets[2]:
        raise ValueError("comparator: the pair's devices differ")
    if (m3.model, m3["w"], m3["l"]) != (m4.model, m4["w"], m4["l"]) or m3.nets[2] != m4.nets[2]:
        raise ValueError("comparator: the mirror's devices differ")
    pair = matched_row(m1.model, m1["l"], m1["w"], ((m1.nets[0], m1.nets[1]), (m2.nets[0], m2.nets[1])),
                       "pair", m1.nets[2])
    mirror = matched_row(m3.model, m3["l"], m3["w"], ((m3.nets[0], m3.nets[1]), (m4.nets[0], m4.nets[1])),
                         "mirror", m3.nets[2])
    diode = device_row(devices["XM5"], dummies=True)
    tail = device_row(devices["XM6"], dummies=True)
    nrow = [(diode, None, "right"), (tail, None, "left"), (pair, None, "right"),
            ("XM7a", None, "left"), ("XM7b", None, "right"), ("XM8a", None, "right"), ("XM8b", None, "right")]
    prow = [(mirror, "pair", "right"), ("XM7c", "XM7a", "left"), ("XM8c", "XM8a", "right")]
    order = [net(n) for n in ["ibias", "tail", "ref", "g2", "d1", "d2", "cg", "co", "cmp"]]
    return channel_block(canvas, "comparator", devices, nrow, prow, order, x0, y0, height=height, first="n",
                         extra=extra)


def track(block, net, half=0):
    """(x0, y, x1) of a block's met2 track for NET (half 0: the lower set, -1: the upper set)."""
    spans = block.ports[net]
    return spans[half] if half == 0 or len(spans) > 1 else spans[0]


def reach_track(block, net, x, half=0):
    """The y of a block's track of NET, which must already reach x (the block was built with x in EXTRA)."""
    a, y, b = track(block, net, half)
    if x - 0.3 < a - 1e-6 or x + 0.3 > b + 1e-6:
        raise ValueError(f"{block.name}: the track of {net} ({a:.2f} to {b:.2f}) does not reach x = {x:.2f}")
    return y


def drop(canvas, block, net, x, y_from, half=0):
    """A met3 riser at x from Y_FROM up into a block's track of NET."""
    x = snap(x)
    y = reach_track(block, net, x, half)
    canvas.box(MET3, x - 0.3, y_from - 0.3, x + 0.3, y + 0.3, net)
    canvas.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def jog(canvas, left, right, net, x):
    """Join NET's track in the left block to its track in the right block by a met2 jog at x, in the gap.
    The tracks' heights follow each block's widest devices and can lie closer than a via2 pair allows."""
    ya = reach_track(left, net, x)
    yb = reach_track(right, net, x)
    canvas.box(MET2, x - 0.3, min(ya, yb) - TRACK / 2, x + 0.3, max(ya, yb) + TRACK / 2, net)


def corner(canvas, x, y, net):
    """A met3 riser's turn onto a met2 row."""
    x, y = snap(x), snap(y)
    canvas.box(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    canvas.box(MET2, x - 0.2, y - 0.2, x + 0.2, y + 0.2, net)
    canvas.box(MET3, x - 0.3, y - 0.3, x + 0.3, y + 0.3, net)


def wire3(canvas, net, *points):
    """A met3 path through POINTS, 0.6 um wide, each leg horizontal or vertical."""
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        if abs(xa - xb) > 1e-6 and abs(ya - yb) > 1e-6:
            raise ValueError(f"{net}: a met3 leg from {(xa, ya)} to {(xb, yb)} is not straight")
        canvas.box(MET3, min(xa, xb) - 0.3, min(ya, yb) - 0.3, max(xa, xb) + 0.3, max(ya, yb) + 0.3, net)


def route(canvas, net, start, row, end, block=None):
    """From START (a met3 point) on met3 to a met2 row at ROW, along it, and on met3 to END: a met3 point,
    or with BLOCK an x from which a riser goes up into the block's track of NET."""
    xa, ya = snap(start[0]), snap(start[1])
    wire3(canvas, net, (xa, ya), (xa, row))
    corner(canvas, xa, row, net)
    xb = snap(end if block is not None else end[0])
    canvas.box(MET2, min(xa, xb) - 0.2, row - 0.17, max(xa, xb) + 0.2, row + 0.17, net)
    corner(canvas, xb, row, net)
    if block is not None:
        drop(canvas, block, net, xb, row)
    else:
        wire3(canvas, net, (xb, row), (xb, end[1]))


def head(canvas, box, net, up=None):
    """A resistor head brought to met3 at its centre, or carried on met1 to height UP first; returns the met3
    point."""
    x, y = centre(box)
    if up is not None:
        canvas.box(MET1, x - 0.17, min(y, up), x + 0.17, max(y, up), net)
        y = up
    via_array(canvas, x, y, MET1, MET3, net, 1, 2)
    return (snap(x), snap(y))


def across(canvas, box, net, shift):
    """A head lying along x brought to met3 through two vias side by side, SHIFT from its centre."""
    x, y = centre(box)
    via_array(canvas, x + shift, y, MET1, MET3, net, 2, 1)
    return (snap(x + shift), snap(y))


def plate_exit(canvas, cap, side, at, rise=1.8):
    """The top plate (met4) carried past the bottom plate's SIDE edge by RISE, at AT along that edge, onto
    met3 through via3s; returns the met3 landing's centre."""
    net, bottom_net = cap.device.nets
    plate, bottom = cap.terminals[net], cap.terminals[bottom_net]
    if side == "top":
        x, y = at, bottom[3] + rise
        tab = (x - 0.5, plate[3] - 0.5, x + 0.5, y + 0.5)
    elif side == "bottom":
        x, y = at, bottom[1] - rise
        tab = (x - 0.5, y - 0.5, x + 0.5, plate[1] + 0.5)
    elif side == "left":
        x, y = bottom[0] - rise, at
        tab = (x - 0.5, y - 0.5, plate[0] + 0.5, y + 0.5)
    else:
        x, y = bottom[2] + rise, at
        tab = (plate[2] - 0.5, y - 0.5, x + 0.5, y + 0.5)
    strip = cap.bottom_strip
    if tab[0] < strip[2] + 0.3 and strip[0] < tab[2] + 0.3 and tab[1] < strip[3] + 0.3 and strip[1] < tab[3] + 0.3:
        raise ValueError(f"{cap.device.name}: a {side} exit at {at} crosses the bottom plate's met4 strip")
    canvas.box(MET4, *tab, net)
    via_array(canvas, x, y, MET3, MET4, net, 2, 2)
    return (snap(x), snap(y))


def plate_tab(canvas, cap, side, at, reach, width=0.8):
    """The bottom plate (met3) carried out past its SIDE edge by REACH at AT along that edge; returns the end
    of the tab's centre line."""
    net = cap.device.nets[1]
    b = cap.terminals[net]
    if side == "top":
        canvas.box(MET3, at - width / 2, b[3] - 0.2, at + width / 2, b[3] + reach, net)
        return (snap(at), snap(b[3] + reach))
    if side == "bottom":
        canvas.box(MET3, at - width / 2, b[1] - reach, at + width / 2, b[1] + 0.2, net)
        return (snap(at), snap(b[1] - reach))
    if side == "left":
        canvas.box(MET3, b[0] - reach, at - width / 2, b[0] + 0.2, at + width / 2, net)
        return (snap(b[0] - reach), snap(at))
    canvas.box(MET3, b[2] - 0.2, at - width / 2, b[2] + reach, at + width / 2, net)
    return (snap(b[2] + reach), snap(at))


def rail_tie(canvas, x, y_from, rail, net):
    """A met3 riser at x from Y_FROM to a met1 rail (y0, y1), with via1 and via2 onto it."""
    y = snap((rail[0] + rail[1]) / 2)
    wire3(canvas, net, (x, y_from), (x, y))
    via_array(canvas, x, y, MET1, MET3, net, 2, 1)


def guard_tie(canvas, array, rail, net="vss", side=0):
    """A guard ring's met1 side carried straight up to a met1 rail."""
    ring = sorted(array.guard, key=lambda b: b[0])[side]
    canvas.box(MET1, ring[0], ring[3] - 0.3, ring[2], rail[1], net)


class Risers:
    """x positions of met3 risers, kept 0.9 um apart and off the blocks' own straps."""

    def __init__(self, blocks):
        self.used = [x for block in blocks for x in block.straps]

    def take(self, x):
        self.used.append(x)
        return x

    def near(self, x, step=0.45, within=(-math.inf, math.inf)):
        """The free x nearest X inside WITHIN (low, high), searching first in the direction of STEP."""
        for k in range(400):
            for candidate in (snap(x + k * step), snap(x - k * step)):
                if within[0] <= candidate <= within[1] and all(abs(candidate - u) >= 0.9 for u in self.used):
                    return self.take(candidate)
        raise ValueError(f"no free riser near x = {x} within {within}")


def along(box, margin):
    """The x range where a tab MARGIN either side of its centre stays on BOX."""
    return (box[0] + margin, box[2] - margin)


def size_of(cell):
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    return cx1 - cx0, cy1 - cy0


def origin_for(cell, x_left, y_top):
    """Where to place CELL unturned so that its bounding box's top left corner lands on (x_left, y_top)."""
    (cx0, _), (_, cy1) = cell.bounding_box()
    return x_left - cx0, y_top - cy1


CHANNEL = 3.6          # from the passives' top edge to the transistor row's vss rail
GAP = 0.9              # between passives
CAP_GAP = 1.2          # between two MIM capacitors' bottom plates (capm.2b)


def build(cells):
    """The core: the comparator, XOR and squarer in one transistor row over a row of passives, each passive
    under the transistors it serves. From the left: the vb divider over Cb and Rb, Cx, C2 over R2, then RL,
    Cac and Rf under the pair and the decision inverter, the delay chains' capacitors under their stages in the
    XOR, and C1's plates about R1 under the squarer."""
    canvas = Canvas("insdbl_core")
    cdev, cnet = block_devices("insdbl_comparator")
    idev, _ = block_devices("insdbl_integrator")
    xdev, _ = block_devices("insdbl_xor")
    g2, ref, vb, d1, d2, cg, co = (cnet(n) for n in ("g2", "ref", "vb", "d1", "d2", "cg", "co"))
    sq_int, tri = idev["XR1"].nets[:2]
    vdd, vss = "vdd", "vss"

    # Each block is drawn once to place it, then again with the landings of the wires from outside.
    makers = (comparator, xor, squarer)
    y_row = 0.0
    starts, x = [], 0.0
    for maker in makers:
        dry = maker(Canvas("dry"), 0.0, y_row)
        starts.append(x - dry.x0)
        x = x - dry.x0 + dry.x1 + BLOCK_GAP
    dry = [maker(Canvas("dry"), x0, y_row) for maker, x0 in zip(makers, starts)]
    cmp_dry, xor_dry, sq_dry = dry

    # passives, tops aligned
    y_top = y_row - CHANNEL
    key = lambda name, devices=cdev: passive_key(devices[name])
    divider_cell = cells[fold_key("divider")[0]]
    r2_cell = cells[fold_key("r2")[0]]
    rf_cell = cells[fold_key("rf")[0]]
    cb_cell, c2_cell, cx_cell, cac_cell = (cells[key(n)] for n in ("XCb", "XC2", "XCx", "XCac"))
    rb_cell, rl_cell = cells[key("XRb")], cells[key("XRL")]
    c1_cell, r1_cell = cells[passive_key(idev["XC1a"])], cells[passive_key(idev["XR1"])]

    x = 0.0
    divider = ResArray(canvas, "divider", cells, *origin_for(divider_cell, x, y_top - 0.3))
    cb = Passive(canvas, cdev["XCb"], cells, *origin_for(cb_cell, x, divider.bbox[1] - 1.2))
    # Rb under Cb, vb head left
    (rx0, ry0), (rx1, ry1) = rb_cell.bounding_box()
    rb = Passive(canvas, cdev["XRb"], cells, x + ry1, cb.bbox[1] - 1.2 - (rx1 - rx0) / 2, rotation=90)
    if rb.terminals[vb][0] > rb.terminals[g2][0]:
        raise ValueError("Rb: vb must be the left head")
    x = max(divider.bbox[2], cb.bbox[2], rb.bbox[2]) + GAP

    cx = Passive(canvas, cdev["XCx"], cells, *origin_for(cx_cell, x, y_top))
    # g2 riser between Cx and C2
    x_gap = snap(cx.bbox[2] + 0.75)
    x = cx.bbox[2] + 2.8

    c2 = Passive(canvas, cdev["XC2"], cells, *origin_for(c2_cell, x, y_top))
    # R2 under C2, heads left
    (rx0, ry0), (rx1, ry1) = r2_cell.bounding_box()
    r2 = ResArray(canvas, "r2", cells, x + ry1, c2.bbox[1] - 2.4 - (rx1 - rx0) / 2, rotation=90)
    if r2.terminals[ref][1] < r2.terminals[g2][1]:
        raise ValueError("R2: ref must be the upper head")
    x = max(c2.bbox[2], r2.bbox[2]) + GAP
    # RL turned, d2 head beside Cac
    (rx0, ry0), (rx1, ry1) = rl_cell.bounding_box()
    rl = Passive(canvas, cdev["XRL"], cells, x - rx0, y_top - 0.3 - ry1, rotation=180)
    if rl.terminals[d1][1] < rl.terminals[d2][1]:
        raise ValueError("RL: d1 must be the top head")
    x = rl.bbox[2] + GAP
    cac = Passive(canvas, cdev["XCac"], cells, *origin_for(cac_cell, x, y_top))
    x = cac.bbox[2] + GAP
    rf = ResArray(canvas, "rf", cells, *origin_for(rf_cell, x, y_top - 0.3))
    x = rf.bbox[2] + GAP

    # Delay chains' capacitors turned, bottom plate's strip down, so that the top plates leave upwards. The fc
    # chain's pair (k1, kd) is centred under the straps of its two slow nodes, and the ft chain's pair is the
    # same pair moved by the chains' offset, so that both chains' wires come out alike.
    chains = (("XCk2", "XCk1"), ("XCl2", "XCl1"))
    slow = [[xdev[name].nets[0] for name in pair] for pair in chains]
    offsets = {snap(xor_dry.strap_of[a] - xor_dry.strap_of[b]) for b, a in zip(*slow)}
    if len(offsets) != 1:
        raise ValueError(f"xor: the chains' straps are not one offset apart: {sorted(offsets)}")
    shift = offsets.pop()
    cap_cell = cells[passive_key(xdev["XCk2"])]
    (cx0, cy0), (cx1, cy1) = cap_cell.bounding_box()
    width = cy1 - cy0
    first = snap(sum(xor_dry.strap_of[net] for net in slow[0]) / 2 - width - CAP_GAP / 2)
    if first < x:
        raise ValueError(f"xor: the fc chain's capacitors start at {first:.2f}, left of Rf's edge {x:.2f}")
    direct = []
    for k, pair in enumerate(chains):
        for m, name in enumerate(pair):
            if passive_key(xdev[name]) != passive_key(xdev["XCk2"]):
                raise ValueError(f"{name}: the delay chains' capacitors differ")
            left = snap(first + k * shift + m * (width + CAP_GAP))
            direct.append(Passive(canvas, xdev[name], cells, left - cy0, y_top + cx0, rotation=270))
    x = direct[-1].bbox[2] + 1.5

    # C1 plates mirrored about R1
    w_c1 = size_of(c1_cell)[0]
    gap = size_of(r1_cell)[0] + 2.4
    sq_x = track(sq_dry, sq_int)[0] + 0.6
    c1_left = max(x, sq_x - gap / 2 - w_c1)
    (cx0, cy0), (cx1, cy1) = c1_cell.bounding_box()
    c1a = Passive(canvas, idev["XC1a"], cells, c1_left + cx1, y_top - cy1, mirror=True)
    c1b = Passive(canvas, idev["XC1b"], cells, c1_left + w_c1 + gap - cx0, y_top - cy1)
    gap_x = snap(c1_left + w_c1 + gap / 2)
    (rx0, ry0), (rx1, ry1) = r1_cell.bounding_box()
    r1 = Passive(canvas, idev["XR1"], cells, gap_x, y_top - 0.3 - ry1)

    # track landings
    risers = Risers([])
    risers.take(x_gap)
    x_g2 = risers.take(snap(track(cmp_dry, g2)[0] + 0.16))
    x_ref = risers.take(snap(track(cmp_dry, ref)[2] - 0.16))
    x_d1 = risers.take(snap(centre(rl.terminals[d1])[0]))
    x_d2 = risers.near(snap(cac.terminals[d2][0] + 0.8), within=along(cac.terminals[d2], 0.4))
    x_cg = risers.near(snap(min(track(cmp_dry, cg)[2] - 0.3, cac.terminals[cg][2] - 1.0)), -0.45,
                       along(cac.terminals[cg], 0.5))
    x_co = risers.near(snap(cmp_dry.x1 - 0.6), -0.45)
    x_cmp = snap((cmp_dry.x1 + xor_dry.x0) / 2)
    x_dir = snap((xor_dry.x1 + sq_dry.x0) / 2)
    x_sq = risers.take(snap(centre(r1.terminals[sq_int])[0]))
    extras = [
        {g2: [x_g2], ref: [x_ref], d1: [x_d1], d2: [x_d2], cg: [x_cg], co: [x_co], "cmp": [x_cmp],
         "ibias": [cmp_dry.x0 + 0.3]},
        {"cmp": [x_cmp], "sq_dir": [x_dir]},
        {"sq_dir": [x_dir], sq_int: [x_sq], "in": [sq_dry.x1 - 0.3], "sq_tap": [sq_dry.x1 - 0.3]},
    ]
    height = max(maker(Canvas("dry"), x0, y_row, extra=extra).height
                 for maker, x0, extra in zip(makers, starts, extras))
    blocks = [maker(canvas, x0, y_row, height=height, extra=extra)
              for maker, x0, extra in zip(makers, starts, extras)]
    cmp_block, xor_block, sq_block = blocks
    for left, right in zip(blocks, blocks[1:]):
        for net, y in ((vss, y_row), (vdd, y_row + height - RAIL)):
            tap_strip(canvas, left.x1, right.x0, y, net == vdd, net)
        canvas.box(NWELL, left.x1, y_row + height - RAIL - 0.5, right.x0, y_row + height + 0.2)
    risers.used += [x for block in blocks for x in block.straps]
    vss_rail = (y_row, y_row + RAIL)
    row_a, row_b = snap(y_top + 1.95), snap(y_top + 2.75)

    # k1, kd, l1 and dd
    # Each top plate rises straight into its node's strap: the nodes are slow, and every wire adds to the
    # capacitor each carries.
    if {net: xor_block.strap_of[net] for pair in slow for net in pair} != {
            net: xor_dry.strap_of[net] for pair in slow for net in pair}:
        raise ValueError("xor: the landings moved the delay chains' straps")
    for cap in direct:
        net = cap.device.nets[0]
        x_exit = xor_block.strap_of[net]
        if not along(cap.terminals[net], 0.5)[0] <= x_exit <= along(cap.terminals[net], 0.5)[1]:
            raise ValueError(f"{cap.device.name}: the strap of {net} at {x_exit:.2f} is not over the top plate")
        landing = plate_exit(canvas, cap, "top", x_exit)
        drop(canvas, xor_block, net, x_exit, landing[1])

    # both chains' slow nodes drawn alike
    drawn = lambda net, dx=0.0: sorted((layer, (snap(b[0] + dx), b[1], snap(b[2] + dx), b[3]))
                                       for layer, b, n in canvas.shapes if n == net)
    for net_b, net_a in zip(*slow):
        if drawn(net_a) != drawn(net_b, shift):
            raise ValueError(f"xor: {net_a} is not drawn as {net_b} is")

    # vdd down the left edge to Rt
    x_edge = snap(cmp_block.x0 - 1.0)
    rail = cmp_block.rails[vdd]
    canvas.box(MET1, x_edge - 0.4, rail[0], cmp_block.x0 + 0.1, rail[1], vdd)
    via_array(canvas, x_edge, (rail[0] + rail[1]) / 2, MET1, MET3, vdd, 1, 2)
    top_head = head(canvas, divider.terminals[vdd], vdd, up=y_top + 0.6)
    wire3(canvas, vdd, (x_edge, (rail[0] + rail[1]) / 2), (x_edge, top_head[1]), top_head)

    # vss ties to the row's rail
    end = head(canvas, divider.terminals[vss], vss, up=y_top + 0.6)
    rail_tie(canvas, end[0], end[1], vss_rail, vss)
    guard_tie(canvas, divider, vss_rail, side=-1)
    guard_tie(canvas, rf, vss_rail)
    for passive in (r1,):
        guard_tie(canvas, passive, vss_rail)
    x_tie = risers.near(c2.terminals[vss][0] + 1.0, within=along(c2.terminals[vss], 0.4))
    rail_tie(canvas, x_tie, plate_tab(canvas, c2, "top", x_tie, 0.6)[1], vss_rail, vss)
    # Each chain's pair of bottom plates is joined across its gap and tied once, at its left end.
    for left, right in (direct[:2], direct[2:]):
        x_tie = risers.take(snap(left.terminals[vss][0] + 0.8))
        rail_tie(canvas, x_tie, plate_tab(canvas, left, "top", x_tie, 0.6)[1], vss_rail, vss)
        a, b = left.terminals[vss], right.terminals[vss]
        canvas.box(MET3, a[2] - 0.5, max(a[1], b[1]), b[0] + 0.5, min(a[3], b[3]), vss)
    for cap in (c1a, c1b):
        b = cap.terminals[vss]
        for at in (b[0] + 1.0, b[2] - 1.0):
            x_tie = risers.near(at, within=along(b, 0.4))
            rail_tie(canvas, x_tie, plate_tab(canvas, cap, "top", x_tie, 0.6)[1], vss_rail, vss)
    x_tie = risers.near(cb.terminals[vss][2] - 1.2, -0.45, along(cb.terminals[vss], 0.4))
    rail_tie(canvas, x_tie, plate_tab(canvas, cb, "top", x_tie, 0.6)[1], vss_rail, vss)
    for passive in (rb, r2, rl):
        ring = min(passive.guard, key=lambda b: b[0])
        x_ring = (ring[0] + ring[2]) / 2
        via_array(canvas, x_ring, ring[3] - 0.5 if passive is rl else (ring[1] + ring[3]) / 2, MET1, MET3, vss,
                  1, 2)

    # vb
    mid = head(canvas, divider.terminals[vb], vb)
    landing = plate_exit(canvas, cb, "top", mid[0])
    wire3(canvas, vb, mid, (mid[0], landing[1]))
    rb_vb = across(canvas, rb.terminals[vb], vb, 0.0)
    landing = plate_exit(canvas, cb, "bottom", rb_vb[0])
    wire3(canvas, vb, landing, rb_vb)

    # g2
    rb_g2 = across(canvas, rb.terminals[g2], g2, 0.0)
    left = plate_exit(canvas, cx, "left", cx.terminals[g2][1] + 1.5)
    wire3(canvas, g2, rb_g2, (left[0], rb_g2[1]), left)
    x_exit = risers.near(cx.terminals[g2][2] - 4.0, -0.45, along(cx.terminals[g2], 0.5))
    landing = plate_exit(canvas, cx, "top", x_exit)
    route(canvas, g2, landing, row_b, x_g2, cmp_block)
    r2_g2 = across(canvas, r2.terminals[g2], g2, -0.5)
    wire3(canvas, g2, r2_g2, (x_gap, r2_g2[1]), (x_gap, row_b))
    corner(canvas, x_gap, row_b, g2)

    # ref
    r2_ref = across(canvas, r2.terminals[ref], ref, 0.5)
    landing = plate_exit(canvas, c2, "bottom", r2_ref[0])
    wire3(canvas, ref, r2_ref, landing)
    x_exit = risers.near(c2.terminals[ref][2] - 1.0, -0.45, along(c2.terminals[ref], 0.5))
    landing = plate_exit(canvas, c2, "top", x_exit)
    route(canvas, ref, landing, row_a, x_ref, cmp_block)

    # d1 and d2
    top = head(canvas, rl.terminals[d1], d1)
    drop(canvas, cmp_block, d1, x_d1, top[1])
    low = head(canvas, rl.terminals[d2], d2)
    canvas.box(MET3, low[0] - 0.3, low[1] - 0.4, cac.terminals[d2][0] + 0.2, low[1] + 0.4, d2)
    tab = plate_tab(canvas, cac, "top", x_d2, 0.6)
    drop(canvas, cmp_block, d2, x_d2, tab[1])

    # cg and co
    landing = plate_exit(canvas, cac, "top", x_cg)
    drop(canvas, cmp_block, cg, x_cg, landing[1])
    rf_cg = head(canvas, rf.terminals[cg], cg, up=y_top + 0.6)
    route(canvas, cg, rf_cg, row_b, (x_cg, landing[1]))
    rf_co = head(canvas, rf.terminals[co], co, up=y_top + 0.6)
    route(canvas, co, rf_co, row_a, x_co, cmp_block)

    # tri along the bottom edge
    a, b = c1a.terminals[tri], c1b.terminals[tri]
    r1_tri = centre(r1.terminals[tri])
    bridge = (a[2] - 0.5, a[1] + 0.5, b[0] + 0.5, r1.terminals[tri][3] + 0.4)
    canvas.box(MET4, *bridge, tri)
    via_array(canvas, r1_tri[0], r1_tri[1], MET1, MET4, tri, 1, 2)
    y_run = snap(a[1] - 1.9)
    foot = snap(a[1] + 1.2)
    via_array(canvas, gap_x, foot, MET3, MET4, tri, 2, 2)
    wire3(canvas, tri, (gap_x, foot), (gap_x, y_run), (cx.terminals[tri][2] - 0.6, y_run),
          (cx.terminals[tri][2] - 0.6, cx.terminals[tri][1] + 0.2))

    # sq_int
    top = head(canvas, r1.terminals[sq_int], sq_int)
    drop(canvas, sq_block, sq_int, x_sq, top[1])

    # between blocks
    jog(canvas, cmp_block, xor_block, "cmp", x_cmp)
    jog(canvas, xor_block, sq_block, "sq_dir", x_dir)

    # ports
    a, y, b = track(cmp_block, "ibias")
    canvas.pin(MET2, cmp_block.x0, y - TRACK / 2, cmp_block.x0 + 0.5, y + TRACK / 2, "ibias")
    for net in ("in", "sq_tap"):
        a, y, b = track(sq_block, net)
        canvas.pin(MET2, sq_block.x1 - 0.5, y - TRACK / 2, sq_block.x1, y + TRACK / 2, net)
    # lo up its own strap
    x_lo = xor_block.strap_of["lo"]
    top = y_row + height
    canvas.box(MET3, x_lo - 0.17, xor_block.strap_spans[x_lo][1], x_lo + 0.17, top, "lo")
    canvas.pin(MET3, x_lo - 0.3, top - 0.6, x_lo + 0.3, top, "lo")
    rails = cmp_block.rails
    canvas.pin(MET1, cmp_block.x0, rails[vss][0], cmp_block.x0 + 0.6, rails[vss][1], vss)
    canvas.pin(MET1, cmp_block.x0, rails[vdd][0], cmp_block.x0 + 0.6, rails[vdd][1], vdd)
    return canvas


def all_devices():
    found = []
    for block in core_instances():
        found.extend(block_devices(block)[0].values())
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the insdbl_core layout as GDS.")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "insdbl_core.gds"))
    parser.add_argument("--work", default=os.path.join(ROOT, "build", "layout"))
    args = parser.parse_args(argv)
    library = gdstk.Library("insdbl", unit=1e-6, precision=1e-9)
    cells = load_passives(library, all_devices(), args.work)
    canvas = build(cells)
    errors = canvas.check()
    if errors:
        for line in errors[:40]:
            print("layout:", line, file=sys.stderr)
        return 1
    library.add(canvas.cell)
    os.makedirs(os.path.dirname(args.out), exist_ok=True)
    library.write_gds(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
