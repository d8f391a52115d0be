* th23_1 shared form, pull-down AC + (A + C)(B + Z) + BZ and pull-up (A' + B')(C' + Z')(A'B' + C'Z')
.SUBCKT th23_1 A B C VGND VNB VPB VPWR Z
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I Z:O
* pull-down strip A C C Z B A Z B, then ZN for the inverter
MN1 VGND A s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 s C ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 ZN C u VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 u Z VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 VGND B u VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 u A ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 ZN Z t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN8 t B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN9 VGND ZN Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip A C C Z B A Z B, then ZN for the inverter
MP1 VPWR A pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP2 pa C pb VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP3 pb C pd VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP4 pd Z ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP5 ZN B pc VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP6 pc A pb VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP7 pb Z pa VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP8 pa B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
MP9 VPWR ZN Z VPB sky130_fd_pr__pfet_01v8_hvt W=0.585 L=0.15
.ENDS
