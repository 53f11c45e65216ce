* ----------------------------------------------------------------------------
* sleepshift__iso0p_2.cdl  clamp to 0, SLEEP active high, double drive
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__iso0p_2 A SLEEP VGND VNB VPB VPWR X
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I X:O
* sleep inverter
XMN0 sleep_b SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP0 sleep_b SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
* nand of A and sleep_b
XMN1 nand A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 mid sleep_b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
XMP2 nand sleep_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
* output inverter, two fingers
XMN3 X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XMN4 X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.46 l=0.15
XMP3 X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
XMP4 X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
.ENDS sleepshift__iso0p_2
