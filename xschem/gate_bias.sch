v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=G}
C {iopin.sym} -200 -370 0 0 {name=p2 lab=VB}
C {ipin.sym} -200 -340 0 0 {name=p3 lab=VBP}
C {ipin.sym} -200 -310 0 0 {name=p4 lab=SCAL_GATE}
C {iopin.sym} -200 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 -250 0 0 {name=p6 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p7 lab=RB_GATE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MSCAL
W=3.6
L=0.15
nf=2
mult=1
ad=0.522
pd=4.18
as=1.044
ps=8.36
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=lMSCALd sig_type=std_logic lab=G}
C {lab_pin.sym} -20 0 0 1 {name=lMSCALg sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 20 30 0 0 {name=lMSCALs sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 0 0 0 {name=lMSCALb sig_type=std_logic lab=VSS}
T {lvt, since vb sits near 0.58 v at ss -20 c; w 3.6 in two fingers sharing the drain at g takes a -20 dbm mark down by about 20 db when the limiter closes it, for about 2.7 ff at g} 40 -60 0 0 0.2 0.2 {}
T {its gate comes from the limiter, which closes it during calibration and in a strong mark} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRB
W=3
L=0.28
nf=2
mult=1
ad=0.435
pd=0.58
as=0.87
ps=4.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=lMRBd sig_type=std_logic lab=G}
C {lab_pin.sym} -20 300 0 1 {name=lMRBg sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 20 330 0 0 {name=lMRBs sig_type=std_logic lab=VB}
C {lab_pin.sym} 20 300 0 0 {name=lMRBb sig_type=std_logic lab=VSS}
T {rb near 28 kohm at tt (27 to 35 kohm over the corners), so with the board's 22 pf the rectified shift of g settles within a bit and adds to the signal. 0.28 um long, since a minimum-length device spread rb from 26 to 56 kohm over 30 dies at ss, -20 c. a wider rb adds capacitance at g, and a longer one moves toward moderate inversion and rectifies less. two fingers share the diffusion at g, which halves its junction} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MRBREF
W=1.25
L=5.6
nf=1
mult=1
ad=0.3625
pd=3.08
as=0.3625
ps=3.08
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 270 0 0 {name=lMRBREFd sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 280 300 0 1 {name=lMRBREFg sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 320 330 0 0 {name=lMRBREFs sig_type=std_logic lab=VB}
C {lab_pin.sym} 320 300 0 0 {name=lMRBREFb sig_type=std_logic lab=VSS}
T {long, so that its mismatch stays small beside rb's own: a 0.5 by 0.15 um reference spread rb from 4 to 72 kohm over 30 dies at ss, 85 c. w/l puts rb near 35 kohm at ss, -20 c, where the gate's shift after a run of marks is largest in lsb} 340 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MRBFEED1
W=2
L=16
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 0 {name=lMRBFEED1d sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 100 0 1 {name=lMRBFEED1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 130 0 0 {name=lMRBFEED1s sig_type=std_logic lab=RB_FEED1}
C {lab_pin.sym} 620 100 0 0 {name=lMRBFEED1b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MRBFEED2
W=2
L=16
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 0 {name=lMRBFEED2d sig_type=std_logic lab=RB_FEED1}
C {lab_pin.sym} 580 250 0 1 {name=lMRBFEED2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 280 0 0 {name=lMRBFEED2s sig_type=std_logic lab=RB_FEED2}
C {lab_pin.sym} 620 250 0 0 {name=lMRBFEED2b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MRBFEED3
W=2
L=16
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=lMRBFEED3d sig_type=std_logic lab=RB_FEED2}
C {lab_pin.sym} 580 400 0 1 {name=lMRBFEED3g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 430 0 0 {name=lMRBFEED3s sig_type=std_logic lab=RB_FEED3}
C {lab_pin.sym} 620 400 0 0 {name=lMRBFEED3b sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 550 0 0 {name=MRBFEED4
W=2
L=16
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 520 0 0 {name=lMRBFEED4d sig_type=std_logic lab=RB_FEED3}
C {lab_pin.sym} 580 550 0 1 {name=lMRBFEED4g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 580 0 0 {name=lMRBFEED4s sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 620 550 0 0 {name=lMRBFEED4b sig_type=std_logic lab=VDD}
T {four vbp units in series give about 240 na. at ss, 1.62 v, -20 c rb's gate near 1.36 v leaves them 0.26 v, the top unit leaves saturation and they give 208 na} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MRBRETURN
W=3.875
L=0.775
nf=1
mult=1
ad=1.1238
pd=8.33
as=1.1238
ps=8.33
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 270 0 0 {name=lMRBRETURNd sig_type=std_logic lab=VB}
C {lab_pin.sym} 880 300 0 1 {name=lMRBRETURNg sig_type=std_logic lab=VB}
C {lab_pin.sym} 920 330 0 0 {name=lMRBRETURNs sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=lMRBRETURNb sig_type=std_logic lab=VSS}
T {a sixteenth of the vb diode takes back the 250 na, so vb keeps the detector current density} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CRBG model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=lCRBGt sig_type=std_logic lab=RB_GATE}
C {lab_pin.sym} 1200 330 0 0 {name=lCRBGb sig_type=std_logic lab=VB}
T {about 20 ff holds rb's gate to its source at rf} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CVB model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=lCVBt sig_type=std_logic lab=VB}
C {lab_pin.sym} 1500 330 0 0 {name=lCVBb sig_type=std_logic lab=VSS}
T {about 3.3 pf holds vb at rf} 1540 240 0 0 0.2 0.2 {}
