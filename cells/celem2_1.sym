# celem2_1: static symmetric 2-input C-element (see docs/circuits.md). Device names/sizes = cdl/celem2_1.cdl.
cell celem2_1
template hd272
pin Y output 0 1-4
pin A input 3 1-3
pin B input 5 1-3
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1 pfet_01v8_hvt w=0.97  l=0.15 nf=1 d=Y    g=yb s=VPWR
device MN1 nfet_01v8     w=0.65 l=0.15 nf=1 d=Y    g=yb s=VGND
device MP2 pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=p1   g=A  s=VPWR
device MP3 pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=yb   g=B  s=p1
device MN2 nfet_01v8     w=0.52 l=0.15 nf=1 d=n1   g=A  s=VGND
device MN3 nfet_01v8     w=0.52 l=0.15 nf=1 d=yb   g=B  s=n1
device MP4 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=q    g=Y  s=yb
device MP5 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=q    g=A  s=VPWR
device MP6 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=VPWR g=B  s=q
device MN4 nfet_01v8     w=0.42 l=0.15 nf=1 d=r    g=Y  s=yb
device MN5 nfet_01v8     w=0.42 l=0.15 nf=1 d=r    g=A  s=VGND
device MN6 nfet_01v8     w=0.42 l=0.15 nf=1 d=VGND g=B  s=r
label yb
match MP2 MP3        # main pull-up stack A/B
match MN2 MN3        # main pull-down stack A/B
match MP5 MP6        # keeper pull-up A/B
match MN5 MN6        # keeper pull-down A/B
columns
#   P-row  N-row         col
    Y      Y           #  0  output
    MP1    MN1         #  1  g=yb
    VPWR   VGND        #  2
    MP2    MN2         #  3  g=A
    ~p1    ~n1         #  4
    MP3    MN3         #  5  g=B
    yb     yb          #  6
    MP4    MN4         #  7  g=Y
    q      r           #  8
    MP5    MN5         #  9  g=A
    VPWR   VGND        # 10
    MP6    MN6         # 11  g=B
    q      r           # 12
end
