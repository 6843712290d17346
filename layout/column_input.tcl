cellname rename (UNNAMED) column_input
load column_input

# DEVICE SIZES
set small {w 1 l 0.15 nf 1}
set pass_n {w 1 l 0.15 nf 1}    ;# lvt, so the pass gate conducts at mid-rail at 1.62 V and -20 C
set pass_p {w 1 l 0.35 nf 1}    ;# shortest pfet_01v8_lvt
set long {w 0.42 l 8 nf 1}
set unit {w 4.93 l 4.93}    ;# four of these model 0.2% above one 10 x 10 um unit

# SELECT SLICES
# One slice a ramp bus, pfets above the VDD rail and nfets below the VSS rail.
# The two small devices of each type share a guard ring edge, so the
# transmission gate gets its body through its neighbour. A small ring may not
# partly overlap a long one (Magic wants contacts of subcells to overlap
# exactly), so those pairs are spaced apart and joined on local interconnect.
set slice_pitch 11.5
set yPB 0.0
set yPA 3.19
set yPT 5.85
set yNT 9.94
set yNB 12.51
set yNA 15.61
set yBar 7.95
set yBottom -2.0

# track offsets from the slice centre
set tSel -2.3
set tRsel -1.6
set tRamp 1.6
set tOn 2.3
set tB 3.0

for {set k 0} {$k < 4} {incr k} {
    set xc [expr {5.0 + $k * $slice_pitch}]

    place MP${k}B pfet_01v8 $xc $yPB {*}$long viagb 100
    place MP${k}A pfet_01v8 $xc $yPA {*}$small
    place MP${k}T pfet_01v8_lvt $xc $yPT {*}$pass_p
    place MN${k}T nfet_01v8_lvt $xc $yNT {*}$pass_n
    place MN${k}B nfet_01v8 $xc $yNB {*}$small
    place MN${k}A nfet_01v8 $xc $yNA {*}$long viagt 100

    # guard rings
    rect li [expr {$xc - 0.6}] [expr {$yPB + 1.0}] [expr {$xc - 0.43}] [expr {$yPA - 1.3}]
    rect nwell [expr {$xc - 1.055}] [expr {$yPB + 1.2}] [expr {$xc + 1.055}] [expr {$yPA - 1.5}]
    rect li [expr {$xc - 0.6}] [expr {$yNB + 1.3}] [expr {$xc - 0.43}] [expr {$yNA - 1.0}]

    # unused lower gate contacts, widened for metal1 area
    foreach y [list $yPA $yPT] {
        rect m1 [expr {$xc - 0.2}] [expr {$y - 0.935}] [expr {$xc + 0.2}] [expr {$y - 0.705}]
    }
    foreach y [list $yNB $yNT] {
        rect m1 [expr {$xc - 0.2}] [expr {$y - 0.89}] [expr {$xc + 0.2}] [expr {$y - 0.66}]
    }

    # sources to guard rings
    foreach y [list $yPB $yNA] {
        rect li [expr {$xc - 4.72}] [expr {$y - 0.085}] [expr {$xc - 4.14}] [expr {$y + 0.085}]
    }
    foreach y [list $yPA $yNB] {
        rect li [expr {$xc - 0.79}] [expr {$y - 0.085}] [expr {$xc - 0.22}] [expr {$y + 0.085}]
    }

    set xSel [expr {$xc + $tSel}]
    set xRsel [expr {$xc + $tRsel}]
    set xRamp [expr {$xc + $tRamp}]
    set xOn [expr {$xc + $tOn}]
    set xB [expr {$xc + $tB}]

    # inverter SEL to sel_b
    via1 $xSel [expr {$yNA + 0.485}]
    wire m1 0.17 [expr {$xc + 4.1}] $yNA $xB $yNA
    via1 $xB $yNA
    wire m1 0.17 $xc [expr {$yPA + 0.82}] $xSel [expr {$yPA + 0.82}]
    via1 $xSel [expr {$yPA + 0.82}]
    wire m1 0.17 [expr {$xc + 0.22}] $yPA $xB $yPA
    via1 $xB $yPA

    # inverter sel_b to sel_on
    wire m1 0.17 $xc [expr {$yNB + 0.775}] $xB [expr {$yNB + 0.775}]
    via1 $xB [expr {$yNB + 0.775}]
    wire m1 0.17 [expr {$xc + 0.22}] $yNB $xOn $yNB
    via1 $xOn $yNB
    via1 $xB [expr {$yPB + 0.53}]
    wire m1 0.17 [expr {$xc + 4.1}] $yPB $xOn $yPB
    via1 $xOn $yPB

    # transmission gate
    foreach y [list $yNT $yPT] {
        wire m1 0.17 [expr {$xc - 0.22}] $y $xRsel $y
        via1 $xRsel $y
        wire m1 0.17 [expr {$xc + 0.22}] $y $xRamp $y
        via1 $xRamp $y
    }
    wire m1 0.17 $xc [expr {$yNT + 0.775}] $xOn [expr {$yNT + 0.775}]
    via1 $xOn [expr {$yNT + 0.775}]
    wire m1 0.17 $xc [expr {$yPT + 0.82}] $xB [expr {$yPT + 0.82}]
    via1 $xB [expr {$yPT + 0.82}]

    # tracks
    wire m2 0.32 $xSel $yBottom $xSel [expr {$yNA + 0.485}]
    wire m2 0.32 $xRsel $yPT $xRsel $yNT
    via2 $xRsel $yBar
    wire m2 0.32 $xRamp $yBottom $xRamp $yNT
    wire m2 0.32 $xOn $yPB $xOn $yNB
    wire m2 0.32 $xB [expr {$yPB + 0.53}] $xB $yNA

    set bottom [expr {$yBottom - 0.16}]
    pin SEL$k m2 [expr {$xSel - 0.16}] $bottom [expr {$xSel + 0.16}] [expr {$bottom + 0.32}] [expr {8 + $k}]
    pin RAMP$k m2 [expr {$xRamp - 0.16}] $bottom [expr {$xRamp + 0.16}] [expr {$bottom + 0.32}] [expr {4 + $k}]
}

# RAILS
set xLeft [expr {5.0 - 4.69}]
set xRight [expr {5.0 + 3 * $slice_pitch + 4.69}]
rect m1 $xLeft [expr {$yPB - 1.155}] $xRight [expr {$yPB - 0.925}]
rect m1 $xLeft [expr {$yNA + 0.88}] $xRight [expr {$yNA + 1.11}]
pin VDD m1 $xLeft [expr {$yPB - 1.155}] [expr {$xLeft + 1.0}] [expr {$yPB - 0.925}] 1
pin VSS m1 $xLeft [expr {$yNA + 0.88}] [expr {$xLeft + 1.0}] [expr {$yNA + 1.11}] 2

# COUPLING CAPACITORS
# Four units each of C_P and C_R in two rows (P R R P over R P P R), with a
# ring of dummy units whose plates are shorted together and tied to VSS.
# Each unit's own bottom plate tap on metal4 is left unused: the bottom plates
# are reached from metal2 under the plate, and the top plates meet on metal5
# through metal4 bridges between the two rows. Magic refuses via4 over the
# capacitor's own via3 array, so the via4 cuts sit in the 2 um gap between
# rows. The pitch keeps every capacitor 1.34 um from its neighbour's plate
# (capm.11).
set pitch_x 8.0
set pitch_y 7.33
set xa 4.4
set ya 20.4
set pattern {{} {P R R P} {R P P R} {}}

set xPix [expr {$xa - 3.395 - 0.8}]
set xRselJoin [expr {$xa + 5 * $pitch_x + 3.395 + 0.8}]

for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [expr {$xa + $c * $pitch_x}]
        set y [expr {$ya + $r * $pitch_y}]
        set core [expr {$r >= 1 && $r <= 2 && $c >= 1 && $c <= 4}]
        if {$core} {
            set which [lindex $pattern $r [expr {$c - 1}]]
            place C${which}_${r}_${c} cap_mim_m3_1 $x $y {*}$unit
            if {$which eq "P"} {
                via2 [expr {$x + 2.4}] [expr {$y - 1.0}]
            } else {
                via2 [expr {$x + 2.4}] [expr {$y + 1.0}]
            }
        } else {
            place CD_${r}_${c} cap_mim_m3_1 $x $y {*}$unit
            rect m4 [expr {$x + 1.5}] [expr {$y - 2.27}] [expr {$x + 2.95}] [expr {$y + 2.27}]    ;# plates shorted
            if {$c < 5 && ($r == 0 || $r == 3)} {
                rect m3 [expr {$x + 3.395}] [expr {$y - 2.665}] [expr {$x + $pitch_x - 3.395}] [expr {$y + 2.665}]
            }
            if {$r < 3 && ($c == 0 || $c == 5)} {
                rect m3 [expr {$x - 3.395}] [expr {$y + 2.665}] [expr {$x + 3.395}] [expr {$y + $pitch_y - 2.665}]
            }
        }
    }
}

# bottom plate lines
foreach r {1 2} {
    set y [expr {$ya + $r * $pitch_y}]
    set row [lindex $pattern $r]
    set lastP [lindex [lsearch -all $row P] end]
    set firstR [lsearch $row R]
    set xP [expr {$xa + ($lastP + 1) * $pitch_x + 2.4}]
    set xR [expr {$xa + ($firstR + 1) * $pitch_x + 2.4}]
    wire m2 0.37 $xPix [expr {$y - 1.0}] $xP [expr {$y - 1.0}]
    wire m2 0.37 $xR [expr {$y + 1.0}] $xRselJoin [expr {$y + 1.0}]
}
set yPix1 [expr {$ya + $pitch_y - 1.0}]
set yPix2 [expr {$ya + 2 * $pitch_y - 1.0}]
wire m2 0.37 $xPix $yPix1 $xPix $yPix2
pin PIX m2 [expr {$xPix - 0.185}] $yPix1 [expr {$xPix + 0.185}] $yPix2 3

# RSEL from the mux to the capacitor bottom plates
wire m3 0.4 [expr {5.0 + $tRsel}] $yBar $xRselJoin $yBar
wire m2 0.37 $xRselJoin $yBar $xRselJoin [expr {$ya + 2 * $pitch_y + 1.0}]
via2 $xRselJoin $yBar
pin RSEL m3 [expr {$xRselJoin - 0.2}] [expr {$yBar - 0.2}] [expr {$xRselJoin + 0.2}] [expr {$yBar + 0.2}] 12

# dummy ring to VSS
set xTie [expr {$xa + 2.4}]
via2 $xTie $ya
wire m2 0.32 $xTie [expr {$yNA + 0.995}] $xTie $ya
via1 $xTie [expr {$yNA + 0.995}]

# top plates
set yX [expr {$ya + 1.5 * $pitch_y}]
for {set c 1} {$c <= 4} {incr c} {
    set x [expr {$xa + $c * $pitch_x}]
    rect m4 [expr {$x - 3.0}] [expr {$ya + $pitch_y + 2.2}] [expr {$x + 1.54}] [expr {$ya + 2 * $pitch_y - 2.2}]
    via4 [expr {$x - 0.73}] $yX
}
set xX [expr {$xa + $pitch_x - 0.73}]
wire m5 1.6 $xX $yX [expr {$xa + 4 * $pitch_x - 0.73}] $yX
pin X m5 [expr {$xX - 0.8}] [expr {$yX - 0.8}] [expr {$xX + 0.8}] [expr {$yX + 0.8}] 13
