* kit clamp stand-in with the extracted ports, for wrapper tests
.subckt sky130_fd_sc_hd__lpflow_inputiso0p_1 A SLEEP VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends sky130_fd_sc_hd__lpflow_inputiso0p_1
