v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=GS}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=GR}
C {iopin.sym} -200 -340 0 0 {name=p3 lab=XS}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=XR}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=YS}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=YR}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MDET
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=XS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=GS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {w/l 20 keeps the detector near inversion coefficient 0.1 at 1 ua} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MREP_A1
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l5 sig_type=std_logic lab=REP_A1}
C {lab_pin.sym} 180 400 0 1 {name=l6 sig_type=std_logic lab=GR}
C {lab_pin.sym} 220 430 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 280 0 0 {name=MREP_A2
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 250 0 0 {name=l9 sig_type=std_logic lab=REP_A2}
C {lab_pin.sym} 180 280 0 1 {name=l10 sig_type=std_logic lab=GR}
C {lab_pin.sym} 220 310 0 0 {name=l11 sig_type=std_logic lab=REP_A1}
C {lab_pin.sym} 220 280 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=MREP_A3
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l13 sig_type=std_logic lab=REP_A3}
C {lab_pin.sym} 180 160 0 1 {name=l14 sig_type=std_logic lab=GR}
C {lab_pin.sym} 220 190 0 0 {name=l15 sig_type=std_logic lab=REP_A2}
C {lab_pin.sym} 220 160 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 40 0 0 {name=MREP_A4
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 10 0 0 {name=l17 sig_type=std_logic lab=XR}
C {lab_pin.sym} 180 40 0 1 {name=l18 sig_type=std_logic lab=GR}
C {lab_pin.sym} 220 70 0 0 {name=l19 sig_type=std_logic lab=REP_A3}
C {lab_pin.sym} 220 40 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {four in series and four in parallel give the detector w/l with 16 units} 240 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MREP_B1
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l21 sig_type=std_logic lab=REP_B1}
C {lab_pin.sym} 380 400 0 1 {name=l22 sig_type=std_logic lab=GR}
C {lab_pin.sym} 420 430 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 280 0 0 {name=MREP_B2
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 250 0 0 {name=l25 sig_type=std_logic lab=REP_B2}
C {lab_pin.sym} 380 280 0 1 {name=l26 sig_type=std_logic lab=GR}
C {lab_pin.sym} 420 310 0 0 {name=l27 sig_type=std_logic lab=REP_B1}
C {lab_pin.sym} 420 280 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=MREP_B3
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 130 0 0 {name=l29 sig_type=std_logic lab=REP_B3}
C {lab_pin.sym} 380 160 0 1 {name=l30 sig_type=std_logic lab=GR}
C {lab_pin.sym} 420 190 0 0 {name=l31 sig_type=std_logic lab=REP_B2}
C {lab_pin.sym} 420 160 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MREP_B4
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 10 0 0 {name=l33 sig_type=std_logic lab=XR}
C {lab_pin.sym} 380 40 0 1 {name=l34 sig_type=std_logic lab=GR}
C {lab_pin.sym} 420 70 0 0 {name=l35 sig_type=std_logic lab=REP_B3}
C {lab_pin.sym} 420 40 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MREP_C1
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l37 sig_type=std_logic lab=REP_C1}
C {lab_pin.sym} 580 400 0 1 {name=l38 sig_type=std_logic lab=GR}
C {lab_pin.sym} 620 430 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 280 0 0 {name=MREP_C2
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 250 0 0 {name=l41 sig_type=std_logic lab=REP_C2}
C {lab_pin.sym} 580 280 0 1 {name=l42 sig_type=std_logic lab=GR}
C {lab_pin.sym} 620 310 0 0 {name=l43 sig_type=std_logic lab=REP_C1}
C {lab_pin.sym} 620 280 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=MREP_C3
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 130 0 0 {name=l45 sig_type=std_logic lab=REP_C3}
C {lab_pin.sym} 580 160 0 1 {name=l46 sig_type=std_logic lab=GR}
C {lab_pin.sym} 620 190 0 0 {name=l47 sig_type=std_logic lab=REP_C2}
C {lab_pin.sym} 620 160 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MREP_C4
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 10 0 0 {name=l49 sig_type=std_logic lab=XR}
C {lab_pin.sym} 580 40 0 1 {name=l50 sig_type=std_logic lab=GR}
C {lab_pin.sym} 620 70 0 0 {name=l51 sig_type=std_logic lab=REP_C3}
C {lab_pin.sym} 620 40 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MREP_D1
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l53 sig_type=std_logic lab=REP_D1}
C {lab_pin.sym} 780 400 0 1 {name=l54 sig_type=std_logic lab=GR}
C {lab_pin.sym} 820 430 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 280 0 0 {name=MREP_D2
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 250 0 0 {name=l57 sig_type=std_logic lab=REP_D2}
C {lab_pin.sym} 780 280 0 1 {name=l58 sig_type=std_logic lab=GR}
C {lab_pin.sym} 820 310 0 0 {name=l59 sig_type=std_logic lab=REP_D1}
C {lab_pin.sym} 820 280 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=MREP_D3
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 130 0 0 {name=l61 sig_type=std_logic lab=REP_D3}
C {lab_pin.sym} 780 160 0 1 {name=l62 sig_type=std_logic lab=GR}
C {lab_pin.sym} 820 190 0 0 {name=l63 sig_type=std_logic lab=REP_D2}
C {lab_pin.sym} 820 160 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 40 0 0 {name=MREP_D4
W=15.5
L=0.775
nf=1
mult=1
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 10 0 0 {name=l65 sig_type=std_logic lab=XR}
C {lab_pin.sym} 780 40 0 1 {name=l66 sig_type=std_logic lab=GR}
C {lab_pin.sym} 820 70 0 0 {name=l67 sig_type=std_logic lab=REP_D3}
C {lab_pin.sym} 820 40 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MINS
W=20
L=1
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 -30 0 0 {name=l69 sig_type=std_logic lab=YS}
C {lab_pin.sym} 980 0 0 1 {name=l70 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1020 30 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {w/l 20 in four fingers sets v_x near 0.5 v at 1 ua} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MINR
W=20
L=1
nf=4
mult=1
ad=2.9
pd=21.16
as=4.35
ps=31.74
nrd=0.0145 nrs=0.0145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l73 sig_type=std_logic lab=YR}
C {lab_pin.sym} 1180 0 0 1 {name=l74 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1220 30 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l76 sig_type=std_logic lab=VSS}
