v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=XS}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=XR}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=D4}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=D3}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=D2}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=D1}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=D0}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=CAL}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=VBN}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=VBP}
C {iopin.sym} -600 0 0 0 {name=p11 lab=VDD}
C {iopin.sym} -600 40 0 0 {name=p12 lab=VSS}
C {iopin.sym} -600 80 0 0 {name=p13 lab=GATE}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M18 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l72 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1020 1230 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1200 0 0 {name=l74 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 1200 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M19 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l76 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1220 1230 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l78 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 1200 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=M20 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l80 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1420 1230 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1200 0 0 {name=l82 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 1200 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=M21 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 0 {name=l84 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1620 1230 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1200 0 0 {name=l86 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 1200 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=M22 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l88 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 1820 1230 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1200 0 0 {name=l90 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1820 1200 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M23 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 0 {name=l92 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 2020 1230 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1200 0 0 {name=l94 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2020 1200 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=M24 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1170 0 0 {name=l96 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 2220 1230 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1200 0 0 {name=l98 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2220 1200 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M25 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l100 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 2420 1230 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1200 0 0 {name=l102 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2420 1200 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1200 0 0 {name=M26 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 1170 0 0 {name=l104 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 2620 1230 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2580 1200 0 0 {name=l106 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2620 1200 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=M27 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 0 {name=l108 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 2820 1230 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1200 0 0 {name=l110 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2820 1200 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1200 0 0 {name=M28 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l112 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 3020 1230 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2980 1200 0 0 {name=l114 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3020 1200 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1200 0 0 {name=M29 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 1170 0 0 {name=l116 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 3220 1230 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3180 1200 0 0 {name=l118 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3220 1200 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1200 0 0 {name=M30 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3420 1170 0 0 {name=l120 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 3420 1230 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 1200 0 0 {name=l122 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3420 1200 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1200 0 0 {name=M31 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1170 0 0 {name=l124 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 3620 1230 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3580 1200 0 0 {name=l126 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3620 1200 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1200 0 0 {name=M32 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 1170 0 0 {name=l128 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 3820 1230 0 0 {name=l129 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3780 1200 0 0 {name=l130 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 3820 1200 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1200 0 0 {name=M33 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1170 0 0 {name=l132 sig_type=std_logic lab=unit4}
C {lab_pin.sym} 4020 1230 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3980 1200 0 0 {name=l134 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 4020 1200 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1400 0 0 {name=M34 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l136 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1020 1430 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1400 0 0 {name=l138 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 1400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=M35 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l140 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1220 1430 0 0 {name=l141 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1400 0 0 {name=l142 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 1400 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1400 0 0 {name=M36 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l144 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1420 1430 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1400 0 0 {name=l146 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 1400 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M37 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1370 0 0 {name=l148 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1620 1430 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1400 0 0 {name=l150 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 1400 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=M38 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 0 {name=l152 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 1820 1430 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1400 0 0 {name=l154 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1820 1400 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1400 0 0 {name=M39 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 0 {name=l156 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 2020 1430 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1980 1400 0 0 {name=l158 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2020 1400 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1400 0 0 {name=M40 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1370 0 0 {name=l160 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 2220 1430 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 1400 0 0 {name=l162 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2220 1400 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1400 0 0 {name=M41 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1370 0 0 {name=l164 sig_type=std_logic lab=unit3}
C {lab_pin.sym} 2420 1430 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 1400 0 0 {name=l166 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2420 1400 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1600 0 0 {name=M42 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1570 0 0 {name=l168 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1020 1630 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1600 0 0 {name=l170 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 1600 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=M43 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l172 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1220 1630 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1600 0 0 {name=l174 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 1600 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1600 0 0 {name=M44 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1570 0 0 {name=l176 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1420 1630 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1600 0 0 {name=l178 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 1600 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1600 0 0 {name=M45 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1570 0 0 {name=l180 sig_type=std_logic lab=unit2}
C {lab_pin.sym} 1620 1630 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1600 0 0 {name=l182 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 1600 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=M46 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l184 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1020 1830 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 1800 0 0 {name=l186 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 1800 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=M47 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l188 sig_type=std_logic lab=unit1}
C {lab_pin.sym} 1220 1830 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1800 0 0 {name=l190 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 1800 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=M48 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1970 0 0 {name=l192 sig_type=std_logic lab=unit0}
C {lab_pin.sym} 1020 2030 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 2000 0 0 {name=l194 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 2000 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2400 0 0 {name=M49 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l196 sig_type=std_logic lab=unitcal}
C {lab_pin.sym} 1020 2430 0 0 {name=l197 sig_type=std_logic lab=cal1}
C {lab_pin.sym} 980 2400 0 0 {name=l198 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1020 2400 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2400 0 0 {name=M50 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l200 sig_type=std_logic lab=cal1}
C {lab_pin.sym} 1220 2430 0 0 {name=l201 sig_type=std_logic lab=cal2}
C {lab_pin.sym} 1180 2400 0 0 {name=l202 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1220 2400 0 0 {name=l203 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2400 0 0 {name=M51 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 2370 0 0 {name=l204 sig_type=std_logic lab=cal2}
C {lab_pin.sym} 1420 2430 0 0 {name=l205 sig_type=std_logic lab=cal3}
C {lab_pin.sym} 1380 2400 0 0 {name=l206 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1420 2400 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=M52 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l208 sig_type=std_logic lab=cal3}
C {lab_pin.sym} 1620 2430 0 0 {name=l209 sig_type=std_logic lab=cal4}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=M77 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 0 {name=lcs0 sig_type=std_logic lab=cal4}
C {lab_pin.sym} 1820 2430 0 0 {name=lcs1 sig_type=std_logic lab=cal5}
C {lab_pin.sym} 1780 2400 0 0 {name=lcs2 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1820 2400 0 0 {name=lcs3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2400 0 0 {name=M78 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2370 0 0 {name=lcs4 sig_type=std_logic lab=cal5}
C {lab_pin.sym} 2020 2430 0 0 {name=lcs5 sig_type=std_logic lab=cal6}
C {lab_pin.sym} 1980 2400 0 0 {name=lcs6 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2020 2400 0 0 {name=lcs7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2400 0 0 {name=M79 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 2370 0 0 {name=lcs8 sig_type=std_logic lab=cal6}
C {lab_pin.sym} 2220 2430 0 0 {name=lcs9 sig_type=std_logic lab=cal7}
C {lab_pin.sym} 2180 2400 0 0 {name=lcs10 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2220 2400 0 0 {name=lcs11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 2400 0 0 {name=M80 W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 2370 0 0 {name=lcs12 sig_type=std_logic lab=cal7}
C {lab_pin.sym} 2420 2430 0 0 {name=lcs13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2380 2400 0 0 {name=lcs14 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2420 2400 0 0 {name=lcs15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 2400 0 0 {name=l210 sig_type=std_logic lab=GATE}
C {lab_pin.sym} 1620 2400 0 0 {name=l211 sig_type=std_logic lab=VSS}
T {eight units in series give the offset's guard, 0.15 lsb, the largest one-sided error of a final check} 1000 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M53 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l212 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1020 130 0 0 {name=l213 sig_type=std_logic lab=top4}
C {lab_pin.sym} 980 100 0 0 {name=l214 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 100 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1150 100 0 0 {name=M54 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 70 0 0 {name=l216 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1170 130 0 0 {name=l217 sig_type=std_logic lab=top4}
C {lab_pin.sym} 1130 100 0 0 {name=l218 sig_type=std_logic lab=d4_n}
C {lab_pin.sym} 1170 100 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M55 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 0 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -270 0 0 {name=l221 sig_type=std_logic lab=d4_n}
C {lab_pin.sym} 980 -300 0 0 {name=l222 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 -300 0 0 {name=l223 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M56 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l224 sig_type=std_logic lab=d4_n}
C {lab_pin.sym} 1020 -120 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 -150 0 0 {name=l226 sig_type=std_logic lab=D4}
C {lab_pin.sym} 1020 -150 0 0 {name=l227 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M57 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l228 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1320 130 0 0 {name=l229 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1280 100 0 0 {name=l230 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1320 100 0 0 {name=l231 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1450 100 0 0 {name=M58 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1470 70 0 0 {name=l232 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 130 0 0 {name=l233 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1430 100 0 0 {name=l234 sig_type=std_logic lab=d3_n}
C {lab_pin.sym} 1470 100 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=M59 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 0 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -270 0 0 {name=l237 sig_type=std_logic lab=d3_n}
C {lab_pin.sym} 1280 -300 0 0 {name=l238 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1320 -300 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -150 0 0 {name=M60 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 0 {name=l240 sig_type=std_logic lab=d3_n}
C {lab_pin.sym} 1320 -120 0 0 {name=l241 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1280 -150 0 0 {name=l242 sig_type=std_logic lab=D3}
C {lab_pin.sym} 1320 -150 0 0 {name=l243 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M61 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l244 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1620 130 0 0 {name=l245 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1580 100 0 0 {name=l246 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 100 0 0 {name=l247 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1750 100 0 0 {name=M62 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1770 70 0 0 {name=l248 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 130 0 0 {name=l249 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1730 100 0 0 {name=l250 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1770 100 0 0 {name=l251 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=M63 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -270 0 0 {name=l253 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1580 -300 0 0 {name=l254 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 -300 0 0 {name=l255 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=M64 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -180 0 0 {name=l256 sig_type=std_logic lab=d2_n}
C {lab_pin.sym} 1620 -120 0 0 {name=l257 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 -150 0 0 {name=l258 sig_type=std_logic lab=D2}
C {lab_pin.sym} 1620 -150 0 0 {name=l259 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M65 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l260 sig_type=std_logic lab=XR}
C {lab_pin.sym} 1920 130 0 0 {name=l261 sig_type=std_logic lab=top1}
C {lab_pin.sym} 1880 100 0 0 {name=l262 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1920 100 0 0 {name=l263 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2050 100 0 0 {name=M66 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2070 70 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2070 130 0 0 {name=l265 sig_type=std_logic lab=top1}
C {lab_pin.sym} 2030 100 0 0 {name=l266 sig_type=std_logic lab=d1_n}
C {lab_pin.sym} 2070 100 0 0 {name=l267 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=M67 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -330 0 0 {name=l268 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1920 -270 0 0 {name=l269 sig_type=std_logic lab=d1_n}
C {lab_pin.sym} 1880 -300 0 0 {name=l270 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1920 -300 0 0 {name=l271 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=M68 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -180 0 0 {name=l272 sig_type=std_logic lab=d1_n}
C {lab_pin.sym} 1920 -120 0 0 {name=l273 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1880 -150 0 0 {name=l274 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1920 -150 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=M69 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l276 sig_type=std_logic lab=XR}
C {lab_pin.sym} 2220 130 0 0 {name=l277 sig_type=std_logic lab=top0}
C {lab_pin.sym} 2180 100 0 0 {name=l278 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2220 100 0 0 {name=l279 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2350 100 0 0 {name=M70 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2370 70 0 0 {name=l280 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 130 0 0 {name=l281 sig_type=std_logic lab=top0}
C {lab_pin.sym} 2330 100 0 0 {name=l282 sig_type=std_logic lab=d0_n}
C {lab_pin.sym} 2370 100 0 0 {name=l283 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=M71 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2220 -270 0 0 {name=l285 sig_type=std_logic lab=d0_n}
C {lab_pin.sym} 2180 -300 0 0 {name=l286 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2220 -300 0 0 {name=l287 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -150 0 0 {name=M72 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l288 sig_type=std_logic lab=d0_n}
C {lab_pin.sym} 2220 -120 0 0 {name=l289 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2180 -150 0 0 {name=l290 sig_type=std_logic lab=D0}
C {lab_pin.sym} 2220 -150 0 0 {name=l291 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M73 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 70 0 0 {name=l292 sig_type=std_logic lab=XS}
C {lab_pin.sym} 2820 130 0 0 {name=l293 sig_type=std_logic lab=topcal}
C {lab_pin.sym} 2780 100 0 0 {name=l294 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2820 100 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2950 100 0 0 {name=M74 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 70 0 0 {name=l296 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 130 0 0 {name=l297 sig_type=std_logic lab=topcal}
C {lab_pin.sym} 2930 100 0 0 {name=l298 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 2970 100 0 0 {name=l299 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -300 0 0 {name=M75 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 0 {name=l300 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 -270 0 0 {name=l301 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 2780 -300 0 0 {name=l302 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2820 -300 0 0 {name=l303 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -150 0 0 {name=M76 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -180 0 0 {name=l304 sig_type=std_logic lab=cal_n}
C {lab_pin.sym} 2820 -120 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 -150 0 0 {name=l306 sig_type=std_logic lab=CAL}
C {lab_pin.sym} 2820 -150 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4400 700 0 0 {name=MC4 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4420 670 0 0 {name=lc4d sig_type=std_logic lab=top4}
C {lab_pin.sym} 4420 730 0 0 {name=lc4s sig_type=std_logic lab=unit4}
C {lab_pin.sym} 4380 700 0 0 {name=lc4g sig_type=std_logic lab=cascode}
C {lab_pin.sym} 4420 700 0 0 {name=lc4b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4600 700 0 0 {name=MC3 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4620 670 0 0 {name=lc3d sig_type=std_logic lab=top3}
C {lab_pin.sym} 4620 730 0 0 {name=lc3s sig_type=std_logic lab=unit3}
C {lab_pin.sym} 4580 700 0 0 {name=lc3g sig_type=std_logic lab=cascode}
C {lab_pin.sym} 4620 700 0 0 {name=lc3b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 700 0 0 {name=MC2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 670 0 0 {name=lc2d sig_type=std_logic lab=top2}
C {lab_pin.sym} 4820 730 0 0 {name=lc2s sig_type=std_logic lab=unit2}
C {lab_pin.sym} 4780 700 0 0 {name=lc2g sig_type=std_logic lab=cascode}
C {lab_pin.sym} 4820 700 0 0 {name=lc2b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5000 700 0 0 {name=MC1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5020 670 0 0 {name=lc1d sig_type=std_logic lab=top1}
C {lab_pin.sym} 5020 730 0 0 {name=lc1s sig_type=std_logic lab=unit1}
C {lab_pin.sym} 4980 700 0 0 {name=lc1g sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5020 700 0 0 {name=lc1b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 700 0 0 {name=MC0 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 670 0 0 {name=lc0d sig_type=std_logic lab=top0}
C {lab_pin.sym} 5220 730 0 0 {name=lc0s sig_type=std_logic lab=unit0}
C {lab_pin.sym} 5180 700 0 0 {name=lc0g sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5220 700 0 0 {name=lc0b sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5400 700 0 0 {name=MCCAL W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5420 670 0 0 {name=lccald sig_type=std_logic lab=topcal}
C {lab_pin.sym} 5420 730 0 0 {name=lccals sig_type=std_logic lab=unitcal}
C {lab_pin.sym} 5380 700 0 0 {name=lccalg sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5420 700 0 0 {name=lccalb sig_type=std_logic lab=VSS}
T {cascodes keep the unit drains still, so the switch edges no longer kick the shared unit gate} 4360 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5700 700 0 0 {name=RCASC W=0.35 L=1100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 5700 670 0 0 {name=lrct sig_type=std_logic lab=VBN}
C {lab_pin.sym} 5700 730 0 0 {name=lrcb sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5680 700 0 0 {name=lrcs sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5900 700 0 0 {name=CCASC model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 5900 670 0 0 {name=lcct sig_type=std_logic lab=cascode}
C {lab_pin.sym} 5900 730 0 0 {name=lccb sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 7000 0 0 0 {name=MSTACK1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 -30 0 0 {name=lmstack1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7020 30 0 0 {name=lmstack1b sig_type=std_logic lab=stack1}
C {lab_pin.sym} 6980 0 0 0 {name=lmstack1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7020 0 0 0 {name=lmstack1w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7000 200 0 0 {name=MSTACK2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 170 0 0 {name=lmstack2t sig_type=std_logic lab=stack1}
C {lab_pin.sym} 7020 230 0 0 {name=lmstack2b sig_type=std_logic lab=stack2}
C {lab_pin.sym} 6980 200 0 0 {name=lmstack2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7020 200 0 0 {name=lmstack2w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7000 400 0 0 {name=MSTACK3 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 370 0 0 {name=lmstack3t sig_type=std_logic lab=stack2}
C {lab_pin.sym} 7020 430 0 0 {name=lmstack3b sig_type=std_logic lab=stack3}
C {lab_pin.sym} 6980 400 0 0 {name=lmstack3g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7020 400 0 0 {name=lmstack3w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7000 600 0 0 {name=MSTACK4 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 570 0 0 {name=lmstack4t sig_type=std_logic lab=stack3}
C {lab_pin.sym} 7020 630 0 0 {name=lmstack4b sig_type=std_logic lab=stack}
C {lab_pin.sym} 6980 600 0 0 {name=lmstack4g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7020 600 0 0 {name=lmstack4w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 0 0 0 {name=MDIODE1 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 -30 0 0 {name=lmdiode1t sig_type=std_logic lab=VDD}
C {lab_pin.sym} 7220 30 0 0 {name=lmdiode1b sig_type=std_logic lab=diode1}
C {lab_pin.sym} 7180 0 0 0 {name=lmdiode1g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7220 0 0 0 {name=lmdiode1w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 200 0 0 {name=MDIODE2 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 170 0 0 {name=lmdiode2t sig_type=std_logic lab=diode1}
C {lab_pin.sym} 7220 230 0 0 {name=lmdiode2b sig_type=std_logic lab=diode2}
C {lab_pin.sym} 7180 200 0 0 {name=lmdiode2g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7220 200 0 0 {name=lmdiode2w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 400 0 0 {name=MDIODE3 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 370 0 0 {name=lmdiode3t sig_type=std_logic lab=diode2}
C {lab_pin.sym} 7220 430 0 0 {name=lmdiode3b sig_type=std_logic lab=diode3}
C {lab_pin.sym} 7180 400 0 0 {name=lmdiode3g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7220 400 0 0 {name=lmdiode3w sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 7200 600 0 0 {name=MDIODE4 W=2 L=16 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7220 570 0 0 {name=lmdiode4t sig_type=std_logic lab=diode3}
C {lab_pin.sym} 7220 630 0 0 {name=lmdiode4b sig_type=std_logic lab=diode}
C {lab_pin.sym} 7180 600 0 0 {name=lmdiode4g sig_type=std_logic lab=VBP}
C {lab_pin.sym} 7220 600 0 0 {name=lmdiode4w sig_type=std_logic lab=VDD}
T {four vbp units in series give each branch about 250 na} 6960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1000 0 0 {name=MSTACKA W=240 L=4 nf=20 mult=1 ad=34.8 as=38.28 pd=245.8 ps=270.4 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 970 0 0 {name=lmstackat sig_type=std_logic lab=stack}
C {lab_pin.sym} 7020 1030 0 0 {name=lmstackab sig_type=std_logic lab=mid}
C {lab_pin.sym} 6980 1000 0 0 {name=lmstackag sig_type=std_logic lab=stack}
C {lab_pin.sym} 7020 1000 0 0 {name=lmstackaw sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 7000 1200 0 0 {name=MSTACKB W=240 L=4 nf=20 mult=1 ad=34.8 as=38.28 pd=245.8 ps=270.4 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 7020 1170 0 0 {name=lmstackbt sig_type=std_logic lab=mid}
C {lab_pin.sym} 7020 1230 0 0 {name=lmstackbb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6980 1200 0 0 {name=lmstackbg sig_type=std_logic lab=mid}
C {lab_pin.sym} 7020 1200 0 0 {name=lmstackbw sig_type=std_logic lab=VSS}
T {two stacked diodes put stack about 1.3 diode voltages above diode, a voltage that falls with temperature} 6960 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 7600 0 0 0 {name=RUP W=0.35 L=1400 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 -30 0 0 {name=lrupt sig_type=std_logic lab=stack}
C {lab_pin.sym} 7600 30 0 0 {name=lrupb sig_type=std_logic lab=GATE}
C {lab_pin.sym} 7580 0 0 0 {name=lrupw sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 7600 200 0 0 {name=RLIFT W=0.35 L=79 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 170 0 0 {name=lrliftt sig_type=std_logic lab=GATE}
C {lab_pin.sym} 7600 230 0 0 {name=lrliftb sig_type=std_logic lab=diode}
C {lab_pin.sym} 7580 200 0 0 {name=lrliftw sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 7600 400 0 0 {name=RDROP W=0.35 L=25.8 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 370 0 0 {name=lrdropt sig_type=std_logic lab=diode}
C {lab_pin.sym} 7600 430 0 0 {name=lrdropb sig_type=std_logic lab=pedestal}
C {lab_pin.sym} 7580 400 0 0 {name=lrdropw sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 7600 600 0 0 {name=RDOWN W=0.35 L=1000 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 7600 570 0 0 {name=lrdownt sig_type=std_logic lab=pedestal}
C {lab_pin.sym} 7600 630 0 0 {name=lrdownb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 7580 600 0 0 {name=lrdownw sig_type=std_logic lab=VSS}
T {matched xhigh_po segments lift the unit gates by 79/1479 of stack - diode, so the lsb holds at the poly corners and falls 1.43 times from -20 c to 85 c} 7640 -80 0 0 0.2 0.2 {}
T {the currents above and below diode are near equal, so the poly corner barely moves the diode current} 7640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 1000 0 0 {name=MREF W=2.2 L=4 nf=1 mult=73 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8420 970 0 0 {name=lmreft sig_type=std_logic lab=diode}
C {lab_pin.sym} 8420 1030 0 0 {name=lmrefb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8380 1000 0 0 {name=lmrefg sig_type=std_logic lab=diode}
C {lab_pin.sym} 8420 1000 0 0 {name=lmrefw sig_type=std_logic lab=VSS}
T {73 units in parallel against one unit set the lsb near 6.6 na at ss, -20 c and 4.6 na at ss, 85 c} 8360 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2000 0 0 {name=MPED W=2.2 L=4 nf=1 mult=58 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8420 1970 0 0 {name=lmpedt sig_type=std_logic lab=pedcasc}
C {lab_pin.sym} 8420 2030 0 0 {name=lmpedb sig_type=std_logic lab=VSS}
C {lab_pin.sym} 8380 2000 0 0 {name=lmpedg sig_type=std_logic lab=pedestal}
C {lab_pin.sym} 8420 2000 0 0 {name=lmpedw sig_type=std_logic lab=VSS}
T {58 units in parallel on the lower tap sink about 120 to 150 na from xs, rising with temperature as the replica's excess over the detector does} 8360 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8400 2900 0 0 {name=MPEDC W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 8420 2870 0 0 {name=lmpedct sig_type=std_logic lab=XS}
C {lab_pin.sym} 8420 2930 0 0 {name=lmpedcb sig_type=std_logic lab=pedcasc}
C {lab_pin.sym} 8380 2900 0 0 {name=lmpedcg sig_type=std_logic lab=cascode}
C {lab_pin.sym} 8420 2900 0 0 {name=lmpedcw sig_type=std_logic lab=VSS}
T {cascode holds the pedestal's drain} 8360 2820 0 0 0.2 0.2 {}
T {unit w/l 2.2/4 sits in weak inversion at 4 to 7 na, so its current follows the lift over n u_t} 1000 1120 0 0 0.2 0.2 {}
T {about 1 mohm and 2 pf keep the switches' kicks off vbn} 5660 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 2400 0 0 {name=MCALU W=2.2 L=4 nf=1 mult=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 2370 0 0 {name=lcalut sig_type=std_logic lab=unitcal}
C {lab_pin.sym} 2820 2430 0 0 {name=lcalub sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 2400 0 0 {name=lcalug sig_type=std_logic lab=GATE}
C {lab_pin.sym} 2820 2400 0 0 {name=lcaluw sig_type=std_logic lab=VSS}
T {one unit beside the stack sets the trip a whole lsb of current above the floor, so no dac step stands in the threshold's margin} 2760 2280 0 0 0.2 0.2 {}
