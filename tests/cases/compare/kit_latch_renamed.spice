* kit latch stand-in whose storage nodes carry other names, for wrapper tests
.subckt sky130_fd_sc_hd__lpflow_inputisolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
X0 a_629_22 a_476_48 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Q a_476_48 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends sky130_fd_sc_hd__lpflow_inputisolatch_1
