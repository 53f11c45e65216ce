* double-drive kit shifter stand-in with the extracted ports and pair nodes, for wrapper tests
.subckt sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2 A LOWLVPWR VGND VPB VPWR X
X0 a_620_911 a_714_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X1 a_714_47 a_620_911 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15
X2 a_714_47 A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 a_1032_911 a_620_911 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 X a_1032_911 VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 X a_1032_911 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_tap_2
