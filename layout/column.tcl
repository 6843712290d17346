set out build/layout
file mkdir $out
snap internal
source layout/draw.tcl
source layout/column_input.tcl

# DEVICE SIZES
set switch {w 0.42 l 0.15}
set pswitch {w 1 l 0.15}
set xswitch {w 0.42 l 1}         ;# XMS1
set xdummy {w 0.42 l 0.5}        ;# XMS5
set pair {w 4 l 2 viagb 100}     ;# half of XMI1, XMI2, XMJ1, XMJ2
set mirror {w 1 l 4}             ;# XMB2 to XMB5 unit
set preload {w 0.42 l 5}         ;# XMLX, XMLR
set stageload {w 0.42 l 6.25}    ;# XMKX, XMKR
set replica {w 0.42 l 18}        ;# XMR
set sink {w 0.5 l 8}             ;# XMB1
set mos_cap {w 0.8 l 1}          ;# XMCX, XMCR
set oos 10                       ;# OOS capacitor side
set edge 3                       ;# dummy capacitor width
set strap 25.5                   ;# supply straps, VSS left and VDD right

# INPUT PAIR ROW
# Four halves in ABBA order with their well, source bar and tail net. Returns the drains of
# the first device and of the second.
proc abba_pair {first second y yTail} {
    global pair dy
    place ${first}A pfet_01v8_lvt -6 $y {*}$pair
    place ${second}A pfet_01v8_lvt -2 $y {*}$pair
    place ${second}B pfet_01v8_lvt 2 $y {*}$pair
    place ${first}B pfet_01v8_lvt 6 $y {*}$pair
    rect nwell -7.98 [expr {$y - 3.095}] 7.98 [expr {$y + 3.095}]
    wire m1 0.23 -7.69 [bar ${first}A] 7.69 [bar ${first}A]
    net $yTail [list [term ${first}A s $dy] [term ${second}A d $dy] [term ${second}B s $dy] \
        [term ${first}B d $dy] [list 0 [bar ${first}A]]]
    return [list [list [term ${first}A d $dy] [term ${first}B s $dy]] \
        [list [term ${second}A s $dy] [term ${second}B d $dy]]]
}

cellname rename (UNNAMED) comparator
load comparator

# AUTO-ZERO SWITCH ON X
set yS -4.4
place MS5 nfet_01v8 -1.4 $yS {*}$xdummy viagb 100
place MS1 nfet_01v8 1.6 $yS {*}$xswitch viagb 100
wire m1 0.23 -25.5 [bar MS5] 3.0 [bar MS1]

# PREAMP PAIR
# ABBA row, sources outside on the A halves and inside on the B halves
set dy -1.0
set yQ -9.6
set yTail -13.2
lassign [abba_pair MI1 MI2 $yQ $yTail] outx outr

set yX -6.1
set yVref -6.9
net $yX [list [term MS5 s] [term MS5 d] [term MS1 s] [term MI1A g] [term MI1B g]] {0}
net $yVref [list [term MS1 d] [term MI2A g] [term MI2B g]] {-20.2 20.2}

set yOutX -14.0
set yOutR -14.8

# TAIL SOURCE AND OUTPUT CAPACITORS
set yB -15.8
place MB3 pfet_01v8 0 $yB {*}$mirror nf 8 botc 0 viagb 100
set yPbias [gatebar MB3]
set tail {}
foreach k {1 3 5 7} { lappend tail [term MB3 $k] }
foreach k {0 2 4 6 8} { tiedown MB3 $k }
net $yTail $tail
set yMc -16.9
place MCX pfet_01v8 -21.5 $yMc {*}$mos_cap botc 0 viagb 100
place MCR pfet_01v8 21.5 $yMc {*}$mos_cap botc 0 viagb 100
foreach name {MCX MCR} { tiedown $name s; tiedown $name d }
rect nwell -23.48 -17.395 23.48 -14.205
wire m1 0.23 -17.8 [bar MB3] 25.5 [bar MB3]
wire m1 0.23 -23.2 [bar MCX] -17.8 [bar MCX]
wire m1 0.23 17.8 [bar MCR] 25.5 [bar MCR]
wire m1 0.23 -17.8 [bar MCX] -17.8 [bar MB3]
wire m1 0.23 17.8 [bar MCR] 17.8 [bar MB3]
lappend outx [term MCX g]
lappend outr [term MCR g]

# PREAMP LOADS
set yL -19.3
set pitch 2.6
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$yL - $k * $pitch}]
    set extra [expr {$k == 4 ? {viagb 100} : {}}]
    place MLX$k nfet_01v8 -5 $y {*}$preload {*}$extra
    place MLR$k nfet_01v8 5 $y {*}$preload {*}$extra
}
foreach k {0 1 2 3} {
    set side [expr {$k % 2 ? "l" : "r"}]
    set other [expr {$k % 2 ? "r" : "l"}]
    link MLX$k MLX[expr {$k + 1}] $side
    link MLR$k MLR[expr {$k + 1}] $other
}
tiedown MLX4 d
tiedown MLR4 s
set yLow [expr {$yL - 4 * $pitch}]
foreach x {-5 5} { wire m1 0.23 $x [expr {$yL + 0.485}] $x [expr {$yLow - 0.485}] }
place MS2 nfet_01v8 0 $yL {*}$switch
lappend outx [term MLX0 s] [term MS2 s]
lappend outr [term MLR0 d] [term MS2 d]
net $yOutX $outx
net $yOutR $outr

# bias sink, clear of the output capacitor well
place MB1 nfet_01v8 14.5 [expr {$yL - $pitch}] {*}$sink viagb 100
tiedown MB1 s

# LOAD BIAS AND CONTROL LINES AT THE TOP
set yNload -18.0
set yEq -20.6
set yPbiasB -12.4
set yAzB -2.4
set yAzOn -1.6
net $yNload [list [term MLX0 g] [term MLR0 g]] {-24.3}
via2 -24.3 $yNload
net $yEq [list [term MS2 gb]] {19.8}
net $yAzB [list [term MS5 g]] {-18.9}
net $yAzOn [list [term MS1 g]] {-19.8}
net $yPbiasB [list [list 16.0 $yPbias]] {24.3}
net -23.0 [list [term MB1 d]] {24.3}
via2 24.3 -23.0
set ibias [term MB1 g]
via1 {*}$ibias
wire m2 0.26 {*}$ibias [lindex $ibias 0] -20.3

# OOS CAPACITORS
# C1 C2 over C4 C5, x side on the left, inside a ring of narrow dummies.
# Bottom plates are reached from metal2 underneath. Each top plate leaves
# through a metal4 tab into the 2 um gap below it, where a via4 takes it to a
# metal5 run out over the dummy column.
set xCap 6.55
set yC1 -42.4
set yC2 -54.8
set xDummy 16.12
set yDummy 8.9
proc mim {name x y w l} {
    place $name cap_mim_m3_1 $x $y w $w l $l
}
proc short {x y w l} {
    rect m4 [expr {$x + $w / 2.0 - 0.965}] [expr {$y - $l / 2.0 + 0.195}] \
        [expr {$x + $w / 2.0 + 0.485}] [expr {$y + $l / 2.0 - 0.195}]
}
mim C1 -$xCap $yC1 $oos $oos
mim C2 $xCap $yC1 $oos $oos
mim C4 -$xCap $yC2 $oos $oos
mim C5 $xCap $yC2 $oos $oos
set dummies {}
foreach y [list [expr {$yC1 + $yDummy}] [expr {$yC2 - $yDummy}]] {
    foreach x [list -$xDummy $xDummy] { lappend dummies [list $x $y $edge $edge] }
    foreach x [list -$xCap $xCap] { lappend dummies [list $x $y $oos $edge] }
}
foreach y [list $yC1 $yC2] {
    foreach x [list -$xDummy $xDummy] { lappend dummies [list $x $y $edge $oos] }
}
set i 0
foreach dummy $dummies {
    mim CD$i {*}$dummy
    short {*}$dummy
    incr i
}
# dummy bottom plates joined on metal3 and taken to VSS
foreach y [list [expr {$yC1 + $yDummy}] [expr {$yC2 - $yDummy}]] {
    rect m3 -14.0 [expr {$y - 1.0}] 14.0 [expr {$y + 1.0}]
}
foreach x [list -$xDummy $xDummy] {
    rect m3 [expr {$x - 1.0}] [expr {$yC2 - $yDummy}] [expr {$x + 1.0}] [expr {$yC1 + $yDummy}]
}
wire m3 0.6 -$strap [expr {$yC1 + $yDummy}] -16.0 [expr {$yC1 + $yDummy}]
via2 -$strap [expr {$yC1 + $yDummy}]

# bottom plates
foreach {x ytrack yplate} [list [expr {5.2 - $xCap}] $yOutX $yC1 [expr {5.2 + $xCap}] $yOutR $yC1] {
    via2 $x $ytrack
    wire m2 0.26 $x $ytrack $x $yplate
    via2 $x $yplate
}

# top plates
set xTab 8.0
set xIn 21.5
set xLatch 23.5
foreach {sign yc xrun} [list -1 $yC1 $xIn 1 $yC1 $xIn -1 $yC2 $xLatch 1 $yC2 $xLatch] {
    set x [expr {$sign * $xTab}]
    set y [expr {$yc - 6.2}]
    rect m4 [expr {$x - 0.6}] [expr {$yc - 4.6}] [expr {$x + 0.6}] $y
    via4 $x $y
    wire m5 1.6 $x $y [expr {$sign * $xrun}] $y
    via4 [expr {$sign * $xrun}] $y
}

# OOS SWITCHES
set yVrefLine 20.2
set yAzoLine 21.0
foreach {sign yc xrun name} [list -1 $yC1 $xIn MS3 1 $yC1 $xIn MS4 -1 $yC2 $xLatch MS6 1 $yC2 $xLatch MS7] {
    set y [expr {$yc - 8.6}]
    place $name nfet_01v8 [expr {$sign * 22.0}] $y {*}$switch viagb 100
    set inner [expr {$sign < 0 ? "d" : "s"}]
    set outer [expr {$sign < 0 ? "s" : "d"}]
    net [expr {$y - 0.9}] [list [term $name $outer]] [list [expr {$sign * $xrun}]]
    via3 [expr {$sign * $xrun}] [expr {$y - 0.9}]
    net [expr {$y - 1.7}] [list [term $name $inner]] [list [expr {$sign * $yVrefLine}]]
    via2 [expr {$sign * $yVrefLine}] [expr {$y - 1.7}]
    net [expr {$y + 1.2}] [list [term $name g]] [list [expr {$sign * $yAzoLine}]]
    via2 [expr {$sign * $yAzoLine}] [expr {$y + 1.2}]
    if {$sign < 0} {
        wire m1 0.23 -$strap [bar $name] -21.0 [bar $name]
    }
}

# SECOND STAGE PAIR
# The row keeps room at x = -11 for an equalising switch on gain_x and gain_r.
set yJ -70.8
set yTail2 -74.2
lassign [abba_pair MJ1 MJ2 $yJ $yTail2] gainr gainx
set yInX -67.3
set yInR -68.1
net $yInX [list [term MJ1A g] [term MJ1B g]] [list -$xIn]
via3 -$xIn $yInX
wire m4 0.4 -$xIn $yInX -$xIn [expr {$yC1 - 6.2}]
net $yInR [list [term MJ2A g] [term MJ2B g]] [list $xIn]
via3 $xIn $yInR
wire m4 0.4 $xIn $yInR $xIn [expr {$yC1 - 6.2}]

set yGainX -75.0
set yGainR -75.8
set yPbiasP -73.4

# second stage tail and mirror diodes
set yP2 -77.0
place MB5 pfet_01v8 0 $yP2 {*}$mirror nf 4 botc 0 viagb 100
place MB4 pfet_01v8 -13 $yP2 {*}$mirror botc 0 viagb 100
place MB2 pfet_01v8 13 $yP2 {*}$mirror botc 0 viagb 100
rect nwell -15.98 [expr {$yP2 - 1.595}] 15.98 [expr {$yP2 + 1.595}]
set ygate5 [gatebar MB5]
net $yTail2 [list [term MB5 1] [term MB5 3]]
foreach k {0 2 4} { tiedown MB5 $k }
tiedown MB4 s
tiedown MB2 s
wire m1 0.23 -15.69 [bar MB5] $strap [bar MB5]
net $yPbiasP [list [list 2.145 $ygate5] [term MB2 g] [term MB2 d] [term MB4 g]] [list 24.3]
wire m2 0.26 24.3 $yPbiasB 24.3 $yPbiasP
via2 24.3 $yPbiasB
via2 24.3 $yPbiasP

# gain nodes to C4 and C5
foreach {x ytrack yplate} [list [expr {5.2 - $xCap}] $yGainX $yC2 [expr {5.2 + $xCap}] $yGainR $yC2] {
    via2 $x $ytrack
    wire m2 0.26 $x $ytrack $x $yplate
    via2 $x $yplate
}

# SECOND STAGE LOADS AND REPLICA
set yK -80.5
for {set k 0} {$k < 5} {incr k} {
    set y [expr {$yK - $k * $pitch}]
    set extra [expr {$k == 4 ? {viagb 100} : {}}]
    place MKX$k nfet_01v8 -14.3 $y {*}$stageload {*}$extra
    place MKR$k nfet_01v8 14.3 $y {*}$stageload {*}$extra
}
for {set k 0} {$k < 8} {incr k} {
    set y [expr {$yK - $k * $pitch}]
    set extra [expr {$k == 7 ? {viagb 100} : {}}]
    place MR$k nfet_01v8 0 $y {*}$replica {*}$extra
}
foreach k {0 1 2 3} {
    set side [expr {$k % 2 ? "l" : "r"}]
    set other [expr {$k % 2 ? "r" : "l"}]
    link MKX$k MKX[expr {$k + 1}] $side
    link MKR$k MKR[expr {$k + 1}] $other
}
foreach k {0 1 2 3 4 5 6} {
    link MR$k MR[expr {$k + 1}] [expr {$k % 2 ? "l" : "r"}]
}
tiedown MKX4 d
tiedown MKR4 s
tiedown MR7 s
foreach {x n} {-14.3 5 14.3 5 0 8} {
    wire m1 0.23 $x [expr {$yK + 0.485}] $x [expr {$yK - ($n - 1) * $pitch - 0.485}]
}
wire m1 0.23 [strip MR0 0] $yK 0 $yK
lappend gainx [term MKX0 s]
lappend gainr [term MKR0 d]
net $yGainX $gainx [list [expr {5.2 - $xCap}]]
net $yGainR $gainr [list [expr {5.2 + $xCap}]]

# second stage equalising switch, drain on the C5 plate line, gate from the
# eq_on riser
set xTapR [expr {5.2 + $xCap}]
place MS8 nfet_01v8 [expr {$xTapR - 0.48}] $yJ {*}$switch viagb 100
set drain [term MS8 d]
via1 {*}$drain
set source [term MS8 s]
drop $source $yGainX
wire m3 0.4 0 $yGainX [lindex $source 0] $yGainX
set gate [term MS8 g]
via1 {*}$gate
via2 {*}$gate
wire m3 0.4 {*}$gate 19.8 [lindex $gate 1]
via3 19.8 [lindex $gate 1]
set yNloadK -79.1
net $yNloadK [list [term MKX0 g] [term MR0 g] [term MKR0 g] [term MB4 d]] {-24.3}
wire m2 0.26 -24.3 $yNload -24.3 $yNloadK
via2 -24.3 $yNloadK
wire m1 0.23 -$strap [bar MKX4] -10.4 [bar MKX4]
wire m1 0.23 -$strap [bar MR7] 9.7 [bar MR7]
wire m1 0.23 10.4 [bar MKR4] 18.2 [bar MKR4]
wire m1 0.23 -$strap [bar MLX4] -1.7 [bar MLX4]
wire m1 0.23 1.7 [bar MLR4] 8.3 [bar MLR4]
wire m1 0.23 8.3 [bar MLR4] 18.5 [bar MLR4]
wire m1 0.23 18.5 [bar MLR4] 18.5 [bar MB1]
wire m1 0.23 -1.7 [bar MLX4] 1.7 [bar MLX4]
wire m1 0.23 -10.4 [bar MKX4] -10.4 [bar MR7]
wire m1 0.23 10.4 [bar MKR4] 10.4 [bar MR7]
wire m1 0.23 9.7 [bar MR7] 10.4 [bar MR7]

# LATCH
set yBarP -106.7
set yBarN -116.7
proc prow {w} { global yBarP; expr {$yBarP + $w / 2.0 + 0.83} }
proc nrow {w} { global yBarN; expr {$yBarN + $w / 2.0 + 0.785} }
set latchpair {w 2 l 1 nf 2 botc 0 viagb 100}    ;# XMA1, XMA2 as two fingers
place MT pfet_01v8 0 [prow 1] w 1 l 0.5 viagb 100
place MA1 pfet_01v8 -3.6 [prow 2] {*}$latchpair
place MA2 pfet_01v8 3.6 [prow 2] {*}$latchpair
foreach name {MA1 MA2} {
    gatebar $name
    lassign [dict get $devices $name] x y
    rect m1 [expr {$x - 1.125}] [expr {$y + 1.025}] [expr {$x + 1.125}] [expr {$y + 1.52}]
}
place MC1 pfet_01v8 -7.6 [prow 2] w 2 l 0.5 viagb 100
place MC2 pfet_01v8 7.6 [prow 2] w 2 l 0.5 viagb 100
place MC3 nfet_01v8 -7.6 [nrow 1] w 1 l 0.5 viagb 100
place MC4 nfet_01v8 7.6 [nrow 1] w 1 l 0.5 viagb 100
foreach {name x} {MZ3 -3.6 MZ1 -1.2 MZ2 1.2 MZ4 3.6} {
    place $name nfet_01v8 $x [nrow 0.42] {*}$switch viagb 100
}
tiedown MT s
tiedown MC3 s
tiedown MC4 d
tiedown MZ3 s
tiedown MZ1 s
tiedown MZ2 d
tiedown MZ4 d

# inverter column: gate and output each one metal2 line from p to n
proc column {p n x pw pn {out d}} {
    place $p pfet_01v8 $x [prow $pw] w $pw l 0.15 viagb 100
    place $n nfet_01v8 $x [nrow $pn] w $pn l 0.15 viagb 100
    set rail [expr {$out eq "d" ? "s" : "d"}]
    tiedown $p $rail
    tiedown $n $rail
    shared $p $n gb g
    shared $p $n $out $out
}
proc shared {p n tp tn} {
    set a [term $p $tp]
    set b [term $n $tn]
    via1 {*}$a
    via1 {*}$b
    wire m2 0.26 {*}$a {*}$b
    return [lindex $a 0]
}
column MPBX1 MNBX1 -10.4 0.42 0.42
column MPBX2 MNBX2 -12.8 0.42 0.42
column MPBR1 MNBR1 10.4 0.42 0.42 s
column MPBR2 MNBR2 12.8 0.42 0.42 s
column MPCLK MNCLK -15.2 1 0.42
set xC1g [shared MC1 MC3 gb g]
set xC1d [shared MC1 MC3 d d]
set xC2g [shared MC2 MC4 gb g]
set xC2s [shared MC2 MC4 s s]

# Every latch track and drop has a mirror image, because a fraction of a
# femtofarad more clock coupling on one regenerating node shifts the
# comparator by millivolts. s_x and s_r cross the centre line, so they take
# two tracks between grounded metal3 shields, and the s_r drop from MZ2 runs
# on up to the s_x track to match the one from MZ1.
set yLt -107.5
set yP -108.3
set yClk -109.1
set yShieldS -109.9
set ySx -110.7
set ySr -111.5
set yShieldR -112.3
set yInv -113.1
net $yLt [list [term MT d] [term MA1 0] [term MA1 2] [term MA2 0] [term MA2 2]]
net $yP [list [term MA1 1] [term MC1 s] [term MZ3 d]]
net $yP [list [term MA2 1] [term MC2 d] [term MZ4 s]]
foreach sign {-1 1} {
    rect m2 [expr {$sign * 3.12}] [expr {$yP - 0.185}] [expr {$sign * 3.6}] [expr {$yP + 0.185}]
}
net $yClk [list [term MT gb] [term MZ1 g] [term MZ2 g] [term MZ3 g] [term MZ4 g]] {-14.72 14.72}
via2 -14.72 $yClk
net $ySx [list [term MZ1 d]] [list $xC1d $xC2g -10.4]
foreach x [list $xC1d $xC2g -10.4] { via2 $x $ySx }
net $ySr [list [term MZ2 s]] [list $xC2s $xC1g 10.4]
foreach x [list $xC2s $xC1g 10.4] { via2 $x $ySr }
set xs [lindex [term MZ2 s] 0]
wire m2 0.26 $xs $ySr $xs $ySx
pad m2 $xs $ySx 0.185
foreach y [list $yShieldS $yShieldR] {
    wire m3 0.4 -$strap $y 11.2 $y
    via2 -$strap $y
}
foreach {a b} {-9.92 -12.8 9.92 12.8} {
    via2 $a $yInv
    via2 $b $yInv
    wire m3 0.4 $a $yInv $b $yInv
}
rect nwell -16.08 [expr {$yBarP - 0.265}] 16.08 [expr {[prow 4] + 3.095}]
wire m1 0.23 -16.0 $yBarP $strap $yBarP
wire m1 0.23 -$strap $yBarN 16.0 $yBarN

# latch inputs from the top plates
set yLatchIn -100.5
net $yLatchIn [list [term MA1 g]] [list -$xLatch]
net $yLatchIn [list [term MA2 g]] [list $xLatch]
foreach sign {-1 1} {
    via3 [expr {$sign * $xLatch}] $yLatchIn
    wire m4 0.4 [expr {$sign * $xLatch}] $yLatchIn [expr {$sign * $xLatch}] [expr {$yC2 - 6.2}]
}

set yLatchBarN $yBarN

# OUTPUT LATCH AND CONTROL
set yBarP -120.7
set yBarN -130.7
set names {AZA AZB AZOA AZOB EQA EQB Q1 Q2 QB2 QB1 OUT}
set i 0
foreach name $names {
    set x [expr {-10.8 + 2.3 * $i}]
    set px($name) $x
    incr i
    if {[string match Q* $name]} continue
    column MP$name MN$name $x 1 0.42
}
foreach {p n x} [list MPQ1 MNQ1 $px(Q1) MPQ2 MNQ2 $px(Q2) MPQB2 MNQB2 $px(QB2) MPQB1 MNQB1 $px(QB1)] {
    place $p pfet_01v8 $x [prow 1] w 1 l 0.15 viagb 100
    place $n nfet_01v8 $x [nrow 0.42] w 0.42 l 0.15 viagb 100
    shared $p $n gb g
}
tiedown MPQ1 s
tiedown MNQ1 s
tiedown MNQ2 s
tiedown MPQB1 d
tiedown MNQB1 d
tiedown MNQB2 d
set a [term MPQ1 d]
set b [term MPQ2 s]
wire m1 0.23 {*}$a {*}$b
set a [term MPQB1 s]
set b [term MPQB2 d]
wire m1 0.23 {*}$a {*}$b
set xHold [shared MPQ2 MNQ2 d d]
set xHoldB [shared MPQB2 MNQB2 s s]
rect nwell -12.0 [expr {$yBarP - 0.265}] 13.4 [expr {[prow 1] + 1.595}]
wire m1 0.23 -12.0 $yBarP $strap $yBarP
wire m1 0.23 -$strap $yBarN 13.4 $yBarN

set xOut(AZA) -10.32
foreach name {AZA AZB AZOA AZOB EQA EQB OUT} { set xOut($name) [expr {$px($name) + 0.48}] }
set yHold -121.5
set yHoldB -122.3
set yRbuf -123.1
set yXbuf -123.9
set yAzb -124.7
set yAzo -125.5
set yEqb -126.3
set yAzOnL -127.1
set yAzoOn -127.9
set yEqOn -128.7
net $yHold [list [term MNQ1 d]] [list $xHold $px(QB2)]
foreach x [list $xHold $px(QB2)] { via2 $x $yHold }
net $yHoldB [list [term MNQB1 s]] [list $xHoldB $px(Q2) $px(OUT)]
foreach x [list $xHoldB $px(Q2) $px(OUT)] { via2 $x $yHoldB }
foreach {y x1 x2} [list $yRbuf 13.28 $px(Q1) $yXbuf -12.32 $px(QB1)] {
    via2 $x1 $y
    via2 $x2 $y
    wire m3 0.4 $x1 $y $x2 $y
}
# r_buf leaves the mirrored buffer at 12.32 and steps out past the output inverter
set yStep [expr {$yLatchBarN - 0.9}]
wire m2 0.26 12.32 [expr {$yLatchBarN + 0.995}] 12.32 $yStep
via2 12.32 $yStep
wire m3 0.4 12.32 $yStep 13.28 $yStep
via2 13.28 $yStep
wire m2 0.26 13.28 $yStep 13.28 $yRbuf
wire m2 0.26 -12.32 [expr {$yLatchBarN + 0.995}] -12.32 $yXbuf
foreach {a b y} [list $xOut(AZA) $px(AZB) $yAzb $xOut(AZOA) $px(AZOB) $yAzo $xOut(EQA) $px(EQB) $yEqb] {
    via2 $a $y
    via2 $b $y
    wire m3 0.4 $a $y $b $y
}

# control lines up the sides
foreach {xfrom y xline ytop} [list $xOut(AZA) $yAzb -18.9 $yAzB $xOut(AZB) $yAzOnL -19.8 $yAzOn \
        $xOut(EQB) $yEqOn 19.8 $yEq] {
    via2 $xfrom $y
    wire m3 0.4 $xfrom $y $xline $y
    riser $xline $y $ytop
}
via2 $xOut(AZOB) $yAzoOn
wire m3 0.4 -$yAzoLine $yAzoOn $yAzoLine $yAzoOn
foreach sign {-1 1} {
    set x [expr {$sign * $yAzoLine}]
    via2 $x $yAzoOn
    wire m2 0.26 $x $yAzoOn $x [expr {$yC1 - 7.4}]
    set x [expr {$sign * $yVrefLine}]
    via2 $x $yVref
    wire m2 0.26 $x $yVref $x [expr {$yC2 - 10.7}]
}

# supply straps
foreach x [list -$strap $strap] {
    wire m2 0.8 $x 0 $x [expr {$yBarN - 0.2}]
}
foreach {x y} [list -$strap [bar MS5] -$strap [bar MLX4] -$strap [bar MKX4] -$strap [bar MR7] \
        -$strap -116.7 -$strap -130.7 $strap [bar MB3] $strap [bar MCR] $strap [bar MB5] \
        $strap -106.7 $strap -120.7 -$strap [bar MS3] -$strap [bar MS6]] {
    via1 [expr {$x < 0 ? $x + 0.25 : $x - 0.25}] $y
}

# X ENTRY
via3 0 $yX
wire m4 0.4 0 $yX 0 -0.5

# COLUMN
# column_input is flipped so that its capacitor array faces the comparator.
set xCentre 24.4
set yFlip 46.56
proc flip {y} { global yFlip; expr {$yFlip - $y} }
load column
box 0 0 0 0
getcell column_input v child 0 0 parent 0um ${yFlip}um
box 0 0 0 0
getcell comparator child 0 0 parent ${xCentre}um 0um

via4 $xCentre -0.5
wire m5 1.6 $xCentre -0.5 $xCentre [flip $yX]

set xVss [expr {$xCentre - $strap}]
set xVdd [expr {$xCentre + $strap}]
set yVssIn [flip [expr {$yNA + 0.995}]]
set yVddIn [flip [expr {$yPB - 1.04}]]
wire m2 0.8 $xVss 0 $xVss $yVssIn
wire m2 0.8 $xVdd 0 $xVdd $yVddIn
via1 [expr {$xVss + 0.25}] $yVssIn
via1 [expr {$xVdd - 0.25}] $yVddIn
wire m1 0.23 $xVss $yVssIn $xLeft $yVssIn
wire m1 0.23 $xRight $yVddIn $xVdd $yVddIn

# PORTS
proc terminal {name layer x y half index} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    pin $name $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $index
}
terminal VDD m2 $xVdd -10 0.4 1
terminal VSS m2 $xVss -10 0.4 2
terminal IBIAS m2 [expr {$xCentre + 14.5}] -20.43 0.13 3
terminal VREF m3 $xCentre $yVref 0.2 4
terminal PIX m2 $xPix [flip [expr {($yPix1 + $yPix2) / 2.0}]] 0.185 5
for {set k 0} {$k < 4} {incr k} {
    set xc [expr {5.0 + $k * $slice_pitch}]
    terminal RAMP$k m2 [expr {$xc + $tRamp}] [flip $yBottom] 0.16 [expr {6 + $k}]
    terminal SEL$k m2 [expr {$xc + $tSel}] [flip $yBottom] 0.16 [expr {10 + $k}]
}
set yLogic -125.0
terminal AZ m2 [expr {$xCentre + $px(AZA)}] $yLogic 0.13 14
terminal AZO m2 [expr {$xCentre + $px(AZOA)}] $yLogic 0.13 15
terminal EQ m2 [expr {$xCentre + $px(EQA)}] $yLogic 0.13 16
terminal CLK m2 [expr {$xCentre - 15.2}] -113.0 0.13 17
terminal CMP m2 [expr {$xCentre + $xOut(OUT)}] $yLogic 0.13 18
terminal X m5 $xCentre 5.0 0.8 19
terminal RSEL m3 $xRselJoin [flip $yBar] 0.2 20

# WRITE
select top cell
expand
cd $out
writeall force
gds write column.gds
load column_input
gds write column_input.gds
load column
