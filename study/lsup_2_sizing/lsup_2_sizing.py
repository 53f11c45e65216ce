#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lsup_2_sizing.py  sizing study of the up-shifter lsup_2
# ----------------------------------------------------------------------------
"""Sizing study of the up-shifter lsup_2."""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
ROOT  = STUDY.parents[1]
RUN   = ROOT / "build" / "study" / "lsup_2_sizing"
sys.path.insert(0, str(ROOT))

from sleepshift import ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------
# name: process, VPWR, temperature, VPWRIN
CONDITIONS = {
    "tt25":  ("tt", 1.80, 25,  1.20),
    "tt100": ("tt", 1.80, 100, 1.20),
    "ss25":  ("ss", 1.60, 25,  1.08),
    "ss100": ("ss", 1.60, 100, 1.08),
    "ff100": ("ff", 1.95, 100, 1.20),
}
STATIC_LIMIT = {"tt25": 4.5, "tt100": 64.1, "ss100": 21.9}
STRETCH      = {"tt100": 35.6}
INPUT_LIMIT  = 5.0
INPUT_CONDS  = ("tt25", "tt100", "ss25", "ss100")
FLOOR_LIMIT  = {"inv1": 1.02, "ideal": 0.90}

KIT_CELL  = "sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2"
DRIVER    = "sky130_fd_sc_hd__inv_1"
KIT_NODES = {"xb": "a_714_47#", "xh": "a_620_911#", "mid": "a_1032_911#"}

# state name: VPWRIN on, A high, XB high
STATES = {
    "on_a0":  (True,  False, True),
    "on_a1":  (True,  True,  False),
    "off_hi": (False, False, True),
    "off_lo": (False, False, False),
}
ON_STATES = ("on_a0", "on_a1")

# ----------------------------------------------------------------------------
# Input floor and delay
# ----------------------------------------------------------------------------
VIN_START = 1.08
VIN_STEP  = 0.01
VIN_STEPS = 60
BATCH     = 10
EDGE_RISE = 5.0e-9
EDGE_FALL = 30.0e-9
EDGE_TR   = 0.1e-9
WINDOW    = 20.0e-9
T_STOP    = 55.0e-9
FLOOR_CAP = "5f"

# name: process, VPWR, temperature
FLOOR_CONDS = {
    "ss_1v60_m40": ("ss", 1.60, -40),
    "ss_1v60_100": ("ss", 1.60, 100),
    "ss_1v95_m40": ("ss", 1.95, -40),
    "ss_1v95_100": ("ss", 1.95, 100),
}
SF_CONDS = {
    "sf_1v60_m40": ("sf", 1.60, -40),
    "sf_1v95_m40": ("sf", 1.95, -40),
}
DELAY_LOADS = ("5f", "20f")

# ----------------------------------------------------------------------------
# Candidate circuits
# ----------------------------------------------------------------------------
NFET        = "sky130_fd_pr__nfet_01v8"
PFET        = "sky130_fd_pr__pfet_01v8_hvt"
DIODE       = "sky130_fd_pr__diode_pw2nd_05v5"
DIODE_AREA  = 0.0725
DIODE_PERIM = 1.08
PORTS       = ["A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
REGION      = 0.29
OUT_N       = (0.65, 0.15)
OUT_P       = (1.00, 0.17)
LETTER      = "ABCDEFGH"


def allowed(model, w, l):
    if model == PFET and 0.42 <= w <= 0.43 and 0.34 <= l <= 0.60:
        return False
    return w >= 0.42 and l >= 0.15


def devices(c):
    """Device rows (name, d, g, s, b, model, w, l) of one candidate.

    c holds n1 and n2 as (W, fingers), p1 and p2 as (W, L), p2n as the number
    of XB-gated devices in series, p2r as the (W, L) of a series pfet with its
    gate on VGND or None, out as (n fingers, p fingers), outn as the width
    of the output nfet, and echo as the nfet and pfet (W, L) of an inverter on
    X that drives the gate of P2 in place of XB, or None.
    """
    rows = []

    def fingers(name, d, g, s, b, model, size, count):
        for k in range(count):
            label = name if count == 1 else f"{name}{LETTER[k]}"
            rows.append((label, d, g, s, b, model, *size))

    fingers("XN1", "xb", "A", "VGND", "VNB", NFET, (c["n1"][0], 0.15), c["n1"][1])
    fingers("XN2", "xh", "VPWRIN", "A", "VNB", NFET, (c["n2"][0], 0.15), c["n2"][1])
    for side, node, gate in (("1", "xb", "xh"), ("2", "xh", "xbb" if c.get("echo") else "xb")):
        count = c.get(f"p{side}n", 1)
        chain = [node] + [f"p{side}{LETTER[k].lower()}" for k in range(count - 1)]
        chain.append(f"p{side}s" if c.get(f"p{side}r") else "VPWR")
        for k in range(count):
            label = f"XP{side}" if count == 1 else f"XP{side}{LETTER[k]}"
            rows.append((label, chain[k], gate, chain[k + 1], "VPB", PFET, *c[f"p{side}"]))
        if c.get(f"p{side}r"):
            rows.append((f"XR{side}", f"p{side}s", "VGND", "VPWR", "VPB", PFET, *c[f"p{side}r"]))
    fingers("XN3", "X", "xb", "VGND", "VNB", NFET, (c.get("outn", OUT_N[0]), OUT_N[1]), c["out"][0])
    fingers("XP3", "X", "xb", "VPWR", "VPB", PFET, OUT_P, c["out"][1])
    if c.get("echo"):
        rows.append(("XN4", "xbb", "X", "VGND", "VNB", NFET, *c["echo"][0]))
        rows.append(("XP4", "xbb", "X", "VPWR", "VPB", PFET, *c["echo"][1]))
    for row in rows:
        if not allowed(row[5], row[6], row[7]):
            raise ValueError(f"{row[0]} {row[6]}/{row[7]} is outside the size rules")
    return rows


def read_cdl(path, name):
    """Device rows of a schematic in the form of the cells' CDL files."""
    text = Path(path).read_text()
    if not re.search(rf"^\.SUBCKT {name} " + " ".join(PORTS) + r"\s*$", text, re.M):
        raise SystemExit(f"{path}: no subcircuit {name} with ports {' '.join(PORTS)}")
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        params = dict(w.lower().split("=", 1) for w in words if "=" in w)
        nets   = [w for w in words[1:] if "=" not in w]
        if len(nets) == 5 and nets[4] in (NFET, PFET):
            w, l = float(params["w"]), float(params["l"])
            if not allowed(nets[4], w, l):
                raise SystemExit(f"{path}: {words[0]} {w}/{l} is outside the size rules")
            rows.append((words[0], *nets, w, l))
        elif len(nets) == 3 and nets[2] == DIODE:
            if (float(params["area"]), float(params["perim"])) != (DIODE_AREA, DIODE_PERIM):
                raise SystemExit(f"{path}: {words[0]} is not the diode of the benches")
        else:
            raise SystemExit(f"{path}: unread device line '{line}'")
    return rows


def cell_lines(c, prefix, pins):
    """Flat device lines of one instance, each device with its own regions."""
    ports = dict(zip(PORTS, pins))

    def rename(net):
        return ports.get(net, f"n{prefix}_{net}")

    lines = []
    for name, d, g, s, b, model, w, l in (devices(c) if isinstance(c, dict) else c):
        area, perim = w * REGION, 2 * (w + REGION)
        nets = " ".join(rename(n) for n in (d, g, s, b))
        lines.append(f"{name}_{prefix} {nets} {model} w={w:.2f} l={l:.2f} "
                     f"ad={area:.5f} pd={perim:.4f} as={area:.5f} ps={perim:.4f}")
    lines.append(f"XD1_{prefix} {rename('VNB')} {rename('VPWRIN')} {DIODE} "
                 f"area={DIODE_AREA} perim={DIODE_PERIM}")
    return lines


def label_of(c):
    parts = [f"n1 {c['n1'][1]}x{c['n1'][0]:.2f}", f"n2 {c['n2'][1]}x{c['n2'][0]:.2f}",
             f"p1 {c['p1'][0]:.2f}/{c['p1'][1]:.2f}"]
    stack = f"{c['p2n']}x" if c.get("p2n", 1) > 1 else ""
    parts.append(f"p2 {stack}{c['p2'][0]:.2f}/{c['p2'][1]:.2f}")
    if c.get("p2r"):
        parts.append(f"r2 {c['p2r'][0]:.2f}/{c['p2r'][1]:.2f}")
    parts.append(f"out {c['out'][0]}/{c['out'][1]}")
    if c.get("echo"):
        parts.append("p2 gate on inverted X")
    if c.get("outn", OUT_N[0]) != OUT_N[0]:
        parts.append(f"n3 {c['outn']:.2f}")
    return ", ".join(parts)


# ----------------------------------------------------------------------------
# Kit netlists
# ----------------------------------------------------------------------------
def kit_subckt(cell):
    """One subcircuit of the kit's schematic netlist, read where it lies."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    path = (Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.ref" / "sky130_fd_sc_hd"
            / "spice" / "sky130_fd_sc_hd.spice")
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    return match.group(0)


def model_lib():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    lib = Path(pdk_root) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise SystemExit(f"no model library at {lib}")
    return lib


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------
def fill(template, **values):
    text = (STUDY / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled {left}")
    return text


def run_one(job):
    folder, text = job
    ngspice.prepare(folder)
    (folder / "deck.sp").write_text(text)
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=1800, env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0 or re.search(r"^\s*error|could not find|singular|timestep too small",
                                         proc.stdout + proc.stderr, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return proc.stdout


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=2) as pool:
        return list(pool.map(run_one, jobs))


def values_of(text):
    found = {}
    for match in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1).lower()] = float(match.group(2))
    return found


# ----------------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------------
def static(variants, conds, tag, states=ON_STATES):
    """Per state: VPWR current and input-domain currents (pA). variants: (label, candidate or None)."""
    cells, inst, sets, keys = [], [], [], []
    for k, (label, c) in enumerate(variants):
        if c is None:
            cells.append(kit_subckt(KIT_CELL))
        for state in states:
            vin_on, a_high, xb_high = STATES[state]
            key = f"{k}_{state}"
            vin = "@VIN@" if vin_on else "0"
            inst += [f"vp{key} p{key} 0 @VDD@", f"vi{key} i{key} 0 {vin}",
                     f"va{key} a{key} 0 {vin if a_high else '0'}"]
            hi, lo = "@VDD@", "0"
            if c is None:
                node = f"x{key}.{KIT_NODES['xb']}"
                inst.append(f"x{key} a{key} i{key} vgnd p{key} p{key} o{key} {KIT_CELL}")
                sets.append(f".nodeset v({node})={hi if xb_high else lo} "
                            f"v(x{key}.{KIT_NODES['xh']})={lo if xb_high else hi} "
                            f"v(x{key}.{KIT_NODES['mid']})={hi if xb_high else lo}")
            else:
                node = f"n{key}_xb"
                pins = [f"a{key}", "vgnd", "vgnd", f"p{key}", f"p{key}", f"i{key}", f"o{key}"]
                inst.extend(cell_lines(c, key, pins))
                sets.append(f".nodeset v({node})={hi if xb_high else lo} "
                            f"v(n{key}_xh)={lo if xb_high else hi}")
            keys.append((label, state, key, node.lower()))
    jobs = []
    for cond in conds:
        process, vdd, temp, vin = CONDITIONS[cond]
        text = fill("static.sp", LIB=model_lib(), PROCESS=process, TEMP=temp,
                    CELLS="\n".join(dict.fromkeys(cells)), INSTANCES="\n".join(inst),
                    NODESETS="\n".join(sets), VDD=f"{vdd:.2f}", VIN=f"{vin:.2f}")
        jobs.append((RUN / tag / cond, text))
    result = {}
    for cond, out in zip(conds, run_all(jobs)):
        vdd   = CONDITIONS[cond][1]
        found = values_of(out)
        for label, state, key, node in keys:
            need = [f"vp{key}#branch", f"vi{key}#branch", f"va{key}#branch", node]
            if any(name not in found for name in need):
                raise RuntimeError(f"{tag}/{cond}: no result for {key}")
            held = (found[node] > vdd / 2) == STATES[state][2]

            # with VPWRIN off only leakage holds the pair, so a lost state is a result
            if not held and STATES[state][0]:
                raise RuntimeError(f"{tag}/{cond}: {key} left its pair state ({node} = {found[node]:.3f} V)")
            result.setdefault(label, {}).setdefault(cond, {})[state] = {
                "vpwr":   -found[f"vp{key}#branch"] * 1e12,
                "vpwrin": -found[f"vi{key}#branch"] * 1e12,
                "a":      -found[f"va{key}#branch"] * 1e12,
                "xb":     found[node],
                "held":   held,
            }
    return result


def worst_vpwr(table, cond, states=ON_STATES):
    return max(table[cond][s]["vpwr"] for s in states)


def worst_input(table, cond):
    return max(abs(table[cond][s]["vpwrin"]) + abs(table[cond][s]["a"]) for s in ON_STATES)


# ----------------------------------------------------------------------------
# Input-floor bench
# ----------------------------------------------------------------------------
def crossing(times, values, threshold, rising, after):
    for t, v in zip(times, values):
        if t >= after and ((v >= threshold) if rising else (v <= threshold)):
            return t
    return None


def judge_step(path, vpwr, column):
    """Pass, rise time and fall time (from the middle of the input edge) of one output."""
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    lines = path.read_text().splitlines()
    head  = [h.lower() for h in lines[0].split()]
    if column not in head:
        raise RuntimeError(f"{path}: no {column} column")
    col   = head.index(column)
    rows  = [line.split() for line in lines[1:] if line.strip()]
    times = [float(r[0]) for r in rows]
    x     = [float(r[col]) for r in rows]
    if not times or times[-1] < T_STOP * 0.999:
        raise RuntimeError(f"{path} is short or empty")
    start_low = all(v <= 0.1 * vpwr for t, v in zip(times, x) if 1e-9 <= t <= EDGE_RISE)
    mid_rise  = EDGE_RISE + EDGE_TR / 2
    mid_fall  = EDGE_FALL + EDGE_TR / 2
    t_high    = crossing(times, x, 0.9 * vpwr, True, mid_rise)
    t_low     = crossing(times, x, 0.1 * vpwr, False, mid_fall)
    up        = None if t_high is None or t_high > EDGE_FALL else t_high - mid_rise
    down      = None if t_low is None else t_low - mid_fall
    ok        = start_low and up is not None and up <= WINDOW and down is not None and down <= WINDOW
    return ok, up, down


def floor_run(variants, cond, driver, tag):
    """Floor of every candidate at one condition and driver: {label: (floor, steps)}."""
    process, vpwr, temp = {**FLOOR_CONDS, **SF_CONDS}[cond]
    levels = [round(VIN_START - k * VIN_STEP, 3) for k in range(VIN_STEPS)]
    cells, sets = [kit_subckt(DRIVER)], []
    for k, (label, c) in enumerate(variants):
        a = "a" if driver == "ideal" else f"a{k}"
        if driver == "inv1":
            cells.append(f"xdrv{k} ab vgnd vgnd vpwrin vpwrin a{k} {DRIVER}")
        elif driver != "ideal":
            raise ValueError(f"unknown driver {driver}")
        cells.extend(cell_lines(c, k, [a, "vgnd", "vgnd", "vpwr", "vpwr", "vpwrin", f"x{k}"]))
        cells.append(f"cl{k} x{k} 0 {FLOOR_CAP}")
        sets.append(f".nodeset v(n{k}_xh)=0 v(n{k}_xb)={{vpwr}}")
    result = {label: [None, [], True] for label, _ in variants}
    for start in range(0, VIN_STEPS, BATCH):
        batch   = list(enumerate(levels))[start:start + BATCH]
        outputs = " ".join(f"v(x{k})" for k in range(len(variants)))
        control = []
        for k, vin in batch:
            control += [f"alterparam vin = {vin:.3f}", "reset",
                        f"tran 10p {T_STOP:.3g}", f"wrdata step_{k:02d}.txt {outputs}"]
        folder = RUN / tag / f"{cond}_{driver}" / f"batch_{start // BATCH}"
        text   = fill("floor.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, VPWR=f"{vpwr:.2f}",
                      CELLS="\n".join(cells), NODESETS="\n".join(sets), STEPS="\n".join(control))
        run_one((folder, text))
        for k, vin in batch:
            for j, (label, _) in enumerate(variants):
                item = result[label]
                if not item[2]:
                    continue
                ok, up, down = judge_step(folder / f"step_{k:02d}.txt", vpwr, f"v(x{j})")
                item[1].append((vin, ok, up, down))
                if ok:
                    item[0] = vin
                else:
                    item[2] = False
        if not any(item[2] for item in result.values()):
            break
    return {label: (item[0], item[1]) for label, item in result.items()}


def floors(variants, conds, drivers, tag):
    jobs = [(cond, driver) for cond in conds for driver in drivers]
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(lambda job: floor_run(variants, *job, tag), jobs))
    result = {}
    for (cond, driver), table in zip(jobs, found):
        for label, (best, steps) in table.items():
            result.setdefault(label, {}).setdefault(cond, {})[driver] = {"floor": best, "steps": steps}
    return result


def worst_floor(found, driver):
    values = [found[c][driver]["floor"] for c in found]
    return None if None in values else max(values)


# ----------------------------------------------------------------------------
# Delay bench
# ----------------------------------------------------------------------------
def delay(variants, tag, wiring=None):
    """A-to-X rise and fall delay at tt 25 C per load (ps). variants: (label, candidate or None).

    wiring maps a label to extra capacitance (F) on its nets xb and xh.
    """
    process, vdd, temp, vin = CONDITIONS["tt25"]
    cells, inst, meas, names = [kit_subckt(KIT_CELL)], [], [], []
    for k, (label, c) in enumerate(variants):
        for j, load in enumerate(DELAY_LOADS):
            key = f"{k}_{j}"
            if c is None:
                inst.append(f"xd{key} a vpwrin vgnd vdd vdd x{key} {KIT_CELL}")
            else:
                inst.extend(cell_lines(c, key, ["a", "vgnd", "vgnd", "vdd", "vdd", "vpwrin", f"x{key}"]))
                for net, farad in (wiring or {}).get(label, {}).items():
                    inst.append(f"cw{net}{key} n{key}_{net} 0 {farad:g}")
            inst.append(f"cl{key} x{key} 0 {load}")
            for edge in ("rise", "fall"):
                meas.append(f"meas tran t{edge}{key} trig v(a) val={vin / 2:.3f} {edge}=1 "
                            f"targ v(x{key}) val={vdd / 2:.3f} {edge}=1")
                meas.append(f"echo t{edge}{key} = $&t{edge}{key}")
            names.append((label, load, key))
    text = fill("delay.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, VDD=f"{vdd:.2f}",
                VIN=f"{vin:.2f}", CELLS="\n".join(cells), INSTANCES="\n".join(inst),
                MEASURES="\n".join(meas))
    out    = run_one((RUN / tag, text))
    result = {}
    for label, load, key in names:
        pair = []
        for edge in ("rise", "fall"):
            match = re.search(rf"^t{edge}{key} = ([-+0-9.eE]+)\s*$", out, re.M)
            if not match:
                raise RuntimeError(f"{tag}: no {edge} delay for {label} at {load}")
            pair.append(float(match.group(1)) * 1e12)
        result.setdefault(label, {})[load] = pair
    return result


# ----------------------------------------------------------------------------
# Single devices for the hand estimates
# ----------------------------------------------------------------------------
def device_currents(rows, cond, tag):
    """Drain current (uA) of each (label, model, W, L, |Vgs|, |Vds|) with its own sources."""
    process, vdd, temp, _ = CONDITIONS[cond]
    lines = [f"* single devices at {cond}", f".lib '{model_lib()}' {process}",
             ".option gmin=1e-15", f".temp {temp}"]
    for k, (label, model, w, l, vgs, vds) in enumerate(rows):
        sign = 1 if model == NFET else -1
        bulk = "0" if model == NFET else f"s{k}"
        area, perim = w * REGION, 2 * (w + REGION)
        source = 0 if model == NFET else vdd
        lines += [f"vs{k} s{k} 0 {source}", f"vg{k} g{k} 0 {source + sign * vgs}",
                  f"vd{k} d{k} 0 {source + sign * vds}",
                  f"x{k} d{k} g{k} s{k} {bulk} {model} w={w} l={l} "
                  f"ad={area:.5f} pd={perim:.4f} as={area:.5f} ps={perim:.4f}"]
    lines += [".control", "op", "print all", ".endc", ".end"]
    found  = values_of(run_one((RUN / tag / cond, "\n".join(lines) + "\n")))
    result = {}
    for k, (label, *_rest) in enumerate(rows):
        name = f"vd{k}#branch"
        if name not in found:
            raise RuntimeError(f"{tag}/{cond}: no current for {label}")
        result[label] = abs(found[name]) * 1e6
    return result


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------
def candidate(n1, n2, p1, p2, out=(2, 2), p2r=None, p2n=1, outn=OUT_N[0], echo=None):
    return {"n1": n1, "n2": n2, "p1": p1, "p2": p2, "out": out, "p2r": p2r, "p2n": p2n, "outn": outn,
            "echo": echo}


LSUP_1_CORE = candidate((0.65, 1), (0.65, 1), (0.42, 1.00), (0.42, 3.00))

SCAN = [
    LSUP_1_CORE,
    *[candidate((0.65, n), (0.65, 1), p1, (0.42, 0.15), p2r=(0.42, 3.00))
      for n in (2, 4) for p1 in ((0.42, 1.00), (0.42, 0.61), (0.42, 0.30), (0.42, 0.15))],
    *[candidate((0.65, 4), (0.65, 2), p1, (0.42, 0.15), p2r=(0.42, 3.00))
      for p1 in ((0.42, 0.30), (0.42, 0.15), (0.65, 0.15))],
    candidate((0.65, 4), (0.65, 1), (0.42, 0.30), (0.42, 3.00)),
    candidate((0.65, 4), (0.65, 1), (0.42, 0.30), (0.42, 0.15), p2r=(0.42, 1.00)),
]

SCAN2 = [
    *[candidate((0.65, n), (0.65, 1), (0.42, l), (0.42, 0.15), p2r=(0.42, 3.00), p2n=2, outn=w)
      for w in (0.65, 0.54) for n in (2, 3) for l in (0.15, 0.20, 0.25)],
]

SCAN3 = [
    *[candidate((0.65, n), (0.65, 1), (0.42, l), (0.42, 0.65), p2r=(0.42, 3.00))
      for n in (2, 3, 4) for l in (0.15, 0.20, 0.25)],
]

SCAN4 = [
    *[candidate((0.65, 3), (0.65, 1), (0.42, l), (0.42, 0.65), p2r=(0.42, r))
      for l in (0.20, 0.25) for r in (1.00, 1.50, 2.00)],
]

SCAN5 = [
    *[candidate((0.65, 3), (0.65, n), (0.42, l), (0.42, 0.65), p2r=(0.42, 3.00))
      for n, l in ((1, 0.22), (1, 0.23), (2, 0.22), (2, 0.25))],
]

SCAN6 = [
    *[candidate((0.65, 3), (0.65, 1), (0.42, l), (0.42, 0.65), p2r=(0.42, 3.00),
                echo=((0.42, 0.15), (0.42, 0.65))) for l in (0.25, 0.28, 0.30)],
]

SCANS = {"scan": SCAN, "scan2": SCAN2, "scan3": SCAN3, "scan4": SCAN4, "scan5": SCAN5, "scan6": SCAN6}


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def save(name, data):
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / f"{name}.json").write_text(json.dumps(data, indent=1))


def load(name):
    path = RUN / f"{name}.json"
    if not path.is_file():
        raise SystemExit(f"{path} is missing, run its step first")
    return json.loads(path.read_text())


def scan_variants(scan):
    return [(label_of(c), c) for c in SCANS[scan]]


def step_delay(scan):
    result = delay([(KIT_CELL, None), *scan_variants(scan)], f"{scan}_delay")
    save(f"{scan}_delay", result)
    print("A to X delay at tt 25 C, VPWR 1.80 V, VPWRIN 1.20 V, 0.1 ns edge (ps, rise/fall)")
    for label, item in result.items():
        row = "  ".join(f"{load} {item[load][0]:6.1f}/{item[load][1]:6.1f}" for load in DELAY_LOADS)
        print(f"  {label:70s} {row}")


def step_static(scan):
    variants = [(KIT_CELL, None), *scan_variants(scan)]
    result   = static(variants, ("tt25", "tt100", "ss25", "ss100"), f"{scan}_static")
    save(f"{scan}_static", result)
    print("worst VPWR current with VPWRIN on (pA); input domain (pA)")
    for label, table in result.items():
        row  = " ".join(f"{worst_vpwr(table, c):7.2f}" for c in ("tt25", "tt100", "ss100"))
        row += "  in " + " ".join(f"{worst_input(table, c):5.2f}" for c in INPUT_CONDS)
        print(f"  {label:70s} {row}")


def step_floor(scan):
    conds   = list(FLOOR_CONDS) if scan == "scan" else [c for c in FLOOR_CONDS if c.endswith("m40")]
    drivers = ("ideal",) if scan == "scan4" else ("ideal", "inv1")
    result  = floors(scan_variants(scan), conds, drivers, f"{scan}_floor")
    save(f"{scan}_floor", result)
    print_floors(result)


def print_floors(result):
    print("input floor (V, ideal/inv1) per condition")
    for label, item in result.items():
        row = "  ".join(f"{c} " + "/".join(str(item[c][d]["floor"]) for d in item[c]) for c in item)
        print(f"  {label}\n      {row}")


def step_report(scan):
    delays, statics, found = load(f"{scan}_delay"), load(f"{scan}_static"), load(f"{scan}_floor")
    kit = delays[KIT_CELL]["20f"]
    print(f"kit {KIT_CELL}: 20 fF {kit[0]:.1f}/{kit[1]:.1f} ps, static "
          + " ".join(f"{worst_vpwr(statics[KIT_CELL], c):.2f}" for c in ("tt25", "tt100", "ss100")))
    for label, _ in scan_variants(scan):
        d, s, f = delays[label]["20f"], statics[label], found[label]
        print(f"{label}\n   20f {d[0]:6.1f}/{d[1]:6.1f}  static "
              + " ".join(f"{worst_vpwr(s, c):6.2f}" for c in ("tt25", "tt100", "ss100"))
              + f"  in {max(worst_input(s, c) for c in INPUT_CONDS):5.2f}"
              + f"  floor {worst_floor(f, 'ideal')}/{worst_floor(f, 'inv1')}")


def step_table(scan):
    """One row per candidate of every scan run so far, in the document's columns."""
    for name in SCANS:
        if not (RUN / f"{name}_delay.json").is_file():
            continue
        delays, statics = load(f"{name}_delay"), load(f"{name}_static")
        found = load(f"{name}_floor") if (RUN / f"{name}_floor.json").is_file() else {}
        print(name)
        kit = delays[KIT_CELL]["20f"]
        print(f"  kit  {kit[0]:4.0f} {kit[1]:4.0f}  "
              + " ".join(f"{worst_vpwr(statics[KIT_CELL], c):5.2f}" for c in ("tt25", "tt100", "ss100"))
              + f"  {max(worst_input(statics[KIT_CELL], c) for c in INPUT_CONDS):4.2f}")
        for label, _ in scan_variants(name):
            d, s = delays[label]["20f"], statics[label]
            cells = []
            for driver in ("ideal", "inv1"):
                values = [found[label][c][driver]["floor"] for c in found.get(label, {})
                          if driver in found[label][c]]
                cells.append("--" if not values else "none" if None in values else f"{max(values):.2f}")
            print(f"  {label:72s} {d[0]:4.0f} {d[1]:4.0f}  "
                  + " ".join(f"{worst_vpwr(s, c):5.2f}" for c in ("tt25", "tt100", "ss100"))
                  + f"  {max(worst_input(s, c) for c in INPUT_CONDS):4.2f}  " + " ".join(cells))


# ----------------------------------------------------------------------------
# Chosen schematic
# ----------------------------------------------------------------------------
CHOSEN_CDL = STUDY / "sleepshift__lsup_2.cdl"
LSUP_1_CDL = ROOT / "cells" / "sleepshift__lsup_1.cdl"


def chosen():
    return read_cdl(CHOSEN_CDL, "sleepshift__lsup_2")


def step_final(scan):
    variants = [(KIT_CELL, None), ("lsup_2", chosen())]
    table    = static(variants[1:], list(CONDITIONS), "final_static", states=list(STATES))["lsup_2"]
    kit      = static(variants[:1], list(CONDITIONS), "final_kit")[KIT_CELL]
    save("final_static", {"lsup_2": table, "kit": kit})
    print("lsup_2 per state (pA): VPWR, VPWRIN pin, A pin; XB (V)")
    for cond in table:
        for state, v in table[cond].items():
            print(f"  {cond:6s} {state:7s} vpwr {v['vpwr']:9.3f}  vpwrin {v['vpwrin']:8.3f}  "
                  f"a {v['a']:8.3f}  xb {v['xb']:.3f}{'' if v['held'] else '  (state lost)'}")
    print("worst VPWR current with VPWRIN on (pA), kit beside; input domain (pA)")
    for cond in CONDITIONS:
        limit, stretch = STATIC_LIMIT.get(cond, ""), STRETCH.get(cond, "")
        print(f"  {cond:6s} lsup_2 {worst_vpwr(table, cond):8.2f}  kit {worst_vpwr(kit, cond):8.2f}  "
              f"limit {limit:>5}  stretch {stretch:>5}  input {worst_input(table, cond):6.2f}  "
              f"kit input {worst_input(kit, cond):6.2f}")


def step_final_floor(scan):
    conds = [*FLOOR_CONDS, *SF_CONDS]
    found = floors([("lsup_2", chosen())], conds, ("ideal", "inv1"), "final_floor")["lsup_2"]
    save("final_floor", found)
    print("lsup_2 input floor (V), last step and its edge times (ns)")
    for cond in conds:
        for driver in ("ideal", "inv1"):
            item = found[cond][driver]
            passing = [s for s in item["steps"] if s[1]]
            last = passing[-1] if passing else None
            times = "none" if last is None else f"{last[2] * 1e9:.2f} / {last[3] * 1e9:.2f}"
            print(f"  {cond:12s} {driver:5s} floor {item['floor']}  limit {FLOOR_LIMIT[driver]:.2f}"
                  f"  rise / fall at the floor {times}")


def step_final_delay(scan):
    variants = [(KIT_CELL, None), ("lsup_1", read_cdl(LSUP_1_CDL, "sleepshift__lsup_1")),
                ("lsup_2", chosen())]
    result = delay(variants, "final_delay")
    save("final_delay", result)
    print("A to X delay at tt 25 C, VPWR 1.80 V, VPWRIN 1.20 V, 0.1 ns edge (ps, rise/fall)")
    for label, item in result.items():
        row = "  ".join(f"{load} {item[load][0]:6.1f}/{item[load][1]:6.1f}" for load in DELAY_LOADS)
        print(f"  {label:48s} {row}")


def step_lsup_1(scan):
    """lsup_1 on these benches, beside the figures of its own sizing study."""
    cell  = [("lsup_1", read_cdl(LSUP_1_CDL, "sleepshift__lsup_1"))]
    table = static(cell, ("tt25", "tt100", "ss100"), "lsup_1_static")["lsup_1"]
    found = floors(cell, ("ss_1v60_m40", "ss_1v95_m40"), ("ideal", "inv1"), "lsup_1_floor")["lsup_1"]
    save("lsup_1", {"static": table, "floor": found})
    print("lsup_1 worst VPWR current with VPWRIN on (pA): "
          + " ".join(f"{c} {worst_vpwr(table, c):.2f}" for c in table))
    print("lsup_1 floors (V, ideal/inv1): "
          + " ".join(f"{c} {found[c]['ideal']['floor']}/{found[c]['inv1']['floor']}" for c in found))


def step_wiring(scan):
    """Delay of the chosen schematic with wiring capacitance added on XB or XH."""
    added    = {"xb 1 fF": {"xb": 1e-15}, "xb 2 fF": {"xb": 2e-15}, "xh 1 fF": {"xh": 1e-15},
                "xh 2 fF": {"xh": 2e-15}}
    variants = [(KIT_CELL, None), ("lsup_2", chosen()), *[(label, chosen()) for label in added]]
    result   = delay(variants, "wiring", added)
    save("wiring", result)
    print("A to X delay with added wiring capacitance (ps, rise/fall)")
    for label, item in result.items():
        row = "  ".join(f"{load} {item[load][0]:6.1f}/{item[load][1]:6.1f}" for load in DELAY_LOADS)
        print(f"  {label:48s} {row}")


def step_hand(scan):
    """Single-device currents that the hand estimates of the document use."""
    # label, model, W, L, |Vgs| and |Vds| as fractions of VPWR
    rows = [("n1_off",  NFET, 0.65, 0.15, 0.0, 1.0), ("p3_off", PFET, 1.00, 0.17, 0.0, 1.0),
            ("p2_off",  PFET, 0.42, 0.65, 0.0, 1.0), ("p1_off", PFET, 0.42, 0.22, 0.0, 1.0),
            ("p3_high", PFET, 1.00, 0.17, 1.0, 0.5)]
    result = {}
    for cond in ("tt25", "tt100", "ss100"):
        vdd   = CONDITIONS[cond][1]
        fixed = [(label, model, w, l, vgs * vdd, vds * vdd) for label, model, w, l, vgs, vds in rows]
        result[cond] = device_currents(fixed, cond, "hand")
    save("hand", result)
    for cond, item in result.items():
        print(cond, "  ".join(f"{k} {v * 1e6:.3f} pA" if k.endswith("off") else f"{k} {v:.1f} uA"
                              for k, v in item.items()))


def step_screen(scan):
    sizes = sorted({(row[5], row[6], row[7]) for cands in SCANS.values() for c in cands for row in devices(c)})
    every = RUN / "screen_scan" / "scan_sizes.cdl"
    every.parent.mkdir(parents=True, exist_ok=True)
    lines = [".SUBCKT scan_sizes d g s b"]
    lines += [f"XM{k} d g s b {model} w={w:.2f} l={l:.2f}" for k, (model, w, l) in enumerate(sizes)]
    every.write_text("\n".join(lines + [".ENDS scan_sizes"]) + "\n")
    for path, out in ((CHOSEN_CDL, "screen"), (every, "screen_scan")):
        proc = subprocess.run([sys.executable, "-m", "sleepshift.screen", "--out", str(RUN / out),
                               "--jobs", "2", str(path)], cwd=ROOT, capture_output=True, text=True)
        print(f"screen of {path.name}: exit {proc.returncode}")
        print(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise SystemExit("the model screen failed")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
STEPS = {
    "delay":  step_delay,
    "static": step_static,
    "floor":  step_floor,
    "report": step_report,
    "table":  step_table,
    "final":  step_final,
    "final_floor": step_final_floor,
    "final_delay": step_final_delay,
    "hand":   step_hand,
    "lsup_1": step_lsup_1,
    "wiring": step_wiring,
    "screen": step_screen,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=[*STEPS, "all"])
    parser.add_argument("--scan", choices=SCANS, default="scan", help="candidate list")
    args = parser.parse_args()
    for name in (STEPS if args.step == "all" else [args.step]):
        STEPS[name](args.scan)


if __name__ == "__main__":
    main()
