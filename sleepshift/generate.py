# ----------------------------------------------------------------------------
# generate.py  writes GDS, LEF and Verilog of every cell
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from sleepshift import cdl, kit, logic, record, rules, screen
from sleepshift.contacts import budget as contact_budget
from sleepshift.contacts import plan as terminal_plan
from sleepshift.contacts import techfile
from sleepshift.draw.canvas import DrawError
from sleepshift.stage import Stage, StageError
from sleepshift.views import lef, verilog

FAMILIES = {name: record.placement(found) for name, found in record.library().items()}

# contact and sheet values that the terminal plan and the calculator read
TECH_CONTACTS = ("ndc", "pdc", "pc", "mcon", "via")
TECH_SHEETS   = ("ndiff", "pdiff", "poly", "li1", "met1", "met2")


def check_floors(subckt, rule_table, path):
    """Refuse a device under the table's floors before anything simulates it."""
    for dev in subckt.devices:
        rule_table.check_device(dev.model, dev.w, dev.l, f"{subckt.name} {dev.name} ({path})")


def build_cell(name, rule_table, template, root=rules.ROOT, budget_folder=None):
    """Draw a cell; with a budget folder, cut columns follow the contact budget."""
    path = root / "cells" / f"{name}.cdl"
    subckt = cdl.read(path, name)
    check_floors(subckt, rule_table, path.relative_to(root) if path.is_relative_to(root) else path)
    if budget_folder is None:
        return FAMILIES[name](subckt, rule_table, template), subckt
    budget = contact_budget.Budget(subckt, techfile, budget_folder)
    cell = FAMILIES[name](subckt, rule_table, template, budget=budget)
    cell.plan = terminal_plan.build_any(cell, techfile, budget)
    return cell, subckt


def outputs(names, build, lef_folder, verilog_folder):
    """Every file the generator writes for the named cells."""
    found = [Path(lef_folder) / "sleepshift__site.lef"]
    for name in names:
        found += [Path(build) / "gds" / f"{name}.gds", Path(build) / "gds" / f"{name}.plan.json",
                  Path(lef_folder) / f"{name}.lef"]
        if verilog_folder:
            found.append(Path(verilog_folder) / f"{name}.v")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sleepshift.generate")
    parser.add_argument("--build", default="build", help="folder of built views")
    parser.add_argument("--rules", default=None, help="rule table (default rules/sky130.toml)")
    parser.add_argument("--template", default=None, help="template (default rules/template.toml)")
    parser.add_argument("--lef", default="build/lef", help="folder of LEF views")
    parser.add_argument("--verilog", default=None, help="folder of Verilog views without specify (default: none)")
    parser.add_argument("--stale", action="append", default=[],
                        help="files of later steps (glob), removed when the generator fails")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.cells or sorted(FAMILIES)
    stage = Stage(outputs([name for name in names if name in FAMILIES], args.build, args.lef, args.verilog),
                  args.stale)
    try:
        with stage:
            kit.folder()
            rule_table = rules.load(args.rules)
            template = rules.load_template(rule_table, args.template)
            unknown = [name for name in names if name not in FAMILIES]
            if unknown:
                raise DrawError(f"unknown cell {', '.join(unknown)} (cells: {', '.join(sorted(FAMILIES))})")
            techfile.require(terminal_plan.STYLES, TECH_CONTACTS, TECH_SHEETS)
            for name in names:
                cell, subckt = build_cell(name, rule_table, template, budget_folder=Path(args.build) / "onres")
                cell.canvas.to_gds(stage.temporary(Path(args.build) / "gds" / f"{name}.gds"))
                terminal_plan.write(cell.plan, stage.temporary(Path(args.build) / "gds" / f"{name}.plan.json"))
                stage.write(Path(args.lef) / f"{name}.lef", lef.cell_lef(cell, subckt))
                if args.verilog:
                    stage.write(Path(args.verilog) / f"{name}.v", verilog.cell_model(subckt))
                print(f"{name}: {cell.width:.2f} x {cell.height:.2f} um", flush=True)
            stage.write(Path(args.lef) / "sleepshift__site.lef", lef.site_lef(template))
    except (kit.KitError, rules.RuleError, cdl.CdlError, logic.LogicError, DrawError, ValueError,
            contact_budget.BudgetError, screen.ScreenError, techfile.TechError, StageError, OSError) as error:
        print(f"sleepshift.generate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
