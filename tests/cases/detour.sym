# net ab must cross the A pin's full-height li1 bar at column 3: it has to detour over met1
cell detour
template hd272
pin A input 3 0-5
pin Y output 0 1-4
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1 pfet_01v8_hvt w=0.64 l=0.15 d=ab g=A s=VPWR
device MN1 nfet_01v8 w=0.42 l=0.15 d=ab g=A s=VGND
device MP2 pfet_01v8_hvt w=0.64 l=0.15 d=Y g=ab s=VPWR
device MN2 nfet_01v8 w=0.42 l=0.15 d=Y g=ab s=VGND
columns
  Y     Y
  MP2   MN2
  VPWR  VGND
  MP1   MN1
  ab    ab
end
