* th34w2_1 shared form, pull-down AZ + (B + C + D)(A + Z + BCD) and pull-up (B' + C' + D')(A'Z' + B'C'D')(A' + Z')
.SUBCKT th34w2_1 A B C D VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I D:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip A Z Z A B C D C D B, then ZN for the inverter
MN1 VGND A y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 y Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 VGND Z x VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 x A ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 ZN B y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 y C ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 ZN D y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN8 y C s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN9 s D t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN10 t B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN11 VGND ZN Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order
MP1 u A pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 pa Z v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 v Z ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP4 ZN A v VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 v B pb VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 pb C pc VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP7 pc D u VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP8 u C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP9 VPWR D u VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP10 u B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP11 VPWR ZN Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
