v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=G}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=CAL}
C {iopin.sym} -200 -310 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MSCAL
W=6
L=0.15
nf=2
mult=1
ad=0.87
pd=6.58
as=1.74
ps=13.16
nrd=0.0483 nrs=0.0483
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {w 6 keeps scal below 300 ohm at ss, 1.62 v, -20 c with vb at 0.4 v, and g is the shared middle drain} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MDUMMY
W=3
L=0.15
nf=1
mult=1
ad=0.87
pd=6.58
as=0.87
ps=6.58
nrd=0.0967 nrs=0.0967
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=G}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=G}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CCALN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l9 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 600 -70 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {about 0.2 pf grounds the dummy gate at rf, which through the inverter alone shunts g with about 60 kohm} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MINVP
W=1
L=0.15
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 380 -100 0 1 {name=l12 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 -130 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -100 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MINVN
W=0.5
L=0.15
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l15 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 380 100 0 1 {name=l16 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 420 130 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 100 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRB
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l19 sig_type=std_logic lab=G}
C {lab_pin.sym} -20 300 0 1 {name=l20 sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 20 330 0 0 {name=l21 sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 300 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {rb is this device in weak inversion, about 1 mohm and about 2 ff at g} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MRBREF
W=0.42
L=2
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 0 {name=l23 sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 180 300 0 1 {name=l24 sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 220 330 0 0 {name=l25 sig_type=std_logic lab=VB}
C {lab_pin.sym} 220 300 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=MRBMIR
W=0.42
L=4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 130 0 0 {name=l27 sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 180 100 0 1 {name=l28 sig_type=std_logic lab=RB_MIRROR}
C {lab_pin.sym} 220 70 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 100 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MRBDIODE
W=0.42
L=4
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=RB_MIRROR}
C {lab_pin.sym} 380 300 0 1 {name=l32 sig_type=std_logic lab=RB_MIRROR}
C {lab_pin.sym} 420 270 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 300 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MRBSINK
W=0.7
L=0.775
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 470 0 0 {name=l35 sig_type=std_logic lab=RB_MIRROR}
C {lab_pin.sym} 380 500 0 1 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 420 530 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 500 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {w/l 0.9 at the detector density draws about 45 na, which sets rb near 1 mohm} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MRBRETURN
W=0.7
L=0.775
nf=1
mult=1
ad=0.203
pd=1.98
as=0.203
ps=1.98
nrd=0.4143 nrs=0.4143
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 0 {name=l39 sig_type=std_logic lab=VB}
C {lab_pin.sym} 580 500 0 1 {name=l40 sig_type=std_logic lab=VB}
C {lab_pin.sym} 620 530 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {takes back from vb the rb bias current, so vb keeps the detector current density} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CVB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l43 sig_type=std_logic lab=VB}
C {lab_pin.sym} 800 330 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {about 3.3 pf holds vb at rf and limits its noise to about 1 mhz} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 300 0 0 {name=CBOOT model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l45 sig_type=std_logic lab=G}
C {lab_pin.sym} 1000 330 0 0 {name=l46 sig_type=std_logic lab=RB_GATE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CBOOTLOW model=cap_mim_m3_1 W=1.2 L=1.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l47 sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 1200 330 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {rb's gate carries about 0.28 of the rf on g, so rb conducts alike on both half-cycles and does not rectify the carrier} 1040 200 0 0 0.2 0.2 {}
