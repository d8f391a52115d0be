* a p strip that steps from 0.64 to 0.42 and back, Z = NOT(A(B + C))
.SUBCKT step_1 A B C VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Z:O
MN1 Z A y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 VGND C y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 VPWR A Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
MP2 Z B x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 x C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS
