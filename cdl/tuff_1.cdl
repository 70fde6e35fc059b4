* tuff_1: rising-edge master-slave D flip-flop, clocked-inverter latches, local clock inverters, buffered Q
.subckt tuff_1 CLK D Q VGND VNB VPB VPWR
* local clocks: ckb = !CLK, ck = CLK
XMP1 ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN1 ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 ck ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2 ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master input clocked inverter (on while CLK=0): mb = !D
XMP3 pa D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP4 mb ck pa VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN3 na ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 mb D na VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master inverter: m = !mb
XMP5 m mb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN5 m mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* master feedback clocked inverter (on while CLK=1)
XMP6 mb m pb VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP7 pb ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN6 mb ck nb VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 nb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave input clocked inverter (on while CLK=1): sb = !m
XMP8 sb m pc VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMP9 pc ckb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
XMN8 sb ck nc VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XMN9 nc m VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
* slave feedback clocked inverter (on while CLK=0)
XMP10 pd s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP11 sb ck pd VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN10 nd ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 sb s nd VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* slave inverter: s = !sb
XMP12 s sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN12 s sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
* output buffer: Q = !sb
XMP13 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.97 l=0.15
XMN13 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
