* two inverters in series, the smallest cell with an internal net and two pins
.SUBCKT buf_1 A VGND VNB VPB VPWR Z
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Z:O
MN1 ZN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 ZN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
