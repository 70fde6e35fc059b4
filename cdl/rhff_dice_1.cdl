* rhff_dice_1: rising-edge DICE flip-flop: master DICE latch (written through transmission gates while CLK=0),
* slave clock-gated DICE latch (written through transmission gates while CLK=1, interlock on while CLK=0), Q = !s2
.subckt rhff_dice_1 CLK D Q VGND VNB VPB VPWR
* dice master m1 m2 m3 m4
* dice slave s1 s2 s3 s4
* local clocks: ckb = !CLK, ck = !ckb
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* input buffer: db = !D, d = !db
XMP3 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP4 d db VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 d db VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master write: transmission gates (on while CLK=0) d -> m1, m3 and db -> m2, m4
XMP5 m1 ck d VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN5 m1 ckb d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP6 m2 ck db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 m2 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP7 m3 ck d VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN7 m3 ckb d VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP8 m4 ck db VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN8 m4 ckb db VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master DICE: node i pulled up by node i-1, pulled down by node i+1
XMP9 m1 m4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN9 m1 m2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP10 m2 m1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 m2 m3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP11 m3 m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN11 m3 m4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP12 m4 m3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 m4 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave write: transmission gates (on while CLK=1) m_i -> s_i
XMP13 s1 ckb m1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN13 s1 ck m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP14 s2 ckb m2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN14 s2 ck m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP15 s3 ckb m3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN15 s3 ck m3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP16 s4 ckb m4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN16 s4 ck m4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave clock-gated DICE: VPWR -(s_{i-1})- ps_i -(ck)- s_i -(ckb)- ns_i -(s_{i+1})- VGND
XMP17 ps1 s4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP18 s1 ck ps1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN17 s1 ckb ns1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN18 ns1 s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP19 ps2 s1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP20 s2 ck ps2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN19 s2 ckb ns2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN20 ns2 s3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP21 ps3 s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP22 s3 ck ps3 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN21 s3 ckb ns3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN22 ns3 s4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP23 ps4 s3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP24 s4 ck ps4 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN23 s4 ckb ns4 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN24 ns4 s1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output buffer: Q = !s2
XMP25 Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN25 Q s2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
