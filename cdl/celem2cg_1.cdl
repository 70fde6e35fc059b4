* celem2cg_1: static clock-gated 2-input C-element (CLK=1: C-element, CLK=0: hold), buffered output; yb = state
.subckt celem2cg_1 A B CLK Y VGND VNB VPB VPWR
* output inverter
XMP1 Y yb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN1 Y yb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* main stacks (clock device in the middle, so that the A and B devices match as mirror images):
* yb pulled up when CLK=1 & A=B=0, down when CLK=1 & A=B=1
XMP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP3 yb B p2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP4 p2 ckb p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 yb A n2 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN4 n2 CLK n1 VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* keeper: yb high kept by (Y=0 & (A=0 | B=0 | CLK=0)), yb low kept by (Y=1 & (A=1 | B=1 | CLK=0))
XMP5 q Y yb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP6 q A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 VPWR B q VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP8 q CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 r Y yb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN6 r A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 VGND B r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 VGND ckb r VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* local clock inverter
XMP9 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN9 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
