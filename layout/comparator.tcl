# Eurza comparator layout

# Size the preamplifier stages. The loads are cut into segments of at most
# 19 um, as is the bias resistor, to keep the resistor band above the supply
# rail low.
set stage_sizes {
    1 {pair_w 32 pair_l 1 pair_nf 8 tail_w 112 tail_nf 14 load_l 58  load_segments 4 cap_w 4.4}
    2 {pair_w 32 pair_l 1 pair_nf 8 tail_w 48  tail_nf 6  load_l 113 load_segments 6 cap_w 2}
    3 {pair_w 16 pair_l 1 pair_nf 4 tail_w 32  tail_nf 4  load_l 220 load_segments 12 cap_w 2.5}
}
set tail_l 2
set load_w 1.41
set eq_w 1
set eq_l 0.15

# Size the bias
set bias_res_w 0.35
set bias_res_l 300
set bias_res_segments 16
set bias_w 8
set bias_l 2
set bias_nf 2

# Size the trim DAC: units per bit, then the fixed unit
set trim_unit_w 2.3
set trim_unit_l 10
set trim_bit_units {1 2 4 8}
set trim_fixed_units 1
set steer_n_w 0.5
set steer_n_l 0.5
set steer_p_w 1.5
set steer_p_l 0.15

# Size the StrongARM latch and its SR latch: name, kind, drain, gate, source,
# width, length
set latch_core {
    M1     n TL    STROBE VSS 0.5  0.5
    M2     n XP    INP    TL  4    0.3
    M3     n XN    INN    TL  4    0.3
    M4     n OP    ON     XP  1    0.15
    M5     n ON    OP     XN  1    0.15
    M6     p OP    ON     VDD 1    0.15
    M7     p ON    OP     VDD 1    0.15
    M8     p OP    STROBE VDD 0.5  0.15
    M9     p ON    STROBE VDD 0.5  0.15
    M10    p XP    STROBE VDD 0.5  0.15
    M11    p XN    STROBE VDD 0.5  0.15
}
set latch_logic {
    MNS    n SET   OP     VSS 0.42 0.15
    MPS    p SET   OP     VDD 0.84 0.15
    MNR    n RESET ON     VSS 0.42 0.15
    MPR    p RESET ON     VDD 0.84 0.15
    MNQA   n Q     RESET  VSS 0.42 0.15
    MNQB   n Q     QB     VSS 0.42 0.15
    MPQA   p QM    RESET  VDD 1.68 0.15
    MPQB   p Q     QB     QM  1.68 0.15
    MNQBA  n QB    SET    VSS 0.42 0.15
    MNQBB  n QB    Q      VSS 0.42 0.15
    MPQBA  p QBM   SET    VDD 1.68 0.15
    MPQBB  p QB    Q      QBM 1.68 0.15
    MND    n D     QB     VSS 1    0.15
    MPD    p D     QB     VDD 2    0.15
    MNDB   n DB    Q      VSS 1    0.15
    MPDB   p DB    Q      VDD 2    0.15
    MNVSA  n VSN   SET    VSM 0.84 0.15
    MNVSB  n VSM   D      VSS 0.84 0.15
    MPVSA  p VSN   SET    VDD 0.84 0.15
    MPVSB  p VSN   D      VDD 0.84 0.15
    MNVRA  n VRN   RESET  VRM 0.84 0.15
    MNVRB  n VRM   DB     VSS 0.84 0.15
    MPVRA  p VRN   RESET  VDD 0.84 0.15
    MPVRB  p VRN   DB     VDD 0.84 0.15
    MNVA   n VALID VSN    VM  0.84 0.15
    MNVB   n VM    VRN    VSS 0.84 0.15
    MPVA   p VALID VSN    VDD 0.84 0.15
    MPVB   p VALID VRN    VDD 0.84 0.15
    MNEQ   n EQB   VALID  VSS 0.42 0.15
    MPEQ   p EQB   VALID  VDD 0.84 0.15
}

# Check that both ends of every resistor chain come out at the bottom
foreach {index sizes} $stage_sizes {
    if {[dict get $sizes load_segments] % 2} {error "stage $index: load segment count must be even"}
}
if {$bias_res_segments % 2} {error "bias resistor segment count must be even"}

# Start the top cell
units microns
snap internal
load comparator
box values 0 0 0 0

# Round to the 5 nm grid
proc q {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    set left [q [expr {min($x1, $x2)}]]
    set right [q [expr {max($x1, $x2)}]]
    set bottom [q [expr {min($y1, $y2)}]]
    set top [q [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Paint a centred rectangle
proc crect {layer x y width height} {
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# Draw vias with their metals stretched along the wires that meet them
proc via1 {x y {lower v} {upper h}} {
    crect via1 $x $y 0.26 0.26
    if {$lower == "v"} {crect m1 $x $y 0.26 0.36} else {crect m1 $x $y 0.36 0.26}
    if {$upper == "h"} {crect m2 $x $y 0.36 0.26} else {crect m2 $x $y 0.26 0.36}
}

proc via2 {x y} {
    crect via2 $x $y 0.28 0.28
    crect m2 $x $y 0.38 0.28
    crect m3 $x $y 0.4 0.6
}

proc via3 {x y} {
    crect via3 $x $y 0.32 0.32
    crect m3 $x $y 0.4 0.6
    crect m4 $x $y 0.4 0.6
}

# Stack vias from first metal up to the third
proc stack13 {x y {lower v}} {
    via1 $x $y $lower h
    via2 $x $y
}

# Label a port on metal in the top cell
proc port_label {name layer x y} {
    crect $layer $x $y 0.4 0.4
    box values [q [expr {$x - 0.1}]]um [q [expr {$y - 0.1}]]um [q [expr {$x + 0.1}]]um [q [expr {$y + 0.1}]]um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# Keep one generated cell for each set of parameters
set generated [dict create]

# Place a device from the kit's generator with its own origin at x y
proc place {name device x y orient params} {
    global generated
    set key "$device $params"
    if {[dict exists $generated $key]} {
        set cell [dict get $generated $key]
    } else {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$params
        set cell [instance list celldef $name]
        select cell $name
        delete
        dict set generated $key $cell
    }
    if {$orient == "0"} {
        getcell $cell child 0 0 parent [q $x] [q $y]
    } else {
        getcell $cell child 0 0 parent [q $x] [q $y] $orient
    }
    identify $name
    select clear
}

# Record the geometry of every placed transistor
set devices [dict create]

# Place a MOSFET with its gate contacts on one side; orient is 0, h, v or 180
proc mos {name kind w l nf x y orient args} {
    global devices
    set gate_to_poly [expr {$kind == "p" ? 0.32 : 0.275}]
    set params [dict merge [dict create w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 100] $args]
    set pad_half [expr {max(0.145, ($l - 0.16) * [dict get $params viagate] / 200.0 + 0.06)}]
    place $name sky130_fd_pr__${kind}fet_01v8 $x $y $orient $params
    set sx [expr {($orient == "h" || $orient == "180") ? -1 : 1}]
    set sy [expr {($orient == "v" || $orient == "180") ? -1 : 1}]
    set centre [expr {-($gate_to_poly + 0.035) / 2.0}]
    dict set devices $name [dict create kind $kind w $w l $l nf $nf x $x y $y sx $sx sy $sy \
        centre $centre gate_to_poly $gate_to_poly pitch [expr {$l + 0.29}] pad_half $pad_half]
}

proc dget {name key} {
    global devices
    return [dict get $devices $name $key]
}

# Locate contact column j (even: drain, odd: source)
proc sd_x {name j} {
    set nf [dget $name nf]
    return [expr {[dget $name x] + [dget $name sx] * ($j - $nf / 2.0) * [dget $name pitch]}]
}

proc sd_span {name} {
    set middle [expr {[dget $name y] + [dget $name sy] * [dget $name centre]}]
    set half [expr {[dget $name w] / 2.0}]
    return [list [expr {$middle - $half}] [expr {$middle + $half}]]
}

proc finger_x {name f} {
    set nf [dget $name nf]
    return [expr {[dget $name x] + [dget $name sx] * ($f - ($nf - 1) / 2.0) * [dget $name pitch]}]
}

proc gate_y {name} {
    set offset [expr {[dget $name centre] + [dget $name w] / 2.0 + [dget $name gate_to_poly]}]
    return [expr {[dget $name y] + [dget $name sy] * $offset}]
}

proc drains {name} {
    set list {}
    for {set j 0} {$j <= [dget $name nf]} {incr j 2} {lappend list $j}
    return $list
}

proc sources {name} {
    set list {}
    for {set j 1} {$j <= [dget $name nf]} {incr j 2} {lappend list $j}
    return $list
}

# Strap contact column j to a second-metal wire at y
proc sd_to {name j y} {
    set x [sd_x $name $j]
    lassign [sd_span $name] bottom top
    if {$y < $bottom + 0.18} {
        vwire m1 $x $y $bottom 0.23
    } elseif {$y > $top - 0.18} {
        vwire m1 $x $y $top 0.23
    }
    via1 $x $y v h
}

# Join every gate finger and run first metal out to y at x
proc gate_to {name x y} {
    set gy [gate_y $name]
    set half [dget $name pad_half]
    set first [finger_x $name 0]
    set last [finger_x $name [expr {[dget $name nf] - 1}]]
    rect m1 [expr {min($first, $last) - $half}] [expr {$gy - 0.115}] [expr {max($first, $last) + $half}] [expr {$gy + 0.115}]
    if {$y != ""} {
        vwire m1 $x $gy $y 0.23
        via1 $x $y v h
    }
}

# Draw a substrate ring on the given contact centre lines, with first metal
# on two sides. The kit's drawing procedures read the box in internal units,
# so the units are switched around them.
proc substrate_ring {x1 y1 x2 y2} {
    units internal
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    sky130::subconn_guard_draw
    foreach x [list $x1 $x2] {
        box values [q [expr {$x - 0.085}]]um [q [expr {$y1 + 0.4}]]um [q [expr {$x + 0.085}]]um [q [expr {$y2 - 0.4}]]um
        sky130::mcon_draw vert
    }
    units microns
}

# Draw an n-well tap row with its contacts on a horizontal centre line, in
# internal units as the kit's contact procedure needs
proc ntap_row {left right y} {
    box values [q $left]um [q [expr {$y - 0.085}]]um [q $right]um [q [expr {$y + 0.085}]]um
    paint nsc
    box grow e 0.08um
    box grow w 0.08um
    paint li
    box grow e 0.04um
    box grow w 0.04um
    paint nsd
    box values [q $left]um [q [expr {$y - 0.085}]]um [q $right]um [q [expr {$y + 0.085}]]um
    sky130::mcon_draw horz
}

# Work out a stage's own geometry from its sizes
proc stage_plan {sizes} {
    global tail_l load_w
    dict with sizes {}
    set quad_nf [expr {$pair_nf / 2}]
    set quad_w [expr {$pair_w / double($pair_nf)}]
    set quad_half [expr {($quad_nf * ($pair_l + 0.29) + 0.29) / 2.0}]
    set quad_x [expr {$quad_half + 0.45}]
    set dummy_x [expr {$quad_x + $quad_half + 0.6 + ($pair_l + 0.58) / 2.0}]
    set quad_ring_x [expr {$dummy_x + ($pair_l + 0.58) / 2.0 + 0.6}]
    set tail_finger_w [expr {$tail_w / double($tail_nf)}]
    set tail_ring_x [expr {($tail_nf * ($tail_l + 0.29) + 0.29 + 0.68 + 0.17) / 2.0}]
    set load_bars [expr {2 * $load_segments}]
    set load_bar_l [q [expr {$load_l / double($load_segments)}]]
    set load_pitch [expr {$load_w + 0.48}]
    set load_half [expr {$load_bars * $load_pitch / 2.0 + 1.2}]
    set core_half [expr {$quad_ring_x + 0.3}]
    set half [expr {max($core_half, $tail_ring_x + 0.3)}]
    set plan $sizes
    foreach name {quad_nf quad_w quad_x dummy_x quad_ring_x tail_finger_w tail_ring_x
                  load_bars load_bar_l load_pitch load_half core_half half} {
        dict set plan $name [set $name]
    }
    return $plan
}

# Share the rows of all three stages, sized for the widest fingers
set tail_finger_max 0
set quad_w_max 0
foreach {index sizes} $stage_sizes {
    set plan($index) [stage_plan $sizes]
    set tail_finger_max [expr {max($tail_finger_max, [dict get $plan($index) tail_finger_w])}]
    set quad_w_max [expr {max($quad_w_max, [dict get $plan($index) quad_w])}]
}
set tail_top [expr {$tail_finger_max + 0.155 - 0.6}]
set vbn_y [expr {$tail_top + 0.12 + 0.55}]
set tail_top_ring [expr {$tail_top - $tail_finger_max / 2.0 + ($tail_finger_max + 0.13 + 0.44 + 0.69) / 2.0}]
set quad_gate_low [expr {max($vbn_y + 1.75, $tail_top_ring + 1.2)}]
set quad_low_y [expr {$quad_gate_low + $quad_w_max / 2.0 + 0.12}]
set quad_high_y [expr {$quad_low_y + $quad_w_max + 1.11}]
set quad_gate_high [expr {$quad_high_y + $quad_w_max / 2.0 + 0.12}]
set eq_y [expr {$quad_gate_high + 0.6 + 0.085 + 0.8 + 1.415}]
set eq_gate [expr {$eq_y + $eq_w / 2.0 - 0.1775 + 0.32}]
set eqb_y [expr {$eq_gate + 0.55}]
set vdd_y [expr {$eq_y + 2.1}]

# Collect the second-metal lines that leave a stage, as net, y and start
set stage_outputs {}
set stage_inputs {}

proc stage {index x0 tail_x plan load_x load_flip} {
    global tail_l vbn_y quad_gate_low quad_low_y quad_high_y quad_gate_high
    global eq_w eq_l eq_y eq_gate eqb_y vdd_y load_w stage_outputs stage_inputs
    dict with plan {}
    set tail_y [expr {$tail_finger_w / 2.0 + 0.155 - 0.6}]
    set load_y [expr {$vdd_y + 0.9 + $load_bar_l / 2.0 + 2.645}]
    set load_pad_low [expr {$load_y - $load_bar_l / 2.0 - 2.05}]
    set load_pad_high [expr {$load_y + $load_bar_l / 2.0 + 2.05}]
    set s "s${index}"
    set stage_outputs {}
    set stage_inputs {}

    # Tail source, with its own substrate ring
    mos ${s}_tail n $tail_finger_w $tail_l $tail_nf $tail_x $tail_y 0 guard 1 viagl 100 viagr 100
    lassign [sd_span ${s}_tail] bottom top
    set tail_net_y [expr {$top - 0.6}]
    foreach j [sources ${s}_tail] {sd_to ${s}_tail $j 0}
    foreach j [drains ${s}_tail] {sd_to ${s}_tail $j $tail_net_y}
    hwire m2 $tail_net_y [sd_x ${s}_tail 0] [sd_x ${s}_tail $tail_nf] 0.36
    gate_to ${s}_tail $tail_x $vbn_y
    foreach side {-1 1} {via1 [expr {$tail_x + $side * $tail_ring_x}] 0 v h}

    # Input pair as a common-centroid quad: A is the INP half, B the INN half
    set rows [list \
        [list ${s}_a_high [expr {$x0 - $quad_x}] $quad_high_y 0   OUTN INP] \
        [list ${s}_b_high [expr {$x0 + $quad_x}] $quad_high_y h   OUTP INN] \
        [list ${s}_b_low  [expr {$x0 - $quad_x}] $quad_low_y  v   OUTP INN] \
        [list ${s}_a_low  [expr {$x0 + $quad_x}] $quad_low_y  180 OUTN INP]]
    foreach device $rows {
        lassign $device name x y orient drain gate
        mos $name n $quad_w $pair_l $quad_nf $x $y $orient
    }

    # Strap each row to its two drain tracks and its tail track
    lassign [sd_span ${s}_b_low] low_bottom low_top
    lassign [sd_span ${s}_a_high] high_bottom high_top
    set low_mid [expr {($low_bottom + $low_top) / 2.0}]
    set high_mid [expr {($high_bottom + $high_top) / 2.0}]
    set track(low,OUTP) [expr {$low_mid - 1.3}]
    set track(low,TAIL) $low_mid
    set track(low,OUTN) [expr {$low_mid + 1.3}]
    set track(high,OUTN) [expr {$high_mid - 1.3}]
    set track(high,TAIL) $high_mid
    set track(high,OUTP) [expr {$high_mid + 1.3}]
    foreach device $rows {
        lassign $device name x y orient drain gate
        set row [expr {$y == $quad_low_y ? "low" : "high"}]
        foreach j [drains $name] {sd_to $name $j $track($row,$drain)}
        foreach j [sources $name] {sd_to $name $j $track($row,TAIL)}
    }
    set quad_left [expr {$x0 - $quad_x - $quad_nf * ($pair_l + 0.29) / 2.0}]
    set quad_right [expr {$x0 + $quad_x + $quad_nf * ($pair_l + 0.29) / 2.0}]
    foreach row {low high} {
        hwire m2 $track($row,TAIL) $quad_left $quad_right 0.36
        via2 $x0 $track($row,TAIL)
    }
    via2 $x0 $tail_net_y
    vwire m3 $x0 $tail_net_y $track(high,TAIL) 0.4
    hwire m2 $track(low,OUTP) $quad_left $x0 0.36
    hwire m2 $track(high,OUTP) $x0 $quad_right 0.36
    hwire m2 $track(low,OUTN) [expr {$x0 - 1.6}] $quad_right 0.36
    hwire m2 $track(high,OUTN) $quad_left $x0 0.36
    lappend stage_outputs [list OUTP $track(low,OUTP) $quad_left] [list OUTP $track(high,OUTP) $x0]
    lappend stage_outputs [list OUTN $track(low,OUTN) $x0] [list OUTN $track(high,OUTN) $quad_left]

    # Run the gate lines out, the outer one on each side crossing the quad
    set gate_near(high) [expr {$quad_gate_high + 0.55}]
    set gate_far(high) [expr {$quad_gate_high + 1.15}]
    set gate_near(low) [expr {$quad_gate_low - 0.55}]
    set gate_far(low) [expr {$quad_gate_low - 1.15}]
    gate_to ${s}_a_high [expr {$x0 - $quad_x}] $gate_near(high)
    gate_to ${s}_b_high [expr {$x0 + $quad_x}] $gate_far(high)
    gate_to ${s}_b_low [expr {$x0 - $quad_x}] $gate_near(low)
    gate_to ${s}_a_low [expr {$x0 + $quad_x}] $gate_far(low)
    lappend stage_inputs [list INP $gate_near(high) [expr {$x0 - $quad_x}]] [list INN $gate_far(high) [expr {$x0 + $quad_x}]]
    lappend stage_inputs [list INN $gate_near(low) [expr {$x0 - $quad_x}]] [list INP $gate_far(low) [expr {$x0 + $quad_x}]]

    # Tie the dummies at both ends of both rows to the ring
    set dummy_half [expr {($pair_l + 0.58) / 2.0}]
    foreach {side row orient} {-1 high 0 1 high h -1 low v 1 low 180} {
        set name ${s}_dummy_${row}_[expr {$side < 0 ? "left" : "right"}]
        set y [expr {$row == "high" ? $quad_high_y : $quad_low_y}]
        mos $name n $quad_w $pair_l 1 [expr {$x0 + $side * $dummy_x}] $y $orient
        lassign [sd_span $name] bottom top
        set gy [gate_y $name]
        rect m1 [expr {$x0 + $side * ($dummy_x - $dummy_half + 0.03)}] [expr {min($bottom, $gy - 0.115)}] \
            [expr {$x0 + $side * $quad_ring_x}] [expr {max($top, $gy + 0.115)}]
    }
    substrate_ring [expr {$x0 - $quad_ring_x}] [expr {$quad_gate_low - 0.6}] \
        [expr {$x0 + $quad_ring_x}] [expr {$quad_gate_high + 0.6}]

    # Place the equalizer between the outputs, in its own n-well ring
    set eq_name ${s}_eq
    mos $eq_name p $eq_w $eq_l 1 $x0 $eq_y 0 guard 1 viagl 100
    lassign [sd_span $eq_name] bottom top
    set eq_mid [expr {($bottom + $top) / 2.0}]
    sd_to $eq_name 0 [expr {$eq_mid - 0.25}]
    sd_to $eq_name 1 [expr {$eq_mid + 0.25}]
    lappend stage_outputs [list OUTN [expr {$eq_mid - 0.25}] [sd_x $eq_name 0]] [list OUTP [expr {$eq_mid + 0.25}] [sd_x $eq_name 1]]
    set eq_ring_x [expr {$x0 - ($eq_l + 0.58 + 0.68 + 0.17) / 2.0}]
    vwire m1 $eq_ring_x [expr {$eq_y}] $vdd_y 0.23
    via1 $eq_ring_x $vdd_y v h
    gate_to $eq_name $x0 ""
    set gy [gate_y $eq_name]

    # Stage 3 is never equalized, so its switch is held off from VDD.
    vwire m1 $x0 $gy [expr {$index == 3 ? $vdd_y : $eqb_y}] 0.23
    via1 $x0 [expr {$index == 3 ? $vdd_y : $eqb_y}] v h

    # Interleave the loads A B B A along one array; A is the OUTP load
    place ${s}_load sky130_fd_pr__res_high_po_1p41 $load_x $load_y 0 [list w $load_w l $load_bar_l nx $load_bars guard 1]
    set pattern {}
    for {set k 0} {$k < $load_bars / 4} {incr k} {lappend pattern A B B A}
    if {$load_bars % 4} {lappend pattern A B}
    set chain(A) {}
    set chain(B) {}
    for {set i 0} {$i < $load_bars} {incr i} {
        lappend chain([lindex $pattern $i]) $i
        set bar_x($i) [expr {$load_x + ($load_flip ? -1 : 1) * ($i - ($load_bars - 1) / 2.0) * $load_pitch}]
    }
    set low_lines [list [expr {$load_pad_low + 0.45}] [expr {$load_pad_low + 1.05}] [expr {$load_pad_low + 1.65}]]
    set high_line [expr {$load_pad_high - 1.0}]
    foreach net {A B} {
        set bars $chain($net)
        for {set k 0} {$k < [llength $bars] - 1} {incr k} {
            set from [lindex $bars $k]
            set to [lindex $bars [expr {$k + 1}]]
            set end [expr {$k % 2 == 0 ? "high" : "low"}]
            if {$to == $from + 1} {
                set y [expr {$end == "high" ? $high_line : [lindex $low_lines 1]}]
                rect m1 $bar_x($from) [expr {$y - 0.4}] $bar_x($to) [expr {$y + 0.4}]
            } else {
                set y [expr {$end == "high" ? $high_line : [lindex $low_lines 2]}]
                via1 $bar_x($from) $y v h
                via1 $bar_x($to) $y v h
                hwire m2 $y $bar_x($from) $bar_x($to) 0.36
            }
        }
    }

    # Take the supply ends from the first bars, the outputs from the last
    foreach net {A B} {
        set first [lindex $chain($net) 0]
        vwire m1 $bar_x($first) $vdd_y [expr {$load_pad_low + 0.3}] 0.5
        via1 $bar_x($first) $vdd_y v h
    }
    set last_a [lindex $chain(A) end]
    set last_b [lindex $chain(B) end]
    via1 $bar_x($last_a) [lindex $low_lines 0] v h
    via1 $bar_x($last_b) [lindex $low_lines 1] v h
    lappend stage_outputs [list OUTP [lindex $low_lines 0] $bar_x($last_a)] [list OUTN [lindex $low_lines 1] $bar_x($last_b)]

    # Mirror the noise-limiting capacitors over the tail, top plates crossed
    set cap_x [expr {$cap_w / 2.0 + 1.65}]
    set cap_params [list w $cap_w l $cap_w]
    place ${s}_c1 sky130_fd_pr__cap_mim_m3_1 [expr {$x0 - $cap_x}] $tail_y 0 $cap_params
    place ${s}_c2 sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $cap_x}] $tail_y h $cap_params
    foreach {side bottom_net top_net} {-1 OUTN OUTP 1 OUTP OUTN} {
        set bottom_x [expr {$x0 + $side * 1.4}]
        set top_x [expr {$x0 + $side * ($cap_x + 1.0)}]
        set bottom_row [expr {$bottom_net == "OUTN" ? $track(low,OUTN) : $track(low,OUTP)}]
        set top_row [expr {$top_net == "OUTN" ? $track(low,OUTN) : $track(low,OUTP)}]
        vwire m3 $bottom_x $tail_y $bottom_row 0.4
        via2 $bottom_x $bottom_row
        vwire m4 $top_x $tail_y $top_row 0.4
        via3 $top_x $top_row
        via2 $top_x $top_row
        hwire m2 $top_row $top_x $x0 0.36
    }
}

# Order the latch columns left to right: NMOS, PMOS and their orientations
set latch_columns {
    M2    0   M10    v
    -     -   M8     v
    M4    0   M6     v
    M1    0   -      -
    M5    h   M7     180
    -     -   M9     180
    M3    h   M11    180
    MNS   0   MPS    v
    MNR   0   MPR    v
    MNQBA 0   MPQBA  v
    MNQBB 0   MPQBB  v
    MNQB  0   MPQB   v
    MNQA  0   MPQA   v
    MND   0   MPD    v
    MNDB  0   MPDB   v
    MNVSA 0   MPVSA  v
    MNVSB 0   MPVSB  v
    MNVRA 0   MPVRA  v
    MNVRB 0   MPVRB  v
    MNVA  0   MPVA   v
    MNVB  0   MPVB   v
    MNEQ  0   MPEQ   v
}
set latch_pitch 1.4

# Assign the latch wiring: the second-metal track of each net below the
# NMOS row, between the rows and above the PMOS row (0 nearest the row), and
# the slot of each third-metal riser in half columns
set latch_tracks_n {TL 0 SET 0 RESET 0 QB 0 Q 0 D 0 DB 0 VSN 0 VRN 0 VALID 0 EQB 0
                    XP 1 XN 1 VSM 1 VRM 1 VM 1 OP 2 ON 2}
set latch_tracks_g {INP 0 ON 0 Q 0 VSN 0 VALID 0 INN 1 SET 1 VRN 1 OP 2 QB 2 DB 2
                    STROBE 3 RESET 3 D 4}
set latch_tracks_p {XP 0 OP 0 ON 0 XN 0 SET 0 RESET 0 QBM 0 Q 0 D 0 DB 0 VSN 0 VRN 0
                    VALID 0 EQB 0 QB 1 QM 1}
set latch_risers {XP 0 OP 3 STROBE 6 ON 9 XN 12 SET 14 RESET 16 QB 19 Q 23 D 26 DB 28
                  VSN 31 VRN 35 VALID 39 EQB 42}
set latch_ports {STROBE D DB VALID}

# Fit the latch row heights to the widest device of each row
set latch_n_w 0
set latch_p_w 0
foreach {name kind drain gate source width length} [concat $latch_core $latch_logic] {
    if {$kind == "n"} {set latch_n_w [expr {max($latch_n_w, $width)}]}
    if {$kind == "p"} {set latch_p_w [expr {max($latch_p_w, $width)}]}
}
set latch_n_track {2.2 1.6 1.0}
set latch_n_bottom 2.75
set latch_g_track {}
for {set i 0} {$i < 5} {incr i} {
    lappend latch_g_track [expr {$latch_n_bottom + $latch_n_w + 0.85 + 0.6 * $i}]
}
set latch_p_bottom [expr {[lindex $latch_g_track end] + 0.95}]
set latch_p_track [list [expr {$latch_p_bottom + $latch_p_w + 0.65}] [expr {$latch_p_bottom + $latch_p_w + 1.25}]]
set latch_vdd [expr {[lindex $latch_p_track end] + 1.0}]

proc latch {x0 inp_x inn_x port_y eqb_y} {
    global latch_core latch_logic latch_columns latch_pitch
    global latch_tracks_n latch_tracks_g latch_tracks_p latch_risers latch_ports
    global latch_n_track latch_g_track latch_p_track latch_n_bottom latch_p_bottom latch_vdd

    foreach {name kind drain gate source width length} [concat $latch_core $latch_logic] {
        set spec($name) [list $kind $drain $gate $source $width $length]
    }
    set channel(n) $latch_tracks_n
    set channel(g) $latch_tracks_g
    set channel(p) $latch_tracks_p
    set level(n) $latch_n_track
    set level(g) $latch_g_track
    set level(p) $latch_p_track
    foreach side {n g p} {
        foreach {net track} $channel($side) {set reach($side,$net) {}}
    }

    # Place the columns and strap every terminal to its track
    set column 0
    foreach {nname norient pname porient} $latch_columns {
        set x [expr {$x0 + $column * $latch_pitch}]
        set gates {}
        foreach name [list $nname $pname] orient [list $norient $porient] {
            if {$name == "-"} {continue}
            lassign $spec($name) kind drain gate source width length
            if {$kind == "n"} {
                set y [expr {$latch_n_bottom + $width / 2.0 + 0.155}]
                set side n
                set rail 0
            } else {
                set y [expr {$latch_p_bottom + $width / 2.0 - 0.1775}]
                set side p
                set rail $latch_vdd
            }
            mos x$name $kind $width $length 1 $x $y $orient
            foreach j {0 1} net [list $drain $source] {
                if {$net == "VSS" || $net == "VDD"} {
                    sd_to x$name $j $rail
                } else {
                    set track [dict get $channel($side) $net]
                    sd_to x$name $j [lindex $level($side) $track]
                    lappend reach($side,$net) [sd_x x$name $j]
                }
            }
            gate_to x$name $x ""
            lappend gates [list $gate [gate_y x$name]]
        }

        # Join the gates of a pair, or run each to its own track
        if {[llength $gates] == 2 && [lindex $gates 0 0] == [lindex $gates 1 0]} {
            set net [lindex $gates 0 0]
            vwire m1 $x [lindex $gates 0 1] [lindex $gates 1 1] 0.23
            if {[dict exists $channel(g) $net]} {
                via1 $x [lindex $level(g) [dict get $channel(g) $net]] v h
                lappend reach(g,$net) $x
            }
        } else {
            foreach pair $gates {
                lassign $pair net gy
                set y [lindex $level(g) [dict get $channel(g) $net]]
                vwire m1 $x $gy $y 0.23
                via1 $x $y v h
                lappend reach(g,$net) $x
            }
        }
        incr column
    }

    # Join the tracks of each net with a riser
    foreach {net slot} $latch_risers {
        set x [expr {$x0 + $slot * $latch_pitch / 2.0}]
        set ys {}
        foreach side {n g p} {
            if {[info exists reach($side,$net)]} {
                lappend reach($side,$net) $x
                set y [lindex $level($side) [dict get $channel($side) $net]]
                via2 $x $y
                lappend ys $y
            }
        }
        set port [lsearch $latch_ports $net]
        if {$port >= 0} {
            lappend ys $port_y
            port_label $net m3 $x [expr {$port_y - 1.5 * ($port % 2)}]
        }
        if {$net == "EQB"} {
            lappend ys $eqb_y
            via3 $x $eqb_y
        }
        vwire m3 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.4
    }

    # Bring the inputs in from the left on the gate tracks
    lappend reach(g,INP) $inp_x
    lappend reach(g,INN) $inn_x
    via2 $inp_x [lindex $level(g) [dict get $channel(g) INP]]
    via2 $inn_x [lindex $level(g) [dict get $channel(g) INN]]

    # Draw the second-metal tracks
    foreach side {n g p} {
        foreach {net track} $channel($side) {
            if {[llength $reach($side,$net)] == 0} {continue}
            set xs $reach($side,$net)
            hwire m2 [lindex $level($side) $track] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] 0.26
        }
    }

    # Add taps, the n-well and the local supply rail
    set left [expr {$x0 - 1.4}]
    set right [expr {$x0 + ([llength $latch_columns] / 4 - 1) * $latch_pitch + 1.4}]
    units internal
    box values [q $left]um -0.085um [q $right]um 0.085um
    sky130::subconn_draw
    sky130::mcon_draw horz
    ntap_row $left $right $latch_vdd
    units microns
    rect nwell [expr {$left - 0.5}] [expr {$latch_p_bottom - 0.7}] [expr {$right + 0.5}] [expr {$latch_vdd + 0.6}]
    hwire m2 $latch_vdd $left [expr {$right + 0.7}] 0.8
    for {set x [expr {$left + 0.3}]} {$x < $right} {set x [expr {$x + 4.2}]} {
        via1 $x 0 h h
        via1 $x $latch_vdd h h
    }
    return [list $left $right]
}

# Arrange the trim units in one array of two mirrored column pairs, drains
# facing the buses between the columns of a pair. Each pair gives its left
# and right column, bottom row first, then its buses left to right.
set trim_pairs {
    {{C3 F  C1 C3} {C2 C3 C3 C2} {F C1 C3 C2}}
    {{C2 C3 C3 C2} {C3 C1 C0 C3} {C2 C3 C1 C0}}
}
set trim_rows [llength [lindex $trim_pairs 0 0]]
set steer_pitch 1.6

# Find the centre of each trim pair from the array's left edge
proc trim_columns {left} {
    global trim_unit_l trim_pairs
    set half_width [expr {($trim_unit_l + 0.58 + 0.68 + 0.17) / 2.0}]
    set centres {}
    set x $left
    foreach pair $trim_pairs {
        set column_x [expr {$half_width + 0.4 + 0.4 * [llength [lindex $pair 2]]}]
        lappend centres [expr {$x + $half_width + $column_x}]
        set x [expr {$x + 2 * ($half_width + $column_x) + 0.6}]
    }
    return [list $centres $half_width]
}

# Drop a via on every trim bus of a net at y and return the buses' span
proc feed_buses {net y} {
    upvar 1 buses buses bus_x bus_x bus_y bus_y
    set xs {}
    foreach {index name} $buses {
        if {$name != $net} {continue}
        via3 $bus_x($index,$net) $y
        lappend bus_y($index,$net) $y
        lappend xs $bus_x($index,$net)
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

proc trim {y0 outp_x outn_x vdd_x} {
    global trim_unit_w trim_unit_l trim_rows trim_pairs trim_bit_units trim_fixed_units
    global steer_n_w steer_n_l steer_p_w steer_p_l steer_pitch

    # Check the unit counts against the bit weights
    foreach pair $trim_pairs {
        foreach net [concat [lindex $pair 0] [lindex $pair 1]] {dict incr count $net}
    }
    foreach units $trim_bit_units bit {0 1 2 3} {
        if {[dict get $count C$bit] != $units} {error "trim array holds [dict get $count C$bit] units of bit $bit"}
    }
    if {[dict get $count F] != $trim_fixed_units} {error "trim array holds [dict get $count F] fixed units"}

    # Put the steering pairs right of the supply drop, the array right of them
    set steer_x [expr {$vdd_x + 0.9}]
    set last [expr {$steer_x + 3 * $steer_pitch}]
    set tap_left [expr {$steer_x - 0.8}]
    set tap_right [expr {$last + 1.2}]
    set array_left [expr {$tap_right + 1.5}]

    # Place each pair's two columns of units
    lassign [trim_columns $array_left] centres half_width
    set row_pitch [expr {$trim_unit_w + 2 * (0.275 + 0.165) + 0.21}]
    set contact [expr {$trim_unit_l / 2.0 + 0.145}]
    set pad [expr {$trim_unit_w / 2.0 + 0.275}]
    set pad_half [expr {$trim_unit_l / 2.0 - 0.02}]
    for {set k 0} {$k < $trim_rows} {incr k} {
        set row_y($k) [expr {$y0 + ($k - ($trim_rows - 1) / 2.0) * $row_pitch}]
    }
    set bottom [expr {$row_y(0) - $pad}]
    set top [expr {$row_y([expr {$trim_rows - 1}]) + $pad}]
    set params [list w $trim_unit_w l $trim_unit_l nf 1 m $trim_rows topc 1 botc 1 guard 1 viagl 100 viagr 100]
    set gate_columns {}
    set buses {}
    set index 0
    foreach pair $trim_pairs centre $centres {
        lassign $pair nets_left nets_right order
        set column_x [expr {$half_width + 0.4 + 0.4 * [llength $order]}]
        set left [expr {$centre - $column_x}]
        set right [expr {$centre + $column_x}]
        place xtrim_${index}_left sky130_fd_pr__nfet_01v8 $left $y0 h $params
        place xtrim_${index}_right sky130_fd_pr__nfet_01v8 $right $y0 0 $params
        lappend gate_columns $left $right

        # Space the buses between the columns
        set bus_index 0
        foreach net $order {
            set x [expr {$centre + ($bus_index - ([llength $order] - 1) / 2.0) * 0.8}]
            set bus_x($index,$net) $x
            set bus_y($index,$net) {}
            lappend buses $index $net
            incr bus_index
        }

        # Strap drains to the buses, sources to vertical second metal
        for {set k 0} {$k < $trim_rows} {incr k} {
            set y $row_y($k)
            set net_left [lindex $nets_left $k]
            set net_right [lindex $nets_right $k]
            via1 [expr {$left + $contact}] $y v h
            via1 [expr {$right - $contact}] $y v h
            if {$net_left == $net_right} {
                hwire m2 $y [expr {$left + $contact}] [expr {$right - $contact}] 0.26
                via2 $bus_x($index,$net_left) $y
                lappend bus_y($index,$net_left) $y
            } else {
                if {$bus_x($index,$net_left) >= $bus_x($index,$net_right)} {
                    error "trim pair $index: bus $net_left must lie left of bus $net_right"
                }
                hwire m2 $y [expr {$left + $contact}] $bus_x($index,$net_left) 0.26
                hwire m2 $y $bus_x($index,$net_right) [expr {$right - $contact}] 0.26
                via2 $bus_x($index,$net_left) $y
                via2 $bus_x($index,$net_right) $y
                lappend bus_y($index,$net_left) $y
                lappend bus_y($index,$net_right) $y
            }
            foreach x [list [expr {$left - $contact}] [expr {$right + $contact}]] {via1 $x $y v h}
        }
        foreach x [list [expr {$left - $contact}] [expr {$right + $contact}]] {vwire m2 $x $row_y(0) 0 0.26}
        incr index
    }

    # Join the gate pads between rows, then every column along the bottom
    foreach x $gate_columns {
        for {set k 0} {$k <= $trim_rows} {incr k} {
            if {$k == 0} {
                set low [expr {$bottom - 0.115}]
                set high [expr {$bottom + 0.115}]
            } elseif {$k == $trim_rows} {
                set low [expr {$top - 0.115}]
                set high [expr {$top + 0.115}]
            } else {
                set low [expr {$row_y([expr {$k - 1}]) + $pad - 0.115}]
                set high [expr {$row_y($k) - $pad + 0.115}]
            }
            rect m1 [expr {$x - $pad_half}] $low [expr {$x + $pad_half}] $high
            via1 $x [expr {($low + $high) / 2.0}] h h
        }
        vwire m2 $x $bottom $top 0.26
    }
    hwire m2 $bottom [lindex $gate_columns 0] [lindex $gate_columns end] 0.26

    # Place the steering pairs, one column per bit
    set n_bottom [expr {$y0 - 1.0}]
    set p_bottom [expr {$n_bottom + $steer_n_w + 1.6}]
    set outn_y [expr {$n_bottom - 0.55}]
    set n_stub_y [expr {$n_bottom - 1.15}]
    set p_stub_y [expr {$p_bottom + $steer_p_w + 0.55}]
    set outp_y [expr {$p_stub_y + 0.6}]
    set vdd_y [expr {$outp_y + 1.0}]
    set trim_ports {}
    for {set bit 0} {$bit < 4} {incr bit} {
        set x [expr {$steer_x + $bit * $steer_pitch}]
        set riser [expr {$x + $steer_pitch / 2.0}]
        mos xsteer_n$bit n $steer_n_w $steer_n_l 1 $x [expr {$n_bottom + $steer_n_w / 2.0 + 0.155}] 0
        mos xsteer_p$bit p $steer_p_w $steer_p_l 1 $x [expr {$p_bottom + $steer_p_w / 2.0 - 0.1775}] v
        sd_to xsteer_n$bit 0 $outn_y
        sd_to xsteer_p$bit 0 $outp_y
        sd_to xsteer_n$bit 1 $n_stub_y
        sd_to xsteer_p$bit 1 $p_stub_y
        hwire m2 $n_stub_y [sd_x xsteer_n$bit 1] $riser 0.26
        hwire m2 $p_stub_y [sd_x xsteer_p$bit 1] $riser 0.26
        via2 $riser $n_stub_y
        via2 $riser $p_stub_y

        # Feed the buses from the array on fourth metal
        set feed_y [expr {$y0 - 2.4 + 1.2 * $bit}]
        lassign [feed_buses C$bit $feed_y] first last
        via3 $riser $feed_y
        hwire m4 $feed_y [expr {min($first, $riser)}] [expr {max($last, $riser)}] 0.4
        vwire m3 $riser [expr {min($n_stub_y, $feed_y)}] [expr {max($p_stub_y, $feed_y)}] 0.4

        # Join the gate pair and bring it down to the port
        gate_to xsteer_n$bit $x ""
        gate_to xsteer_p$bit $x ""
        set gate_mid [expr {([gate_y xsteer_n$bit] + [gate_y xsteer_p$bit]) / 2.0}]
        vwire m1 $x [gate_y xsteer_n$bit] [gate_y xsteer_p$bit] 0.23
        stack13 $x $gate_mid
        vwire m3 $x $gate_mid $bottom 0.4
        lappend trim_ports [list TRIM$bit $x [expr {$bottom + 1.5 * $bit}]]
    }
    hwire m2 $outn_y $outn_x [sd_x xsteer_n3 0] 0.26
    hwire m2 $outp_y $outp_x [sd_x xsteer_p3 0] 0.26
    via2 $outn_x $outn_y
    via2 $outp_x $outp_y

    # Feed the fixed unit into the positive output
    set feed_y [expr {$y0 + 2.4}]
    lassign [feed_buses F $feed_y] first last
    via3 $outp_x $feed_y
    hwire m4 $feed_y [expr {min($first, $outp_x)}] [expr {max($last, $outp_x)}] 0.4
    foreach {index net} $buses {
        vwire m3 $bus_x($index,$net) [tcl::mathfunc::min {*}$bus_y($index,$net)] [tcl::mathfunc::max {*}$bus_y($index,$net)] 0.4
    }

    # Add the n-well, its tap and the supply drop
    units internal
    ntap_row $tap_left $tap_right $vdd_y
    box values [q $tap_left]um [q [expr {$n_stub_y - 0.9}]]um [q $tap_right]um [q [expr {$n_stub_y - 0.73}]]um
    sky130::subconn_draw
    units microns
    rect nwell [expr {$tap_left - 0.5}] [expr {$p_bottom - 0.6}] [expr {$tap_right + 0.5}] [expr {$vdd_y + 0.6}]
    via1 [expr {$tap_left + 0.3}] $vdd_y h h
    via1 [expr {$tap_right - 0.3}] $vdd_y h h
    hwire m2 $vdd_y $vdd_x $tap_right 0.4
    via2 $vdd_x $vdd_y
    via3 $vdd_x $vdd_y

    return [dict create vdd $vdd_y ports $trim_ports outp $outp_y outn $outn_y fixed $feed_y \
        gate $bottom columns $gate_columns]
}

# Draw the bias resistor in the load band, its VBN end on the left
proc bias_resistor {x0 vdd_y vbn_y} {
    global bias_res_w bias_res_l bias_res_segments
    set bar_l [q [expr {$bias_res_l / double($bias_res_segments)}]]
    set res_y [expr {$vdd_y + 0.9 + $bar_l / 2.0 + 2.645}]
    place xbias_res sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $bias_res_w]] $x0 $res_y 0 \
        [list w $bias_res_w l $bar_l nx $bias_res_segments guard 1]
    set pitch [expr {$bias_res_w + 0.48}]
    set pad_low [expr {$res_y - $bar_l / 2.0 - 1.0}]
    set pad_high [expr {$res_y + $bar_l / 2.0 + 1.0}]
    for {set i 0} {$i < $bias_res_segments} {incr i} {
        set bar_x($i) [expr {$x0 + ($i - ($bias_res_segments - 1) / 2.0) * $pitch}]
    }

    # Chain the bars in series, ends at the bottom
    for {set i 0} {$i < $bias_res_segments - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? $pad_high : $pad_low}]
        rect m1 $bar_x($i) [expr {$y - 0.4}] $bar_x([expr {$i + 1}]) [expr {$y + 0.4}]
    }
    set last [expr {$bias_res_segments - 1}]
    vwire m1 $bar_x(0) $vbn_y $pad_low 0.23
    via1 $bar_x(0) $vbn_y v h
    vwire m1 $bar_x($last) $vdd_y $pad_low 0.23
    via1 $bar_x($last) $vdd_y v h
    return $bar_x(0)
}

# Draw the diode-connected reference device under the supply rail, gate
# side down, and return its VBN line
proc bias_diode {x0} {
    global bias_w bias_l bias_nf
    set finger_w [expr {$bias_w / double($bias_nf)}]
    set y [expr {-2.0 - ($finger_w + 1.26) / 2.0}]
    mos xbias_n n $finger_w $bias_l $bias_nf $x0 $y v guard 1 viagl 100 viagr 100 polycov 80 viagate 80
    lassign [sd_span xbias_n] bottom top
    foreach j [sources xbias_n] {
        via1 [sd_x xbias_n $j] [expr {$top - 0.3}] v h
        vwire m2 [sd_x xbias_n $j] [expr {$top - 0.3}] 0 0.26
    }
    set drain_y [expr {[gate_y xbias_n] - 1.0}]
    foreach j [drains xbias_n] {sd_to xbias_n $j $drain_y}
    gate_to xbias_n [finger_x xbias_n 0] $drain_y
    return [list [sd_x xbias_n $bias_nf] $drain_y]
}

# Place the three stages left to right, each followed by its riser channel.
# The first stage's pair, capacitors and loads sit at the right end of its
# wide tail, next to the output risers, and its input risers follow them.
# The last stage's loads reach over the latch rather than widen the stage,
# so they start at the stage's left edge and have their outputs there.
set x 0
for {set index 1} {$index <= 3} {incr index} {
    set half($index) [dict get $plan($index) half]
    set load_half [dict get $plan($index) load_half]
    if {$index < 3} {set half($index) [expr {max($half($index), $load_half)}]}
    set stage_x($index) [expr {$x + $half($index)}]
    set core_x($index) $stage_x($index)
    if {$index == 1} {
        set core_x($index) [expr {$stage_x($index) + $half($index) - [dict get $plan($index) core_half]}]
    }
    set load_x $core_x($index)
    set load_flip 0
    if {$load_half > $half($index)} {
        set load_x [expr {$stage_x($index) - $half($index) + $load_half}]
        set load_flip 1
    }
    set riser_p($index) [expr {$stage_x($index) + $half($index) + 0.7}]
    set riser_n($index) [expr {$riser_p($index) + 0.8}]
    set x [expr {$riser_n($index) + 0.8}]
    stage $index $core_x($index) $stage_x($index) $plan($index) $load_x $load_flip
    set outputs($index) $stage_outputs
    set inputs($index) $stage_inputs
}
set riser_p(0) [expr {$core_x(1) - [dict get $plan(1) core_half] - 1.6}]
set riser_n(0) [expr {$riser_p(0) + 0.8}]

# Place the bias resistor left of the first stage's loads and its diode
# under the first stage's tail, with one riser for VBN beside the diode
set bias_res_half [expr {(($bias_res_segments - 1) * ($bias_res_w + 0.48) + $bias_res_w) / 2.0 + 0.9}]
set bias_res_x [expr {$stage_x(1) - $half(1) + $bias_res_half}]
set bias_vbn_x [bias_resistor $bias_res_x $vdd_y $vbn_y]
set vbn_drop_x [expr {$stage_x(1) - $half(1) + 1.0}]
lassign [bias_diode [expr {$vbn_drop_x + 0.8 + ($bias_nf * ($bias_l + 0.29) + 1.14) / 2.0}]] \
    bias_drain_x bias_drain_y
set latch_x [expr {$riser_n(3) + 2.2}]
set port_y [expr {$vdd_y + 1.3}]
set eqb_drop [expr {$stage_x(2) + 1.5}]
lassign [latch $latch_x $riser_p(3) $riser_n(3) $port_y $eqb_y] latch_left layout_right
set trim_vdd_x [expr {$riser_n(1) + 0.8}]
set trim_half [expr {(($trim_rows - 1) * ($trim_unit_w + 2 * (0.275 + 0.165) + 0.21) + $trim_unit_w + 0.88 + 0.69) / 2.0}]
set trim_y [expr {-1.9 - $trim_half}]
set trim [trim $trim_y $riser_p(1) $riser_n(1) $trim_vdd_x]
set layout_left [expr {$stage_x(1) - $half(1)}]

# Route the channels between the stages, P riser first, then N
for {set channel 0} {$channel <= 3} {incr channel} {
    set riser(P) $riser_p($channel)
    set riser(N) $riser_n($channel)
    set ys(P) {}
    set ys(N) {}
    if {$channel >= 1} {
        foreach line $outputs($channel) {
            lassign $line net y start
            set side [string index $net end]
            hwire m2 $y $start $riser($side) 0.26
            via2 $riser($side) $y
            lappend ys($side) $y
        }
    }
    if {$channel <= 2} {
        foreach line $inputs([expr {$channel + 1}]) {
            lassign $line net y start
            set side [string index $net end]
            hwire m2 $y $riser($side) $start 0.26
            via2 $riser($side) $y
            lappend ys($side) $y
        }
    }
    if {$channel == 1} {
        lappend ys(P) [dict get $trim outp] [dict get $trim fixed]
        lappend ys(N) [dict get $trim outn]
    }
    if {$channel == 3} {
        lappend ys(P) [lindex $latch_g_track 0]
        lappend ys(N) [lindex $latch_g_track 1]
    }
    foreach side {P N} {
        vwire m3 $riser($side) [tcl::mathfunc::min {*}$ys($side)] [tcl::mathfunc::max {*}$ys($side)] 0.4
    }
    if {$channel == 0} {
        port_label INP m3 $riser(P) [tcl::mathfunc::min {*}$ys(P)]
        port_label INN m3 $riser(N) [expr {[tcl::mathfunc::min {*}$ys(N)] + 1.5}]
    }
}

# Draw the supply rails and the bias line
hwire m2 0 $layout_left [expr {$layout_right + 1.2}] 0.8
hwire m2 $vdd_y $layout_left [expr {$layout_right + 1.2}] 0.8
hwire m2 $vbn_y [expr {min($bias_vbn_x, $vbn_drop_x) - 0.3}] $stage_x(3) 0.4
foreach x [list [expr {$latch_x - 1.05}] [expr {$layout_right + 0.7}]] {
    via2 $x $latch_vdd
    via2 $x $vdd_y
    vwire m3 $x $latch_vdd $vdd_y 0.4
}
port_label VSS m2 [expr {$layout_left + 0.5}] 0
port_label VDD m2 [expr {$layout_left + 0.5}] $vdd_y

# Feed the trim DAC its supply and bias, and label its ports
via2 $trim_vdd_x $vdd_y
via3 $trim_vdd_x $vdd_y
vwire m4 $trim_vdd_x [dict get $trim vdd] $vdd_y 0.4
set trim_gate_y [dict get $trim gate]
hwire m2 $trim_gate_y $vbn_drop_x [lindex [dict get $trim columns] 0] 0.26
hwire m2 $bias_drain_y $vbn_drop_x $bias_drain_x 0.26
foreach y [list $trim_gate_y $bias_drain_y $vbn_y] {via2 $vbn_drop_x $y}
vwire m3 $vbn_drop_x $trim_gate_y $vbn_y 0.4
foreach port [dict get $trim ports] {
    lassign $port name x y
    port_label $name m3 $x $y
}

# Run the equalizer enable to the first two stages, over the third on fourth metal
hwire m2 $eqb_y $core_x(1) $eqb_drop 0.4
via2 $eqb_drop $eqb_y
via3 $eqb_drop $eqb_y
hwire m4 $eqb_y $eqb_drop [expr {$latch_x + 42 * $latch_pitch / 2.0}] 0.4

# Write the layout
select top cell
gds write comparator.gds
quit -noprompt
