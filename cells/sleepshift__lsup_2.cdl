* ----------------------------------------------------------------------------
* sleepshift__lsup_2.cdl  up-shifter, A from VPWRIN, double drive
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__lsup_2 A VGND VNB VPB VPWR VPWRIN X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I VPWRIN:I X:O
* input stage, N1 in three fingers
XN1A xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1B xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN1C xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 xh VPWRIN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* cross-coupled pair, P2 limited by XR2 with its gate on VGND
XP1 xb xh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.22
XP2 xh xb p2s VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
XR2 p2s VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3.00
* output inverter, two fingers
XN3A X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN3B X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3A X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
XP3B X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
* antenna diode on VPWRIN
XD1 VNB VPWRIN sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08
.ENDS sleepshift__lsup_2
