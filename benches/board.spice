* application circuit: antenna resistance, dc block, series inductor of q 35, pad and esd
* lmatch resonates with 75 fF and the 62.5 to 65.4 fF that tune.sp reads at the macro input over the corners,
* centred between the corners and kept at every corner
* vblock reads the current into the gate through the blocking capacitor

.subckt board ant rfin lmatch=30.37n
rant ant a1 25
vblock a1 a1i 0
cblock a1i a2 22p
lseries a2 a3 {lmatch}
rloss a3 rfin {6.28318531*2.45g*lmatch/35}
cpad rfin 0 75f
.ends board
