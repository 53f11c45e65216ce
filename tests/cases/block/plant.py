# ----------------------------------------------------------------------------
# plant.py  deliberate faults in a copy of the block, for the block checks
# ----------------------------------------------------------------------------
# Deliberate test faults: each case changes an in-memory copy of the final
# database and runs the checks of block/checks.py on it. The database on disk
# is never written.
# Run as: openroad -python -exit tests/cases/block/plant.py ODB CASE

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[3] / "block"))

import odb  # noqa: E402
import checks  # noqa: E402


def add_followpin(block, kind, y_dbu):
    net = next(n for n in block.getNets() if n.getSigType() == kind)
    layer = block.getDataBase().getTech().findLayer("met1")
    swire = odb.dbSWire.create(net, "ROUTED")
    odb.dbSBox_create(swire, layer, 5520, y_dbu - 240, 20000, y_dbu + 240, "FOLLOWPIN")


def add_branch(block, net_name, length_um):
    """A met2 branch of the given length from the net's first met2 point."""
    wire = block.findNet(net_name).getWire()
    decoder = odb.dbWireDecoder()
    decoder.begin(wire)
    start = None
    while start is None:
        step = decoder.next()
        if step == odb.dbWireDecoder.END_DECODE:
            raise ValueError(f"{net_name}: no met2 point in its wire")
        if step in (odb.dbWireDecoder.POINT, odb.dbWireDecoder.POINT_EXT) and decoder.getLayer().getName() == "met2":
            start = (decoder.getJunctionId(), decoder.getPoint())
    junction, (x, y) = start
    encoder = odb.dbWireEncoder()
    encoder.append(wire)
    encoder.newPath(junction, "ROUTED")
    encoder.addPoint(x, y + round(length_um * block.getDbUnitsPerMicron()))
    encoder.end()


def main(path, case):
    design, block = checks.open_design(path)
    if case == "ground_on_odd_edge":
        add_followpin(block, "GROUND", 2720 * 3)
    elif case == "ground_on_even_edge":
        add_followpin(block, "GROUND", 2720 * 4)
    elif case == "power_off_edge":
        add_followpin(block, "POWER", 2720 * 3 + 5)
    elif case == "port_reaches_a_flop":
        port = next(b for b in block.getBTerms() if b.getName().startswith("gin["))
        flop = next(i for i in block.getInsts() if "dfxtp" in i.getMaster().getName())
        pin = next(it for it in flop.getITerms() if it.getMTerm().getName() == "D")
        port.getNet().setDoNotTouch(False)
        pin.disconnect()
        pin.connect(port.getNet())
    elif case == "port_reaches_sleep":
        port = next(b for b in block.getBTerms() if b.getName().startswith("gin["))
        clamp = next(i for i in block.getInsts() if i.getMaster().getName() in checks.CLAMPS)
        pin = next(it for it in clamp.getITerms() if it.getMTerm().getName() == "SLEEP")
        port.getNet().setDoNotTouch(False)
        pin.disconnect()
        pin.connect(port.getNet())
    elif case == "port_net_touchable":
        port = next(b for b in block.getBTerms() if b.getName().startswith("gin["))
        port.getNet().setDoNotTouch(False)
    elif case == "shifter_odd_edge":
        shifter = next(i for i in block.getInsts() if i.getMaster().getName() in checks.SHIFTERS)
        x, y = shifter.getLocation()
        shifter.setPlacementStatus("PLACED")
        shifter.setLocation(x, y + 2720)
    elif case == "shifter_off_track":
        shifter = next(i for i in block.getInsts() if i.getMaster().getName() in checks.SHIFTERS)
        x, y = shifter.getLocation()
        shifter.setPlacementStatus("PLACED")
        shifter.setLocation(x + 460, y)
    elif case == "vpwrin_stripe_missing":
        net = block.findNet("VPWRIN")
        for swire in list(net.getSWires()):
            odb.dbSWire.destroy(swire)
    elif case == "lower_port_reaches_clamp":
        port = next(b for b in block.getBTerms() if b.getName().startswith("lin["))
        clamp = next(i for i in block.getInsts() if i.getMaster().getName() in checks.CLAMPS)
        pin = next(it for it in clamp.getITerms() if it.getMTerm().getName() == "A")
        pin.getNet().setDoNotTouch(False)
        port.getNet().setDoNotTouch(False)
        pin.disconnect()
        pin.connect(port.getNet())
    elif case == "clamp_missing":
        clamp = next(i for i in block.getInsts() if i.getMaster().getName() == "sleepshift__iso0p_1")
        odb.dbInst.destroy(clamp)
    # A 60 um branch lifts the met2 side-area ratio of lin[5] at the A of its
    # lsup_1 to about 435 and a 500 um one to about 3590, either side of the
    # 2678 that A's diffusion allows.
    elif case == "antenna_short_branch":
        add_branch(block, "lin[5]", 60)
    elif case == "antenna_long_branch":
        add_branch(block, "lin[5]", 500)
    elif case == "wires_removed":
        for net in block.getNets():
            if net.getWire() is not None:
                odb.dbWire.destroy(net.getWire())
    elif case != "none":
        print(f"plant: unknown case {case}")
        return 2
    for name, errors in checks.all_errors(design, block):
        print(f"plant: {name} {'FAIL' if errors else 'PASS'}")
        for text in errors:
            print(f"plant:   {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
