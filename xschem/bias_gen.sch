v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -200 -370 0 0 {name=p2 lab=VB}
C {opin.sym} -200 -340 0 0 {name=p3 lab=VBN}
C {opin.sym} -200 -310 0 0 {name=p4 lab=VBP}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MREF
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MFILTER
W=1
L=0.5
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 180 0 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {carries no dc current, so vbn equals the reference diode voltage and its noise is filtered} 240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MLEG
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=PDRAIN}
C {lab_pin.sym} -20 300 0 1 {name=l10 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MPUNIT
W=2
L=16
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l13 sig_type=std_logic lab=PDRAIN}
C {lab_pin.sym} 180 300 0 1 {name=l14 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 270 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {the unit needs about 1.55 v at ss, -20 c, so a follower lifts its drain off vbp} 240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MFOLLOW
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 300 0 1 {name=l18 sig_type=std_logic lab=PDRAIN}
C {lab_pin.sym} 420 330 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 300 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MPULL1
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 300 0 1 {name=l22 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 330 0 0 {name=l23 sig_type=std_logic lab=PULL_MID}
C {lab_pin.sym} 620 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=MPULL2
W=1
L=8
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 420 0 0 {name=l25 sig_type=std_logic lab=PULL_MID}
C {lab_pin.sym} 580 450 0 1 {name=l26 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 620 480 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 450 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CLOOP model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 330 0 0 {name=l30 sig_type=std_logic lab=PDRAIN}
T {about 4 pf makes pdrain the dominant pole with several pf on vbp} 840 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPVB
W=2
L=16
nf=1
mult=4
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l31 sig_type=std_logic lab=VB}
C {lab_pin.sym} -20 600 0 1 {name=l32 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 570 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MVB
W=15.5
L=0.775
nf=1
mult=4
ad=4.495
pd=31.58
as=4.495
ps=31.58
nrd=0.0187 nrs=0.0187
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l35 sig_type=std_logic lab=VB}
C {lab_pin.sym} 180 600 0 1 {name=l36 sig_type=std_logic lab=VB}
C {lab_pin.sym} 220 630 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {four detector units at four vbp units give the detector its current density at a quarter of the impedance, so g's shift after a mark leaves through vb faster} 240 540 0 0 0.2 0.2 {}
