# tuff_1: rising-edge master-slave D flip-flop (see docs/circuits.md). Device names/sizes = cdl/tuff_1.cdl.
cell tuff_1
template hd272
pin CLK input 1 1-3
pin D input 9 1-3
pin Q output 30 1-4
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1  pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=ckb g=CLK s=VPWR
device MN1  nfet_01v8     w=0.42 l=0.15 nf=1 d=ckb g=CLK s=VGND
device MP2  pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=ck  g=ckb s=VPWR
device MN2  nfet_01v8     w=0.42 l=0.15 nf=1 d=ck  g=ckb s=VGND
device MP3  pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=pa  g=D   s=VPWR
device MP4  pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=mb  g=ck  s=pa
device MN3  nfet_01v8     w=0.42 l=0.15 nf=1 d=na  g=ckb s=VGND
device MN4  nfet_01v8     w=0.42 l=0.15 nf=1 d=mb  g=D   s=na
device MP5  pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=m   g=mb  s=VPWR
device MN5  nfet_01v8     w=0.42 l=0.15 nf=1 d=m   g=mb  s=VGND
device MP6  pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=mb  g=m   s=pb
device MP7  pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=pb  g=ckb s=VPWR
device MN6  nfet_01v8     w=0.42 l=0.15 nf=1 d=mb  g=ck  s=nb
device MN7  nfet_01v8     w=0.42 l=0.15 nf=1 d=nb  g=m   s=VGND
device MP8  pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=sb  g=m   s=pc
device MP9  pfet_01v8_hvt w=0.84 l=0.15 nf=1 d=pc  g=ckb s=VPWR
device MN8  nfet_01v8     w=0.52 l=0.15 nf=1 d=sb  g=ck  s=nc
device MN9  nfet_01v8     w=0.52 l=0.15 nf=1 d=nc  g=m   s=VGND
device MP10 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=pd  g=s   s=VPWR
device MP11 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=sb  g=ck  s=pd
device MN10 nfet_01v8     w=0.42 l=0.15 nf=1 d=nd  g=ckb s=VGND
device MN11 nfet_01v8     w=0.42 l=0.15 nf=1 d=sb  g=s   s=nd
device MP12 pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=s   g=sb  s=VPWR
device MN12 nfet_01v8     w=0.42 l=0.15 nf=1 d=s   g=sb  s=VGND
device MP13 pfet_01v8_hvt w=0.97  l=0.15 nf=1 d=Q   g=sb  s=VPWR
device MN13 nfet_01v8     w=0.65 l=0.15 nf=1 d=Q   g=sb  s=VGND
label m mb s sb
columns
#   P-row  N-row         col
    ckb    ckb         #  0
    MP1    MN1         #  1  g=CLK  -> ckb
    VPWR   VGND        #  2
    MP5    MN5         #  3  g=mb   -> m
    m      m           #  4
    .      .           #  5  free track
    ck     VGND        #  6
    MP2    MN3         #  7  g=ckb  (P: ck driver, N: master-in clock)
    VPWR   ~na         #  8
    MP3    MN4         #  9  g=D
    ~pa    mb          # 10
    MP4    MN6         # 11  g=ck   (P: master-in clock, N: master-fb clock)
    mb     ~nb         # 12
    MP6    MN7         # 13  g=m
    ~pb    VGND        # 14
    MP7    MN10        # 15  g=ckb  (P: master-fb clock, N: slave-fb clock)
    VPWR   ~nd         # 16
    MP10   MN11        # 17  g=s
    ~pd    sb          # 18
    MP11   MN8         # 19  g=ck   (P: slave-fb clock, N: slave-in clock)
    sb     ~nc         # 20
    MP8    MN9         # 21  g=m
    ~pc    VGND        # 22
    MP9    MN2         # 23  g=ckb  (P: slave-in clock, N: ck driver)
    VPWR   ck          # 24
    .      .           # 25  free track
    s      s           # 26
    MP12   MN12        # 27  g=sb   -> s
    VPWR   VGND        # 28
    MP13   MN13        # 29  g=sb   -> Q
    Q      Q           # 30  output
end
