v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=X}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=Y}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=VBP}
C {iopin.sym} -400 -180 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -140 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=sup0_1}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=sup0_1}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=sup0_2}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 sig_type=std_logic lab=sup0_2}
C {lab_pin.sym} 20 430 0 0 {name=l10 sig_type=std_logic lab=sup0_3}
C {lab_pin.sym} -20 400 0 0 {name=l11 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 400 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M4 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 sig_type=std_logic lab=sup0_3}
C {lab_pin.sym} 20 630 0 0 {name=l14 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 600 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M5 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 30 0 0 {name=l18 sig_type=std_logic lab=sup1_1}
C {lab_pin.sym} 180 0 0 0 {name=l19 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l21 sig_type=std_logic lab=sup1_1}
C {lab_pin.sym} 220 230 0 0 {name=l22 sig_type=std_logic lab=sup1_2}
C {lab_pin.sym} 180 200 0 0 {name=l23 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 200 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M7 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l25 sig_type=std_logic lab=sup1_2}
C {lab_pin.sym} 220 430 0 0 {name=l26 sig_type=std_logic lab=sup1_3}
C {lab_pin.sym} 180 400 0 0 {name=l27 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 400 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M8 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l29 sig_type=std_logic lab=sup1_3}
C {lab_pin.sym} 220 630 0 0 {name=l30 sig_type=std_logic lab=X}
C {lab_pin.sym} 180 600 0 0 {name=l31 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 220 600 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M9 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l34 sig_type=std_logic lab=sup2_1}
C {lab_pin.sym} 380 0 0 0 {name=l35 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 0 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=M10 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l37 sig_type=std_logic lab=sup2_1}
C {lab_pin.sym} 420 230 0 0 {name=l38 sig_type=std_logic lab=sup2_2}
C {lab_pin.sym} 380 200 0 0 {name=l39 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=M11 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l41 sig_type=std_logic lab=sup2_2}
C {lab_pin.sym} 420 430 0 0 {name=l42 sig_type=std_logic lab=sup2_3}
C {lab_pin.sym} 380 400 0 0 {name=l43 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 400 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M12 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l45 sig_type=std_logic lab=sup2_3}
C {lab_pin.sym} 420 630 0 0 {name=l46 sig_type=std_logic lab=X}
C {lab_pin.sym} 380 600 0 0 {name=l47 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 420 600 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M13 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 30 0 0 {name=l50 sig_type=std_logic lab=sup3_1}
C {lab_pin.sym} 580 0 0 0 {name=l51 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 0 0 0 {name=l52 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M14 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l53 sig_type=std_logic lab=sup3_1}
C {lab_pin.sym} 620 230 0 0 {name=l54 sig_type=std_logic lab=sup3_2}
C {lab_pin.sym} 580 200 0 0 {name=l55 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M15 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 sig_type=std_logic lab=sup3_2}
C {lab_pin.sym} 620 430 0 0 {name=l58 sig_type=std_logic lab=sup3_3}
C {lab_pin.sym} 580 400 0 0 {name=l59 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M16 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l61 sig_type=std_logic lab=sup3_3}
C {lab_pin.sym} 620 630 0 0 {name=l62 sig_type=std_logic lab=X}
C {lab_pin.sym} 580 600 0 0 {name=l63 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 620 600 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {sixteen vbp units, four by four, keep the twin mismatch near 1.8 na sigma} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1 W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1000 30 0 0 {name=l66 sig_type=std_logic lab=X}
C {lab_pin.sym} 980 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
T {about 500 kohm, gm times r_f near 13} 1040 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=58 L=58 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l68 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 30 0 0 {name=l69 sig_type=std_logic lab=VSS}
T {6.7 pf sets the closed-loop bandwidth to 0.34 to 0.58 mhz} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M17 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 30 0 0 {name=l71 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1380 0 0 0 {name=l72 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 1420 0 0 0 {name=l73 sig_type=std_logic lab=VDD}
