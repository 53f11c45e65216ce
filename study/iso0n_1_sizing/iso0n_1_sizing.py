#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iso0n_1_sizing.py  leakage sizing study of iso0n_1
# ----------------------------------------------------------------------------
"""Leakage sizing study of iso0n_1."""

import argparse
import itertools
import json
import subprocess
import sys
from pathlib import Path

# benches and decks of the iso0p_2 study
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "iso0p_2_sizing"))

import bench  # noqa: E402
from bench import CORNERS, GATED, ROOT  # noqa: E402

RUN = ROOT / "build" / "study" / "iso0n_1_sizing"

# ----------------------------------------------------------------------------
# Cells and limits
# ----------------------------------------------------------------------------
KIT      = "sky130_fd_sc_hd__lpflow_inputiso0n_1"
ISO0P_1  = ROOT / "cells" / "sleepshift__iso0p_1.cdl"
ISO0N_1  = ROOT / "cells" / "sleepshift__iso0n_1.cdl"
LIMIT    = {"tt25": 4.2, "tt100": 16.3, "ss100": 5.5}
STRETCH  = {"tt100": 9.0}

# Diffusion strips, each a run of net, device, net, ... along the row
STRIPS_1 = [
    ["sleep_b", "XMN0", "VGND"],
    ["nand", "XMN1", "mid", "XMN2", "VGND", "XMN3", "X"],
    ["sleep_b", "XMP0", "VPWR", "XMP2", "nand", "XMP1", "VPWR", "XMP3", "X"],
]
STRIPS_N = [
    ["nand", "XMN1", "mid", "XMN2", "VGND", "XMN3", "X"],
    ["VPWR", "XMP2", "nand", "XMP1", "VPWR", "XMP3", "X"],
]

# iso0p_1's sizes without its sleep inverter
START = {"XMN1": (0.42, 0.18), "XMN2": (0.42, 0.18), "XMP1": (0.42, 0.30), "XMP2": (0.42, 0.30),
         "XMN3": (0.42, 0.15), "XMP3": (1.00, 0.17)}

# NAND pull-ups of iso0p_2
LONG = dict(START, XMP1=(0.42, 0.65), XMP2=(0.42, 0.65))

# Sizes already in the release-1 and iso0p_2 schematics
NAND_N_L = (0.15, 0.18)
NAND_P_L = (0.30, 0.65)


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------
def save(name, data):
    RUN.mkdir(parents=True, exist_ok=True)
    (RUN / f"{name}.json").write_text(json.dumps(data, indent=1))


def worst(table, label):
    return {corner: max(table[corner][label]) for corner in table}


def show(table, labels):
    for label in labels:
        for corner in table:
            row = " ".join(f"{value:8.2f}" for value in table[corner][label])
            limit = LIMIT.get(corner)
            mark = f"  limit {limit:6.1f}" if limit else ""
            print(f"  {label:44s} {corner:6s} {row}   worst {max(table[corner][label]):8.2f}{mark}")


def step_extract():
    subprocess.run(["signoff", "extract", "signoff/sleepshift.toml", KIT,
                    "--to", str(RUN / "extracted"), "--out", str(RUN / "extract_run"), "-j", "1"],
                   cwd=ROOT, check=True)


def step_search():
    variants = []
    for n1, n2, p1, p2 in itertools.product(NAND_N_L, NAND_N_L, NAND_P_L, NAND_P_L):
        sizes = dict(START, XMN1=(0.42, n1), XMN2=(0.42, n2), XMP1=(0.42, p1), XMP2=(0.42, p2))
        variants.append(bench.schematic_variant(f"n_{n1:.2f}_{n2:.2f}_p_{p1:.2f}_{p2:.2f}", ISO0N_1, sizes,
                                                STRIPS_N))
    table = bench.static(variants, list(GATED), RUN / "search")
    save("search", table)
    print("XMN1 XMN2 XMP1 XMP2 lengths, worst state (pA) at tt25 tt100 ss100, largest share of a limit")
    for variant in variants:
        found = worst(table, variant.label)
        share = max(found[c] / LIMIT[c] for c in GATED)
        print(f"  {variant.label:28s} " + " ".join(f"{found[c]:8.2f}" for c in GATED) + f"   {share:.3f}")


def final_variants():
    return [
        bench.kit_variant(KIT),
        bench.extracted_variant(KIT, RUN / "extracted"),
        bench.schematic_variant("iso0n_1_start", ISO0N_1, START, STRIPS_N),
        bench.schematic_variant("iso0n_1", ISO0N_1, strips=STRIPS_N),
        bench.schematic_variant("iso0n_1_long", ISO0N_1, LONG, STRIPS_N),
        bench.schematic_variant("iso0n_1_bare", ISO0N_1),
    ]


def step_final():
    variants = final_variants()
    table = bench.static(variants, list(CORNERS), RUN / "final")
    save("final", table)
    print("static current per state (A SLEEP_B = 00 01 10 11), pA")
    show(table, [variant.label for variant in variants])


def step_delay():
    variants = [bench.kit_variant(KIT),
                bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1),
                bench.schematic_variant("iso0n_1", ISO0N_1, strips=STRIPS_N),
                bench.schematic_variant("iso0n_1_long", ISO0N_1, LONG, STRIPS_N)]
    enables = {KIT: {"SLEEP_B": 1}, "iso0p_1": {"SLEEP": 0}, "iso0n_1": {"SLEEP_B": 1},
               "iso0n_1_long": {"SLEEP_B": 1}}
    result = bench.delay(variants, enables, RUN / "delay")
    save("delay", {label: {"rise": d.rise, "fall": d.fall} for label, d in result.items()})
    print(f"A to X delay at tt 25 C, 1.80 V, {bench.SLEW_NS} ns input (20% to 80%), ps, loads in fF")
    print("  " + " " * 40 + " ".join(f"{load * 1e3:7.1f}" for load in bench.LOADS_PF))
    for label, delays in result.items():
        for edge in ("rise", "fall"):
            row = " ".join(f"{value:7.1f}" for value in getattr(delays, edge))
            print(f"  {label:32s} {edge:6s} {row}   slope {delays.slope(edge):6.3f} ps/fF")


def step_bench():
    result = bench.product_static("sleepshift__iso0n_1", ISO0N_1, STRIPS_N, list(CORNERS), RUN / "bench")
    final  = json.loads((RUN / "final.json").read_text())
    label  = "iso0n_1"
    save("bench", result)
    print("worst state of sleepshift.benches.static on the study netlist against step final (pA)")
    for corner, (value, state) in result.items():
        study = max(final[corner][label])
        print(f"  {corner:6s} {value:8.3f}  final {study:8.3f}  {100 * (value / study - 1):+6.2f} %  {state}")


def step_floating():
    result = bench.product_floating("sleepshift__iso0n_1", ISO0N_1, STRIPS_N, RUN / "floating")
    save("floating", result)
    print("sleepshift.benches.floating on the study netlist, enable asserted, A swept both ways")
    print("  largest VPWR + VPB current (pA) at A (V), largest X error (V) at A (V); limits 16.3 pA and 0.05 V")
    for key, (current, a_at_i, error, a_at_x) in result.items():
        print(f"  {key:6s} {current:9.3f} at {a_at_i:5.3f}   {error:.5f} at {a_at_x:5.3f}")


def step_sleep():
    variants = [bench.kit_variant(KIT),
                bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1),
                bench.schematic_variant("iso0n_1", ISO0N_1, strips=STRIPS_N),
                bench.schematic_variant("iso0n_1_long", ISO0N_1, LONG, STRIPS_N)]
    labels = [variant.label for variant in variants]
    swept  = {label: "SLEEP_B" for label in labels} | {"iso0p_1": "SLEEP"}
    result = bench.delay(variants, {label: {"A": 1} for label in labels}, RUN / "sleep", swept=swept,
                         inverting={"iso0p_1": True})
    save("sleep", {label: {"rise": d.rise, "fall": d.fall} for label, d in result.items()})
    print(f"enable to X delay with A high at tt 25 C, 1.80 V, {bench.SLEW_NS} ns input, ps, loads in fF")
    print("  " + " " * 40 + " ".join(f"{load * 1e3:7.1f}" for load in bench.LOADS_PF))
    for label, delays in result.items():
        for edge in ("rise", "fall"):
            row = " ".join(f"{value:7.1f}" for value in getattr(delays, edge))
            print(f"  {label:32s} X {edge:4s} {row}   slope {delays.slope(edge):6.3f} ps/fF")


STEPS = {
    "extract": step_extract,
    "search":  step_search,
    "final":   step_final,
    "delay":   step_delay,
    "sleep":   step_sleep,
    "bench":    step_bench,
    "floating": step_floating,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=[*STEPS, "all"])
    args = parser.parse_args()
    for name in (STEPS if args.step == "all" else [args.step]):
        STEPS[name]()


if __name__ == "__main__":
    main()
