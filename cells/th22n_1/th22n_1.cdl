* th22n_1 shared form, the networks of th22_1 on ZN and the output stage Z = NOR(ZN, RST)
.SUBCKT th22n_1 A B RST VGND VNB VPB VPWR Z
*.PININFO A:I B:I RST:I VGND:I VNB:I VPB:I VPWR:I Z:O
* reset devices: MN1 pulls Z low and MP1 opens the pull-up of Z while RST is high
* pull-down strip RST ZN Z B A B Z: the NOR nfets, then the networks of th22_1
MN1 VGND RST Z VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 VGND Z t VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN4 t B ZN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN5 ZN A s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN6 s B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN7 VGND Z s VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* pull-up strip in the same order, the NOR pfets in series from VPWR
MP1 Z RST x VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 x ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 VPWR Z tp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP4 tp B ZN VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP5 ZN A sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP6 sp B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP7 VPWR Z sp VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
