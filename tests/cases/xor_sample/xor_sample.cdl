* two inverters in series, A to ZN to Z
.SUBCKT xor_sample A VGND VNB VPB VPWR Z
MN1 ZN A VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP1 ZN A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.82 L=0.15
MN2 Z ZN VGND VNB sky130_fd_pr__nfet_01v8 W=0.52 L=0.15
MP2 Z ZN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.82 L=0.15
.ENDS
