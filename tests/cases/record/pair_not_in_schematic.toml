# ----------------------------------------------------------------------------
# pair_not_in_schematic.toml  broken record of the record tests
# ----------------------------------------------------------------------------
function = "A | SLEEP"
output   = "X"
drive    = 1
height   = "single"
kit      = ["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
ports    = [
    { name = "A",     role = "input",  supply = "VPWR", liberty = ["isolation_cell_data_pin"] },
    { name = "SLEEP", role = "input",  supply = "VPWR", liberty = ["isolation_cell_enable_pin"] },
    { name = "VGND",  role = "ground" },
    { name = "VNB",   role = "body",   supply = "VGND" },
    { name = "VPB",   role = "body",   supply = "VPWR" },
    { name = "VPWR",  role = "power" },
    { name = "X",     role = "output", supply = "VPWR" },
]

[placement]
family = "clamps"
draw   = "toy"

[enable]
pin      = "SLEEP"
asserted = 1

[char]
settle_ns = 2.5

[bench]
internal = ["nor", "mid", "xh"]
states   = [
    { levels = { A = 0, SLEEP = 0 }, domain = "on" },
    { levels = { A = 0, SLEEP = 1 }, domain = "on" },
    { levels = { A = 1, SLEEP = 0 }, domain = "on" },
    { levels = { A = 1, SLEEP = 1 }, domain = "on", undriven = ["mid"] },
]
