v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=XS}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=XR}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=YS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=YR}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=CAL}
C {opin.sym} -400 -200 0 0 {name=p6 lab=SCAL_GATE}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=VBP}
C {iopin.sym} -400 -120 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {one narrow vbp device instead of a column keeps the vbp loop's load small, about 200 na} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MPAIRS W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 280 0 0 1 {name=l6 sig_type=std_logic lab=YS}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=SENSE_S}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=TAIL}
T {w/l 8 at 55 na keeps the pair in weak inversion, so scal's gate rises once ys stands n u_t ln 2 above yr} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPAIRR W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 0 0 1 {name=l10 sig_type=std_logic lab=YR}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=SENSE_R}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MSENSER W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=SENSE_R}
C {lab_pin.sym} 880 0 0 1 {name=l14 sig_type=std_logic lab=SENSE_R}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MMIRRORR W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=PULL_UP}
C {lab_pin.sym} 1180 0 0 1 {name=l18 sig_type=std_logic lab=SENSE_R}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MPULLUP W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 0 0 1 {name=l22 sig_type=std_logic lab=PULL_UP}
C {lab_pin.sym} 1520 30 0 0 {name=l23 sig_type=std_logic lab=PULL_UP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCHARGE W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 300 0 1 {name=l26 sig_type=std_logic lab=PULL_UP}
C {lab_pin.sym} 20 330 0 0 {name=l27 sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 20 300 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MSENSES W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l29 sig_type=std_logic lab=SENSE_S}
C {lab_pin.sym} 280 300 0 1 {name=l30 sig_type=std_logic lab=SENSE_S}
C {lab_pin.sym} 320 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MDISCHARGE W=2 L=4 nf=1 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l33 sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 580 300 0 1 {name=l34 sig_type=std_logic lab=SENSE_S}
C {lab_pin.sym} 620 330 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {two copies of the ys side against one of the yr side} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MXTAIL W=0.42 L=16 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 300 0 1 {name=l38 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 920 330 0 0 {name=l39 sig_type=std_logic lab=XTAIL}
C {lab_pin.sym} 920 300 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 300 0 0 {name=MXPAIRS W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l41 sig_type=std_logic lab=XTAIL}
C {lab_pin.sym} 1180 300 0 1 {name=l42 sig_type=std_logic lab=XS}
C {lab_pin.sym} 1220 330 0 0 {name=l43 sig_type=std_logic lab=XSENSE_S}
C {lab_pin.sym} 1220 300 0 0 {name=l44 sig_type=std_logic lab=XTAIL}
T {xs more than n u_t ln 3 below xr is an overload, which the tia alone would answer by collapsing xs} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 300 0 0 {name=MXPAIRR W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 sig_type=std_logic lab=XTAIL}
C {lab_pin.sym} 1480 300 0 1 {name=l46 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1520 330 0 0 {name=l47 sig_type=std_logic lab=XSENSE_R}
C {lab_pin.sym} 1520 300 0 0 {name=l48 sig_type=std_logic lab=XTAIL}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MXSENSES W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 sig_type=std_logic lab=XSENSE_S}
C {lab_pin.sym} -20 600 0 1 {name=l50 sig_type=std_logic lab=XSENSE_S}
C {lab_pin.sym} 20 630 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MXMIRRORS W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l53 sig_type=std_logic lab=XPULL_UP}
C {lab_pin.sym} 280 600 0 1 {name=l54 sig_type=std_logic lab=XSENSE_S}
C {lab_pin.sym} 320 630 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MXPULLUP W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 600 0 1 {name=l58 sig_type=std_logic lab=XPULL_UP}
C {lab_pin.sym} 620 630 0 0 {name=l59 sig_type=std_logic lab=XPULL_UP}
C {lab_pin.sym} 620 600 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MXCHARGE W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 600 0 1 {name=l62 sig_type=std_logic lab=XPULL_UP}
C {lab_pin.sym} 920 630 0 0 {name=l63 sig_type=std_logic lab=CLAMP_GATE}
C {lab_pin.sym} 920 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MXSENSER W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 sig_type=std_logic lab=XSENSE_R}
C {lab_pin.sym} 1180 600 0 1 {name=l66 sig_type=std_logic lab=XSENSE_R}
C {lab_pin.sym} 1220 630 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MXDISCHARGE W=2 L=4 nf=1 mult=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 sig_type=std_logic lab=CLAMP_GATE}
C {lab_pin.sym} 1480 600 0 1 {name=l70 sig_type=std_logic lab=XSENSE_R}
C {lab_pin.sym} 1520 630 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
T {three copies of the xr side against one of the xs side} 1540 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MCLAMPDIODE W=0.42 L=1 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 sig_type=std_logic lab=CLAMP_GATE}
C {lab_pin.sym} -20 900 0 1 {name=l74 sig_type=std_logic lab=CLAMP_GATE}
C {lab_pin.sym} 20 930 0 0 {name=l75 sig_type=std_logic lab=XS}
C {lab_pin.sym} 20 900 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {the clamp mirrors the sensor's excess into xs about 190 times, and its gate sits at 0 v without an overload, so it leaks nothing into the tia} 40 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MCLAMP W=40 L=0.5 nf=8 mult=1 ad=5.8 as=7.25 pd=22.32 ps=27.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 870 0 0 {name=l77 sig_type=std_logic lab=CLAMP_DRAIN}
C {lab_pin.sym} 280 900 0 1 {name=l78 sig_type=std_logic lab=CLAMP_GATE}
C {lab_pin.sym} 320 930 0 0 {name=l79 sig_type=std_logic lab=XS}
C {lab_pin.sym} 320 900 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MCLAMPSENSE W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 900 0 1 {name=l82 sig_type=std_logic lab=CLAMP_DRAIN}
C {lab_pin.sym} 620 930 0 0 {name=l83 sig_type=std_logic lab=CLAMP_DRAIN}
C {lab_pin.sym} 620 900 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=MFAST W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 900 0 1 {name=l86 sig_type=std_logic lab=CLAMP_DRAIN}
C {lab_pin.sym} 920 930 0 0 {name=l87 sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 920 900 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {a quarter of the clamp's current closes scal in an overload, about 0.6 us into a -20 dbm mark, faster than the ys path} 940 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MINVP W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 900 0 1 {name=l90 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1220 930 0 0 {name=l91 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 1220 900 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l93 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 1480 900 0 1 {name=l94 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 1520 930 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 900 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MCAL W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1200 0 1 {name=l98 sig_type=std_logic lab=CAL_N}
C {lab_pin.sym} 20 1230 0 0 {name=l99 sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 20 1200 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {cal closes scal fully} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=CSCAL model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l101 sig_type=std_logic lab=SCAL_GATE}
C {lab_pin.sym} 2000 30 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {about 0.5 pf: the loop settles within a few cycles of a -20 dbm mark instead of relaxing, and scal opens within 3.4 us of cal at ss 85 c, before ready} 2040 -60 0 0 0.2 0.2 {}
