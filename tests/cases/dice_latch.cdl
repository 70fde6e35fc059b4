* dice_latch: test case of char/strike.py - a plain DICE latch (Calin et al. 1996), transparent while CLK=0,
* holds while CLK=1. Ring X1..X4: node Xi pulled up by a PMOS gated by X(i-1), pulled down by an NMOS gated
* by X(i+1). Stored: X1 = X3 = D, X2 = X4 = !D. Writes through transmission gates on all four nodes.
* Output Q = !X2 through a guard-gate inverter (stacks gated by X2 and X4): one upset node cannot reach Q.
* Known DICE sense pairs: the same-polarity pairs (X1,X3) and (X2,X4); all other pairs recover.
* dice DL X1 X2 X3 X4
.subckt dice_latch CLK D Q VGND VNB VPB VPWR
* clocks and data complement
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN2 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* DICE ring
XMP11 X1 X4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 X3 X4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 X4 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 X4 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* write transmission gates (on while CLK=0): D -> X1, X3; db -> X2, X4
XMN21 X1 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 X1 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN22 X3 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP22 X3 CLK D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN23 X2 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 X2 CLK db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN24 X4 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP24 X4 CLK db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
* guard-gate output inverter: Q = !X2 = !X4
XMP31 qp X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP32 Q X4 qp VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN31 qn X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN32 Q X4 qn VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
.ends
