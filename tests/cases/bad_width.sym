# expect: bad_width.sym:11:22: nfet_01v8 width 0.30 um is below 0.36 um
cell bad_width
template hd272
pin A input 1 1-3
pin Y output 4 1-4
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1 pfet_01v8_hvt w=0.64 l=0.15 d=ab g=A s=VPWR
device MN1 nfet_01v8 w=0.30 l=0.15 d=ab g=A s=VGND
device MP2 pfet_01v8_hvt w=0.64 l=0.15 d=Y g=ab s=VPWR
device MN2 nfet_01v8 w=0.42 l=0.15 d=Y g=ab s=VGND
columns
  ab    ab
  MP1   MN1
  VPWR  VGND
  MP2   MN2
  Y     Y
end
