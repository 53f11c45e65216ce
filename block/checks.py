# ----------------------------------------------------------------------------
# checks.py  followpins, ports, shifters, cell use and antennas of the block
# ----------------------------------------------------------------------------
import sys
from collections import Counter
from pathlib import Path

from openroad import Design, Tech

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sleepshift import record  # noqa: E402

RECORDS       = record.library()
ROW_UM        = 2.72
GATED_PORTS   = "gin["
CLAMPS        = tuple(name for name, found in RECORDS.items() if found.enable and not found.input_supply)
SHIFTED_PORTS = "lin["
SHIFTERS      = tuple(name for name, found in RECORDS.items() if found.input_supply)
SHIFTER_COUNT = 12
DATA_PINS     = {name: tuple(port.name for port in found.ports if "isolation_cell_data_pin" in port.liberty
                             or "level_shifter_data_pin" in port.liberty) for name, found in RECORDS.items()}
LIBRARY       = "sleepshift__"

# fewest instances of each cell, as in block/rtl/sleepshift_block.v
USES = {
    "sleepshift__iso0n_1":    2,
    "sleepshift__iso0p_1":    26,
    "sleepshift__iso0p_2":    2,
    "sleepshift__iso1p_1":    2,
    "sleepshift__isolatch_1": 2,
    "sleepshift__lsup_1":     6,
    "sleepshift__lsup_2":     2,
    "sleepshift__lsupiso0_1": 4,
}


def open_design(path):
    if not Path(path).is_file():
        raise FileNotFoundError(f"{path}: no database")
    # keep the Tech alive beside the design: readDb crashes once it is collected
    tech = Tech()
    design = Design(tech)
    design.tech = tech
    design.readDb(str(path))
    block = design.getBlock()
    if block is None:
        raise ValueError(f"{path}: no block in the database")
    return design, block


# ----------------------------------------------------------------------------
# Followpins: ground on even row edges, power on odd ones
# ----------------------------------------------------------------------------
def followpin_errors(block):
    dbu = block.getDbUnitsPerMicron()
    pitch = round(ROW_UM * dbu)
    errors, seen = [], {"POWER": 0, "GROUND": 0}
    for net in block.getNets():
        kind = net.getSigType()
        for swire in net.getSWires():
            for box in swire.getWires():
                if box.isVia() or box.getWireShapeType() != "FOLLOWPIN":
                    continue
                layer = box.getTechLayer().getName()
                middle = (box.yMin() + box.yMax()) / 2
                where = f"{net.getName()} followpin on {layer} at y = {middle / dbu:.3f} um"
                if layer != "met1":
                    errors.append(f"{where}: not on met1")
                    continue
                if kind not in seen:
                    errors.append(f"{where}: net is {kind}, not a supply")
                    continue
                seen[kind] += 1
                k, rest = divmod(round(middle), pitch)
                if rest != 0 or abs(middle - round(middle)) > 1e-9:
                    errors.append(f"{where}: not on a row edge (2.72 k um)")
                elif (k % 2 == 0) != (kind == "GROUND"):
                    errors.append(f"{where}: row edge k = {k} wants {'GROUND' if k % 2 == 0 else 'POWER'}")
    for kind, count in seen.items():
        if count == 0:
            errors.append(f"no {kind} followpin in the block")
    return errors


# ----------------------------------------------------------------------------
# Gated ports reach clamp inputs only, lower-domain ports shifter inputs only
# ----------------------------------------------------------------------------
def port_errors(block, prefix=GATED_PORTS, clamps=CLAMPS):
    errors, ports = [], 0
    for bterm in block.getBTerms():
        if not bterm.getName().startswith(prefix):
            continue
        ports += 1
        net = bterm.getNet()
        loads = [(it.getInst().getName(), it.getInst().getMaster().getName(), it.getMTerm().getName())
                 for it in net.getITerms()]
        if not loads:
            errors.append(f"port {bterm.getName()} drives nothing")
        for inst, master, pin in loads:
            if master not in clamps or pin not in DATA_PINS.get(master, ()):
                errors.append(f"port {bterm.getName()} reaches {inst}/{pin} ({master}), not the data pin of "
                              f"{'/'.join(clamps)}")
        if not net.isDoNotTouch():
            errors.append(f"port {bterm.getName()} has a net without dont_touch")
        if len(net.getBTerms()) != 1:
            errors.append(f"port {bterm.getName()} shares its net with another port")
    if ports == 0:
        errors.append(f"no port named {prefix}*")
    return errors


def all_port_errors(block):
    return port_errors(block, GATED_PORTS, CLAMPS) + port_errors(block, SHIFTED_PORTS, SHIFTERS)


# ----------------------------------------------------------------------------
# Shifters: two rows on a ground edge, VPWRIN pins under one met2 stripe
# ----------------------------------------------------------------------------
def _pin_boxes(inst, name):
    boxes = []
    for iterm in inst.getITerms():
        if iterm.getMTerm().getName() != name:
            continue
        layers = {box.getTechLayer().getName() for mpin in iterm.getMTerm().getMPins() for box in mpin.getGeometry()}
        if layers:
            rect = iterm.getBBox()
            boxes.append(("/".join(sorted(layers)), rect.xMin(), rect.yMin(), rect.xMax(), rect.yMax()))
    return boxes


def shifter_errors(block, masters=SHIFTERS, count=SHIFTER_COUNT):
    dbu = block.getDbUnitsPerMicron()
    pitch = round(ROW_UM * dbu)
    errors, pins = [], []
    shifters = [i for i in block.getInsts() if i.getMaster().getName() in masters]
    if len(shifters) < count:
        errors.append(f"{len(shifters)} shifters in the block, fewer than {count}")
    for inst in shifters:
        name = inst.getName()
        x, y = inst.getLocation()
        k, rest = divmod(y, pitch)
        if rest != 0 or k % 2 != 0:
            errors.append(f"{name} at y = {y / dbu:.3f} um: not on a ground edge (2.72 k um, k even)")
        if inst.getMaster().getHeight() != 2 * pitch:
            errors.append(f"{name}: master is not two rows high")
        net = next((it.getNet() for it in inst.getITerms() if it.getMTerm().getName() == "VPWRIN"), None)
        if net is None or net.getName() != "VPWRIN":
            errors.append(f"{name}: VPWRIN pin not on the net VPWRIN")
        boxes = _pin_boxes(inst, "VPWRIN")
        if not boxes:
            errors.append(f"{name}: master has no VPWRIN pin shape")
        pins += [(name, box) for box in boxes]
    columns = {(box[1], box[3]) for _, box in pins}
    if len(columns) > 1:
        xs = ", ".join(f"{a / dbu:.3f}-{b / dbu:.3f}" for a, b in sorted(columns))
        errors.append(f"VPWRIN pins on more than one track: x = {xs} um")

    net = block.findNet("VPWRIN")
    if net is None:
        return errors + ["no net VPWRIN in the block"]
    if net.getSigType() != "POWER":
        errors.append(f"net VPWRIN is {net.getSigType()}, not POWER")
    if not net.getBTerms():
        errors.append("net VPWRIN has no block pin")
    stripes = [box for swire in net.getSWires() for box in swire.getWires()
               if not box.isVia() and box.getTechLayer().getName() == "met2"]
    for name, (layer, x0, y0, x1, y1) in pins:
        if layer != "met2":
            errors.append(f"{name}: VPWRIN pin on {layer}, not met2")
        elif not any(s.xMin() <= x0 and s.xMax() >= x1 and s.yMin() <= y0 and s.yMax() >= y1 for s in stripes):
            errors.append(f"{name}: VPWRIN pin at x = {x0 / dbu:.3f} um under no met2 stripe of VPWRIN")
    return errors


# ----------------------------------------------------------------------------
# Cell use: every library cell at least as often as USES asks
# ----------------------------------------------------------------------------
def usage_errors(block, uses=USES, cells=tuple(RECORDS)):
    counts = Counter(inst.getMaster().getName() for inst in block.getInsts())
    errors = [f"{master} has a record but no least count of instances" for master in cells if master not in uses]
    return errors + [f"{counts[master]} instances of {master}, fewer than {least}"
                     for master, least in uses.items() if counts[master] < least]


# ----------------------------------------------------------------------------
# Antennas: check_antennas on every signal net that reaches a library cell
# ----------------------------------------------------------------------------
def library_nets(block):
    nets = []
    for net in block.getNets():
        if net.isSpecial() or net.getSigType() not in ("SIGNAL", "CLOCK"):
            continue
        if any(it.getInst().getMaster().getName().startswith(LIBRARY) for it in net.getITerms()):
            nets.append(net.getName())
    return sorted(nets)


def antenna_errors(design, block):
    nets = library_nets(block)
    if not nets:
        return ["no signal net reaches a library cell"]
    errors = []
    for name in nets:
        net = block.findNet(name)
        if net.getWire() is None and len(net.getITerms()) + len(net.getBTerms()) > 1:
            errors.append(f"net {name}: no routed wire, so its antennas cannot be checked")
            continue
        if "{" in name or "}" in name:
            errors.append(f"net {name}: name cannot be passed to check_antennas")
            continue
        try:
            result = design.evalTclString(f"check_antennas -net {{{name}}}")
        except Exception as error:
            return errors + [f"check_antennas did not run on net {name}: {str(error).strip()}"]
        if not result.strip().isdigit():
            return errors + [f"check_antennas on net {name} returned '{result}', not a count"]
        if int(result) > 0:
            cells = sorted({it.getInst().getMaster().getName() for it in net.getITerms()
                            if it.getInst().getMaster().getName().startswith(LIBRARY)})
            errors.append(f"net {name} ({', '.join(cells)}): {int(result)} antenna violations")
    return errors


def all_errors(design, block):
    return (("followpins", followpin_errors(block)), ("ports", all_port_errors(block)),
            ("shifters", shifter_errors(block)), ("cells", usage_errors(block)),
            ("antennas", antenna_errors(design, block)))


def main(argv):
    if len(argv) != 2:
        print("usage: checks.py ODB")
        return 2
    try:
        design, block = open_design(argv[1])
    except (FileNotFoundError, ValueError) as error:
        print(f"checks: FAIL {error}")
        return 1
    failed = False
    for name, errors in all_errors(design, block):
        for text in errors:
            print(f"checks: FAIL {name}: {text}")
        if errors:
            failed = True
        else:
            print(f"checks: PASS {name}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
