# the gate contact of net x at column 3 is walled in li1: pins B and C stand beside it (tracks 1-4),
# D and E above and below it; x can only climb to met1 on its own contact, where the mcon of pin D must stand
# too (an mcon keeps other nets' mcons off the tracks beside it): unroutable, x and D named with their region
cell unroutable
template hd272
pin B input 2 1-4
pin C input 4 1-4
pin D input 3 0-1
pin E input 3 3-5
pin y5 output 8 1-4
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1 pfet_01v8_hvt w=0.64 l=0.15 d=x g=x s=VPWR
device MN1 nfet_01v8 w=0.42 l=0.15 d=x g=x s=VGND
device MP3 pfet_01v8_hvt w=0.64 l=0.15 d=y3 g=x s=VPWR
device MN3 nfet_01v8 w=0.42 l=0.15 d=y3 g=x s=VGND
device MP4 pfet_01v8_hvt w=0.64 l=0.15 d=y3 g=B s=VPWR
device MN4 nfet_01v8 w=0.42 l=0.15 d=y3 g=B s=VGND
device MP5 pfet_01v8_hvt w=0.64 l=0.15 d=y5 g=C s=VPWR
device MN5 nfet_01v8 w=0.42 l=0.15 d=y5 g=C s=VGND
device MP6 pfet_01v8_hvt w=0.64 l=0.15 d=y5 g=D s=VPWR
device MN6 nfet_01v8 w=0.42 l=0.15 d=y5 g=E s=VGND
columns
  x     x
  MP1   MN1
  VPWR  VGND
  MP3   MN3
  y3    y3
  MP4   MN4
  VPWR  VGND
  MP5   MN5
  y5    y5
  MP6   .
  VPWR  VGND
  .     MN6
  .     y5
end
