#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# isolatch_1_sizing.py  leakage and timing sizing study of isolatch_1
# ----------------------------------------------------------------------------
"""Leakage and timing sizing study of isolatch_1."""

import argparse
import json
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STUDY = Path(__file__).resolve().parent
sys.path.insert(0, str(STUDY.parent / "iso0p_2_sizing"))

import bench  # noqa: E402
from bench import CORNERS, GATED, ROOT, StudyError  # noqa: E402

RUN = ROOT / "build" / "study" / "isolatch_1_sizing"
bench.WORKERS = 2

# ----------------------------------------------------------------------------
# Cells and limits
# ----------------------------------------------------------------------------
KIT          = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
CHOSEN       = STUDY / "sleepshift__isolatch_1.cdl"
LIMIT        = {"tt25": 4.1, "tt100": 35.6, "ss100": 12.3}
STRETCH      = {"tt100": 19.8}
FLOAT_LIMIT  = 35.6
HOLD_LIMIT   = 0.05
KIT_NODES    = ("a_476_47", "a_629_21")

# Diffusion strips, each a run of net, device, net, ... along the row
CORE_N = ["store", "XMN3", "pd", "XMN2", "VGND", "XMN5", "hd", "XMN6", "store"]
CORE_P = ["store", "XMP3", "pu", "XMP2", "VPWR", "XMP5", "hu", "XMP6", "store"]
TOPOLOGIES = {
    # name: schematic, strips, stored node, node that drives the feedback
    "latch_16":  ("latch_16.cdl",
                  [["sleep", "XMN0", "VGND", "XMN1", "enable"], CORE_N, ["fb", "XMN4", "VGND", "XMN7", "Q"],
                   ["sleep", "XMP0", "VPWR", "XMP1", "enable"], CORE_P, ["fb", "XMP4", "VPWR", "XMP7", "Q"]],
                  ("store", "fb")),
    "latch_14e": ("latch_14e.cdl",
                  [["sleep", "XMN0", "VGND"], CORE_N, ["fb", "XMN4", "VGND", "XMN7", "Q"],
                   ["sleep", "XMP0", "VPWR"], CORE_P, ["fb", "XMP4", "VPWR", "XMP7", "Q"]],
                  ("store", "fb")),
    "latch_14q": ("latch_14q.cdl",
                  [["sleep", "XMN0", "VGND", "XMN1", "enable"], CORE_N, ["Q", "XMN7", "VGND"],
                   ["sleep", "XMP0", "VPWR", "XMP1", "enable"], CORE_P, ["Q", "XMP7", "VPWR"]],
                  ("store", "Q")),
    "latch_12":  ("latch_12.cdl",
                  [["sleep", "XMN0", "VGND"], CORE_N, ["Q", "XMN7", "VGND"],
                   ["sleep", "XMP0", "VPWR"], CORE_P, ["Q", "XMP7", "VPWR"]],
                  ("store", "Q")),
}
INTERNAL_P = ("XMP0", "XMP1", "XMP2", "XMP3", "XMP4", "XMP5", "XMP6")
SEARCH_L   = (0.30, 0.65)

# D, SLEEP_B and the stored Q; None where the latch is transparent
STATES = [(0, 1, None), (1, 1, None), (0, 0, 0), (0, 0, 1), (1, 0, 0), (1, 0, 1)]

# Timing bench at tt 25 C
SLEW_NS  = 0.1
RAMP_NS  = SLEW_NS / 0.6
PULSE_NS = 0.01 / 0.6
LOAD_PF  = 0.006
CLOSE_NS = 3.0
OPEN_NS  = 4.0
STOP_NS  = 7.0
GLITCH   = 0.1
COARSE   = 0.02
FINE     = 0.002
SPAN     = {"setup": (-0.3, 0.5), "hold": (-0.5, 0.3), "width": (0.02, 0.8)}


# ----------------------------------------------------------------------------
# Variants and their stored nodes
# ----------------------------------------------------------------------------
NODES = {}


def study_variant(label, topology, sizes=None, bare=False):
    path, strips, nodes = TOPOLOGIES[topology]
    variant = bench.schematic_variant(label, STUDY / path, sizes, None if bare else strips)
    NODES[label] = nodes
    return variant


def chosen_variant(label="isolatch_1", bare=False, path=CHOSEN, topology="latch_14e"):
    _, strips, nodes = TOPOLOGIES[topology]
    variant = bench.schematic_variant(label, path, None, None if bare else strips)
    NODES[label] = nodes
    return variant


def kit_variant():
    """The kit's schematic netlist, its node names stripped of '#' so that .nodeset can name them."""
    variant = bench.kit_variant(KIT)
    variant.text = variant.text.replace("#", "")
    NODES[variant.label] = KIT_NODES
    return variant


def extracted_variant():
    variant = bench.extracted_variant(KIT, RUN / "extracted")
    NODES[variant.label] = KIT_NODES
    return variant


def node(variant, key, name, outer):
    """Net of an internal node of instance x<key>, or the outer net of a port."""
    if name in variant.ports:
        return outer[name]
    return f"x{key}.{name}"


def forced(variant, key, outer, q, vdd):
    """Node voltages that store Q = q in instance x<key>."""
    store, feedback = NODES[variant.label]
    return {node(variant, key, store, outer): vdd * (1 - q), node(variant, key, feedback, outer): vdd * q}


def state_name(state):
    d, enable, q = state
    return f"{d}{enable}" if q is None else f"{d}{enable}/{q}"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def fill(template, **values):
    text = (STUDY / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise StudyError(f"{template}: unfilled {left}")
    return text


def checked(folder):
    """Raise if ngspice ignored a node set or an initial condition."""
    log = (Path(folder) / "run.log").read_text()
    if re.search(r"non-existent node|ignored", log, re.I):
        raise StudyError(f"{folder}: ngspice ignored a stored value, see run.log")


def values_of(text):
    return {match.group(1).lower(): float(match.group(2))
            for match in re.finditer(r"^(\S+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)}


# ----------------------------------------------------------------------------
# Static bench
# ----------------------------------------------------------------------------
def static(variants, corners, folder):
    """VPWR + VPB current of every state in pA: {corner: {label: [per state]}}.

    Raises if any instance settles to a Q other than the state's.
    """
    texts, inst, sets, keys = [], [], [], []
    for k, variant in enumerate(variants):
        texts.append(variant.text)
        for s, state in enumerate(STATES):
            key   = f"{k}_{s}"
            d, enable, q = state
            outer = {"D": "hi" if d else "vgnd", "SLEEP_B": "hi" if enable else "vgnd",
                     "VGND": "vgnd", "VNB": "vgnd", "VPB": f"p{key}", "VPWR": f"p{key}", "Q": f"o{key}"}
            inst.append(f"x{key} {' '.join(outer[port] for port in variant.ports)} {variant.label}")
            inst.append(f"vs{key} p{key} 0 @VDD@")
            if q is not None:
                sets.append(forced(variant, key, outer, q, 1.0))
            keys.append((variant.label, key, d if q is None else q))
    jobs = []
    for corner in corners:
        values = bench.deck_values(corner)
        vdd    = float(values["VDD"])
        lines  = [".nodeset " + " ".join(f"v({net})={share * vdd:.2f}" for net, share in pairs.items())
                  for pairs in sets]
        body = fill("static.sp", CELLS="\n".join(texts), INSTANCES="\n".join(inst), NODESETS="\n".join(lines),
                    **values)
        jobs.append((Path(folder) / corner, body))
    result = {}
    for corner, out in zip(corners, bench.run_all(jobs)):
        checked(Path(folder) / corner)
        vdd   = float(bench.deck_values(corner)["VDD"])
        found = values_of(out)
        table = result.setdefault(corner, {})
        for label, key, expected in keys:
            if f"vs{key}#branch" not in found or f"o{key}" not in found:
                raise StudyError(f"{folder}/{corner}: no current or Q for instance {key}")
            if abs(found[f"o{key}"] - expected * vdd) > 0.1 * vdd:
                raise StudyError(f"{folder}/{corner}: {label} instance {key} settled at Q = {found[f'o{key}']:.3f} V")
            table.setdefault(label, []).append(-found[f"vs{key}#branch"] * 1e12)
    return result


# ----------------------------------------------------------------------------
# Setup, hold and pulse width
# ----------------------------------------------------------------------------
def ramp(start, first, last, vdd, length=None):
    """pwl points of one edge whose 50% point is at start (ns)."""
    length = length or RAMP_NS
    begin  = start - length / 2
    return f"{begin:.4f}n {first * vdd} {begin + length:.4f}n {last * vdd}"


def waves(kind, edge, offset, vdd):
    """D and SLEEP_B sources of one trial and the Q it must end at.

    setup: D moves offset ns before SLEEP_B falls, Q must take the new D.
    hold:  D moves offset ns after SLEEP_B falls, Q must keep the old D and
           stay within GLITCH of VDD of it from the fall of SLEEP_B on.
    width: SLEEP_B pulses high for offset ns on 0.01 ns edges, Q must take the new D.
    """
    new = 1 if edge == "rise" else 0
    old = 1 - new
    if kind == "setup":
        d = f"pwl(0 {old * vdd} {ramp(CLOSE_NS - offset, old, new, vdd)})"
        e = f"pwl(0 {vdd} {ramp(CLOSE_NS, 1, 0, vdd)})"
        return d, e, new
    if kind == "hold":
        d = f"pwl(0 {old * vdd} {ramp(CLOSE_NS + offset, old, new, vdd)})"
        e = f"pwl(0 {vdd} {ramp(CLOSE_NS, 1, 0, vdd)})"
        return d, e, old
    if kind == "width":
        d = f"pwl(0 {old * vdd} {ramp(CLOSE_NS - 1.0, old, new, vdd)})"
        e = (f"pwl(0 {vdd} {ramp(1.0, 1, 0, vdd)} {ramp(OPEN_NS, 0, 1, vdd, PULSE_NS)} "
             f"{ramp(OPEN_NS + offset, 1, 0, vdd, PULSE_NS)})")
        return d, e, new
    raise StudyError(f"no timing kind {kind}")


def offsets(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + k * step, 4) for k in range(count + 1)]


UNDECIDED = []


def trials(variant, kind, points, folder, load=LOAD_PF, edges=("rise", "fall")):
    """Final Q of one instance per (edge, offset): {edge: [(offset, passed)]}.

    The coarse width run, which holds both edges, also measures SLEEP_B to Q
    at its widest pulse.
    """
    opening = kind == "width" and len(edges) == 2
    values = bench.deck_values("tt25")
    vdd    = float(values["VDD"])
    inst, meas, keys = [], [], []
    for edge in edges:
        for j, offset in enumerate(points):
            key = f"{edge[0]}{j}"
            d, e, expected = waves(kind, edge, offset, vdd)
            outer = {"D": f"d{key}", "SLEEP_B": f"e{key}", "VGND": "vgnd", "VNB": "vgnd",
                     "VPB": "vdd", "VPWR": "vdd", "Q": f"q{key}"}
            inst += [f"x{key} {' '.join(outer[port] for port in variant.ports)} {variant.label}",
                     f"vd{key} d{key} 0 {d}", f"ve{key} e{key} 0 {e}", f"cl{key} q{key} 0 {load * 1e-12:.4e}"]
            meas += [f"meas tran end{key} find v(q{key}) at={STOP_NS - 0.01}n", f"echo end{key} = $&end{key}",
                     f"meas tran low{key} min v(q{key}) from={CLOSE_NS}n to={STOP_NS - 0.01}n",
                     f"echo low{key} = $&low{key}",
                     f"meas tran high{key} max v(q{key}) from={CLOSE_NS}n to={STOP_NS - 0.01}n",
                     f"echo high{key} = $&high{key}"]
            keys.append((edge, offset, key, expected))
    if opening:
        for edge in edges:
            key = f"{edge[0]}{len(points) - 1}"
            meas += [f"meas tran open{edge} trig v(e{key}) val={vdd / 2:.3f} rise=1 "
                     f"targ v(q{key}) val={vdd / 2:.3f} {edge}=1", f"echo open{edge} = $&open{edge}"]
    body = fill("timing.sp", CELLS=variant.text, INSTANCES="\n".join(inst), MEASURES="\n".join(meas),
                STOP=f"{STOP_NS}n", **values)
    out   = bench.run_one((Path(folder), body))
    found = values_of(out)
    result = {edge: [] for edge in edges}
    for edge, offset, key, expected in keys:
        if f"end{key}" not in found:
            raise StudyError(f"{folder}: no final Q for {key}")
        # a trial still between 10% and 90% at the end has not resolved and counts as failed
        level  = found[f"end{key}"] / vdd
        passed = (level >= 0.9 if expected else level <= 0.1)
        if 0.1 < level < 0.9:
            UNDECIDED.append(f"{Path(folder).relative_to(RUN)}/{key} at {level:.2f} VDD")
        if kind == "hold":
            move = 1 - found[f"low{key}"] / vdd if expected else found[f"high{key}"] / vdd
            passed = passed and move < GLITCH
        result[edge].append((offset, passed))
    if opening:
        for edge in edges:
            if f"open{edge}" not in found:
                raise StudyError(f"{folder}: no SLEEP_B to Q delay, Q {edge}")
            result[f"open_{edge}"] = found[f"open{edge}"] * 1e12
    return result


def boundary(passes):
    """Least offset from which every larger offset passes; raises if none or all pass."""
    if not passes[-1][1]:
        raise StudyError("the largest offset fails")
    if passes[0][1]:
        raise StudyError("the smallest offset passes, widen the span")
    k = len(passes) - 1
    while passes[k - 1][1]:
        k -= 1
    return passes[k][0]


def measure(variant, kind, folder, load=LOAD_PF, span=None):
    """Pass/fail boundary of one kind in ps, per D edge, from a coarse and a fine grid."""
    low, high = span or SPAN[kind]
    coarse = trials(variant, kind, offsets(low, high, COARSE), Path(folder) / "coarse", load)
    result = {}
    for edge in ("rise", "fall"):
        edge_at = boundary(coarse[edge])
        fine = trials(variant, kind, offsets(edge_at - COARSE, edge_at, FINE), Path(folder) / f"fine_{edge}", load,
                      (edge,))
        result[edge] = boundary(fine[edge]) * 1e3
    if kind == "width":
        result["open_rise"] = coarse["open_rise"]
        result["open_fall"] = coarse["open_fall"]
    return result


# ----------------------------------------------------------------------------
# Floating input in hold
# ----------------------------------------------------------------------------
FLOAT_CORNERS = {"tt": 1.80, "ss": 1.60}
FLOAT_TEMPS   = (-40, 25, 100)
STEP_V        = 0.01
RAMP_S        = 1.0
HOLD_S        = 0.2


def floating(variants, process, temp, folder):
    """Largest VPWR + VPB current (pA) and Q move (V) after the hold, per label and start."""
    vdd  = FLOAT_CORNERS[process]
    rise = HOLD_S + RAMP_S
    texts, inst, conds, vectors, keys = [], [], [], [], []
    for k, variant in enumerate(variants):
        texts.append(variant.text)
        for d_high in (0, 1):
            for q in (0, 1):
                key   = f"{k}_{d_high}{q}"
                first, last = (vdd, 0.0) if d_high else (0.0, vdd)
                outer = {"D": f"d{key}", "SLEEP_B": "vgnd", "VGND": "vgnd", "VNB": "vgnd",
                         "VPB": f"b{key}", "VPWR": f"p{key}", "Q": f"q{key}"}
                inst += [f"x{key} {' '.join(outer[port] for port in variant.ports)} {variant.label}",
                         f"vp{key} p{key} 0 {vdd}", f"vb{key} b{key} 0 {vdd}",
                         f"vd{key} d{key} 0 pwl(0 {first} {HOLD_S} {first} {rise} {last} {rise + RAMP_S} {first})"]
                pairs = forced(variant, key, outer, q, vdd)
                conds.append(".ic " + " ".join(f"v({net})={level}" for net, level in pairs.items()))
                vectors += [f"v(q{key})", f"i(vp{key})", f"i(vb{key})"]
                keys.append((variant.label, key, q))
    process_values = {"LIB": bench.model_lib(), "PROCESS": process, "TEMP": temp}
    step = RAMP_S * STEP_V / vdd
    body = fill("floating.sp", CELLS="\n".join(texts), INSTANCES="\n".join(inst), CONDITIONS="\n".join(conds),
                VECTORS=" ".join(vectors), STEP=f"{step:.6g}", STOP=f"{HOLD_S + 2 * RAMP_S:.6g}",
                **process_values)
    folder = Path(folder)
    bench.run_one((folder, body))
    checked(folder)
    table = folder / "floating.txt"
    if not table.is_file():
        raise StudyError(f"{folder}: ngspice wrote no sweep")
    lines = [line.split() for line in table.read_text().splitlines() if line.strip()]
    head  = [name.lower() for name in lines[0]]
    rows  = [[float(x) for x in line] for line in lines[1:] if float(line[0]) > HOLD_S]
    if len(rows) < 100:
        raise StudyError(f"{table}: {len(rows)} rows after the hold")
    result = {}
    for label, key, q in keys:
        columns = [head.index(name) for name in (f"v(q{key})", f"i(vp{key})", f"i(vb{key})")]
        current = max(-(row[columns[1]] + row[columns[2]]) * 1e12 for row in rows)
        error   = max(abs(row[columns[0]] - q * vdd) for row in rows)
        result.setdefault(label, {})[key.split("_")[1]] = (current, error)
    return result


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def save(name, data):
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / f"{name}.json").write_text(json.dumps(data, indent=1))


def worst(table, label):
    return {corner: max(table[corner][label]) for corner in table}


def show(table, labels):
    print("  " + " " * 44 + " " * 7 + " ".join(f"{state_name(state):>8s}" for state in STATES))
    for label in labels:
        for corner in table:
            row = " ".join(f"{value:8.2f}" for value in table[corner][label])
            limit = LIMIT.get(corner)
            mark = f"  limit {limit:6.1f}" if limit else ""
            mark += f"  stretch {STRETCH[corner]:6.1f}" if corner in STRETCH else ""
            print(f"  {label:44s} {corner:6s} {row}   worst {max(table[corner][label]):8.2f}{mark}")


def step_device():
    sizes = [(0.42, 0.15), (0.42, 0.30), (0.42, 0.65), (1.00, 0.15), (1.00, 0.17)]
    table = bench.pfet_off(sizes, list(CORNERS), RUN / "device")
    save("device", {"sizes": sizes, "current": table})
    print("off hvt pfet, gate, source and body at VDD, drain at 0 V, 0.29 um drain region (pA)")
    for k, (w, l) in enumerate(sizes):
        print(f"  {w:.2f}/{l:.2f} " + " ".join(f"{c} {table[c][k]:8.3f}" for c in CORNERS))


def search_variants():
    variants = [kit_variant(), extracted_variant()]
    for topology in TOPOLOGIES:
        for length in SEARCH_L:
            names = {dev.name for dev in bench.cdl.read(STUDY / TOPOLOGIES[topology][0]).devices}
            sizes = {name: (0.42, length) for name in INTERNAL_P if name in names}
            variants.append(study_variant(f"{topology}_p{length:.2f}", topology, sizes))
    return variants


def step_search():
    variants = search_variants()
    table = static(variants, list(CORNERS), RUN / "search")
    save("search", table)
    print("worst state (pA) at tt25 tt100 ss100 ff100, largest share of a limit")
    for variant in variants:
        found = worst(table, variant.label)
        share = max(found[c] / LIMIT[c] for c in GATED)
        print(f"  {variant.label:44s} " + " ".join(f"{found[c]:8.2f}" for c in CORNERS) + f"   {share:.3f}")
    print("per state")
    show(table, [variant.label for variant in variants])


STACK_L    = (0.65, 0.30, 0.18)
FEEDBACK_L = (0.65, 0.30)


def stack_variants():
    variants = [kit_variant()]
    for stack in STACK_L:
        for feedback in FEEDBACK_L:
            sizes = {"XMP2": (0.42, stack), "XMP3": (0.42, stack), "XMP4": (0.42, feedback)}
            variants.append(study_variant(f"latch_14e_s{stack:.2f}_f{feedback:.2f}", "latch_14e", sizes))
    return variants


def step_stack():
    variants = stack_variants()
    table  = static(variants[1:], list(GATED), RUN / "stack_static")
    delays = bench.delay(variants, {variant.label: {"SLEEP_B": 1} for variant in variants}, RUN / "stack_delay",
                         swept={variant.label: "D" for variant in variants})
    save("stack", {"static": table, "delay": {label: {"rise": d.rise, "fall": d.fall} for label, d in delays.items()}})
    print("input stack and feedback pfet lengths: worst state (pA) at tt25 tt100 ss100, "
          "D to Q delay at 0.5 fF and 6 fF (rise, fall, ps)")
    for variant in variants:
        found = delays[variant.label]
        leak = "" if variant.label == KIT else " ".join(f"{max(table[c][variant.label]):8.2f}" for c in GATED)
        print(f"  {variant.label:44s} {leak:26s} {found.rise[0]:7.1f} {found.fall[0]:7.1f} "
              f"{found.rise[2]:7.1f} {found.fall[2]:7.1f}")


FEEDBACK_PAIRS = ((0.65, 0.65), (0.65, 0.18), (0.30, 0.18), (0.30, 0.65))


def step_feedback():
    variants = []
    for inverter, hold in FEEDBACK_PAIRS:
        sizes = {"XMP2": (0.42, 0.18), "XMP3": (0.42, 0.18), "XMP4": (0.42, inverter), "XMP5": (0.42, hold)}
        variants.append(study_variant(f"latch_14e_f{inverter:.2f}_h{hold:.2f}", "latch_14e", sizes))
    table = static(variants, list(GATED), RUN / "feedback_static")

    def one(variant):
        return measure(variant, "setup", RUN / "feedback_setup" / variant.label)

    with ThreadPoolExecutor(max_workers=2) as pool:
        setups = list(pool.map(one, variants))
    save("feedback", {"static": table, "setup": {v.label: found for v, found in zip(variants, setups)},
                      "undecided": UNDECIDED})
    print(f"trials unresolved at the end, counted as failed: {len(UNDECIDED)} {UNDECIDED}")
    print("feedback inverter pfet XMP4 and hold pfet XMP5 lengths: worst state (pA) at tt25 tt100 ss100, "
          "setup (rise, fall, ps)")
    for variant, found in zip(variants, setups):
        leak = " ".join(f"{max(table[c][variant.label]):8.2f}" for c in GATED)
        print(f"  {variant.label:30s} {leak}   {found['rise']:7.1f} {found['fall']:7.1f}")


def final_variants():
    return [kit_variant(), extracted_variant(), chosen_variant(), chosen_variant("isolatch_1_bare", bare=True)]


def step_final():
    variants = final_variants()
    table = static(variants, list(CORNERS), RUN / "final")
    save("final", table)
    print("static current per state (D SLEEP_B / stored Q), pA")
    show(table, [variant.label for variant in variants])


def step_floating():
    variants = [extracted_variant(), chosen_variant()]
    result = {}
    for process in FLOAT_CORNERS:
        for temp in FLOAT_TEMPS:
            result[f"{process}{temp}"] = floating(variants, process, temp, RUN / "floating" / f"{process}{temp}")
    save("floating", result)
    print(f"SLEEP_B low, D swept from each end and both stored Q; limits {FLOAT_LIMIT} pA and {HOLD_LIMIT} V")
    print("  largest VPWR + VPB current (pA) and Q move (V) per start (D start, stored Q)")
    for key, table in result.items():
        for label, starts in table.items():
            row = "  ".join(f"{start} {current:7.2f} {error:.5f}" for start, (current, error) in starts.items())
            print(f"  {key:6s} {label:40s} {row}")


def timing_of(variant):
    return {kind: measure(variant, kind, RUN / "timing" / variant.label / kind) for kind in ("setup", "hold", "width")}


def step_timing():
    variants = [kit_variant(), chosen_variant()]
    with ThreadPoolExecutor(max_workers=2) as pool:
        result = dict(zip([variant.label for variant in variants], pool.map(timing_of, variants)))
    save("timing", {**result, "undecided": UNDECIDED})
    print(f"tt 25 C, 1.80 V, {SLEW_NS} ns edges (20% to 80%), Q loaded by {LOAD_PF * 1e3:.0f} fF, ps")
    print(f"  trials unresolved at the end, counted as failed: {len(UNDECIDED)} {UNDECIDED}")
    print("  setup and hold by D edge, pulse width of SLEEP_B by the D edge it passes")
    for label, kinds in result.items():
        for kind, edges in kinds.items():
            print(f"  {label:40s} {kind:6s} " + "  ".join(f"{edge} {value:7.1f}" for edge, value in edges.items()))


LOAD_SPAN = (-0.3, 1.5)


def step_load():
    stack    = {"XMP2": (0.42, 0.18), "XMP3": (0.42, 0.18)}
    variants = [chosen_variant(), study_variant("latch_12_s0.18", "latch_12", stack)]
    jobs     = [(variant, load) for variant in variants for load in (0.0005, 0.13)]

    def one(job):
        variant, load = job
        return measure(variant, "setup", RUN / "load" / variant.label / f"{load * 1e3:g}", load, LOAD_SPAN)

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = list(pool.map(one, jobs))
    result = {f"{variant.label} {load * 1e3:g}": value for (variant, load), value in zip(jobs, found)}
    save("load", {"setup": result, "undecided": UNDECIDED})
    print("setup at the lightest and heaviest load of the grid, feedback from fb and from Q, ps")
    print(f"  trials unresolved at the end, counted as failed: {len(UNDECIDED)} {UNDECIDED}")
    for name, edges in result.items():
        print(f"  {name:24s} fF  " + "  ".join(f"{edge} {value:7.1f}" for edge, value in edges.items()))


def step_delay():
    variants = [kit_variant(), chosen_variant()]
    labels = [variant.label for variant in variants]
    result = bench.delay(variants, {label: {"SLEEP_B": 1} for label in labels}, RUN / "delay",
                         swept={label: "D" for label in labels})
    save("delay", {label: {"rise": d.rise, "fall": d.fall} for label, d in result.items()})
    print(f"D to Q delay with SLEEP_B high at tt 25 C, 1.80 V, {bench.SLEW_NS} ns input, ps, loads in fF")
    print("  " + " " * 46 + " ".join(f"{load * 1e3:7.1f}" for load in bench.LOADS_PF))
    for label, delays in result.items():
        for edge in ("rise", "fall"):
            row = " ".join(f"{value:7.1f}" for value in getattr(delays, edge))
            print(f"  {label:38s} {edge:6s} {row}   slope {delays.slope(edge):6.3f} ps/fF")


def step_check():
    """Hand-written deck, bare schematic: D 200 and 240 ps early must be taken, 150 and 190 ps must not."""
    text  = fill("setup_check.sp", LIB=bench.model_lib(), CELL=CHOSEN)
    out   = bench.run_one((RUN / "check", text))
    found = values_of(out)
    expect = {"q1": 1, "q2": 0, "q3": 0, "q4": 1}
    missed = 0
    print("setup_check.sp: Q 4 ns after SLEEP_B falls (V), D rise 200 and 150 ps, D fall 240 and 190 ps early")
    for name, level in expect.items():
        if name not in found:
            raise StudyError(f"setup_check.sp printed no {name}")
        verdict = "as expected" if (found[name] > 1.62 if level else found[name] < 0.18) else "NOT as expected"
        print(f"  {name} {found[name]:.4f}  expected {'high' if level else 'low'}, {verdict}")
        missed += verdict != "as expected"
    if missed:
        raise StudyError(f"setup_check.sp: {missed} of 4 latches ended on the wrong side")


STEPS = {
    "device":   step_device,
    "search":   step_search,
    "stack":    step_stack,
    "feedback": step_feedback,
    "final":    step_final,
    "floating": step_floating,
    "timing":   step_timing,
    "load":     step_load,
    "delay":    step_delay,
    "check":    step_check,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=[*STEPS, "all"])
    args = parser.parse_args()
    for name in (STEPS if args.step == "all" else [args.step]):
        STEPS[name]()


if __name__ == "__main__":
    main()
