* th34w2_1 shared form, pull-down AZ + (A + Z + BCD)(B + C + D) and pull-up A'Z'(B' + C' + D') + (A' + Z')B'C'D'
.SUBCKT th34w2_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip B C D B C D Z A A Z, then ZN for the inverter
MN1 VGND B y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 VGND D y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 y B s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 s C t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 t D ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 ZN Z y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN8 y A ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN9 ZN A x VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN10 x Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN11 VGND ZN Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order
MP1 u B pb VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 pb C pc VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 pc D ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP4 ZN B v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 v C ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 ZN D v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP7 v Z pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP8 pa A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP9 VPWR A u VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP10 u Z VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP11 VPWR ZN Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
