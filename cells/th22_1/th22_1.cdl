* th22_1 shared form, pull-down A(B + Z) + BZ and its mirror as the pull-up
.SUBCKT th22_1 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip ZN Z B A B Z: the inverter, B in series with Z, A in series with B parallel Z
MN1 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 VGND Z t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 t B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 ZN A s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 s B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 VGND Z s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order
MP1 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 VPWR Z tp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 tp B ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP4 ZN A sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 sp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 VPWR Z sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
