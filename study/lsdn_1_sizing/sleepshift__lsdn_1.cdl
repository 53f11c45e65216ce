* ----------------------------------------------------------------------------
* sleepshift__lsdn_1.cdl  down-shifter, A from the higher supply VPWRIN
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__lsdn_1 A VGND VNB VPB VPWR VPWRIN X
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I VPWRIN:I X:O
* input stage
XN1 xb A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2 xh VPWR A VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* cross-coupled pair
XP1 xb xh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
XP2 xh xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
* output inverter
XN3 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP3 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
.ENDS sleepshift__lsdn_1
