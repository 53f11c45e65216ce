#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# iso0p_2_sizing.py  leakage and drive sizing study of iso0p_2
# ----------------------------------------------------------------------------
"""Leakage and drive sizing study of iso0p_2."""

import argparse
import itertools
import json
import subprocess

import bench
from bench import CORNERS, GATED, ROOT

RUN = ROOT / "build" / "study" / "iso0p_2_sizing"

# ----------------------------------------------------------------------------
# Cells and limits
# ----------------------------------------------------------------------------
KIT      = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
KIT_ONE  = "sky130_fd_sc_hd__lpflow_inputiso0p_1"
ISO0P_1  = ROOT / "cells" / "sleepshift__iso0p_1.cdl"
ISO0P_2  = ROOT / "cells" / "sleepshift__iso0p_2.cdl"
LIMIT    = {"tt25": 2.7, "tt100": 36.4, "ss100": 13.3}
STRETCH  = {"tt100": 20.2}
SLOPE    = 0.55

# Diffusion strips, each a run of net, device, net, ... along the row
STRIPS_1 = [
    ["sleep_b", "XMN0", "VGND"],
    ["nand", "XMN1", "mid", "XMN2", "VGND", "XMN3", "X"],
    ["sleep_b", "XMP0", "VPWR", "XMP2", "nand", "XMP1", "VPWR", "XMP3", "X"],
]
STRIPS_2 = [
    ["sleep_b", "XMN0", "VGND"],
    ["nand", "XMN1", "mid", "XMN2", "VGND", "XMN3", "X", "XMN4", "VGND"],
    ["sleep_b", "XMP0", "VPWR", "XMP2", "nand", "XMP1", "VPWR", "XMP3", "X", "XMP4", "VPWR"],
]

# iso0p_1's sizes on the two-finger schematic
DOUBLED = {"XMN0": (0.42, 0.18), "XMP0": (0.42, 0.30), "XMN1": (0.42, 0.18), "XMN2": (0.42, 0.18),
           "XMP1": (0.42, 0.30), "XMP2": (0.42, 0.30), "XMN3": (0.42, 0.15), "XMN4": (0.42, 0.15),
           "XMP3": (1.00, 0.17), "XMP4": (1.00, 0.17)}

# Widths of the output nfets, one contact column up to about 0.46 um
OUTPUT_W = (0.42, 0.46, 0.50, 0.54)

# Lengths of the 0.42 um hvt pfet, clear of the bin that drifts at ss
PFET_L   = (0.30, 0.32, 0.65, 0.70, 0.80, 1.00)
SCAN_L   = (0.15, 0.18, 0.25, 0.30, 0.32, 0.61, 0.65, 0.70, 0.80, 1.00)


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
    subprocess.run(["signoff", "extract", "signoff/sleepshift.toml", KIT, KIT_ONE,
                    "--to", str(RUN / "extracted"), "--out", str(RUN / "extract_run"), "-j", "1"],
                   cwd=ROOT, check=True)


def step_device():
    sizes = [(0.42, l) for l in SCAN_L]
    table = bench.pfet_off(sizes, list(CORNERS), RUN / "device")
    save("device", {"sizes": sizes, "current": table})
    print("off hvt pfet, gate, source and body at VDD, drain at 0 V, 0.29 um drain region (pA)")
    for k, (w, l) in enumerate(sizes):
        print(f"  {w:.2f}/{l:.2f} " + " ".join(f"{c} {table[c][k]:8.3f}" for c in CORNERS))


def step_search():
    variants = []
    for sleep_l, nand_l in itertools.product(PFET_L, PFET_L):
        sizes = dict(DOUBLED, XMP0=(0.42, sleep_l), XMP1=(0.42, nand_l), XMP2=(0.42, nand_l))
        variants.append(bench.schematic_variant(f"p0_{sleep_l:.2f}_p12_{nand_l:.2f}", ISO0P_2, sizes, STRIPS_2))
    table = bench.static(variants, list(GATED), RUN / "search")
    save("search", table)
    print("XMP0 and XMP1/XMP2 lengths, worst state (pA) at tt25 tt100 ss100, largest share of a limit")
    for variant in variants:
        found = worst(table, variant.label)
        share = max(found[c] / LIMIT[c] for c in GATED)
        print(f"  {variant.label:28s} " + " ".join(f"{found[c]:8.2f}" for c in GATED) + f"   {share:.3f}")


def final_variants():
    return [
        bench.kit_variant(KIT),
        bench.extracted_variant(KIT, RUN / "extracted"),
        bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1),
        bench.schematic_variant("iso0p_2_doubled", ISO0P_2, DOUBLED, STRIPS_2),
        bench.schematic_variant("iso0p_2", ISO0P_2, strips=STRIPS_2),
        bench.schematic_variant("iso0p_2_bare", ISO0P_2),
    ]


def step_final():
    variants = final_variants()
    table = bench.static(variants, list(CORNERS), RUN / "final")
    save("final", table)
    print("static current per state (A SLEEP = 00 01 10 11), pA")
    show(table, [variant.label for variant in variants])


def step_delay():
    variants = [bench.kit_variant(KIT),
                bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1),
                bench.schematic_variant("iso0p_2", ISO0P_2, strips=STRIPS_2)]
    enables = {variant.label: {"SLEEP": 0} for variant in variants}
    result = bench.delay(variants, enables, RUN / "delay")
    save("delay", {label: {"rise": d.rise, "fall": d.fall} for label, d in result.items()})
    print(f"A to X delay at tt 25 C, 1.80 V, {bench.SLEW_NS} ns input (20% to 80%), ps, loads in fF")
    print("  " + " " * 40 + " ".join(f"{load * 1e3:7.1f}" for load in bench.LOADS_PF))
    for label, delays in result.items():
        for edge in ("rise", "fall"):
            row = " ".join(f"{value:7.1f}" for value in getattr(delays, edge))
            print(f"  {label:32s} {edge:6s} {row}   slope {delays.slope(edge):6.3f} ps/fF")
    base = result["iso0p_1"]
    for label in ("iso0p_2", KIT):
        for edge in ("rise", "fall"):
            ratio = result[label].slope(edge) / base.slope(edge)
            verdict = "meets" if ratio <= SLOPE else "misses"
            print(f"  slope ratio {label} / iso0p_1 {edge}: {ratio:.3f} ({verdict} {SLOPE})")


def step_output():
    base     = bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1)
    variants = [base]
    for w in OUTPUT_W:
        sizes = {"XMN3": (w, 0.15), "XMN4": (w, 0.15)}
        variants.append(bench.schematic_variant(f"iso0p_2_n{w:.2f}", ISO0P_2, sizes, STRIPS_2))
    delays = bench.delay(variants, {variant.label: {"SLEEP": 0} for variant in variants}, RUN / "output_delay")
    table  = bench.static(variants[1:], list(GATED), RUN / "output_static")
    save("output", {"delay": {label: {"rise": d.rise, "fall": d.fall} for label, d in delays.items()},
                    "static": table})
    print("output nfet width: slope ratio to iso0p_1 (rise, fall), fall delay at 0.5 fF (ps), "
          "worst state (pA) at tt25 tt100 ss100")
    for variant in variants[1:]:
        found = delays[variant.label]
        rise = found.slope("rise") / delays["iso0p_1"].slope("rise")
        fall = found.slope("fall") / delays["iso0p_1"].slope("fall")
        leak = " ".join(f"{max(table[c][variant.label]):8.2f}" for c in GATED)
        print(f"  {variant.label:16s} {rise:6.3f} {fall:6.3f} {found.fall[0]:7.1f}  {leak}")


def step_bench():
    result = bench.product_static("sleepshift__iso0p_2", ISO0P_2, STRIPS_2, list(CORNERS), RUN / "bench")
    final  = json.loads((RUN / "final.json").read_text())
    label  = "iso0p_2"
    save("bench", result)
    print("worst state of sleepshift.benches.static on the study netlist against step final (pA)")
    for corner, (value, state) in result.items():
        study = max(final[corner][label])
        print(f"  {corner:6s} {value:8.3f}  final {study:8.3f}  {100 * (value / study - 1):+6.2f} %  {state}")


def step_floating():
    result = bench.product_floating("sleepshift__iso0p_2", ISO0P_2, STRIPS_2, RUN / "floating")
    save("floating", result)
    print("sleepshift.benches.floating on the study netlist, enable asserted, A swept both ways")
    print("  largest VPWR + VPB current (pA) at A (V), largest X error (V) at A (V); limits 36.4 pA and 0.05 V")
    for key, (current, a_at_i, error, a_at_x) in result.items():
        print(f"  {key:6s} {current:9.3f} at {a_at_i:5.3f}   {error:.5f} at {a_at_x:5.3f}")


def step_budget():
    from sleepshift import cdl
    from sleepshift.contacts import budget, techfile

    sub   = cdl.read(ISO0P_2)
    found = budget.Budget(sub, techfile, RUN / "budget")
    print("contact budget of each device (sleepshift.contacts.budget)")
    print(f"  one ndc cut {found.cut_ohms('n'):.1f} ohm, one pdc cut {found.cut_ohms('p'):.1f} ohm")
    for dev in sub.devices:
        print(f"  {dev.name:5s} {dev.w:.2f}/{dev.l:.2f}  on {found.on[dev.name]:9.0f} ohm  "
              f"allowed {found.allowed(dev.name):7.1f} ohm")


def step_sleep():
    variants = [bench.kit_variant(KIT),
                bench.schematic_variant("iso0p_1", ISO0P_1, strips=STRIPS_1),
                bench.schematic_variant("iso0p_2", ISO0P_2, strips=STRIPS_2)]
    labels = [variant.label for variant in variants]
    result = bench.delay(variants, {label: {"A": 1} for label in labels}, RUN / "sleep",
                         swept={label: "SLEEP" for label in labels}, inverting={label: True for label in labels})
    save("sleep", {label: {"rise": d.rise, "fall": d.fall} for label, d in result.items()})
    print(f"SLEEP to X delay with A high at tt 25 C, 1.80 V, {bench.SLEW_NS} ns input, ps, loads in fF")
    print("  " + " " * 40 + " ".join(f"{load * 1e3:7.1f}" for load in bench.LOADS_PF))
    for label, delays in result.items():
        for edge in ("rise", "fall"):
            row = " ".join(f"{value:7.1f}" for value in getattr(delays, edge))
            print(f"  {label:32s} X {edge:4s} {row}   slope {delays.slope(edge):6.3f} ps/fF")


STEPS = {
    "extract": step_extract,
    "device":  step_device,
    "search":  step_search,
    "output":  step_output,
    "budget":  step_budget,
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
