* rhff_dur_1: rising-edge DUR-FF (DNU self-recoverable flip-flop, Yan et al. sec. 4.1)
.subckt rhff_dur_1 CLK D Q VGND VNB VPB VPWR
* dice A1 I1b2 I1 I2b1 I2
* dice B1 I1b1 I1 I3b1 I3
* dice C1 I2b2 I2 I3b2 I3
* dice A2 Q I4 I5b1 I5
* dice B2 I4b1 I4 I6b1 I6
* dice C2 I5b2 I5 I6b2 I6
* local clocks: ckb = !CLK, ck = !ckb
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
* master write: three transmission gates (on while CLK=0) D -> I1, I2, I3
XMP3 I1 ck D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 I1 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 I2 ck D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 I2 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP5 I3 ck D VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 I3 ckb D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master: DICEs A1, B1, C1 (ring X1..X4; X1, X3 private, X2, X4 common). Node i: P gated by node i-1,
* N gated by node i+1. Private nodes: plain drivers; common nodes (written by the TGs): drivers gated
* off while CLK=0 through the shared clock devices vpm (P, ckb) and vnm (N, ck)
XMP6 vpm ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN6 vnm ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE A1
XMP7 I1b2 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 I1b2 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 I1 I1b2 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 I1 I2b1 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP9 I2b1 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 I2b1 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 I2 I2b1 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 I2 I1b2 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE B1
XMP11 I1b1 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 I1b1 I1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 I1 I1b1 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 I1 I3b1 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP13 I3b1 I1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 I3b1 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 I3 I3b1 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 I3 I1b1 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE C1
XMP15 I2b2 I3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 I2b2 I2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 I2 I2b2 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN16 I2 I3b2 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP17 I3b2 I2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN17 I3b2 I3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP18 I3 I3b2 vpm VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN18 I3 I2b2 vnm VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave write: six clocked inverters (on while CLK=1) from the master's private nodes
XMP19 pw1 I1b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMP20 Q ckb pw1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN19 Q ck nw1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN20 nw1 I1b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP21 pw2 I1b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP22 I4b1 ckb pw2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN21 I4b1 ck nw2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 nw2 I1b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 pw3 I2b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP24 I5b1 ckb pw3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN23 I5b1 ck nw3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 nw3 I2b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP25 pw4 I2b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP26 I5b2 ckb pw4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN25 I5b2 ck nw4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN26 nw4 I2b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP27 pw5 I3b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP28 I6b1 ckb pw5 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN27 I6b1 ck nw5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN28 nw5 I3b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP29 pw6 I3b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP30 I6b2 ckb pw6 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN29 I6b2 ck nw6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN30 nw6 I3b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave: clock-gated DICEs A2, B2, C2. Private nodes (written by the clocked inverters): drivers gated
* off while CLK=1 through the shared clock devices vps (P, ck) and vns (N, ckb); common nodes: plain
XMP31 vps ck VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN31 vns ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE A2
XMP32 Q I5 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN32 Q I4 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP33 I4 Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN33 I4 I5b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP34 I5b1 I4 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN34 I5b1 I5 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP35 I5 I5b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN35 I5 Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE B2
XMP36 I4b1 I6 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN36 I4b1 I4 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP37 I4 I4b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN37 I4 I6b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP38 I6b1 I4 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN38 I6b1 I6 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP39 I6 I6b1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN39 I6 I4b1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* DICE C2
XMP40 I5b2 I6 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN40 I5b2 I5 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP41 I5 I5b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN41 I5 I6b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP42 I6b2 I5 vps VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN42 I6b2 I6 vns VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP43 I6 I6b2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN43 I6 I5b2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
