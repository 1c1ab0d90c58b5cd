# run from the project root; the layout goes to $LAYOUT_DIR (default build/layout)

# magic loads a cell from disk when a file of that name exists, so start from an empty folder
set folder build/layout
if {[info exists ::env(LAYOUT_DIR)]} {
    set folder $::env(LAYOUT_DIR)
}
file mkdir $folder
cd $folder
foreach stale [glob -nocomplain *.mag *.gds] {
    file delete $stale
}
drc off
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# m1 to m2; the m1 pad is stretched along m1dir (v or h)
proc via1 {x y m1dir} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$m1dir eq "v"} {
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    } else {
        rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    }
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# m2 track to m3 spine
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.19}] [expr {$x + 0.2}] [expr {$y + 0.19}]
}

proc track {x1 x2 y} {
    rect m2 $x1 [expr {$y - 0.13}] $x2 [expr {$y + 0.13}]
}

proc spine {x y1 y2} {
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
}

# p+ substrate strip, contacted up to m1
proc tap {x1 y1 x2 y2} {
    rect psd $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set c [expr {($y1 + $y2) / 2.0}]
        rect psc [expr {$x1 + 0.2}] [expr {$c - 0.085}] [expr {$x2 - 0.2}] [expr {$c + 0.085}]
        rect li [expr {$x1 + 0.12}] [expr {$c - 0.085}] [expr {$x2 - 0.12}] [expr {$c + 0.085}]
        rect mcon [expr {$x1 + 0.3}] [expr {$c - 0.085}] [expr {$x2 - 0.3}] [expr {$c + 0.085}]
        rect m1 [expr {$x1 + 0.12}] [expr {$c - 0.165}] [expr {$x2 - 0.12}] [expr {$c + 0.165}]
    } else {
        set c [expr {($x1 + $x2) / 2.0}]
        rect psc [expr {$c - 0.085}] [expr {$y1 + 0.2}] [expr {$c + 0.085}] [expr {$y2 - 0.2}]
        rect li [expr {$c - 0.085}] [expr {$y1 + 0.12}] [expr {$c + 0.085}] [expr {$y2 - 0.12}]
        rect mcon [expr {$c - 0.085}] [expr {$y1 + 0.3}] [expr {$c + 0.085}] [expr {$y2 - 0.3}]
        rect m1 [expr {$c - 0.165}] [expr {$y1 + 0.12}] [expr {$c + 0.165}] [expr {$y2 - 0.12}]
    }
}

proc label_at {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

# unit: two fingers of 7.75 um around a shared drain. It is painted, not generated,
# because the generator centres each finger on the 5 nm grid and so draws 0.78 um.
# The diffusion contacts cover only the middle 2 um of each finger: their strips beside
# the gate were the largest share of the wiring at GS, and at 1 uA the diffusion beyond
# them drops well under a millivolt.
load det_unit
rect ndiff -1.215 -3.875 1.215 3.875
foreach x {-0.925 0.15} {
    rect poly $x -4.005 [expr {$x + 0.775}] 4.315
}
rect poly -0.15 3.95 0.15 4.315
foreach x {-1.07 0 1.07} {
    rect ndiffc [expr {$x - 0.085}] -1.04 [expr {$x + 0.085}] 1.04
    rect li [expr {$x - 0.085}] -1.12 [expr {$x + 0.085}] 1.12
    rect viali [expr {$x - 0.085}] -1.04 [expr {$x + 0.085}] 1.04
    rect m1 [expr {$x - 0.115}] -1.1 [expr {$x + 0.115}] 1.1
}
rect polycont -0.845 4.065 -0.23 4.235
rect polycont 0.23 4.065 0.845 4.235
rect li -0.925 4.065 0.925 4.235
rect viali -0.845 4.065 -0.23 4.235
rect viali 0.23 4.065 0.845 4.235
rect m1 -0.905 4.035 0.905 4.355

# sources joined in a bar below the fingers
rect m1 -1.185 -4.345 -0.955 -1.0
rect m1 0.955 -4.345 1.185 -1.0
rect m1 -1.185 -4.345 1.185 -4.115

# dummy: the same unit with its drain tied to gate and source
load det_dummy
place det_unit 0 0
rect m1 -0.115 1.0 0.115 4.055
rect m1 -0.115 -4.135 0.115 -1.0

# tia input pair from the kit's generator
box 0 0 0 0
set input_pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 1 nf 10 guard 0 topc 1 botc 0 full_metal 1]

load det_core
set pitch 3.2
set row 10.5
set gate 4.195
set link 0.9
set xs 0
set xr -0.9

proc at {position} {
    global pitch
    return [expr {$position * $pitch}]
}

proc active {x y} {
    global gate
    place det_unit $x $y
    via1 $x [expr {$y + $gate}] h
}

# source bar down to the tap strip below the row
proc grounded {x y} {
    rect m1 [expr {$x - 0.5}] [expr {$y - 5.3}] [expr {$x + 0.5}] [expr {$y - 4.3}]
}

proc dummy {x y} {
    place det_dummy $x $y
    grounded $x $y
}

# drain of the unit at xd to the nearer source strip of the unit at xs
proc link {xd xs y} {
    global link
    set strip [expr {$xs > $xd ? $xs - 1.07 : $xs + 1.07}]
    via1 $xd [expr {$y + $link}] v
    via1 $strip [expr {$y + $link}] v
    track [expr {min($xd, $strip) - 0.18}] [expr {max($xd, $strip) + 0.18}] [expr {$y + $link}]
}

# array in pitches: stacks A and D on half pitches in the outer rows, B and C either
# side of the detector, so that each level of the stacks is point-symmetric about it
foreach position {-4.5 -3.5 -2.5 2.5 3.5 4.5} {
    dummy [at $position] $row
    dummy [at $position] -$row
}
dummy [at -5] 0
dummy [at 5] 0

set stacks [list \
    A $row {-1.5 -0.5 0.5 1.5} \
    B 0 {-4 -3 -2 -1} \
    C 0 {4 3 2 1} \
    D -$row {1.5 0.5 -0.5 -1.5}]
foreach {stack y positions} $stacks {
    foreach position $positions {
        active [at $position] $y
    }
    grounded [at [lindex $positions 0]] $y
    foreach lower [lrange $positions 0 2] upper [lrange $positions 1 3] {
        link [at $lower] [at $upper] $y
    }
}

active 0 0
grounded 0 0

# replica gates; the top row is split at the centre, so that only one link passes under GS
track [expr {[at -2.5] - 0.2}] [expr {[at -0.5] + 0.18}] [expr {$row + $gate}]
track [expr {[at 0.5] - 0.18}] [expr {[at 2.5] + 0.2}] [expr {$row + $gate}]
track [expr {[at -4] - 0.18}] [expr {[at -1] + 0.18}] $gate
track [expr {[at 1] - 0.18}] [expr {[at 4] + 0.18}] $gate
track [expr {[at -2.5] - 0.2}] [expr {[at 2.5] + 0.2}] [expr {-$row + $gate}]
foreach x [list [at -2.5] [at 2.5]] {
    foreach y [list $row 0 -$row] {
        via2 $x [expr {$y + $gate}]
    }
    spine $x [expr {-$row + $gate - 0.2}] [expr {$row + $gate + 0.2}]
}
spine [at -2.5] -16.9 [expr {-$row + $gate}]

# replica drains, joined in the bottom row
via1 [at 1.5] [expr {$row + $xr}] v
via1 [at -1] $xr v
via1 [at 1] $xr v
via1 [at -1.5] [expr {-$row + $xr}] v
track [expr {[at -1.5] - 0.2}] [expr {[at 1.5] + 0.2}] [expr {-$row + $xr}]
track [expr {[at -1.5] - 0.2}] [expr {[at -1] + 0.18}] $xr
foreach {x y} [list [at -1.5] [expr {-$row + $xr}] [at 1.5] [expr {-$row + $xr}] \
        [at -1.5] $xr [at 1.5] $xr [at 1.5] [expr {$row + $xr}]] {
    via2 $x $y
}
spine [at -1.5] [expr {-$row + $xr - 0.2}] [expr {$xr + 0.2}]
spine [at 1.5] [expr {-$row + $xr - 0.2}] [expr {$row + $xr + 0.2}]

# detector gate up to the top edge on m4, which halves its coupling to the top row
via2 0 $gate
rect m3 -0.21 [expr {$gate - 0.3}] 0.21 [expr {$gate + 0.3}]
rect via3 -0.16 [expr {$gate - 0.16}] 0.16 [expr {$gate + 0.16}]
rect m4 -0.165 [expr {$gate - 0.165}] 0.165 16.6

via1 0 $xs v

# tia input pair: fingers S S R R R R S S between two dummies, drains shared in pairs
set px 25.7
set py -4.1
proc finger {i} {
    global px
    return [expr {$px - 5.805 + 1.29 * $i}]
}
proc region {k} {
    global px
    return [expr {$px - 6.45 + 1.29 * $k}]
}
place $input_pair $px $py

foreach {i y} [list 1 $xs 2 $xs 3 $xr 4 $xr 5 $xr 6 $xr 7 $xs 8 $xs] {
    set x [finger $i]
    rect m1 [expr {$x - 0.15}] [expr {$py + 2.505}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    via1 $x $y v
}
rect m1 [expr {[region 0] - 0.115}] [expr {$py + 2.2}] [expr {[finger 0] - 0.1}] [expr {$py + 2.735}]
rect m1 [expr {[finger 9] + 0.1}] [expr {$py + 2.2}] [expr {[region 10] + 0.115}] [expr {$py + 2.735}]
foreach k {0 1 3 5 7 9 10} {
    set x [region $k]
    rect m1 [expr {$x - 0.115}] [expr {$py - 3.5}] [expr {$x + 0.115}] [expr {$py - 2.6}]
}

set ys [expr {$py - 0.5}]
set yr [expr {$py - 1.7}]
foreach k {2 8} { via1 [region $k] $ys v }
foreach k {4 6} { via1 [region $k] $yr v }
track [expr {[region 2] - 0.18}] 34.2 $ys
track [expr {[region 4] - 0.18}] 34.2 $yr

track -0.18 [expr {[finger 8] + 0.18}] $xs
track [expr {[at 1] - 0.18}] [expr {[finger 6] + 0.18}] $xr

# guard ring with strips between the rows, and the pair's ring beside it
set bottom [expr {-$row - 5.7}]
set top [expr {$row + 5.4}]
foreach y [list $bottom -5.7 4.8 [expr {$row + 4.8}]] {
    tap -18.42 $y 18.42 [expr {$y + 0.6}]
}
tap -18.42 $bottom -17.82 $top
tap 17.82 $bottom 18.42 $top
tap 17.82 [expr {$py - 3.9}] 33.5 [expr {$py - 3.3}]
tap 17.82 0.8 33.5 1.4
tap 32.9 [expr {$py - 3.9}] 33.5 1.4

label_at GS m4 0 16.4
label_at GR m3 [at -2.5] -16.7
label_at XS m2 18.9 $xs
label_at XR m2 18.9 $xr
label_at YS m2 34.0 $ys
label_at YR m2 34.0 $yr
label_at VSS m1 -18.12 [expr {$bottom + 0.3}]

select top cell
writeall force det_core det_unit det_dummy $input_pair
gds write det_core.gds
quit -noprompt
