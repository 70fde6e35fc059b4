# celem2cg_1: static clock-gated 2-input C-element (see docs/circuits.md). Device names/sizes = cdl/celem2cg_1.cdl.
cell celem2cg_1
template hd272
pin Y output 0 1-4
pin A input 3 1-3
pin B input 7 1-3
pin CLK input 17 1-3
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1 pfet_01v8_hvt w=0.97  l=0.15 nf=1 d=Y    g=yb  s=VPWR
device MN1 nfet_01v8     w=0.65 l=0.15 nf=1 d=Y    g=yb  s=VGND
device MP2 pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=p1   g=A   s=VPWR
device MP3 pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=yb   g=B   s=p2
device MP4 pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=p2   g=ckb s=p1
device MN2 nfet_01v8     w=0.52 l=0.15 nf=1 d=yb   g=A   s=n2
device MN3 nfet_01v8     w=0.52 l=0.15 nf=1 d=n1   g=B   s=VGND
device MN4 nfet_01v8     w=0.52 l=0.15 nf=1 d=n2   g=CLK s=n1
device MP5 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=q    g=Y   s=yb
device MP6 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=q    g=A   s=VPWR
device MP7 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=VPWR g=B   s=q
device MP8 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=q    g=CLK s=VPWR
device MN5 nfet_01v8     w=0.42 l=0.15 nf=1 d=r    g=Y   s=yb
device MN6 nfet_01v8     w=0.42 l=0.15 nf=1 d=r    g=A   s=VGND
device MN7 nfet_01v8     w=0.42 l=0.15 nf=1 d=VGND g=B   s=r
device MN8 nfet_01v8     w=0.42 l=0.15 nf=1 d=VGND g=ckb s=r
device MP9 pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=ckb  g=CLK s=VPWR
device MN9 nfet_01v8     w=0.42 l=0.15 nf=1 d=ckb  g=CLK s=VGND
label yb
match MP2 MP3        # main pull-up stack A/B
match MN2 MN3        # main pull-down stack A/B
match MP6 MP7        # keeper pull-up A/B
match MN6 MN7        # keeper pull-down A/B
columns
#   P-row  N-row         col
    Y      Y           #  0  output
    MP1    MN1         #  1  g=yb
    VPWR   VGND        #  2
    MP2    MN6         #  3  g=A
    ~p1    r           #  4
    MP4    MN8         #  5  g=ckb
    ~p2    VGND        #  6
    MP3    MN7         #  7  g=B
    yb     r           #  8
    MP5    MN5         #  9  g=Y
    q      yb          # 10
    MP6    MN2         # 11  g=A
    VPWR   ~n2         # 12
    MP8    MN4         # 13  g=CLK
    q      ~n1         # 14
    MP7    MN3         # 15  g=B
    VPWR   VGND        # 16
    MP9    MN9         # 17  g=CLK
    ckb    ckb         # 18
end
