# device sizes of the schematic: total width and length in um, fingers
array set size {
    XM1  {10 2 1}
    XM2  {1 2 1}
    XM3  {40 2 4}
    XM4  {40 1.5 4}
    XM5  {40 1.5 4}
    XM6  {8 12 2}
    XM7  {8 12 2}
    XM8  {1.2 6 1}
    XM9  {1.2 6 1}
    XM10 {7.2 2 1}
    XM11 {14.4 1.5 1}
    XM12 {4 12 1}
    XM13 {5.6 2 1}
    XM14 {5.6 2 1}
    XM15 {2 2 1}
    XM16 {2 2 1}
    XM17 {2 2 1}
    XM18 {2 2 1}
    XM19 {1.2 6 1}
    XM20 {10 2 2}
    XM21 {10 2 2}
    XM22 {4 1 1}
    XM23 {4 1 1}
}
# Miller capacitor w and l, nulling resistor w and l, in um
set miller {16 16}
set nulling {0.5 35}

# the routing below wires these finger counts only
foreach {name fingers} {XM3 even XM4 even XM6 2 XM20 2} {
    set count [lindex $size($name) 2]
    if {$fingers eq "even" ? $count % 2 : $count != $fingers} {
        error "$name: $count fingers are not wired by this script"
    }
}
foreach {one other} {XM4 XM5 XM6 XM7 XM8 XM9 XM13 XM14 XM15 XM17 XM16 XM18 XM20 XM21 XM22 XM23} {
    if {$size($one) ne $size($other)} {
        error "$one and $other must be equal"
    }
}
foreach name {XM1 XM2 XM8 XM10 XM11 XM12 XM13 XM15 XM16 XM19 XM22} {
    if {[lindex $size($name) 2] != 1} {
        error "$name: only one finger is wired by this script"
    }
}

set top cowrie_opamp
drc off
cellname create $top
load $top
box values 0 0 0 0

proc snap {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set upper [snap [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${upper}um
    paint $layer
}

proc finger {name} {
    global size
    lassign $size($name) width length fingers
    return [list [expr {$width / double($fingers)}] $length $fingers]
}

# centres of a generated cell's labels, which are then erased so that no two
# flattened instances carry the same net name
proc labels {cell names} {
    global top
    load $cell
    select top cell
    set frame [box values]
    set found {}
    foreach name $names {
        box values -1000um -1000um -1000um -1000um
        findlabel $name
        set spot [box values]
        if {[lindex $spot 0] <= -999} {
            error "no label $name in $cell"
        }
        lappend found [lrange $spot 0 1]
    }
    box values {*}$frame
    erase labels
    load $top
    return [list $frame $found]
}

# an instance moved to {left|right|centre x} and {bottom|top y} of its frame;
# returns the frame and the named labels' centres
proc place {name where level names} {
    global known
    select cell $name
    set frame [box values]
    set wide [expr {[lindex $frame 2] - [lindex $frame 0]}]
    set high [expr {[lindex $frame 3] - [lindex $frame 1]}]
    lassign $where anchor x
    switch $anchor {
        left {set left $x}
        right {set left [expr {$x - $wide}]}
        centre {set left [expr {$x - $wide / 2.0}]}
    }
    lassign $level anchor y
    switch $anchor {
        bottom {set bottom $y}
        top {set bottom [expr {$y - $high}]}
    }
    move to [snap $left]um [snap $bottom]um
    select cell $name
    set frame [box values]
    set cell [instance list celldef $name]
    if {![info exists known($cell)]} {
        set known($cell) [labels $cell $names]
    }
    lassign $known($cell) own points
    set found {}
    foreach point $points {
        lappend found [list [expr {[lindex $point 0] + [lindex $frame 0] - [lindex $own 0]}] \
            [expr {[lindex $point 1] + [lindex $frame 1] - [lindex $own 1]}]]
    }
    return [list $frame $found]
}

# a transistor from the kit's generator with its gate contacts on the top or
# bottom side; keeps its frame, drain and source columns, gates and gate pad
proc mos {name type width length fingers where level side} {
    global geometry
    set contacts [expr {$side eq "top" ? {topc 1 botc 0} : {topc 0 botc 1}}]
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $width l $length nf $fingers m 1 \
        {*}$contacts conn_gates 0 guard 0 doports 1
    set names [expr {$fingers == 1 ? {D S G} : {D0 S1 G0}}]
    lassign [place $name $where $level $names] frame points
    lassign $points first second pad
    set pitch [expr {[lindex $second 0] - [lindex $first 0]}]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [snap [expr {[lindex $first 0] + $k * $pitch}]]
        if {$k < $fingers} {
            lappend gates [snap [expr {[lindex $first 0] + ($k + 0.5) * $pitch}]]
        }
    }
    set geometry($name) [dict create frame $frame columns $columns gates $gates \
        middle [snap [lindex $first 1]] half [expr {$width / 2.0}] pad [snap [lindex $pad 1]]]
}

proc frame {name} {
    global geometry
    return [dict get $geometry($name) frame]
}

proc left {name} {
    return [lindex [frame $name] 0]
}

proc right {name} {
    return [lindex [frame $name] 2]
}

proc bottom {name} {
    return [lindex [frame $name] 1]
}

proc upper {name} {
    return [lindex [frame $name] 3]
}

proc column {name k} {
    global geometry
    return [lindex [dict get $geometry($name) columns] $k]
}

proc gate {name k} {
    global geometry
    return [lindex [dict get $geometry($name) gates] $k]
}

proc middle {name} {
    global geometry
    return [dict get $geometry($name) middle]
}

proc pad {name} {
    global geometry
    return [dict get $geometry($name) pad]
}

# lowest and highest y on a drain or source column where a via can land
proc span {name} {
    global geometry
    set reach [expr {[dict get $geometry($name) half] - 0.3}]
    return [list [expr {[middle $name] - $reach}] [expr {[middle $name] + $reach}]]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    rect m3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$x + 0.145}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.245}] [expr {$x + 0.15}] [expr {$y + 0.245}]
    rect m3 [expr {$x - 0.245}] [expr {$y - 0.15}] [expr {$x + 0.245}] [expr {$y + 0.15}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.15}] [expr {$y - 0.245}] [expr {$x + 0.15}] [expr {$y + 0.245}]
    rect m5 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# metal1 up to metal4 over a tap
proc stack {x y} {
    via1 $x $y
    rect m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    via2 $x $y
    via3 $x $y
}

# metal2 up to topmetal1
proc topstack {x y} {
    via2 $x $y
    via3 $x $y
    via4 $x $y
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
}

# horizontal metal3 track, vertical metal4 line with a via3 at each end
proc track {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.15}]
}

proc line {x y1 y2} {
    rect m4 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.25}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.25}]
    via3 $x $y1
    via3 $x $y2
}

# drain or source column k on a metal3 track at y; outside the diffusion the
# column's metal2 is extended to the track
proc tie {name k y} {
    set x [column $name $k]
    lassign [span $name] low high
    if {$y < $low} {
        rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $low
    } elseif {$y > $high} {
        rect m2 [expr {$x - 0.1}] $high [expr {$x + 0.1}] $y
    }
    via2 $x $y
}

# drain or source column k down or up to a tap row in metal1
proc tap {name k y} {
    set x [column $name $k]
    lassign [span $name] low high
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$y < $low ? $low : $high}]
    via1 $x $y
}

# gates on a metal3 track at y, each by a metal2 stub from its contact
proc gatetie {name y {gates {}}} {
    global geometry
    if {$gates eq {}} {
        set gates [lsearch -all [dict get $geometry($name) gates] *]
    }
    foreach k $gates {
        set x [gate $name $k]
        rect m2 [expr {$x - 0.1}] [pad $name] [expr {$x + 0.1}] $y
        via2 $x $y
    }
}

# metal4 landed on a drain or source column inside the diffusion
proc land {name k y} {
    set x [column $name $k]
    via2 $x $y
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    via3 $x $y
}

proc ptap {x1 y x2} {
    rect psc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect psd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
}

proc ntap {x1 y x2} {
    rect nsc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect nsd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y - 0.13}] [expr {$x2 + 0.05}] [expr {$y + 0.13}]
}

proc pin {name layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# pmos row, input pair in the middle
set gap 0.4
# wells on different nets (NW.b1)
set well_gap 1.8
lassign [finger XM4] width length fingers
mos XPAIR pmos $width $length [expr {2 * $fingers}] {centre 0} {bottom 0} top
mos XDUML pmos $width $length 1 [list right [left XPAIR]] {bottom 0} top
mos XDUMR pmos $width $length 1 [list left [right XPAIR]] {bottom 0} top

lassign [finger XM3] width length fingers
mos XM3A pmos $width $length [expr {$fingers / 2}] [list right [expr {[left XDUML] - $gap}]] {bottom 0} top
mos XM3B pmos $width $length [expr {$fingers / 2}] [list left [expr {[right XDUMR] + $gap}]] {bottom 0} top

# the cmfb sense pairs each sit in a well of their own
set edge [left XM3A]
foreach {name space} [list XM13 $gap XM16 $well_gap XM15 $gap XM20 $well_gap XM1 $gap] {
    mos $name pmos {*}[finger $name] [list right [expr {$edge - $space}]] {bottom 0} top
    set edge [left $name]
}
set edge [right XM3B]
foreach {name space} [list XM14 $gap XM18 $well_gap XM17 $gap XM21 $well_gap XM10 $gap XM11 $gap] {
    mos $name pmos {*}[finger $name] [list left [expr {$edge + $space}]] {bottom 0} top
    set edge [right $name]
}

# nmos rows, the load quad in the middle
set ntap_y -2.2
set ptap_y -3.6
set row1 -4.3
lassign [finger XM6] width length fingers
mos XLOAD1 nmos $width $length 2 {centre 0} [list top $row1] bottom
mos XM22 nmos {*}[finger XM22] [list right [expr {[left XLOAD1] - $gap}]] [list top $row1] bottom
mos XM23 nmos {*}[finger XM23] [list left [expr {[right XLOAD1] + $gap}]] [list top $row1] bottom
set row2 [expr {[bottom XLOAD1] - 2.0}]
mos XLOAD2 nmos $width $length 2 {centre 0} [list top $row2] top
set row3 [expr {[bottom XLOAD2] - 2.0}]
mos XM19 nmos {*}[finger XM19] {centre 0} [list top $row3] top
mos XM8 nmos {*}[finger XM8] [list right [expr {[left XM19] - $gap}]] [list top $row3] top
mos XM9 nmos {*}[finger XM9] [list left [expr {[right XM19] + $gap}]] [list top $row3] top
mos XM2 nmos {*}[finger XM2] [list right [expr {[left XM8] - $gap}]] [list top $row3] top
mos XM12 nmos {*}[finger XM12] [list left [expr {[right XM9] + $gap}]] [list top $row3] top

# pmos row: supply, tail and first-stage outputs strapped in metal3 across the
# diffusion, at heights that follow the finger widths
lassign [span XPAIR] low high
set high [expr {min($high, [lindex [span XM3A] 1])}]
set vdda_y [expr {$low + 0.4}]
set tail_y [snap [expr {$low + 0.38 * ($high - $low)}]]
set midp_y [snap [expr {$low + 0.57 * ($high - $low)}]]
set midn_y [snap [expr {$low + 0.72 * ($high - $low)}]]

set supply {{XM1 0} {XM20 0} {XM20 2} {XM13 1} {XDUML 0} {XDUML 1}
    {XDUMR 0} {XDUMR 1} {XM14 0} {XM21 0} {XM21 2} {XM10 0}}
set tails {}
foreach name {XM3A XM3B} {
    for {set k 0} {$k <= [lindex $size(XM3) 2] / 2} {incr k} {
        lappend [expr {$k % 2 ? "supply" : "tails"}] [list $name $k]
    }
}
foreach pair $supply {
    tie {*}$pair $vdda_y
}
track $vdda_y [column XM1 0] [column XM10 0]

for {set k 0} {$k <= 2 * [lindex $size(XM4) 2]} {incr k 2} {
    lappend tails [list XPAIR $k]
}
foreach pair $tails {
    tie {*}$pair $tail_y
}
track $tail_y [column XM3A 0] [column XM3B end]

# common-centroid pair: units of two fingers around a shared drain, in the order ABBA;
# the units of XM4 (gate inp, drain midp) come first and last
set unit_count [lindex $size(XM4) 2]
foreach side {inp inn} {
    set drains($side) {}
    set fingers_of($side) {}
}
for {set unit 0} {$unit < $unit_count} {incr unit} {
    set side [expr {[string index ABBA [expr {$unit % 4}]] eq "A" ? "inp" : "inn"}]
    lappend drains($side) [expr {2 * $unit + 1}]
    lappend fingers_of($side) [expr {2 * $unit}] [expr {2 * $unit + 1}]
}
set spine_x [expr {abs([column XPAIR [lindex $drains(inp) 0]])}]
foreach k $drains(inp) {
    tie XPAIR $k $midp_y
}
track $midp_y -$spine_x $spine_x
foreach k $drains(inn) {
    tie XPAIR $k $midn_y
}
track $midn_y [column XPAIR [lindex $drains(inn) 0]] $spine_x

tie XM10 1 [middle XM10]
tie XM11 0 [middle XM10]
track [middle XM10] [column XM10 1] [column XM11 0]

# pmos gates; a free track between inp and the bias tracks keeps their coupling
# off the summing nodes
set inn_y [expr {[pad XPAIR] + 0.77}]
set inp_y [expr {$inn_y + 0.6}]
set vb1_y [expr {$inn_y + 1.8}]
set vcm_y [expr {$inn_y + 2.4}]
set vbp_y [expr {$inn_y + 3.0}]
set sense_y [expr {$inn_y + 3.6}]

set reach [gate XPAIR end]
gatetie XPAIR $inn_y $fingers_of(inn)
track $inn_y -$reach $reach
gatetie XPAIR $inp_y $fingers_of(inp)
track $inp_y -$reach $reach

foreach name {XDUML XDUMR} {
    gatetie $name $inn_y
    track $inn_y [gate $name 0] [column $name 0]
    line [column $name 0] $vdda_y $inn_y
}

foreach name {XM1 XM3A XM13 XM3B XM14 XM10} {
    gatetie $name $vb1_y
}
track $vb1_y [gate XM1 0] [gate XM10 0]
foreach name {XM16 XM18 XM11} {
    gatetie $name $vcm_y
}
track $vcm_y [gate XM16 0] [gate XM11 0]
foreach name {XM20 XM21} {
    gatetie $name $vbp_y
}
track $vbp_y [gate XM20 0] [gate XM21 end]

# second-stage outputs to the cmfb sense gates
foreach {name sense} {XM20 XM15 XM21 XM17} {
    gatetie $sense $sense_y
    track $sense_y [column $name 1] [gate $sense 0]
}

# cmfb tails and sense drains below the row, mirrored
set cmtail_y -0.7
set vcmfb_y -1.3
foreach group {{XM15 1 XM16 0 XM13 0} {XM17 0 XM18 1 XM14 1}} {
    set xs {}
    foreach {name k} $group {
        tie $name $k $cmtail_y
        lappend xs [column $name $k]
    }
    track $cmtail_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}
tie XM15 0 $vcmfb_y
tie XM17 1 $vcmfb_y
track $vcmfb_y [column XM15 0] [column XM17 1]

# n-well ties under the pmos row, substrate ties above and below the nmos rows
set west [expr {[left XM1] - 0.6}]
set east [expr {[right XM11] + 0.6}]
set well_bottom [expr {$ntap_y - 0.55}]
set vdda_wells [list [expr {$west - 0.5}] [expr {[left XM15] - $well_gap}] \
    [left XM13] [right XM14] [expr {[right XM17] + $well_gap}] [expr {$east + 0.5}]]
foreach {x1 x2} $vdda_wells {
    rect nwell $x1 $well_bottom $x2 [upper XM11]
    ntap [expr {max($x1 + 0.5, $west)}] $ntap_y [expr {min($x2 - 0.5, $east)}]
}
foreach pair $supply {
    tap {*}$pair $ntap_y
}

# sense pair wells, each tied to its common source
foreach {one other} {XM15 XM16 XM18 XM17} {
    set x1 [left $one]
    set x2 [right $other]
    rect nwell $x1 $well_bottom $x2 [upper $one]
    ntap [expr {$x1 + 0.5}] $ntap_y [expr {$x2 - 0.5}]
}
tap XM16 0 $ntap_y
tap XM18 1 $ntap_y

ptap $west $ptap_y $east
foreach {name k} {XM16 1 XM18 0 XM22 0 XM23 1} {
    tap $name $k $ptap_y
}
set bottom_tap_y [expr {[bottom XM12] - 0.8}]
ptap $west $bottom_tap_y $east
foreach {name k} {XM8 0 XM19 1 XM9 1 XM2 1 XM12 1} {
    tap $name $k $bottom_tap_y
}
stack 0 $ptap_y
stack 0 $bottom_tap_y
line 0 $ptap_y $bottom_tap_y
land XLOAD1 1 [middle XLOAD1]
land XLOAD2 1 [middle XLOAD2]

# load quad: XM6 on the left of the upper row and the right of the lower one
set row1_y -5.2
set row1_mid_y -6.0
set vref_y [expr {[pad XLOAD1] - 0.7}]
set gate_y [expr {$vref_y - 0.8}]
set row2_midp_y [expr {[middle XLOAD2] + 1.0}]
set row2_midn_y [expr {[middle XLOAD2] - 1.0}]

tie XLOAD1 0 $row1_mid_y
track $row1_mid_y [column XLOAD1 0] -$spine_x
tie XLOAD1 2 $row1_mid_y
track $row1_mid_y $spine_x [column XLOAD1 2]
tie XLOAD2 2 $row2_midp_y
track $row2_midp_y -$spine_x [column XLOAD2 2]
tie XLOAD2 0 $row2_midn_y
track $row2_midn_y [column XLOAD2 0] $spine_x

gatetie XLOAD1 $vref_y
gatetie XLOAD2 $vref_y
track $vref_y [gate XLOAD1 0] [column XM11 1]

# second-stage nmos: drain on the output line, gate from the first stage
set out_x [expr {abs([column XM20 1])}]
tie XM22 1 $row1_y
track $row1_y -$out_x [column XM22 1]
tie XM23 0 $row1_y
track $row1_y [column XM23 0] $out_x
gatetie XM22 $gate_y
track $gate_y [gate XM22 0] -$spine_x
gatetie XM23 $gate_y
track $gate_y $spine_x [gate XM23 0]

# bottom row: cmfb loads around their diode, the vb1 sink and the vref diode
set vcmfb_gate_y [expr {[pad XM19] + 0.7}]
set bias_gate_y [expr {$vcmfb_gate_y + 0.6}]
set drain_y [expr {[bottom XM8] - 0.75}]
set resistor_y [expr {$drain_y - 0.6}]

foreach name {XM8 XM19 XM9} {
    gatetie $name $vcmfb_gate_y
}
track $vcmfb_gate_y [gate XM8 0] [gate XM9 0]
gatetie XM12 $bias_gate_y
track $bias_gate_y [gate XM12 0] [column XM11 1]
gatetie XM2 $bias_gate_y
track $bias_gate_y [expr {$west + 1.0}] [gate XM2 0]

tie XM8 1 $resistor_y
tie XM9 0 $resistor_y
tie XM2 0 $drain_y
tie XM12 0 $drain_y
track $drain_y [column XM12 0] [column XM11 1]

# first-stage outputs: one metal4 line a side from the pair down to the bottom row
foreach sign {-1 1} y1 [list $midp_y $midn_y] y2 [list $row2_midp_y $row2_midn_y] {
    set x [expr {$sign * $spine_x}]
    line $x $y1 $resistor_y
    foreach y [list $row1_mid_y $gate_y $y2] {
        via3 $x $y
    }
}

# vcmfb, vb1 and vref lines
set vcmfb_x [column XM19 0]
line $vcmfb_x $vcmfb_y [middle XM19]
land XM19 0 [middle XM19]
via3 $vcmfb_x $vcmfb_gate_y

set vb1_x [column XM1 1]
land XM1 1 [middle XM1]
line $vb1_x $vb1_y $drain_y
track $drain_y $vb1_x [column XM2 0]

set vref_x [column XM11 1]
land XM11 1 [middle XM11]
line $vref_x [middle XM11] $drain_y
via3 $vref_x $vref_y
via3 $vref_x $bias_gate_y

foreach sign {-1 1} name {XM20 XM21} {
    land $name 1 [middle XM20]
    line [expr {$sign * $out_x}] $sense_y $row1_y
}

# Miller capacitors over the outer pmos devices, nulling resistors beside them
lassign $nulling width length
lassign $miller cap_w cap_l
set res_x [expr {max(-$west, $east) + 2.0}]
foreach sign {-1 1} res {XRZ1 XRZ2} cap {XCC1 XCC2} {
    box values 0 0 0 0
    magic::gencell sg13g2::rppd $res w $width l $length m 1 nx 1 bar 0 guard 0 doports 1
    lassign [place $res [list centre [expr {$sign * $res_x}]] {bottom 0} {R1 R2}] frame points
    lassign [lindex $points 1] bottom_x bottom_y
    select cell $res
    move s [snap [expr {$bottom_y - $resistor_y}]]um
    lassign [lindex $points 0] top_x top_y
    set top_y [expr {$top_y - ($bottom_y - $resistor_y)}]
    foreach y [list $top_y $resistor_y] {
        rect m2 [expr {$top_x - 0.2}] [expr {$y - 0.25}] [expr {$top_x + 0.2}] [expr {$y + 0.25}]
    }

    box values 0 0 0 0
    magic::gencell sg13g2::cap_cmim $cap w $cap_w l $cap_l doports 1
    set edge [expr {$sign * ($res_x - 1.5)}]
    lassign [place $cap [list [expr {$sign < 0 ? "left" : "right"}] $edge] \
        [list top [expr {$top_y + 1.65}]] {C1 C2}] frame points
    lassign $frame cap_left cap_bottom cap_right cap_top

    # top plate to the resistor's upper end
    topstack $top_x $top_y
    set plate [expr {$sign < 0 ? $cap_left + 1.8 : $cap_right - 1.8}]
    rect m6 $plate [expr {$top_y - 0.85}] $top_x [expr {$top_y + 0.85}]

    # bottom plate to the output line, in its margin outside the MIM
    via4 [expr {$sign * $out_x}] [expr {$cap_bottom + 0.3}]

    # lower end to the first-stage output
    via2 $bottom_x $resistor_y
    track $resistor_y $bottom_x [column [expr {$sign < 0 ? "XM8" : "XM9"}] [expr {$sign < 0 ? 1 : 0}]]
}

# ports
pin vdda m3 [column XM1 0] $vdda_y
pin vssa m1 [expr {$west + 0.5}] $bottom_tap_y
pin inp m3 0 $inp_y
pin inn m3 0 $inn_y
pin outp m4 -$out_x $vdda_y
pin outn m4 $out_x $vdda_y
pin vcm m3 [gate XM16 0] $vcm_y
pin vbp m3 0 $vbp_y
pin vbn m3 [expr {$west + 1.0}] $bias_gate_y

gds write $top
quit -noprompt
