# device sizes: total width (um), length (um), fingers
array set size {
    XMT  {192  1    24}
    XMI  {9.8  1    2}
    XMD  {4    2    1}
    XMX  {16   2    4}
    XMO  {1    1    1}
    XMQ  {2    0.5  1}
    XMN3 {0.5  0.13 1}
    XMP3 {1    0.13 1}
    XMN4 {1    0.13 1}
    XMP4 {2    0.13 1}
    XMN5 {1    0.13 1}
    XMP5 {2    0.13 1}
}

# space between separate diffusions in a row
set gap 0.5

# wells on different nets (NW.b1)
set well_gap 1.8

# drawing helpers, coordinates in um
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.15
    square m2 $x $y 0.15
    square via1 $x $y 0.1
}

proc via2 {x y} {
    square m2 $x $y 0.15
    square m3 $x $y 0.15
    square via2 $x $y 0.1
}

proc vwire {layer x y1 y2 {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc hwire {layer y x1 x2 {half 0.1}} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc tap {kind x1 x2 y} {
    rect ${kind}sd [expr {$x1 - 0.07}] [expr {$y - 0.15}] [expr {$x2 + 0.07}] [expr {$y + 0.15}]
    rect ${kind}sc $x1 [expr {$y - 0.08}] $x2 [expr {$y + 0.08}]
    rect m1 [expr {$x1 - 0.07}] [expr {$y - 0.18}] [expr {$x2 + 0.07}] [expr {$y + 0.18}]
}

proc label_net {name layer x y {port 0}} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.05}]]
    label $name c $layer
    if {$port > 0} {
        select area label
        port make $port
        select clear
    }
}

# device geometry: the kit's generator draws contacts l + 0.38 apart
proc finger {name} {
    global size
    lassign $size($name) width length fingers
    return [expr {round(double($width) / $fingers * 100.0) / 100.0}]
}

proc length {name} {
    global size
    return [lindex $size($name) 1]
}

proc half_width {name {fingers 0}} {
    global size
    if {$fingers == 0} {
        set fingers [lindex $size($name) 2]
    }
    return [expr {$fingers * ([length $name] + 0.38) / 2.0 + 0.15}]
}

# place one generator cell with its diffusion centred on (x, y)
proc device {inst name type x y args} {
    global size geometry
    set parameters [dict create w [finger $name] l [length $name] nf [lindex $size($name) 2] m 1 guard 0 \
        viagate 0 doports 0 topc 1 botc 1 conn_gates 0 viasrc 100 viadrn 100]
    set parameters [dict merge $parameters [dict create {*}$args]]
    set fingers [dict get $parameters nf]
    set cell [magic::gencell_makecell sg13g2::$type {*}$parameters]
    load cowrie_comparator

    # the generator centres the poly, which reaches further on its contacted side
    set shift 0.0
    if {[dict get $parameters topc] && ![dict get $parameters botc]} {
        set shift -0.095
    } elseif {[dict get $parameters botc] && ![dict get $parameters topc]} {
        set shift 0.095
    }
    set origin_y [um [expr {$y - $shift}]]
    box values [um $x] $origin_y [um $x] $origin_y
    getcell $cell child 0 0
    identify $inst

    set half [expr {[finger $name] / 2.0}]
    dict set geometry $inst [dict create x $x nf $fingers pitch [expr {[length $name] + 0.38}] \
        bottom [expr {$y - $half}] top [expr {$y + $half}]]
}

proc sd {inst k} {
    global geometry
    set g [dict get $geometry $inst]
    return [expr {[dict get $g x] + ($k - [dict get $g nf] / 2.0) * [dict get $g pitch]}]
}

proc gate {inst k} {
    return [expr {([sd $inst $k] + [sd $inst [expr {$k + 1}]]) / 2.0}]
}

proc edge {inst side} {
    global geometry
    return [dict get $geometry $inst $side]
}

# connections from a diffusion or a gate contact
proc source_down {inst k y_rail} {
    rect m1 [expr {[sd $inst $k] - 0.13}] $y_rail [expr {[sd $inst $k] + 0.13}] [expr {[edge $inst bottom] + 0.1}]
}

proc source_up {inst k y_rail} {
    rect m1 [expr {[sd $inst $k] - 0.13}] [expr {[edge $inst top] - 0.1}] [expr {[sd $inst $k] + 0.13}] $y_rail
}

proc drain_up {inst k y_track {via yes}} {
    set x [sd $inst $k]
    vwire m2 $x [expr {[edge $inst top] - 0.1}] [expr {$y_track + 0.15}]
    if {$via == "yes"} {
        via2 $x $y_track
    }
}

proc drain_down {inst k y_track} {
    set x [sd $inst $k]
    vwire m2 $x [expr {$y_track - 0.15}] [expr {[edge $inst bottom] + 0.1}]
    via2 $x $y_track
}

proc gate_up {inst y_track {via yes} {k 0} {shift 0.0}} {
    set x [expr {[gate $inst $k] + $shift}]
    set y_pad [expr {[edge $inst top] + 0.22}]
    via1 $x $y_pad
    vwire m2 $x $y_pad [expr {$y_track + 0.15}]
    if {$via == "yes"} {
        via2 $x $y_track
    }
}

load cowrie_comparator
set geometry [dict create]

# heights, bottom up
set y_vssa 0.3
set n_bottom 1.0

# a takes the lower track, so that b's longer stubs from the latch balance a's coupling to the
# dummies. The tracks are 1 um apart, which cuts their coupling to each other by a third.
set y_track_a [expr {$n_bottom + max([finger XMX], [finger XMD]) + 0.5}]
set y_track_b [expr {$y_track_a + 1.0}]
set pair_bottom [expr {$y_track_b + 1.0}]
set pair_top [expr {$pair_bottom + [finger XMI]}]
set y_pair_low_pad [expr {$pair_bottom - 0.22}]
set y_pair_high_pad [expr {$pair_top + 0.22}]
set y_inp [expr {$y_pair_low_pad - 0.45}]
set y_inn [expr {$y_pair_high_pad + 0.45}]
set y_t [expr {$y_inn + 0.55}]
set t_well_top [expr {$y_t + 0.4}]
set pmos_bottom $pair_bottom
set y_right_vdda [expr {$pmos_bottom + max([finger XMQ], [finger XMP3], [finger XMP4], [finger XMP5]) + 0.6}]
set tail_well_bottom [expr {$t_well_top + $well_gap}]
set y_tail_vdda [expr {$tail_well_bottom + 0.4}]
set tail_bottom [expr {$y_tail_vdda + 0.6}]
set tail_top [expr {$tail_bottom + [finger XMT]}]
set y_vbc [expr {$tail_top + 0.22}]
set y_jog_low [expr {$y_track_a - 0.1}]
set y_jog_high [expr {$y_track_b + 0.05}]

# input pair as A B B A, with a dummy at each end
# the pair's outer drains stand clear of the diode drains below them
set x_diode [expr {$gap / 2.0 + [half_width XMD]}]
set x_pair [expr {max($gap / 2.0 + [half_width XMI], $x_diode + [lindex $size(XMD) 2] * ([length XMD] + 0.38) / 2.0 \
    + 0.55 - [lindex $size(XMI) 2] * ([length XMI] + 0.38) / 2.0)}]
set x_dummy [expr {$x_pair + [half_width XMI] + $gap + [half_width XMI 1]}]
set y_pair [expr {($pair_bottom + $pair_top) / 2.0}]
device XMI_L XMI sg13_lv_pmos -$x_pair $y_pair
device XMI_R XMI sg13_lv_pmos $x_pair $y_pair

# the dummies' inner diffusions are tied on metal1 only, which keeps t's metal2 away from the a drains
device XDUM_L XMI sg13_lv_pmos -$x_dummy $y_pair nf 1 viasrc 0
device XDUM_R XMI sg13_lv_pmos $x_dummy $y_pair nf 1 viadrn 0
set t_well_right [expr {$x_dummy + [half_width XMI 1] + 0.31}]

# diode loads inside, cross-coupled pair outside, mirrored about the centre line
set x_cross [expr {$x_diode + [half_width XMD] + $gap + [half_width XMX]}]
set y_diode [expr {$n_bottom + [finger XMD] / 2.0}]
set y_cross [expr {$n_bottom + [finger XMX] / 2.0}]
device XMD1 XMD sg13_lv_nmos -$x_diode $y_diode botc 0 viasrc 0
device XMD2 XMD sg13_lv_nmos $x_diode $y_diode botc 0 viadrn 0
device XMX1 XMX sg13_lv_nmos -$x_cross $y_cross botc 0 viadrn 0 conn_gates 1
device XMX2 XMX sg13_lv_nmos $x_cross $y_cross botc 0 viadrn 0 conn_gates 1

# second stage, each mirror drain under the drain of its load
set x_mirror_1 [expr {max($x_cross + [half_width XMX] + $gap + [half_width XMO], \
    $t_well_right + $well_gap + 0.31 + [half_width XMQ] + ([length XMO] - [length XMQ]) / 2.0 + 0.1)}]
set x_mirror_2 [expr {$x_mirror_1 + 2 * [half_width XMO] + $gap}]
set x_load_1 [expr {$x_mirror_1 - ([length XMO] - [length XMQ]) / 2.0}]
set x_load_2 [expr {$x_mirror_2 + ([length XMO] - [length XMQ]) / 2.0}]
device XMO1 XMO sg13_lv_nmos $x_mirror_1 [expr {$n_bottom + [finger XMO] / 2.0}] botc 0 viasrc 0
device XMO2 XMO sg13_lv_nmos $x_mirror_2 [expr {$n_bottom + [finger XMO] / 2.0}] botc 0 viadrn 0
device XMQ1 XMQ sg13_lv_pmos $x_load_1 [expr {$pmos_bottom + [finger XMQ] / 2.0}] topc 0 viasrc 0
device XMQ2 XMQ sg13_lv_pmos $x_load_2 [expr {$pmos_bottom + [finger XMQ] / 2.0}] topc 0 viadrn 0

# inverters, source on the left
set x_inverter [expr {$x_mirror_2 + [half_width XMO] + $gap + [half_width XMN3] + 0.3}]
foreach stage {3 4 5} {
    set x_stage($stage) $x_inverter
    device XMN$stage XMN$stage sg13_lv_nmos $x_inverter [expr {$n_bottom + [finger XMN$stage] / 2.0}] \
        botc 0 viadrn 0
    device XMP$stage XMP$stage sg13_lv_pmos $x_inverter [expr {$pmos_bottom + [finger XMP$stage] / 2.0}] \
        topc 0 viadrn 0
    set x_inverter [expr {$x_inverter + 1.2}]
}

set core_left [expr {-$x_cross - [half_width XMX] - 0.31}]
set core_right [expr {$x_stage(5) + [half_width XMP5] + 0.31}]
set right_well_left [expr {$x_load_1 - [half_width XMQ] - 0.31}]

# tail in one row over the rest, in its own vdda well, gate contacts on top
set x_tail [expr {($core_left + $core_right) / 2.0}]
device XMT XMT sg13_lv_pmos $x_tail [expr {($tail_bottom + $tail_top) / 2.0}] botc 0 conn_gates 1 viadrn 0
set tail_left [expr {$x_tail - [half_width XMT]}]
set tail_right [expr {$x_tail + [half_width XMT]}]

# taps and wells
tap p [expr {$core_left + 0.2}] [expr {$core_right - 0.2}] $y_vssa
tap n [expr {$tail_left + 0.15}] [expr {$tail_right - 0.15}] $y_tail_vdda
rect nwell [expr {$tail_left - 0.31}] $tail_well_bottom [expr {$tail_right + 0.31}] [expr {$tail_top + 0.31}]
tap n [expr {-$x_dummy - [half_width XMI 1] + 0.1}] [expr {$x_dummy + [half_width XMI 1] - 0.1}] $y_t
rect nwell -$t_well_right [expr {$pair_bottom - 0.31}] $t_well_right $t_well_top
tap n [expr {$right_well_left + 0.45}] [expr {$core_right - 0.45}] $y_right_vdda
rect nwell $right_well_left [expr {$pmos_bottom - 0.31}] $core_right [expr {$y_right_vdda + 0.4}]

# vdda strap from the right well up to the tail's tap
set x_vdda [expr {$right_well_left + 0.6}]
vwire m1 $x_vdda $y_right_vdda $y_tail_vdda 0.15

# tail: vdda down on the even diffusions, t down on the odd ones to the pair's tie
for {set k 0} {$k <= [lindex $size(XMT) 2]} {incr k} {
    if {$k % 2 == 0} {
        source_down XMT $k $y_tail_vdda
    } else {
        vwire m2 [sd XMT $k] [expr {$tail_bottom + 0.1}] $y_t
    }
}
hwire m2 $y_t [expr {min([sd XMT 1], -$x_dummy - [half_width XMI 1]) - 0.1}] \
    [expr {max([sd XMT [expr {[lindex $size(XMT) 2] - 1}]], $x_dummy + [half_width XMI 1]) + 0.1}] 0.15
hwire m1 $y_vbc [expr {$x_tail - 0.3}] [expr {$x_tail + 0.3}] 0.08

# pair: drains down to the tracks, sources and dummies up to the tie
drain_down XMI_L 0 $y_track_a
drain_down XMI_L 2 $y_track_b
drain_down XMI_R 0 $y_track_b
drain_down XMI_R 2 $y_track_a
foreach x [list [sd XMI_L 1] [sd XMI_R 1] [sd XDUM_L 0] [sd XDUM_R 1]] {
    vwire m2 $x [expr {$pair_top - 0.1}] $y_t
    via1 $x $y_t
}

# pair gates: A fingers from their top contacts, B fingers from their bottom ones
set pad [expr {([length XMI] - 0.14) / 2.0 + 0.05}]
set inn_gates [list [gate XMI_L 0] [gate XMI_R 1]]
set inp_gates [list [gate XMI_L 1] [gate XMI_R 0]]
foreach x $inn_gates {
    vwire m1 $x $y_pair_high_pad $y_inn
    rect m1 [expr {$x - $pad}] [expr {$y_pair_low_pad - 0.14}] [expr {$x + $pad}] [expr {$y_pair_low_pad + 0.08}]
}
foreach x $inp_gates {
    vwire m1 $x $y_inp $y_pair_low_pad
    rect m1 [expr {$x - $pad}] [expr {$y_pair_high_pad - 0.08}] [expr {$x + $pad}] [expr {$y_pair_high_pad + 0.14}]
}
hwire m1 $y_inn [expr {[lindex $inn_gates 0] - $pad}] [expr {[lindex $inn_gates 1] + $pad}]
hwire m1 $y_inp [expr {[lindex $inp_gates 0] - $pad}] [expr {[lindex $inp_gates 1] + $pad}]

# dummy gates strapped to their diffusions, which are on t
foreach inst {XDUM_L XDUM_R} {
    rect m1 [expr {[sd $inst 0] - 0.15}] [expr {[edge $inst top] - 0.35}] [expr {[sd $inst 1] + 0.15}] \
        [expr {$y_pair_high_pad + 0.08}]
    set x [gate $inst 0]
    rect m1 [expr {$x - $pad}] [expr {$y_pair_low_pad - 0.14}] [expr {$x + $pad}] [expr {$y_pair_low_pad + 0.08}]
}

# diode loads and cross-coupled pair
source_down XMD1 1 $y_vssa
source_down XMD2 0 $y_vssa
drain_up XMD1 0 $y_track_a
drain_up XMD2 1 $y_track_b
gate_up XMD1 $y_track_a
gate_up XMD2 $y_track_b
set cross_fingers [lindex $size(XMX) 2]

# sources on the outer diffusions, so a and b carry only the inner drains; the generator
# names the even diffusions drains, so its vias go on the odd ones
for {set k 0} {$k <= $cross_fingers} {incr k} {
    if {$k % 2 == 0} {
        source_down XMX1 $k $y_vssa
        source_down XMX2 $k $y_vssa
    } else {
        drain_up XMX1 $k $y_track_a
        drain_up XMX2 $k $y_track_b
    }
}

# cross gates joined by the generator's metal1 bar, tapped at the middle finger
set middle [expr {$cross_fingers / 2}]
gate_up XMX1 $y_track_b yes $middle
gate_up XMX2 $y_track_a yes [expr {$cross_fingers - 1 - $middle}]

# second stage
source_down XMO1 1 $y_vssa
source_down XMO2 0 $y_vssa

# the gate stubs keep clear of c and o, whose swing would couple back into a and b
gate_up XMO1 $y_track_a yes 0 0.2
gate_up XMO2 $y_track_b yes 0 -0.2

# tracks a and b, of equal length
set track_left [expr {[sd XMX1 0] - 0.15}]
set track_right [expr {[gate XMO2 0] - 0.05}]
hwire m3 $y_track_a $track_left $track_right
hwire m3 $y_track_b $track_left $track_right

# c and o up to the PMOS loads, whose gates meet the drain of XMQ1
set x_c [sd XMO1 0]
set x_o [sd XMO2 1]
vwire m2 $x_c [expr {[edge XMO1 top] - 0.1}] [expr {[edge XMQ1 bottom] + 0.1}]
vwire m2 $x_o [expr {[edge XMO2 top] - 0.1}] [expr {[edge XMQ2 bottom] + 0.1}]
set y_load_pad [expr {$pmos_bottom - 0.22}]
hwire m1 $y_load_pad $x_c [expr {[gate XMQ2 0] + 0.1}] 0.08
vwire m1 $x_c [expr {$y_load_pad - 0.08}] [expr {[edge XMQ1 bottom] + 0.2}] 0.15
source_up XMQ1 1 $y_right_vdda
source_up XMQ2 0 $y_right_vdda

# inverters: poly joins each gate pair, metal2 each drain pair
foreach stage {3 4 5} {
    set x $x_stage($stage)
    set y_n_pad($stage) [expr {[edge XMN$stage top] + 0.22}]
    set y_p_pad($stage) [expr {[edge XMP$stage bottom] - 0.22}]
    rect poly [expr {$x - 0.15}] $y_n_pad($stage) [expr {$x + 0.15}] $y_p_pad($stage)
    source_down XMN$stage 0 $y_vssa
    source_up XMP$stage 0 $y_right_vdda
    set x_drain($stage) [sd XMN$stage 1]
    vwire m2 $x_drain($stage) [expr {[edge XMN$stage top] - 0.1}] [expr {[edge XMP$stage bottom] + 0.1}]
}

# o to the first PMOS gate, n to the second NMOS gate, mod to the third PMOS gate
via1 $x_o $y_jog_high
hwire m1 $y_jog_high [expr {$x_o - 0.15}] [expr {$x_stage(3) + 0.13}]
vwire m1 $x_stage(3) [expr {$y_jog_high - 0.1}] [expr {$y_p_pad(3) + 0.08}] 0.13
vwire m1 $x_stage(3) [expr {$y_n_pad(3) - 0.08}] [expr {$y_n_pad(3) + 0.3}] 0.13

via1 $x_drain(3) $y_jog_low
hwire m1 $y_jog_low [expr {$x_drain(3) - 0.15}] [expr {$x_stage(4) + 0.13}]
vwire m1 $x_stage(4) [expr {$y_n_pad(4) - 0.08}] [expr {$y_jog_low + 0.1}] 0.13
hwire m1 $y_p_pad(4) [expr {$x_stage(4) - 0.5}] [expr {$x_stage(4) + 0.13}] 0.08

via1 $x_drain(4) $y_jog_high
hwire m1 $y_jog_high [expr {$x_drain(4) - 0.15}] [expr {$x_stage(5) + 0.13}]
vwire m1 $x_stage(5) [expr {$y_jog_high - 0.1}] [expr {$y_p_pad(5) + 0.08}] 0.13
vwire m1 $x_stage(5) [expr {$y_n_pad(5) - 0.08}] [expr {$y_n_pad(5) + 0.3}] 0.13

# ports in the schematic's order, then the inner nets that benches probe
label_net vdda m1 $x_vdda [expr {($y_right_vdda + $y_tail_vdda) / 2.0}] 1
label_net vssa m1 0 $y_vssa 2
label_net inp m1 0 $y_inp 3
label_net inn m1 0 $y_inn 4
label_net mod m2 $x_drain(4) [expr {$y_jog_high + 0.4}] 5
label_net modb m2 $x_drain(5) $y_jog_low 6
label_net vbc m1 $x_tail $y_vbc 7
label_net a m3 [expr {$track_left + 0.4}] $y_track_a
label_net b m3 [expr {$track_left + 0.4}] $y_track_b
label_net t m1 0 $y_t

select top cell
puts "cowrie_comparator: [box width] um x [box height] um"
gds write cowrie_comparator
quit -noprompt
