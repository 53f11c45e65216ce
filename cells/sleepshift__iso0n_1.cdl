* ----------------------------------------------------------------------------
* sleepshift__iso0n_1.cdl  clamp to 0, SLEEP_B active low
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__iso0n_1 A SLEEP_B VGND VNB VPB VPWR X
*.PININFO A:I SLEEP_B:I VGND:I VNB:I VPB:I VPWR:I X:O
* nand of A and SLEEP_B
XMN1 nand A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN2 mid SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP1 nand A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XMP2 nand SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
* output inverter
XMN3 X nand VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3 X nand VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
.ENDS sleepshift__iso0n_1
