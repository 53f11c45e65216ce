* ----------------------------------------------------------------------------
* toy_order.cdl  toy clamp with VPB and VPWR exchanged on its .SUBCKT line
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__toy A SLEEP VGND VNB VPWR VPB X
*.PININFO A:I SLEEP:I VGND:I VNB:I VPB:I VPWR:I X:O
* nor of A and SLEEP
XMP0 mid SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XMP1 nor A mid VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
XMN0 nor SLEEP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN1 nor A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* output inverter
XMN2 X nor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X nor VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
.ENDS sleepshift__toy
