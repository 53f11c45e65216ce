#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# lsdn_1_sizing.py  sizing study of the down-shifter lsdn_1
# ----------------------------------------------------------------------------
"""Sizing study of the down-shifter lsdn_1."""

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
RUN   = ROOT / "build" / "study" / "lsdn_1_sizing"
sys.path.insert(0, str(ROOT))

from sleepshift import cdl, ngspice  # noqa: E402

# ----------------------------------------------------------------------------
# Conditions and limits
# ----------------------------------------------------------------------------
# name: process, VPWR, temperature, VPWRIN
CONDITIONS = {
    "tt25":   ("tt", 1.40, 25,  1.80),
    "tt100":  ("tt", 1.40, 100, 1.80),
    "ss25":   ("ss", 1.28, 25,  1.60),
    "ss100":  ("ss", 1.28, 100, 1.60),
    "ssm40":  ("ss", 1.28, -40, 1.60),
}
STATIC_LIMIT  = {"tt25": 0.46, "tt100": 40.8, "ss100": 15.5}
STATIC_CONDS  = ("tt25", "tt100", "ss100")
INPUT_CONDS   = ("tt25", "tt100", "ss25", "ss100")
INPUT_LIMIT   = 5.0
FLOOR_LIMIT   = 1.20

# name: process, temperature, VPWRIN
FLOOR_CONDS = {
    "ss_m40": ("ss", -40, 1.60),
    "ss_100": ("ss", 100, 1.60),
}
# other process corners at the ss voltages, for information
SKEW_CONDS = {
    "sf_m40": ("sf", -40, 1.60),
    "fs_m40": ("fs", -40, 1.60),
    "fs_100": ("fs", 100, 1.60),
}
VPWR_START = 1.28
VPWR_STEP  = 0.01
VPWR_STEPS = 60
BATCH      = 10
EDGE_RISE  = 5.0e-9
EDGE_FALL  = 30.0e-9
EDGE_TR    = 0.1e-9
WINDOW     = 20.0e-9
T_STOP     = 55.0e-9

KIT_CELL   = "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1"
DRIVER     = "sky130_fd_sc_hd__inv_1"
# kit pair: a_714_58 is pulled low by A (as xb), a_620_911 by A's inverse (as xh)
KIT_PAIR   = ("a_714_58", "a_620_911")
WORKERS    = 2

# ----------------------------------------------------------------------------
# Candidate circuits
# ----------------------------------------------------------------------------
NFET   = "sky130_fd_pr__nfet_01v8"
PFET   = "sky130_fd_pr__pfet_01v8_hvt"
PORTS  = ["A", "VGND", "VNB", "VPB", "VPWR", "VPWRIN", "X"]
CDL    = STUDY / "sleepshift__lsdn_1.cdl"
REGION = 0.29

# name: drain, gate, source, body, model
TOPOLOGY = {
    "pair": {
        "XN1": ("xb", "A",    "VGND", "VNB", NFET),
        "XN2": ("xh", "VPWR", "A",    "VNB", NFET),
        "XP1": ("xb", "xh",   "VPWR", "VPB", PFET),
        "XP2": ("xh", "xb",   "VPWR", "VPB", PFET),
        "XN3": ("X",  "xb",   "VGND", "VNB", NFET),
        "XP3": ("X",  "xb",   "VPWR", "VPB", PFET),
    },
    "buffer": {
        "XN1": ("xb", "A",    "VGND", "VNB", NFET),
        "XP1": ("xb", "A",    "VPWR", "VPB", PFET),
        "XN3": ("X",  "xb",   "VGND", "VNB", NFET),
        "XP3": ("X",  "xb",   "VPWR", "VPB", PFET),
    },
}
# xb is high when A is low in both circuits
PAIR = {"pair": ("xb", "xh"), "buffer": ("xb",)}


def allowed(model, w, l):
    if model == PFET and 0.42 <= w <= 0.43 and 0.34 <= l <= 0.60:
        return False
    return w >= 0.42 and l >= 0.15


def subckt(label, topology, sizes):
    """Subcircuit text of one candidate. Each source and drain is its own 0.29 um region."""
    lines = [f".subckt {label} {' '.join(PORTS)}"]
    for name, (d, g, s, b, model) in TOPOLOGY[topology].items():
        w, l = sizes[name]
        if not allowed(model, w, l):
            raise ValueError(f"{label}: {name} {w}/{l} is outside the size rules")
        area, perim = w * REGION, 2 * (w + REGION)
        lines.append(f"{name} {d} {g} {s} {b} {model} w={w:.2f} l={l:.2f} "
                     f"ad={area:.5f} pd={perim:.4f} as={area:.5f} ps={perim:.4f}")
    lines.append(f".ends {label}")
    return "\n".join(lines)


def read_chosen():
    """Topology and sizes of the chosen schematic."""
    sub = cdl.read(CDL)
    if sub.name != "sleepshift__lsdn_1" or sub.ports != PORTS:
        raise SystemExit(f"{CDL}: no subcircuit sleepshift__lsdn_1 with ports {' '.join(PORTS)}")
    for topology, devices in TOPOLOGY.items():
        found = {dev.name: (dev.drain, dev.gate, dev.source, dev.body, dev.model) for dev in sub.devices}
        if found == devices:
            return topology, {dev.name: (dev.w, dev.l) for dev in sub.devices}
    raise SystemExit(f"{CDL}: the devices match no topology of the study")


# ----------------------------------------------------------------------------
# Kit files, read where they lie
# ----------------------------------------------------------------------------
def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    return Path(root) / os.environ.get("PDK", "sky130A")


def model_lib():
    path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SystemExit(f"no model library at {path}")
    return path


def kit_schematic(cell):
    """One subcircuit of the kit's schematic netlist, with '#' dropped from net names."""
    path = kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise SystemExit(f"no kit netlist at {path}")
    match = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends\b", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise SystemExit(f"{path}: no subcircuit {cell}")
    return match.group(0).replace("#", "")


def kit_ports(cell):
    return kit_schematic(cell).splitlines()[0].split()[2:]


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
    proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=1800, env=dict(os.environ, OMP_NUM_THREADS="1"), stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0 or re.search(r"^\s*error|could not find|singular|timestep too small|"
                                         r"no such vector|unknown subckt", log, re.I | re.M):
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return proc.stdout


def run_all(jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(run_one, jobs))


def printed(text, names, where):
    """Values of 'name = number' lines; each name must appear once."""
    found = {}
    for match in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
    values = {}
    for name in names:
        got = found.get(name.lower(), [])
        if len(got) != 1:
            raise RuntimeError(f"{where}: {name} printed {len(got)} times")
        values[name] = got[0]
    return values


# ----------------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------------
# state: A high
STATES = {"a0": False, "a1": True}


def static(variants, conds, tag):
    """Per state: VPWR+VPB, VPWRIN and A currents drawn (pA). variants: (label, topology, sizes or None)."""
    cells, inst, sets, prints, keys = [], [], [], [], []
    for k, (label, topology, sizes) in enumerate(variants):
        if sizes is None:
            cells.append(kit_schematic(KIT_CELL))
            order = kit_ports(KIT_CELL)
            pair  = KIT_PAIR
        else:
            cells.append(subckt(f"dut{k}", topology, sizes))
            order = PORTS
            pair  = PAIR[topology]
        for state, a_high in STATES.items():
            key  = f"{k}{state}"
            nets = {"A": f"a{key}", "VGND": "vgnd", "VNB": "vgnd", "VPB": f"p{key}",
                    "VPWR": f"p{key}", "VPWRIN": f"i{key}", "X": f"x{key}"}
            name = KIT_CELL if sizes is None else f"dut{k}"
            inst += [f"x{key} {' '.join(nets[p] for p in order)} {name}",
                     f"vp{key} p{key} 0 @VDD@", f"vi{key} i{key} 0 @VIN@",
                     f"va{key} a{key} 0 {'@VIN@' if a_high else '0'}"]
            sets.append(" ".join(f"v(x{key}.{node})={'0' if a_high == (j == 0) else '@VDD@'}"
                                 for j, node in enumerate(pair)))
            items = [f"i(vp{key})", f"i(vi{key})", f"i(va{key})", *[f"v(x{key}.{node})" for node in pair]]
            prints += items
            keys.append((label, state, key, pair, a_high, items))
    jobs = []
    for cond in conds:
        process, vdd, temp, vin = CONDITIONS[cond]
        text = fill("static.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, CELLS="\n".join(cells),
                    INSTANCES="\n".join(inst), NODESETS="\n".join(f".nodeset {s}" for s in sets),
                    PRINTS="\n".join(f"print {p}" for p in prints), VDD=f"{vdd:.2f}", VIN=f"{vin:.2f}")
        jobs.append((RUN / tag / cond, text))
    result = {}
    for cond, out in zip(conds, run_all(jobs)):
        vdd = CONDITIONS[cond][1]
        for label, state, key, pair, a_high, items in keys:
            found = printed(out, items, f"{tag}/{cond}")
            first = found[f"v(x{key}.{pair[0]})"]
            if (first > vdd / 2) == a_high or min(abs(first), abs(first - vdd)) > 0.1 * vdd:
                raise RuntimeError(f"{tag}/{cond}: {label} {state} left its state ({pair[0]} = {first:.3f} V)")
            result.setdefault(label, {}).setdefault(cond, {})[state] = {
                "vpwr":   -found[f"i(vp{key})"] * 1e12,
                "vpwrin": -found[f"i(vi{key})"] * 1e12,
                "a":      -found[f"i(va{key})"] * 1e12,
                "xb":     first,
            }
    return result


def worst_vpwr(table, cond):
    return max(table[cond][s]["vpwr"] for s in STATES)


def worst_input(table, cond):
    return max(abs(table[cond][s]["vpwrin"]) + abs(table[cond][s]["a"]) for s in STATES)


# ----------------------------------------------------------------------------
# Output-floor bench
# ----------------------------------------------------------------------------
def crossing(times, values, threshold, rising, after):
    for t, v in zip(times, values):
        if t >= after and ((v >= threshold) if rising else (v <= threshold)):
            return t
    return None


def judge_step(path, vpwr):
    """Pass, rise time and fall time (from the middle of the input edge) of one step."""
    if not path.is_file():
        raise RuntimeError(f"{path} is missing")
    lines = path.read_text().splitlines()
    head  = lines[0].split()
    if "v(x)" not in head:
        raise RuntimeError(f"{path}: no v(x) column")
    col   = head.index("v(x)")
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


def dut_lines(topology, sizes, vdd):
    """Cell text, instance line and node sets of the floor and stress decks."""
    if sizes is None:
        nets = {"A": "a", "VGND": "vgnd", "VPB": "vpwr", "VPWRIN": "vpwrin", "VPWR": "vpwr", "X": "x"}
        text = kit_schematic(KIT_CELL) + f"\nxdut {' '.join(nets[p] for p in kit_ports(KIT_CELL))} {KIT_CELL}"
        pair = KIT_PAIR
    else:
        text = subckt("dut", topology, sizes) + "\nxdut a vgnd vgnd vpwr vpwr vpwrin x dut"
        pair = PAIR[topology]
    sets = " ".join(f"v(xdut.{node})={vdd if j == 0 else 0}" for j, node in enumerate(pair))
    return text, f".nodeset {sets}"


def driver_lines(driver):
    if driver == "inv1":
        return "\n".join([kit_schematic(DRIVER),
                          "vin in 0 pwl(0 {vin} 5n {vin} '5n+tr' 0 30n 0 '30n+tr' {vin})",
                          f"xdrv in vgnd vgnd vpwrin vpwrin a {DRIVER}"])
    if driver == "ideal":
        return "va a 0 pwl(0 0 5n 0 '5n+tr' {vin} 30n {vin} '30n+tr' 0)"
    raise ValueError(f"unknown driver {driver}")


def floor(topology, sizes, cond, tag, driver="inv1"):
    """Lowest passing VPWR of one condition, stepping down in batches. Returns floor and steps."""
    process, temp, vin = {**FLOOR_CONDS, **SKEW_CONDS}[cond]
    levels     = [round(VPWR_START - k * VPWR_STEP, 3) for k in range(VPWR_STEPS)]
    text, sets = dut_lines(topology, sizes, VPWR_START)
    steps, best = [], None
    for start in range(0, VPWR_STEPS, BATCH):
        batch   = list(enumerate(levels))[start:start + BATCH]
        control = []
        for k, vpwr in batch:
            control += [f"alterparam vpwr = {vpwr:.3f}", "reset",
                        f"tran 10p {T_STOP:.3g}", f"wrdata step_{k:02d}.txt v(a) v(x)"]
        folder = RUN / tag / cond / f"batch_{start // BATCH}"
        deck   = fill("floor.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, VPWR=f"{levels[0]:.2f}",
                      VIN=f"{vin:.2f}", DRIVER=driver_lines(driver), DUT=text, NODESETS=sets,
                      STEPS="\n".join(control))
        run_one((folder, deck))
        for k, vpwr in batch:
            ok, up, down = judge_step(folder / f"step_{k:02d}.txt", vpwr)
            steps.append((vpwr, ok, up, down))
            if not ok:
                return best, steps
            best = vpwr
    return best, steps


def floors(variants, conds, tag, driver="inv1"):
    jobs = [(label, topology, sizes, cond) for label, topology, sizes in variants for cond in conds]

    def one(job):
        label, topology, sizes, cond = job
        return floor(topology, sizes, cond, f"{tag}/{label}", driver)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        found = list(pool.map(one, jobs))
    result = {}
    for (label, _, _, cond), (best, steps) in zip(jobs, found):
        result.setdefault(label, {})[cond] = {"floor": best, "steps": steps}
    return result


def fmt(value, form=".2f"):
    return "none" if value is None else format(value, form)


# ----------------------------------------------------------------------------
# Candidates of the scan
# ----------------------------------------------------------------------------
def pair(n1, n2, p1, p2, n3=(0.42, 0.15), p3=(0.42, 0.15)):
    return ("pair", {"XN1": n1, "XN2": n2, "XP1": p1, "XP2": p2, "XN3": n3, "XP3": p3})


def buffer(n1, p1, n3=(0.42, 0.15), p3=(0.42, 0.15)):
    return ("buffer", {"XN1": n1, "XP1": p1, "XN3": n3, "XP3": p3})


SCAN = [
    buffer((0.42, 0.15), (0.42, 0.15)),
    buffer((0.42, 0.15), (0.42, 1.00)),
    buffer((0.65, 0.15), (1.00, 0.15), (0.65, 0.15), (1.00, 0.15)),
    pair((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15)),
    pair((0.65, 0.15), (0.65, 0.15), (0.42, 0.15), (0.42, 0.15)),
    pair((0.65, 0.15), (0.65, 0.15), (0.42, 0.30), (0.42, 0.30)),
    pair((0.65, 0.15), (0.65, 0.15), (0.42, 1.00), (0.42, 1.00)),
    pair((0.65, 0.15), (0.65, 0.15), (0.75, 0.15), (0.75, 0.15)),
    pair((0.65, 0.15), (0.65, 0.15), (1.00, 0.15), (1.00, 0.15)),
    pair((0.65, 0.15), (0.65, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (1.00, 0.15)),
    pair((0.65, 0.15), (0.65, 0.15), (0.75, 0.15), (0.75, 0.15), (0.42, 0.15), (1.00, 0.15)),
]

# N1, P1 and N3 held at the narrowest size, P2 and N2 lengthened for the input domain
REFINE = [
    *[pair((0.42, 0.15), (0.42, l2), (0.42, 0.15), (0.42, lp2), (0.42, 0.15), (1.00, 0.15))
      for l2 in (0.15, 0.30, 0.50) for lp2 in (0.15, 1.00, 2.00)],
    *[pair((0.42, 0.15), (0.42, 0.30), (0.42, 0.15), (0.42, lp2), (0.42, 0.15), (0.75, 0.15))
      for lp2 in (1.00, 2.00)],
]

ORDER = {"pair": ("XN1", "XN2", "XP1", "XP2", "XN3", "XP3"), "buffer": ("XN1", "XP1", "XN3", "XP3")}


def label_of(topology, sizes):
    return topology + "_" + "_".join(f"{sizes[n][0]:.2f}x{sizes[n][1]:.2f}" for n in ORDER[topology])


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


def variants_of(candidates):
    return [(label_of(topology, sizes), topology, sizes) for topology, sizes in candidates]


def print_states(label, table):
    print(f"{label}: per state (pA drawn): VPWR+VPB, VPWRIN, A; first pair node (V)")
    for cond in table:
        for state, v in table[cond].items():
            print(f"  {cond:6s} {state:3s} vpwr {v['vpwr']:9.4f}  vpwrin {v['vpwrin']:9.4f}  "
                  f"a {v['a']:9.4f}  xb {v['xb']:.3f}")


def print_row(label, table, found):
    row = " ".join(f"{worst_vpwr(table, c):7.3f}" for c in STATIC_CONDS)
    row += " " + " ".join(f"{worst_input(table, c):6.3f}" for c in ("tt25", "tt100", "ss100"))
    fl = " ".join(f"{fmt(found[c]['floor']):>5s}" for c in FLOOR_CONDS)
    print(f"  {label:64s} {row}  {fl}")


def print_head():
    print(f"  {'candidate':64s} {'tt25':>7s} {'tt100':>7s} {'ss100':>7s} {'in25':>6s} {'in100':>6s} "
          f"{'inss':>6s}  {'m40':>5s} {'100':>5s}")


def step_scan():
    variants = [(KIT_CELL, None, None), *variants_of(SCAN)]
    statics  = static(variants, list(CONDITIONS), "scan_static")
    found    = floors(variants, FLOOR_CONDS, "scan_floor")
    save("scan", {"static": statics, "floor": found})
    report_scan(statics, found)


def step_refine():
    variants = variants_of(REFINE)
    statics  = static(variants, list(CONDITIONS), "refine_static")
    found    = floors(variants, FLOOR_CONDS, "refine_floor")
    save("refine", {"static": statics, "floor": found})
    report_scan(statics, found)


def report_scan(statics, found):
    print("scan: worst VPWR+VPB current (pA), worst input-domain current (pA), output floor (V, ss -40 C, 100 C)")
    print_head()
    for label in found:
        print_row(label, statics[label], found[label])


def step_final():
    topology, sizes = read_chosen()
    variants = [(KIT_CELL, None, None), ("lsdn_1", topology, sizes)]
    table    = static(variants, list(CONDITIONS), "final_static")
    found    = floors(variants, FLOOR_CONDS, "final_floor")
    save("final", {"static": table, "floor": found})
    for label in table:
        print_states(label, table[label])
    print("worst VPWR+VPB current against the limit (pA)")
    for cond in STATIC_CONDS:
        print(f"  {cond:6s} lsdn_1 {worst_vpwr(table['lsdn_1'], cond):8.4f}  "
              f"kit {worst_vpwr(table[KIT_CELL], cond):8.4f}  limit {STATIC_LIMIT[cond]}")
    print(f"worst input-domain current |I(VPWRIN)| + |I(A)| (pA), limit {INPUT_LIMIT}")
    for cond in INPUT_CONDS:
        print(f"  {cond:6s} lsdn_1 {worst_input(table['lsdn_1'], cond):8.4f}  "
              f"kit {worst_input(table[KIT_CELL], cond):8.4f}")
    print(f"output floor (V), limit {FLOOR_LIMIT}, and the times of the last passing and first failing step")
    for label in found:
        for cond in FLOOR_CONDS:
            item = found[label][cond]
            for vpwr, ok, up, down in item["steps"][-2:]:
                print(f"  {label:48s} {cond:7s} floor {fmt(item['floor'])}  step {vpwr:.2f} "
                      f"{'pass' if ok else 'fail'} rise {fmt(up and up * 1e9)} ns fall {fmt(down and down * 1e9)} ns")


def delay(variants, tag):
    """A-to-X rise and fall delay at tt 25 C into 5 fF (ps). variants: (label, topology, sizes or None)."""
    process, vdd, temp, vin = CONDITIONS["tt25"]
    cells, inst, meas = [], [], []
    for k, (label, topology, sizes) in enumerate(variants):
        if sizes is None:
            cells.append(kit_schematic(KIT_CELL))
            nets = {"A": "a", "VGND": "vgnd", "VPB": "vdd", "VPWRIN": "vpwrin", "VPWR": "vdd", "X": f"x{k}"}
            inst.append(f"x{k} {' '.join(nets[p] for p in kit_ports(KIT_CELL))} {KIT_CELL}")
        else:
            cells.append(subckt(f"dut{k}", topology, sizes))
            inst.append(f"x{k} a vgnd vgnd vdd vdd vpwrin x{k} dut{k}")
        inst.append(f"c{k} x{k} 0 5f")
        for edge in ("rise", "fall"):
            meas += [f"meas tran t{edge}{k} trig v(a) val={vin / 2:.3f} {edge}=1 "
                     f"targ v(x{k}) val={vdd / 2:.3f} {edge}=1", f"echo t{edge}{k} = $&t{edge}{k}"]
    text = fill("delay.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, VDD=f"{vdd:.2f}", VIN=f"{vin:.2f}",
                CELLS="\n".join(cells), INSTANCES="\n".join(inst), MEASURES="\n".join(meas))
    out    = run_one((RUN / tag, text))
    names  = [f"t{e}{k}" for k in range(len(variants)) for e in ("rise", "fall")]
    values = printed(out, names, tag)
    return {label: [values[f"trise{k}"] * 1e12, values[f"tfall{k}"] * 1e12]
            for k, (label, _, _) in enumerate(variants)}


def print_delay(result):
    print("A to X delay at tt 25 C, VPWR 1.40 V, VPWRIN 1.80 V, 0.1 ns edge, 5 fF (ps)")
    for label, (rise, fall) in result.items():
        print(f"  {label:64s} rise {rise:7.1f}  fall {fall:7.1f}")


def step_ideal():
    topology, sizes = read_chosen()
    variants = [(KIT_CELL, None, None), ("lsdn_1", topology, sizes)]
    found    = floors(variants, FLOOR_CONDS, "ideal_floor", "ideal")
    save("ideal", found)
    print("output floor with an ideal source on A (V), and the times of the last two steps")
    for label in found:
        for cond in FLOOR_CONDS:
            item = found[label][cond]
            for vpwr, ok, up, down in item["steps"][-2:]:
                print(f"  {label:48s} {cond:7s} floor {fmt(item['floor'])}  step {vpwr:.2f} "
                      f"{'pass' if ok else 'fail'} rise {fmt(up and up * 1e9)} ns fall {fmt(down and down * 1e9)} ns")


def step_skew():
    topology, sizes = read_chosen()
    variants = [(KIT_CELL, None, None), ("lsdn_1", topology, sizes)]
    found    = floors(variants, SKEW_CONDS, "skew_floor")
    save("skew", found)
    print("output floor at the skewed corners with inv_1 on A (V)")
    for label in found:
        print(f"  {label:48s} " + "  ".join(f"{c} {fmt(found[label][c]['floor'])}" for c in SKEW_CONDS))


def step_delay():
    topology, sizes = read_chosen()
    result = delay([(KIT_CELL, None, None), ("lsdn_1", topology, sizes)], "delay")
    save("delay", result)
    print_delay(result)


# output stage and P1 at sizes the model screen has passed in other cells
OUTPUT_TRIAL = [
    pair((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 1.00), (0.65, 0.15), (1.00, 0.15)),
    pair((0.42, 0.15), (0.42, 0.15), (0.42, 0.15), (0.42, 1.00), (0.65, 0.15), (1.00, 0.17)),
    pair((0.42, 0.15), (0.42, 0.15), (1.00, 0.17), (0.42, 1.00), (0.65, 0.15), (1.00, 0.17)),
    pair((0.42, 0.15), (0.42, 0.15), (1.00, 0.17), (0.42, 1.00), (0.42, 0.15), (1.00, 0.17)),
]


def step_output():
    variants = [(KIT_CELL, None, None), *variants_of(OUTPUT_TRIAL)]
    timing   = delay(variants, "output_delay")
    statics  = static(variants[1:], list(CONDITIONS), "output_static")
    found    = floors(variants[1:], FLOOR_CONDS, "output_floor")
    save("output", {"static": statics, "floor": found, "delay": timing})
    report_scan(statics, found)
    print_delay(timing)


def off_devices(topology, sizes, a_high):
    """Devices of the chosen cell that are off in one state, with their terminal nets."""
    high = {"xb": not a_high, "xh": a_high, "X": a_high}
    found = []
    for name, (d, g, s, b, model) in TOPOLOGY[topology].items():
        gate_high = high.get(g, g in ("VPWR",) or (g == "A" and a_high))
        on = gate_high if model == NFET else not gate_high
        if not on:
            found.append((name, d, g, s, b, model))
    return found


def step_devices():
    """VPWR+VPB current of the A-low state at tt 100 C from the off current of each device.

    Every high node of the state is fed from VPWR through an on device, so the
    current drawn at each high terminal of an off device counts.
    """
    topology, sizes = read_chosen()
    process, vdd, temp, vin = CONDITIONS["tt100"]
    level = {"VPWR": vdd, "VPB": vdd, "VGND": 0.0, "VNB": 0.0, "A": 0.0,
             "xb": vdd, "xh": 0.0, "X": 0.0}
    lines, prints = [], []
    for name, d, g, s, b, model in off_devices(topology, sizes, False):
        w, l = sizes[name]
        area, perim = w * REGION, 2 * (w + REGION)
        nets = []
        for role, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            lines.append(f"v{role}_{name} {role}_{name} 0 {level[net]:.2f}")
            nets.append(f"{role}_{name}")
        lines.append(f"{name} {' '.join(nets)} {model} w={w:.2f} l={l:.2f} "
                     f"ad={area:.5f} pd={perim:.4f} as={area:.5f} ps={perim:.4f}")
        prints += [f"i(v{role}_{name})" for role in "dgsb"]
    text = fill("device.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, DEVICES="\n".join(lines),
                PRINTS="\n".join(f"print {p}" for p in prints))
    out    = run_one((RUN / "devices", text))
    values = printed(out, prints, "devices")
    total  = 0.0
    print(f"off devices of the A-low state at tt 100 C, VPWR {vdd} V: current drawn from VPWR and VPB (pA)")
    for name, d, g, s, b, model in off_devices(topology, sizes, False):
        drawn = sum(-values[f"i(v{role}_{name})"] for role, net in zip("dgsb", (d, g, s, b))
                    if level[net] == vdd)
        total += drawn * 1e12
        print(f"  {name} {model.split('__')[1]:14s} {sizes[name][0]:.2f}/{sizes[name][1]:.2f}  {drawn * 1e12:8.3f}")
    print(f"  sum {total:.3f}")
    save("devices", {"sum_pa": total})


def step_drive():
    """Saturation current of the stage pulling xb down and the stage pulling X up at tt 25 C."""
    topology, sizes = read_chosen()
    process, vdd, temp, vin = CONDITIONS["tt25"]
    # device: drain, gate, source and body levels
    bias = {"XN1": (vdd, vin, 0.0, 0.0), "XP3": (0.0, 0.0, vdd, vdd)}
    lines, prints = [], []
    for name, levels in bias.items():
        model = TOPOLOGY[topology][name][4]
        w, l  = sizes[name]
        nets  = []
        for role, level in zip("dgsb", levels):
            lines.append(f"v{role}_{name} {role}_{name} 0 {level:.2f}")
            nets.append(f"{role}_{name}")
        lines.append(f"{name} {' '.join(nets)} {model} w={w:.2f} l={l:.2f}")
        prints.append(f"i(vd_{name})")
    text = fill("device.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, DEVICES="\n".join(lines),
                PRINTS="\n".join(f"print {p}" for p in prints))
    out    = run_one((RUN / "drive", text))
    values = printed(out, prints, "drive")
    print(f"saturation current at tt 25 C, |Vds| = VPWR {vdd} V, gate at its driven level (uA)")
    for name in bias:
        print(f"  {name} {sizes[name][0]:.2f}/{sizes[name][1]:.2f}  {abs(values[f'i(vd_{name})']) * 1e6:8.1f}")
    save("drive", {name: abs(values[f"i(vd_{name})"]) for name in bias})


def step_stress():
    """Largest voltage across any two terminals of each device over a transient and a collapsed row."""
    topology, sizes = read_chosen()
    process, vdd, temp, vin = CONDITIONS["tt25"]
    text, _ = dut_lines(topology, sizes, vdd)
    nets    = {"A": "a", "VGND": "vgnd", "VNB": "vgnd", "VPB": "vpwr", "VPWR": "vpwr", "VPWRIN": "vpwrin",
               "X": "x", "xb": "xdut.xb", "xh": "xdut.xh"}
    used    = sorted({nets[n] for dev in TOPOLOGY[topology].values() for n in dev[:4]})
    deck    = fill("stress.sp", LIB=model_lib(), PROCESS=process, TEMP=temp, VDD=f"{vdd:.2f}",
                   VIN=f"{vin:.2f}", CELLS=kit_schematic(DRIVER), DUT=text,
                   VECTORS=" ".join(f"v({n})" for n in used))
    folder  = RUN / "stress"
    run_one((folder, deck))
    lines = (folder / "stress.txt").read_text().splitlines()
    head  = lines[0].split()
    rows  = [[float(v) for v in line.split()] for line in lines[1:] if line.strip()]
    if not rows or rows[-1][0] < 1.19e-6:
        raise RuntimeError("stress.txt is short or empty")
    column = {net: head.index(f"v({net})") for net in used}
    spans  = {"row on": [r for r in rows if r[0] < 50e-9], "row off": [r for r in rows if r[0] >= 50e-9]}
    worst  = {}
    print(f"largest terminal-to-terminal voltage of each device, tt 25 C, VPWRIN {vin} V, "
          f"VPWR {vdd} V (row on) then ramped to 0 V over 1 us (row off)")
    for name, dev in TOPOLOGY[topology].items():
        terms = dict(zip("dgsb", (nets[n] for n in dev[:4])))
        for span, part in spans.items():
            best = (0.0, "", 0.0)
            for i, p in enumerate("dgsb"):
                for q in "dgsb"[i + 1:]:
                    for r in part:
                        volts = abs(r[column[terms[p]]] - r[column[terms[q]]])
                        if volts > best[0]:
                            best = (volts, p + q, r[0])
            worst.setdefault(name, {})[span] = best
            print(f"  {name} {span:8s} {best[0]:.3f} V across {best[1]} at {best[2] * 1e9:.1f} ns")
    save("stress", worst)


def step_bench():
    """The chosen schematic on the project's static bench, as a second simulation of step final."""
    from sleepshift.benches import static as bench

    topology, sizes = read_chosen()
    cell = bench.Cell(inputs=("A",), input_supply="VPWRIN", pair=PAIR[topology], internal=PAIR[topology],
                      pair_high={(0,): True, (1,): False}, off_levels={"A": 0})
    print("project static bench on the study netlist (pA): i_max_pa, i_in_max_pa")
    found = {}
    for cond in STATIC_CONDS + ("ss25",):
        process, vdd, temp, vin = CONDITIONS[cond]
        folder  = RUN / "bench" / cond
        folder.mkdir(parents=True, exist_ok=True)
        header  = folder / "header.sp"
        netlist = folder / "lsdn_1.spice"
        header.write_text(f".lib '{model_lib()}' {process}\n.option gmin=1e-15\n.temp {temp}\n")
        netlist.write_text(subckt("sleepshift__lsdn_1", topology, sizes) + "\n")
        _, _, results = bench.run("sleepshift__lsdn_1", folder, header, netlist, vdd, vin, temp, cell=cell)
        figures = {name: value for name, value, _ in bench.figures(cell, results)}
        found[cond] = figures
        print(f"  {cond:6s} {figures['i_max_pa']:9.4f} {figures['i_in_max_pa']:9.4f}")
    save("bench", found)


def step_screen():
    python = ROOT / "build" / "venv" / "bin" / "python"
    proc   = subprocess.run([str(python), "-m", "sleepshift.screen", "--out", "build/screen_lsdn",
                             "--jobs", "2", str(CDL)], cwd=ROOT, capture_output=True, text=True)
    print(f"screen of {CDL.relative_to(ROOT)}: exit {proc.returncode}")
    print(proc.stdout + proc.stderr)


def step_report():
    for name in ("scan", "refine"):
        scan = load(name)
        report_scan(scan["static"], scan["floor"])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
STEPS = {
    "scan":    step_scan,
    "refine":  step_refine,
    "final":   step_final,
    "ideal":   step_ideal,
    "skew":    step_skew,
    "delay":   step_delay,
    "output":  step_output,
    "devices": step_devices,
    "drive":   step_drive,
    "stress":  step_stress,
    "bench":   step_bench,
    "screen":  step_screen,
    "report":  step_report,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=[*STEPS, "all"])
    args = parser.parse_args()
    for name in (STEPS if args.step == "all" else [args.step]):
        STEPS[name]()


if __name__ == "__main__":
    main()
