* ----------------------------------------------------------------------------
* sleepshift__lsupiso0_1.cdl  up-shifter with sleep clamp, X low in sleep
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__lsupiso0_1 A SLEEP VGND VNB VPB VPWR VPWRIN X
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I VPWRIN:I X:O
* input stage and footer
XN1 xb A nf VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XNF nf sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XN2 xh VPWRIN A VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* cross-coupled pair and sleep set
XP1 xb xh VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.00
XP2 xh xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=3.00
XPS xb sleep_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* output inverter
XN3 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.54 l=0.15
XP3 X xb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
* sleep inverter
XNI sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPI sleep_b SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* antenna diode on VPWRIN
XD1 VNB VPWRIN sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08
.ENDS sleepshift__lsupiso0_1
