* kit shifter stand-in whose pair nodes carry other names, for wrapper tests
.subckt sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1 A LOWLVPWR VGND VPB VPWR X
X0 a_600_900 a_714_58 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 a_714_58 a_600_900 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X2 a_714_58 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 X a_714_58 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 X a_714_58 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
.ends sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_1
