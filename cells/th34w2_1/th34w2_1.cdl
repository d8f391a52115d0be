* th34w2_1 shared form, pull-down AZ + (A + Z + BCD)(B + C + D) and pull-up A'Z'(B' + C' + D') + (A' + Z')B'C'D'
.SUBCKT th34w2_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip ZN Z A A Z B C D D B C, the inverter first
MN1 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 VGND Z x VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 x A ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 ZN A y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 y Z ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 ZN B s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 s C t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN8 t D y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN9 y D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN10 VGND B y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN11 y C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order
MP1 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 VPWR Z u VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 u A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP4 VPWR A a VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 a Z v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 v B ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP7 ZN C v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP8 v D ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP9 ZN D b VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP10 b B c VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP11 c C u VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
