v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -260 0 0 {name=p2 lab=INN}
C {opin.sym} -400 -220 0 0 {name=p3 lab=OUT}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=VBN}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 -100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -400 0 0 {name=M25 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -430 0 0 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -980 -370 0 0 {name=l201 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -1020 -400 0 0 {name=l202 sig_type=std_logic lab=bias}
C {lab_pin.sym} -980 -400 0 0 {name=l203 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=M26 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 -230 0 0 {name=l204 sig_type=std_logic lab=leg1}
C {lab_pin.sym} -980 -170 0 0 {name=l205 sig_type=std_logic lab=leg2}
C {lab_pin.sym} -1020 -200 0 0 {name=l206 sig_type=std_logic lab=bias}
C {lab_pin.sym} -980 -200 0 0 {name=l207 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -1000 1800 0 0 {name=M36 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -980 1770 0 0 {name=l244 sig_type=std_logic lab=leg2}
C {lab_pin.sym} -980 1830 0 0 {name=l245 sig_type=std_logic lab=bias}
C {lab_pin.sym} -1020 1800 0 0 {name=l246 sig_type=std_logic lab=bias}
C {lab_pin.sym} -980 1800 0 0 {name=l247 sig_type=std_logic lab=VDD}
T {three units against the strings' six, so each string carries half the leg current} -960 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -700 -400 0 0 {name=M37 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -430 0 0 {name=l248 sig_type=std_logic lab=bias}
C {lab_pin.sym} -680 -370 0 0 {name=l249 sig_type=std_logic lab=sink1}
C {lab_pin.sym} -720 -400 0 0 {name=l250 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -680 -400 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 -200 0 0 {name=M38 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -230 0 0 {name=l252 sig_type=std_logic lab=sink1}
C {lab_pin.sym} -680 -170 0 0 {name=l253 sig_type=std_logic lab=sink2}
C {lab_pin.sym} -720 -200 0 0 {name=l254 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -680 -200 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 0 0 0 {name=M39 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 -30 0 0 {name=l256 sig_type=std_logic lab=sink2}
C {lab_pin.sym} -680 30 0 0 {name=l257 sig_type=std_logic lab=sink3}
C {lab_pin.sym} -720 0 0 0 {name=l258 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -680 0 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 2200 0 0 {name=M50 W=1 L=8 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -680 2170 0 0 {name=l300 sig_type=std_logic lab=sink3}
C {lab_pin.sym} -680 2230 0 0 {name=l301 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -720 2200 0 0 {name=l302 sig_type=std_logic lab=VBN}
C {lab_pin.sym} -680 2200 0 0 {name=l303 sig_type=std_logic lab=VSS}
T {four vbn units in series sink about 250 na, so the bias node slews its 5 pf of string gates within about 35 us, and nothing is drawn from vbp} -660 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l7 sig_type=std_logic lab=tail0_1}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 0 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l10 sig_type=std_logic lab=tail0_1}
C {lab_pin.sym} 20 230 0 0 {name=l11 sig_type=std_logic lab=tail0_2}
C {lab_pin.sym} -20 200 0 0 {name=l12 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 200 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=tail0_2}
C {lab_pin.sym} 20 430 0 0 {name=l15 sig_type=std_logic lab=tail0_3}
C {lab_pin.sym} -20 400 0 0 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 400 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l18 sig_type=std_logic lab=tail0_3}
C {lab_pin.sym} 20 630 0 0 {name=l19 sig_type=std_logic lab=tail0_4}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 600 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l22 sig_type=std_logic lab=tail0_4}
C {lab_pin.sym} 20 830 0 0 {name=l23 sig_type=std_logic lab=tail0_5}
C {lab_pin.sym} -20 800 0 0 {name=l24 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 800 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M6 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l26 sig_type=std_logic lab=tail0_5}
C {lab_pin.sym} 20 1030 0 0 {name=l27 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 1000 0 0 {name=l28 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 1000 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M7 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l31 sig_type=std_logic lab=tail1_1}
C {lab_pin.sym} 180 0 0 0 {name=l32 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 0 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M8 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l34 sig_type=std_logic lab=tail1_1}
C {lab_pin.sym} 220 230 0 0 {name=l35 sig_type=std_logic lab=tail1_2}
C {lab_pin.sym} 180 200 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 200 0 0 {name=l37 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M9 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l38 sig_type=std_logic lab=tail1_2}
C {lab_pin.sym} 220 430 0 0 {name=l39 sig_type=std_logic lab=tail1_3}
C {lab_pin.sym} 180 400 0 0 {name=l40 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 400 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M10 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l42 sig_type=std_logic lab=tail1_3}
C {lab_pin.sym} 220 630 0 0 {name=l43 sig_type=std_logic lab=tail1_4}
C {lab_pin.sym} 180 600 0 0 {name=l44 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 600 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M11 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l46 sig_type=std_logic lab=tail1_4}
C {lab_pin.sym} 220 830 0 0 {name=l47 sig_type=std_logic lab=tail1_5}
C {lab_pin.sym} 180 800 0 0 {name=l48 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 800 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M12 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l50 sig_type=std_logic lab=tail1_5}
C {lab_pin.sym} 220 1030 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 1000 0 0 {name=l52 sig_type=std_logic lab=bias}
C {lab_pin.sym} 220 1000 0 0 {name=l53 sig_type=std_logic lab=VDD}
T {two copies of the inverter's string, so the inverter gets exactly half the tail} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M13 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l54 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 30 0 0 {name=l55 sig_type=std_logic lab=outa}
C {lab_pin.sym} 580 0 0 0 {name=l56 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 0 0 0 {name=l57 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M14 W=8 L=1 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l58 sig_type=std_logic lab=tail}
C {lab_pin.sym} 820 30 0 0 {name=l59 sig_type=std_logic lab=diode}
C {lab_pin.sym} 780 0 0 0 {name=l60 sig_type=std_logic lab=INN}
C {lab_pin.sym} 820 0 0 0 {name=l61 sig_type=std_logic lab=tail}
T {low-threshold pair, so the tail keeps its headroom at ss, 1.62 v, -20 c with inputs up to 0.7 v} 600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=M15 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l62 sig_type=std_logic lab=outa}
C {lab_pin.sym} 620 330 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 300 0 0 {name=l64 sig_type=std_logic lab=diode}
C {lab_pin.sym} 620 300 0 0 {name=l65 sig_type=std_logic lab=VSS}
T {w/l 1 keeps the mirror near weak inversion, so the pair keeps its drain voltage at ff, 85 c with inputs at 0.4 v} 600 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M16 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 0 {name=l66 sig_type=std_logic lab=diode}
C {lab_pin.sym} 820 330 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 300 0 0 {name=l68 sig_type=std_logic lab=diode}
C {lab_pin.sym} 820 300 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=M17 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l71 sig_type=std_logic lab=switch}
C {lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1420 0 0 0 {name=l73 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M18 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 0 {name=l74 sig_type=std_logic lab=switch}
C {lab_pin.sym} 1120 30 0 0 {name=l75 sig_type=std_logic lab=starve1}
C {lab_pin.sym} 1080 0 0 0 {name=l76 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 0 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 200 0 0 {name=M19 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 170 0 0 {name=l78 sig_type=std_logic lab=starve1}
C {lab_pin.sym} 1120 230 0 0 {name=l79 sig_type=std_logic lab=starve2}
C {lab_pin.sym} 1080 200 0 0 {name=l80 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 200 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 400 0 0 {name=M20 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 370 0 0 {name=l82 sig_type=std_logic lab=starve2}
C {lab_pin.sym} 1120 430 0 0 {name=l83 sig_type=std_logic lab=starve3}
C {lab_pin.sym} 1080 400 0 0 {name=l84 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 400 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=M21 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 570 0 0 {name=l86 sig_type=std_logic lab=starve3}
C {lab_pin.sym} 1120 630 0 0 {name=l87 sig_type=std_logic lab=starve4}
C {lab_pin.sym} 1080 600 0 0 {name=l88 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 600 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 800 0 0 {name=M22 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 770 0 0 {name=l90 sig_type=std_logic lab=starve4}
C {lab_pin.sym} 1120 830 0 0 {name=l91 sig_type=std_logic lab=starve5}
C {lab_pin.sym} 1080 800 0 0 {name=l92 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 800 0 0 {name=l93 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1000 0 0 {name=M23 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 970 0 0 {name=l94 sig_type=std_logic lab=starve5}
C {lab_pin.sym} 1120 1030 0 0 {name=l95 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1080 1000 0 0 {name=l96 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1120 1000 0 0 {name=l97 sig_type=std_logic lab=VDD}
T {string below the switch, so its channel charge stays off the output} 1140 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M24 W=2 L=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l98 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1420 330 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 300 0 0 {name=l100 sig_type=std_logic lab=outa}
C {lab_pin.sym} 1420 300 0 0 {name=l101 sig_type=std_logic lab=VSS}
T {copy of the mirror, so the threshold sits at the balanced ota output} 1440 240 0 0 0.2 0.2 {}
