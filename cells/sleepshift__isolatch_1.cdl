* ----------------------------------------------------------------------------
* sleepshift__isolatch_1.cdl  isolation latch, Q follows D while SLEEP_B is high
* ----------------------------------------------------------------------------
.SUBCKT sleepshift__isolatch_1 D SLEEP_B VGND VNB VPB VPWR Q
*.PININFO D:I SLEEP_B:I VGND:I VNB:I VPB:I VPWR:I Q:O
* enable inverter
XMN0 sleep SLEEP_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP0 sleep SLEEP_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
* input clocked inverter
XMN2 pd D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN3 store SLEEP_B pd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP2 pu D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 store sleep pu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* feedback inverter
XMN4 fb store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP4 fb store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
* feedback clocked inverter
XMN5 hd fb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMN6 store sleep hd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XMP5 hu fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
XMP6 store SLEEP_B hu VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.65
* output inverter
XMN7 Q store VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 Q store VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.00 l=0.17
.ENDS sleepshift__isolatch_1
