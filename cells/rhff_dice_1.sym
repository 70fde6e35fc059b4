# rhff_dice_1: rising-edge DICE flip-flop, two DICE latches written by clocked nfet stacks (docs/circuits.md, DICE-FF).
# generated from the CDL by the helper's column composer; device names and sizes = cdl/rhff_dice_1.cdl
cell rhff_dice_1
template hd272
pin CLK input 27 1-3
pin D input 1 1-3
pin Q output 60 1-4
pin VPWR power
pin VGND ground
pin VPB nwell
pin VNB pwell
device MP1   pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=ckb g=CLK s=VPWR
device MN1   nfet_01v8     w=0.42 l=0.15 nf=1 d=ckb g=CLK s=VGND
device MP2   pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=db g=D s=VPWR
device MN2   nfet_01v8     w=0.42 l=0.15 nf=1 d=db g=D s=VGND
device MP3   pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=m1 g=m4 s=VPWR
device MN3   nfet_01v8     w=0.42 l=0.15 nf=1 d=m1 g=m2 s=VGND
device MP4   pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=m2 g=m1 s=VPWR
device MN4   nfet_01v8     w=0.42 l=0.15 nf=1 d=m2 g=m3 s=VGND
device MP5   pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=m3 g=m2 s=VPWR
device MN5   nfet_01v8     w=0.42 l=0.15 nf=1 d=m3 g=m4 s=VGND
device MP6   pfet_01v8_hvt w=0.42 l=0.15 nf=1 d=m4 g=m3 s=VPWR
device MN6   nfet_01v8     w=0.42 l=0.15 nf=1 d=m4 g=m1 s=VGND
device MN7   nfet_01v8     w=0.52 l=0.15 nf=1 d=m1 g=ckb s=wm1
device MN8   nfet_01v8     w=0.52 l=0.15 nf=1 d=wm1 g=db s=VGND
device MN9   nfet_01v8     w=0.52 l=0.15 nf=1 d=m2 g=ckb s=wm2
device MN10  nfet_01v8     w=0.52 l=0.15 nf=1 d=wm2 g=D s=VGND
device MN11  nfet_01v8     w=0.52 l=0.15 nf=1 d=m3 g=ckb s=wm3
device MN12  nfet_01v8     w=0.52 l=0.15 nf=1 d=wm3 g=db s=VGND
device MN13  nfet_01v8     w=0.52 l=0.15 nf=1 d=m4 g=ckb s=wm4
device MN14  nfet_01v8     w=0.52 l=0.15 nf=1 d=wm4 g=D s=VGND
device MP7   pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=s1 g=s4 s=VPWR
device MN15  nfet_01v8     w=0.42 l=0.15 nf=1 d=s1 g=s2 s=VGND
device MP8   pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=s2 g=s1 s=VPWR
device MN16  nfet_01v8     w=0.42 l=0.15 nf=1 d=s2 g=s3 s=VGND
device MP9   pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=s3 g=s2 s=VPWR
device MN17  nfet_01v8     w=0.42 l=0.15 nf=1 d=s3 g=s4 s=VGND
device MP10  pfet_01v8_hvt w=0.64 l=0.15 nf=1 d=s4 g=s3 s=VPWR
device MN18  nfet_01v8     w=0.42 l=0.15 nf=1 d=s4 g=s1 s=VGND
device MN19  nfet_01v8     w=0.65 l=0.15 nf=1 d=s1 g=CLK s=ws1
device MN20  nfet_01v8     w=0.65 l=0.15 nf=1 d=ws1 g=m2 s=VGND
device MN21  nfet_01v8     w=0.65 l=0.15 nf=1 d=s2 g=CLK s=ws2
device MN22  nfet_01v8     w=0.65 l=0.15 nf=1 d=ws2 g=m3 s=VGND
device MN23  nfet_01v8     w=0.65 l=0.15 nf=1 d=s3 g=CLK s=ws3
device MN24  nfet_01v8     w=0.65 l=0.15 nf=1 d=ws3 g=m4 s=VGND
device MN25  nfet_01v8     w=0.65 l=0.15 nf=1 d=s4 g=CLK s=ws4
device MN26  nfet_01v8     w=0.65 l=0.15 nf=1 d=ws4 g=m1 s=VGND
device MP11  pfet_01v8_hvt w=0.97 l=0.15 nf=1 d=qp g=s2 s=VPWR
device MP12  pfet_01v8_hvt w=0.97 l=0.15 nf=1 d=Q g=s4 s=qp
device MN27  nfet_01v8     w=0.65 l=0.15 nf=1 d=Q g=s4 s=qn
device MN28  nfet_01v8     w=0.65 l=0.15 nf=1 d=qn g=s2 s=VGND
label m1 m2 m3 m4 s1 s2 s3 s4
sense m1 m3
sense m2 m4
sense s1 s3
sense s2 s4
match MP3 MP4 MP5 MP6
match MN3 MN4 MN5 MN6
match MP7 MP8 MP9 MP10
match MN15 MN16 MN17 MN18
columns
#   P-row    N-row        col
    VPWR     db       #  0 
    MP2      MN2      #  1 MP2:g=D MN2:g=D
    db       VGND     #  2 
    .        MN8      #  3 MN8:g=db
    .        ~wm1     #  4 
    VPWR     MN7      #  5 MN7:g=ckb
    MP4      m1       #  6 MP4:g=m1
    m2       MN3      #  7 MN3:g=m2
    .        VGND     #  8 
    .        MN10     #  9 MN10:g=D
    .        ~wm2     # 10 
    VPWR     MN9      # 11 MN9:g=ckb
    MP5      m2       # 12 MP5:g=m2
    m3       MN4      # 13 MN4:g=m3
    .        VGND     # 14 
    .        MN12     # 15 MN12:g=db
    .        ~wm3     # 16 
    VPWR     MN11     # 17 MN11:g=ckb
    MP6      m3       # 18 MP6:g=m3
    m4       MN5      # 19 MN5:g=m4
    .        VGND     # 20 
    .        MN14     # 21 MN14:g=D
    .        ~wm4     # 22 
    VPWR     MN13     # 23 MN13:g=ckb
    MP3      m4       # 24 MP3:g=m4
    m1       MN6      # 25 MN6:g=m1
    .        VGND     # 26 
    VPWR     MN1      # 27 MN1:g=CLK
    MP1      ckb      # 28 MP1:g=CLK
    ckb      .        # 29 
    .        .        # 30 
    .        VGND     # 31 
    .        MN22     # 32 MN22:g=m3
    .        ~ws2     # 33 
    VPWR     MN21     # 34 MN21:g=CLK
    MP9      s2       # 35 MP9:g=s2
    s3       MN16     # 36 MN16:g=s3
    .        VGND     # 37 
    .        MN24     # 38 MN24:g=m4
    .        ~ws3     # 39 
    VPWR     MN23     # 40 MN23:g=CLK
    MP10     s3       # 41 MP10:g=s3
    s4       MN17     # 42 MN17:g=s4
    .        VGND     # 43 
    .        MN26     # 44 MN26:g=m1
    .        ~ws4     # 45 
    VPWR     MN25     # 46 MN25:g=CLK
    MP7      s4       # 47 MP7:g=s4
    s1       MN18     # 48 MN18:g=s1
    .        VGND     # 49 
    .        MN20     # 50 MN20:g=m2
    .        ~ws1     # 51 
    VPWR     MN19     # 52 MN19:g=CLK
    MP8      s1       # 53 MP8:g=s1
    s2       MN15     # 54 MN15:g=s2
    .        VGND     # 55 
    VPWR     MN28     # 56 MN28:g=s2
    MP11     ~qn      # 57 MP11:g=s2
    ~qp      MN27     # 58 MN27:g=s4
    MP12     Q        # 59 MP12:g=s4
    Q        .        # 60 
end
