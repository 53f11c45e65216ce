# ----------------------------------------------------------------------------
# plant_cases.py  limit cases of the block checks on a copy
# ----------------------------------------------------------------------------
# Deliberate test faults: each case changes an in-memory copy of the final
# database and runs the checks of block/checks.py on it. The database on disk
# is never written, except by the case no_block, which writes a database with
# a chip and no block to the path it is given. The shifter count cases ask for
# one shifter more than the block holds, or exactly as many.
# Run as: openroad -python -exit tests/cases/block/plant_cases.py ODB CASE [OUT]

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "block"))

import odb  # noqa: E402
import checks  # noqa: E402

GRID_DBU = 5


def shifters(block):
    return [i for i in block.getInsts() if i.getMaster().getName() in checks.SHIFTERS]


def vpwrin_pins(block):
    return [box for inst in shifters(block) for box in checks._pin_boxes(inst, "VPWRIN")]


def restripe(block, top_short):
    """One met2 stripe over every VPWRIN pin, its top top_short dbu below the highest pin."""
    net = block.findNet("VPWRIN")
    old = [box for swire in net.getSWires() for box in swire.getWires()
           if not box.isVia() and box.getTechLayer().getName() == "met2"]
    x0, x1 = min(box.xMin() for box in old), max(box.xMax() for box in old)
    pins = vpwrin_pins(block)
    y0, y1 = min(pin[2] for pin in pins), max(pin[4] for pin in pins)
    for swire in list(net.getSWires()):
        odb.dbSWire.destroy(swire)
    layer = block.getDataBase().getTech().findLayer("met2")
    swire = odb.dbSWire.create(net, "ROUTED")
    odb.dbSBox_create(swire, layer, x0, y0, x1, y1 - top_short, "STRIPE")


def followpin_on_signal(block):
    net = next(n for n in block.getNets() if n.getSigType() == "SIGNAL" and n.getITerms())
    layer = block.getDataBase().getTech().findLayer("met1")
    swire = odb.dbSWire.create(net, "ROUTED")
    odb.dbSBox_create(swire, layer, 5520, 2720 * 4 - 240, 20000, 2720 * 4 + 240, "FOLLOWPIN")


def main(path, case, out=None):
    if case == "no_block":
        db = odb.dbDatabase.create()
        odb.dbChip.create(db, odb.dbTech.create(db, "nokit"))
        odb.write_db(db, out)
        return 0
    # the design owns the block: keep it alive while the block is used
    design, block = checks.open_design(path)
    wanted = checks.SHIFTER_COUNT
    if case == "shifters_one_short":
        wanted = len(shifters(block)) + 1
    elif case == "shifters_at_count":
        wanted = len(shifters(block))
    elif case == "stripe_one_step_short":
        restripe(block, GRID_DBU)
    elif case == "stripe_to_the_pin":
        restripe(block, 0)
    elif case == "vpwrin_pin_on_met1":
        drawn = checks._pin_boxes
        checks._pin_boxes = lambda inst, name: [("met1", *box[1:]) for box in drawn(inst, name)]
    elif case == "vpwrin_net_signal":
        block.findNet("VPWRIN").setSigType("SIGNAL")
    elif case == "followpin_on_signal":
        followpin_on_signal(block)
    elif case == "two_ports_on_one_net":
        first, second = [b for b in block.getBTerms() if b.getName().startswith(checks.GATED_PORTS)][:2]
        for port in (first, second):
            port.getNet().setDoNotTouch(False)
        second.disconnect()
        second.connect(first.getNet())
        first.getNet().setDoNotTouch(True)
    else:
        print(f"plant: unknown case {case}")
        return 2
    for name, errors in (("followpins", checks.followpin_errors(block)), ("ports", checks.all_port_errors(block)),
                         ("shifters", checks.shifter_errors(block, count=wanted))):
        print(f"plant: {name} {'FAIL' if errors else 'PASS'}")
        for text in errors:
            print(f"plant:   {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
