* th34w2_1 shared form, pull-down (A + Z + BCD)(B + C + D + AZ) and pull-up A'Z'(B' + C' + D') + B'C'D'(A' + Z')
.SUBCKT th34w2_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip ZN Z C D B Z A B D C A, with the inverter's ZN device last
MN1 VGND Z y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 y C ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 ZN D y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 y B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 ZN Z x VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 x A y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 y B t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN8 t D s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN9 s C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN10 VGND A y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN11 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order
MP1 VPWR Z u VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP2 u C pc VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP3 pc D pb VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP4 pb B ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP5 ZN Z pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP6 pa A v VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP7 v B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP8 VPWR D v VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP9 v C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP10 VPWR A u VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP11 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
.ENDS
