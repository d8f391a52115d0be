* a NAND of A and B into an inverter
.SUBCKT and2_1 A B VGND VNB VPB VPWR Z
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Z:O
MN1 ZN A n1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN3 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP1 ZN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP2 ZN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
MP3 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS
