# Layout of the folded-cascode OTA with gain-boosted output cascodes, matched to xschem/ota.sch

# Device sizes, each close to the sheet's
set INPUT_FINGER_W 8
set INPUT_L 0.15
set INPUT_UNIT_NF 2
set TAIL_UNITS 16
set TAIL_W 5
set TAIL_L 1
set SOURCE_FINGER_W 2
set SOURCE_L 0.5
set SOURCE_UNIT_NF 8
set CASCODE_IN_W 20
set CASCODE_IN_L 0.15
set CASCODE_IN_NF 4
set CATCH_W 2
set CATCH_L 0.15
set CASCODE_P_W 30
set CASCODE_P_L 0.5
set CASCODE_P_NF 6
set CASCODE_N_W 10
set CASCODE_N_L 0.5
set CASCODE_N_NF 2
set MIRROR_UNIT_W 1
set MIRROR_L 1
set PULLDOWN_W 0.42
set PULLDOWN_L 0.5
set COUT_SIDE 17
set AUX_P_TAIL_W 5
set AUX_P_TAIL_L 1
set AUX_P_INPUT_W 3
set AUX_P_INPUT_L 0.15
set AUX_P_SOURCE_W 8
set AUX_P_SOURCE_L 0.5
set AUX_P_SOURCE_NF 4
set AUX_P_CASCODE_W 2
set AUX_P_CASCODE_L 0.35
set AUX_P_MIRROR_W 1
set AUX_P_MIRROR_L 0.3
set AUX_P_CLAMP_W 1
set AUX_P_CLAMP_L 0.5
set AUX_P_PULLUP_W 0.42
set AUX_P_PULLUP_L 0.35
set CAUX_P_SIDE 4
set AUX_N_TAIL_W 4
set AUX_N_TAIL_L 0.5
set AUX_N_TAIL_NF 2
set AUX_N_INPUT_W 10
set AUX_N_INPUT_L 0.5
set AUX_N_INPUT_NF 2
set AUX_N_NMOS_W 1
set AUX_N_NMOS_L 0.5
set AUX_N_PMOS_W 2
set AUX_N_PMOS_L 0.5
set AUX_N_CLAMP_W 0.42
set AUX_N_CLAMP_L 3
set AUX_N_PULLDOWN_W 0.42
set AUX_N_PULLDOWN_L 0.5
set CAUX_N_SIDE 2.5

# Drawing helpers, in microns on Magic's 5 nm grid
proc i {value} { return [expr {int(round($value * 200.0))}] }
proc min {a b} { expr {$a < $b ? $a : $b} }
proc max {a b} { expr {$a > $b ? $a : $b} }

proc rect {layer x1 y1 x2 y2} {
    box [i [min $x1 $x2]] [i [min $y1 $y2]] [i [max $x1 $x2]] [i [max $y1 $y2]]
    paint $layer
}

proc square {layer x y side} {
    set h [expr {$side / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    square via1 $x $y 0.26
}

# Metal2 is widened along the tracks and metal3 along the spines for the vias' enclosures
proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
    square via2 $x $y 0.28
}
proc via3 {x y} {
    square metal3 $x $y 0.52
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# A metal4 riser lands on a track through stacked vias
proc drop {trackname x} {
    set y [track_y $trackname]
    via2 $x $y
    via3 $x $y
    reach $trackname $x
    return $y
}

proc riser {x y1 y2} { rect metal4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2 }

# Devices from the kit's generators, each with its bounding box's left edge at x and its centre at y.
# The generators take the width of one finger.
proc mos {name model w l nf x y} {
    global device
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0
    select cell $name
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}]
    set height [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]
    move to [i $x] [i [expr {$y - $height / 2.0}]]
    select clear

    set finger [expr {double($w)}]
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [max [expr {$l + 0.29}] 0.48]
    }
    set centre [expr {$x + $width / 2.0}]
    set offset [expr {[string match p* $model] ? 0.32 : 0.275}]
    dict set device $name [dict create x $centre y $y nf $nf l $l pitch $pitch half [expr {$finger / 2.0}] \
        top [expr {$y + $finger / 2.0 + $offset}] bottom [expr {$y - $finger / 2.0 - $offset}] \
        left $x right [expr {$x + $width}]]

    # Gate bars join every finger at both contact rows, since narrow fingers alternate their contacts
    set reach [max [expr {$l / 2.0}] 0.165]
    set left [expr {[finger $name 0] - $reach}]
    set right [expr {[finger $name [expr {$nf - 1}]] + $reach}]
    foreach row {top bottom} {
        set row_y [dict get $device $name $row]
        rect poly $left [expr {$row_y - 0.165}] $right [expr {$row_y + 0.165}]
        set half [max [expr {($right - $left) / 2.0 - 0.02}] 0.2]
        set middle [expr {($right + $left) / 2.0}]
        rect metal1 [expr {$middle - $half}] [expr {$row_y - 0.115}] [expr {$middle + $half}] [expr {$row_y + 0.115}]
    }
    return [expr {$x + $width}]
}

proc get {name key} { global device; return [dict get $device $name $key] }

proc finger {name k} {
    expr {[get $name x] + ($k - ([get $name nf] - 1) / 2.0) * [get $name pitch]}
}

proc stripe {name k} {
    set nf [get $name nf]
    if {$nf == 1} {
        return [expr {[get $name x] + ($k - 0.5) * ([get $name l] + 0.29)}]
    }
    expr {[get $name x] + ($k - $nf / 2.0) * [get $name pitch]}
}

# Tracks are horizontal metal2 at a fixed y, painted at the end over every via dropped on them
proc track {name y} {
    global tracks
    dict set tracks $name [dict create y $y xs {}]
}

proc track_y {name} { global tracks; return [dict get $tracks $name y] }

proc reach {name x} {
    global tracks
    dict with tracks $name { lappend xs $x }
}

# Source and drain stripes of one parity (0 the outer ones) dropped onto a track
proc sd {name parity trackname} {
    set y [track_y $trackname]
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        set x [stripe $name $k]
        via1 $x $y
        reach $trackname $x
    }
}

# One stripe only
proc sd1 {name k trackname} {
    set x [stripe $name $k]
    via1 $x [track_y $trackname]
    reach $trackname $x
}

# Gate stub from a contact row to a channel track, over finger k
proc gate {name row trackname {k -1}} {
    if {$k < 0} {
        set x [get $name x]
    } else {
        set x [finger $name $k]
    }
    set y [track_y $trackname]
    set row_y [get $name $row]
    rect metal1 [expr {$x - 0.115}] $row_y [expr {$x + 0.115}] $y
    via1 $x $y
    reach $trackname $x
}

# Spines are vertical metal3 joining tracks
proc spine {x tracknames} {
    set ys {}
    foreach name $tracknames {
        set y [track_y $name]
        lappend ys $y
        via2 $x $y
        reach $name $x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$x - 0.17}] [lindex $ys 0] [expr {$x + 0.17}] [lindex $ys end]
}

# Stripes of one parity joined at dy from the row centre and led into the gap on one side, where a
# spine runs up or down to the tracks named. Each gap holds one spine from either neighbour, 0.7 um apart.
proc pin {name parity side dy tracknames} {
    set y [expr {[get $name y] + $dy}]
    set xs {}
    for {set k $parity} {$k <= [get $name nf]} {incr k 2} {
        set x [stripe $name $k]
        via1 $x $y
        lappend xs $x
    }
    if {$side eq "right"} {
        set spine_x [expr {[get $name right] + 0.2}]
    } else {
        set spine_x [expr {[get $name left] - 0.2}]
    }
    lappend xs $spine_x
    set xs [lsort -real $xs]
    rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$y + 0.13}]
    via2 $spine_x $y
    set ys [list $y]
    foreach trackname $tracknames {
        set track_y [track_y $trackname]
        lappend ys $track_y
        via2 $spine_x $track_y
        reach $trackname $spine_x
    }
    set ys [lsort -real $ys]
    rect metal3 [expr {$spine_x - 0.17}] [lindex $ys 0] [expr {$spine_x + 0.17}] [lindex $ys end]
}

proc paint_tracks {} {
    global tracks
    dict for {name entry} $tracks {
        set xs [lsort -real [dict get $entry xs]]
        if {[llength $xs] == 0} { error "track $name reaches nothing" }
        set y [dict get $entry y]
        rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.13}]
    }
}

# Substrate and well taps as a contacted strip 0.41 um wide, vertical or horizontal
proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    if {$x2 - $x1 < $y2 - $y1} {
        rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
        rect metal1 [expr {$x1 + 0.09}] [expr {$y1 + 0.06}] [expr {$x2 - 0.09}] [expr {$y2 - 0.06}]
    } else {
        rect locali [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
        rect metal1 [expr {$x1 + 0.06}] [expr {$y1 + 0.09}] [expr {$x2 - 0.06}] [expr {$y2 - 0.09}]
    }
}

# A tap column of height h centred at (x, y)
proc tap_column {kind x y h} {
    tap $kind [expr {$x - 0.205}] [expr {$y - $h / 2.0}] [expr {$x + 0.205}] [expr {$y + $h / 2.0}]
}

# A tap row from x1 to x2 at y
proc tap_row {kind x1 x2 y} {
    tap $kind $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
}

proc port_label {net x y layer} {
    box [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
    port make
}

drc off
snap internal
load ota -force
set device {}
set tracks {}

# Tail row: dummies at the ends, the sixteen tail units as one multi-finger device, the auxiliary tail
set y_tail 4.0
set x 1.3
set x [expr {[mos tail_dummy_left nfet_01v8_lvt $TAIL_W $TAIL_L 1 $x $y_tail] + 0.45}]
set x [expr {[mos Mtail nfet_01v8_lvt $TAIL_W $TAIL_L $TAIL_UNITS $x $y_tail] + 0.45}]
set x [expr {[mos Maux_p_tail nfet_01v8_lvt $AUX_P_TAIL_W $AUX_P_TAIL_L 1 $x $y_tail] + 0.45}]
mos tail_dummy_right nfet_01v8_lvt $TAIL_W $TAIL_L 1 $x $y_tail

track bottom_vss 0.3
track tail_vss [expr {$y_tail - 2.0}]
track tail_tail [expr {$y_tail - 0.8}]
track tail_aux [expr {$y_tail + 0.4}]
track c1_vbn 7.45
track c1_vss 8.65

foreach dummy {tail_dummy_left tail_dummy_right} {
    sd $dummy 0 tail_vss
    sd $dummy 1 tail_vss
    gate $dummy bottom bottom_vss
}
sd Mtail 0 tail_vss
sd Mtail 1 tail_tail
gate Mtail top c1_vbn
sd1 Maux_p_tail 0 tail_vss
sd1 Maux_p_tail 1 tail_aux
gate Maux_p_tail top c1_vbn

# Input pair: two rows of two-finger units in common centroid, dummies at the ends
set y_input_low 13.6
set y_input_high 24.6
set pattern_low {1 2 2 1 1 2 2 1 1 2}
set pattern_high {2 1 1 2 2 1 1 2 2 1}
foreach row {low high} {
    set y [set y_input_$row]
    set x 1.3
    set x [expr {[mos input_dummy_${row}_left nfet_01v8_lvt $INPUT_FINGER_W $INPUT_L 1 $x $y] + 0.45}]
    set unit 0
    foreach side [set pattern_$row] {
        incr unit
        set x [expr {[mos Minput${side}_${row}_$unit nfet_01v8_lvt $INPUT_FINGER_W $INPUT_L \
             $INPUT_UNIT_NF $x $y] + 0.45}]
    }
    set x [mos input_dummy_${row}_right nfet_01v8_lvt $INPUT_FINGER_W $INPUT_L 1 $x $y]
    track ${row}_tail [expr {$y - 3.2}]
    track ${row}_drain1 [expr {$y - 2.0}]
    track ${row}_drain2 [expr {$y - 0.8}]
    track ${row}_vss [expr {$y + 3.0}]
}
set input_right $x
track c2_inp 18.6
track c2_inm 19.2

foreach row {low high} {
    set unit 0
    foreach side [set pattern_$row] {
        incr unit
        set name Minput${side}_${row}_$unit
        sd $name 0 ${row}_tail
        sd $name 1 ${row}_drain$side
        set net [expr {$side == 1 ? "c2_inp" : "c2_inm"}]
        if {$row eq "low"} {
            gate $name top $net 0
        } else {
            gate $name bottom $net 1
        }
    }
    foreach dummy [list input_dummy_${row}_left input_dummy_${row}_right] {
        sd $dummy 0 ${row}_vss
        sd $dummy 1 ${row}_vss
    }
}
gate input_dummy_low_left bottom c1_vss
gate input_dummy_low_right bottom c1_vss

# Input cascodes beside the upper input row
set x [expr {$input_right + 2.6}]
set x [expr {[mos Mcascode5 nfet_01v8_lvt [expr {$CASCODE_IN_W / $CASCODE_IN_NF}] $CASCODE_IN_L $CASCODE_IN_NF $x $y_input_high] + 0.45}]
set x [mos Mcascode6 nfet_01v8_lvt [expr {$CASCODE_IN_W / $CASCODE_IN_NF}] $CASCODE_IN_L $CASCODE_IN_NF $x $y_input_high]
set cascode_right $x
track high_fold1 [expr {$y_input_high + 0.4}]
track high_fold2 [expr {$y_input_high + 1.6}]
sd Mcascode5 0 high_drain1
sd Mcascode5 1 high_fold1
sd Mcascode6 0 high_drain2
sd Mcascode6 1 high_fold2

# The clamp's well is tied to aux_p, so it sits in a well of its own beside the corridor, where aux_p passes
set y_clamp 25.8
set clamp_tap 30.6
mos Maux_p_clamp pfet_01v8_lvt $AUX_P_CLAMP_W $AUX_P_CLAMP_L 1 31.2 $y_clamp
tap_column n $clamp_tap $y_clamp 1.6
rect nwell 30.1 [expr {$y_clamp - 1.3}] [expr {[get Maux_p_clamp right] + 0.16}] [expr {$y_clamp + 1.3}]
track clamp_aux_p [expr {$y_clamp - 0.3}]
track clamp_vclampp [expr {$y_clamp + 1.6}]
sd1 Maux_p_clamp 0 clamp_aux_p
via1 $clamp_tap [track_y clamp_aux_p]
reach clamp_aux_p $clamp_tap
gate Maux_p_clamp top clamp_vclampp

# Spines of the input rows
set tail_spine [expr {$input_right + 0.6}]
spine $tail_spine {tail_tail low_tail high_tail}
spine [expr {$input_right + 1.3}] {low_drain1 high_drain1}
spine [expr {$input_right + 2.0}] {low_drain2 high_drain2}

# Output branch and auxiliary amplifiers' NMOS row, with channel tracks below (c3) and above (c4)
track c3_vss 29.6
track c3_vdd 30.2
track c3_pd 30.8
foreach net {vcn cascode_n pdb vrefp vclampn} { track c3_$net 31.4 }
track c3_fold1 32.0
track c3_aux_p_tail 32.0
track c3_fold2 32.6
set y_branch 36.1
foreach net {mirror aux_p_mirror aux_n_drain1 aux_n_drain2 aux_n} { track c4_$net 39.6 }
track c4_low2 40.2
track c4_aux_p 40.2
track c4_low1 40.8
track c4_vdd 40.8
track c4_out 41.4

gate input_dummy_high_left top c3_vss
gate input_dummy_high_right top c3_vss
gate Mcascode5 top c3_vdd
gate Mcascode6 top c3_vdd

set gap 1.1
set x 1.3
foreach {name model w l nf} [list \
    Mpulldown nfet_01v8_lvt $PULLDOWN_W $PULLDOWN_L 1 \
    mirror_dummy_left nfet_01v8_lvt $MIRROR_UNIT_W $MIRROR_L 1 \
    Mmirror2_left nfet_01v8_lvt $MIRROR_UNIT_W $MIRROR_L 1 \
    Mmirror1 nfet_01v8_lvt $MIRROR_UNIT_W $MIRROR_L 2 \
    Mmirror2_right nfet_01v8_lvt $MIRROR_UNIT_W $MIRROR_L 1 \
    mirror_dummy_right nfet_01v8_lvt $MIRROR_UNIT_W $MIRROR_L 1 \
    Mcascode3 nfet_01v8_lvt [expr {$CASCODE_N_W / $CASCODE_N_NF}] $CASCODE_N_L $CASCODE_N_NF \
    Mcascode4 nfet_01v8_lvt [expr {$CASCODE_N_W / $CASCODE_N_NF}] $CASCODE_N_L $CASCODE_N_NF \
    Mcatch1 nfet_01v8_lvt $CATCH_W $CATCH_L 1 \
    Mcatch2 nfet_01v8_lvt $CATCH_W $CATCH_L 1 \
    corridor {} 0 0 0 \
    Maux_p_input2 nfet_01v8_lvt $AUX_P_INPUT_W $AUX_P_INPUT_L 1 \
    Maux_p_input1 nfet_01v8_lvt $AUX_P_INPUT_W $AUX_P_INPUT_L 1 \
    Maux_p_mirror1 nfet_01v8_lvt $AUX_P_MIRROR_W $AUX_P_MIRROR_L 1 \
    Maux_p_mirror2 nfet_01v8_lvt $AUX_P_MIRROR_W $AUX_P_MIRROR_L 1 \
    Maux_n_diode1 nfet_01v8_lvt $AUX_N_NMOS_W $AUX_N_NMOS_L 1 \
    Maux_n_turn nfet_01v8_lvt $AUX_N_NMOS_W $AUX_N_NMOS_L 1 \
    Maux_n_diode2 nfet_01v8_lvt $AUX_N_NMOS_W $AUX_N_NMOS_L 1 \
    Maux_n_sink nfet_01v8_lvt $AUX_N_NMOS_W $AUX_N_NMOS_L 1 \
    Maux_n_pulldown nfet_01v8_lvt $AUX_N_PULLDOWN_W $AUX_N_PULLDOWN_L 1 \
    Maux_n_clamp nfet_01v8_lvt $AUX_N_CLAMP_W $AUX_N_CLAMP_L 1] {
    if {$name eq "corridor"} {
        # Spines of fold1, fold2, aux_p_tail and aux_p pass the row here
        set corridor $x
        set x [expr {$x + 2.8}]
        continue
    }
    set x [expr {[mos $name $model $w $l $nf $x $y_branch] + $gap}]
}
set branch_right [expr {$x - $gap}]
set fold1_spine [expr {$corridor - 0.2}]
set fold2_spine [expr {$corridor + 0.5}]
set aux_p_tail_spine [expr {$corridor + 1.2}]
set aux_p_spine [expr {$corridor + 1.9}]

# Pins: left stripes into the left gap, right stripes into the right gap
pin Mpulldown 0 left 0 {c3_vss}
pin Mpulldown 1 right 0 {c4_mirror}
gate Mpulldown bottom c3_pd
foreach dummy {mirror_dummy_left mirror_dummy_right} {
    pin $dummy 0 left 0 {c3_vss}
    pin $dummy 1 right 0 {c3_vss}
    gate $dummy bottom c3_vss
}
pin Mmirror2_left 0 left 0 {c3_vss}
pin Mmirror2_left 1 right 0 {c4_low2}
gate Mmirror2_left top c4_mirror
pin Mmirror1 0 left -0.25 {c3_vss}
pin Mmirror1 1 right 0.25 {c4_low1}
gate Mmirror1 top c4_mirror
pin Mmirror2_right 0 left 0 {c4_low2}
pin Mmirror2_right 1 right 0 {c3_vss}
gate Mmirror2_right top c4_mirror
pin Mcascode3 0 left -0.5 {c4_low1}
pin Mcascode3 1 right 0.5 {c4_mirror}
gate Mcascode3 bottom c3_vcn
pin Mcascode4 0 left -0.5 {c4_low2}
pin Mcascode4 1 right 0.5 {c4_out}
gate Mcascode4 bottom c3_cascode_n
pin Mcatch1 0 left -0.3 {c3_fold1}
pin Mcatch1 1 right 0.3 {c4_vdd}
gate Mcatch1 bottom c3_pdb
pin Mcatch2 0 left -0.3 {c3_fold2}
pin Mcatch2 1 right 0.3 {c4_vdd}
gate Mcatch2 bottom c3_pdb
pin Maux_p_clamp 1 right 0.3 {c3_vss}
pin Maux_p_input2 0 left -0.3 {c3_aux_p_tail}
gate Maux_p_input2 bottom c3_vrefp
pin Maux_p_input1 0 left -0.3 {c3_aux_p_tail}
gate Maux_p_input1 bottom c3_fold2
pin Maux_p_mirror1 0 left 0 {c3_vss}
pin Maux_p_mirror1 1 right 0 {c4_aux_p_mirror}
gate Maux_p_mirror1 top c4_aux_p_mirror
pin Maux_p_mirror2 0 left 0 {c3_vss}
pin Maux_p_mirror2 1 right 0 {c4_aux_p}
gate Maux_p_mirror2 top c4_aux_p_mirror
pin Maux_n_diode1 0 left 0 {c3_vss}
pin Maux_n_diode1 1 right 0 {c4_aux_n_drain1}
gate Maux_n_diode1 top c4_aux_n_drain1
pin Maux_n_turn 0 left 0 {c3_vss}
gate Maux_n_turn top c4_aux_n_drain1
pin Maux_n_diode2 0 left 0 {c3_vss}
pin Maux_n_diode2 1 right 0 {c4_aux_n_drain2}
gate Maux_n_diode2 top c4_aux_n_drain2
pin Maux_n_sink 0 left 0 {c3_vss}
pin Maux_n_sink 1 right 0 {c4_aux_n}
gate Maux_n_sink top c4_aux_n_drain2
pin Maux_n_pulldown 0 left 0 {c3_vss}
pin Maux_n_pulldown 1 right 0 {c4_aux_n}
gate Maux_n_pulldown bottom c3_pd
pin Maux_n_clamp 0 left 0 {c4_aux_n}
pin Maux_n_clamp 1 right 0 {c4_vdd}
gate Maux_n_clamp bottom c3_vclampn

# PMOS rows in one well: cascodes and auxiliary PMOS (P3), then the two rows of folding sources (P1, P2)
set y_cascode 46.0
set y_source_low 54.6
set y_source_high 58.6
track c4_aux_n_pmirror 41.4
track c4_low2_right 42.0
track c6_vcp 49.6
foreach net {cascode_p vrefn aux_n_pmirror} { track c6_$net 50.2 }
track c6_pdb 50.8
track c6_aux_p_fold1 50.8
track c6_aux_p_fold2 51.4
track c6_vdd 52.0
track c6_aux_n_tail 52.6
track c5_vbp 56.6
track top_vdd 60.9
foreach net {fold1 fold2 mirror out} dy {-1.8 -0.6 0.6 1.8} { track p3_$net [expr {$y_cascode + $dy}] }
pin Maux_p_input2 1 right 0.3 {c6_aux_p_fold1}
pin Maux_p_input1 1 right 0.3 {c6_aux_p_fold2}
pin Maux_n_turn 1 right 0 {c4_aux_n_pmirror}

set x 13.0
set x [expr {[mos Mcascode1 pfet_01v8_lvt [expr {$CASCODE_P_W / $CASCODE_P_NF}] $CASCODE_P_L $CASCODE_P_NF $x $y_cascode] + 0.45}]
mos Mcascode2 pfet_01v8_lvt [expr {$CASCODE_P_W / $CASCODE_P_NF}] $CASCODE_P_L $CASCODE_P_NF $x $y_cascode
mos Maux_p_pullup pfet_01v8_lvt $AUX_P_PULLUP_W $AUX_P_PULLUP_L 1 29.3 $y_cascode
mos Maux_p_cascode1 pfet_01v8_lvt $AUX_P_CASCODE_W $AUX_P_CASCODE_L 1 34.3 $y_cascode
mos Maux_p_cascode2 pfet_01v8_lvt $AUX_P_CASCODE_W $AUX_P_CASCODE_L 1 36.5 $y_cascode
set x [expr {[mos Maux_n_input1 pfet_01v8_lvt [expr {$AUX_N_INPUT_W / $AUX_N_INPUT_NF}] $AUX_N_INPUT_L $AUX_N_INPUT_NF 38.9 $y_cascode] + 1.1}]
set x [expr {[mos Maux_n_input2 pfet_01v8_lvt [expr {$AUX_N_INPUT_W / $AUX_N_INPUT_NF}] $AUX_N_INPUT_L $AUX_N_INPUT_NF $x $y_cascode] + 1.1}]
set x [expr {[mos Maux_n_pdiode pfet_01v8_lvt $AUX_N_PMOS_W $AUX_N_PMOS_L 1 $x $y_cascode] + 1.1}]
mos Maux_n_source pfet_01v8_lvt $AUX_N_PMOS_W $AUX_N_PMOS_L 1 $x $y_cascode

sd Mcascode1 0 p3_fold1
sd Mcascode1 1 p3_mirror
gate Mcascode1 top c6_vcp
sd Mcascode2 0 p3_fold2
sd Mcascode2 1 p3_out
gate Mcascode2 top c6_cascode_p
spine [finger Mcascode1 3] {p3_mirror c4_mirror}
spine [expr {[get Mcascode4 right] + 0.2}] {p3_out c4_out}

pin Maux_p_pullup 0 left 0 {c6_vdd}
pin Maux_p_pullup 1 right 0 {c4_aux_p}
gate Maux_p_pullup top c6_pdb
pin Maux_p_cascode1 0 left 0.5 {c6_aux_p_fold1}
pin Maux_p_cascode1 1 right -0.5 {c4_aux_p_mirror}
gate Maux_p_cascode1 top c6_vcp
pin Maux_p_cascode2 0 left 0.5 {c6_aux_p_fold2}
pin Maux_p_cascode2 1 right -0.5 {c4_aux_p}
gate Maux_p_cascode2 top c6_vcp
pin Maux_n_input1 1 left -0.5 {c4_aux_n_drain1}
pin Maux_n_input1 0 right 0.5 {c6_aux_n_tail}
gate Maux_n_input1 bottom c4_low2_right
pin Maux_n_input2 0 left -0.5 {c6_aux_n_tail}
pin Maux_n_input2 1 right 0.5 {c4_aux_n_drain2}
gate Maux_n_input2 top c6_vrefn
pin Maux_n_pdiode 0 left 0 {c6_vdd}
pin Maux_n_pdiode 1 right 0 {c4_aux_n_pmirror c6_aux_n_pmirror}
gate Maux_n_pdiode top c6_aux_n_pmirror
pin Maux_n_source 0 left 0 {c6_vdd}
pin Maux_n_source 1 right 0 {c4_aux_n}
gate Maux_n_source top c6_aux_n_pmirror
spine 21.64 {c4_low2 c4_low2_right}

# Folding sources: Msource1 (A) and Msource2 (B) in rows ABABA over BABAB, dummies at the ends
set pattern_low {1 2 1 2 1}
set pattern_high {2 1 2 1 2}
foreach row {low high} {
    set y [set y_source_$row]
    track p_${row}_vdd [expr {$y - 0.6}]
    track p_${row}_fold1 $y
    track p_${row}_fold2 [expr {$y + 0.6}]
    set x 1.3
    set x [expr {[mos source_dummy_${row}_left pfet_01v8 $SOURCE_FINGER_W $SOURCE_L 1 $x $y] + 0.45}]
    set unit 0
    foreach side [set pattern_$row] {
        incr unit
        set name Msource${side}_${row}_$unit
        set x [expr {[mos $name pfet_01v8 $SOURCE_FINGER_W $SOURCE_L $SOURCE_UNIT_NF $x $y] + 0.45}]
        sd $name 0 p_${row}_vdd
        sd $name 1 p_${row}_fold$side
        gate $name [expr {$row eq "low" ? "top" : "bottom"}] c5_vbp
    }
    set x [expr {[mos source_dummy_${row}_right pfet_01v8 $SOURCE_FINGER_W $SOURCE_L 1 $x $y] + 1.5}]
    set source_right_$row $x
    foreach dummy [list source_dummy_${row}_left source_dummy_${row}_right] {
        sd $dummy 0 p_${row}_vdd
        sd $dummy 1 p_${row}_vdd
        gate $dummy [expr {$row eq "low" ? "bottom" : "top"}] [expr {$row eq "low" ? "c6_vdd" : "top_vdd"}]
    }
}
spine $fold1_spine {high_fold1 c3_fold1 p3_fold1 p_low_fold1 p_high_fold1}
spine $fold2_spine {high_fold2 c3_fold2 p3_fold2 p_low_fold2 p_high_fold2}
spine $aux_p_tail_spine {tail_aux c3_aux_p_tail}
spine $aux_p_spine {clamp_aux_p c4_aux_p}

# Auxiliary amplifiers' sources at the ends of the source rows
track p_low_aux_p_fold1 $y_source_low
track p_low_aux_p_fold2 [expr {$y_source_low + 0.6}]
track p_high_aux_n_tail $y_source_high
set aux_p_source_finger [expr {$AUX_P_SOURCE_W / $AUX_P_SOURCE_NF}]
set x [expr {[mos Maux_p_source1 pfet_01v8 $aux_p_source_finger $AUX_P_SOURCE_L $AUX_P_SOURCE_NF $source_right_low $y_source_low] + 0.45}]
mos Maux_p_source2 pfet_01v8 $aux_p_source_finger $AUX_P_SOURCE_L $AUX_P_SOURCE_NF $x $y_source_low
mos Maux_n_tail pfet_01v8 [expr {$AUX_N_TAIL_W / $AUX_N_TAIL_NF}] $AUX_N_TAIL_L $AUX_N_TAIL_NF $source_right_high $y_source_high
foreach {name net} {Maux_p_source1 aux_p_fold1 Maux_p_source2 aux_p_fold2} {
    sd $name 0 p_low_vdd
    sd $name 1 p_low_$net
    gate $name top c5_vbp
}
sd Maux_n_tail 0 p_high_vdd
sd Maux_n_tail 1 p_high_aux_n_tail
gate Maux_n_tail bottom c5_vbp
spine [finger Maux_p_source1 0] {c6_aux_p_fold1 p_low_aux_p_fold1}
spine [finger Maux_p_source2 3] {c6_aux_p_fold2 p_low_aux_p_fold2}
spine [expr {[get Maux_n_input1 right] + 0.2}] {c6_aux_n_tail p_high_aux_n_tail}

# Well and taps: every diffusion lies within 15 um of a tap, so rows of taps run along the well's edges and
# substrate columns stand in the corridor and in a gap of the branch row
set vdd_spine 53.6
set vss_spine 0.3
rect nwell 0.1 42.1 53.4 61.3
set stub [get Maux_n_input1 x]
tap_row n 0.445 [expr {$stub - 0.5}] 42.55
tap_row n [expr {$stub + 0.5}] 53.105 42.55
tap_row n 0.445 53.105 [track_y top_vdd]
foreach x {0.65 52.9} {
    tap_column n $x 51.725 18.76
    foreach name {c6_vdd p_low_vdd p_high_vdd top_vdd} {
        via1 $x [track_y $name]
        reach $name $x
    }
}
tap_column p 0.65 18.325 37.75
tap_row p 0.445 28.32 -0.35
foreach name {tail_vss c1_vss low_vss high_vss c3_vss} {
    via1 0.65 [track_y $name]
    reach $name 0.65
}
set corridor_tap [expr {$corridor + 0.73}]
tap_column p $corridor_tap 22.5 29.0
foreach name {low_vss high_vss c3_vss} {
    via1 $corridor_tap [track_y $name]
    reach $name $corridor_tap
}
set branch_tap [expr {[get Maux_n_sink right] + 0.55}]
tap_column p $branch_tap 33.3 7.8
via1 $branch_tap [track_y c3_vss]
spine $vss_spine {bottom_vss tail_vss c1_vss low_vss high_vss c3_vss}
spine $vdd_spine {c3_vdd c4_vdd c6_vdd p_low_vdd p_high_vdd top_vdd}

# Output and auxiliary capacitors, bottom plates to VSS through metal4
proc mim {name side x y} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side guard 0
    select cell $name
    move to [i $x] [i $y]
    select clear
}
# The plates keep 1.4 um from unrelated metal3, and the bottom plates' risers land between the pins above
set cout_x 31.5
set cout_y 1.4
mim Cout $COUT_SIDE $cout_x $cout_y
set caux_p_x 39.0
set caux_p_y 23.0
mim Caux_p $CAUX_P_SIDE $caux_p_x $caux_p_y
set caux_n_x 47.0
set caux_n_y 23.0
mim Caux_n $CAUX_N_SIDE $caux_n_x $caux_n_y

set y [track_y c3_vss]
# The output capacitor's strip reaches VSS below it, clear of the auxiliary capacitors' risers
set strip [expr {$cout_x + $COUT_SIDE + 1.4}]
riser $strip [drop bottom_vss $strip] [expr {$cout_y + 1.0}]
foreach {side x y0} [list $CAUX_P_SIDE $caux_p_x $caux_p_y $CAUX_N_SIDE $caux_n_x $caux_n_y] {
    set strip [expr {$x + $side + 1.4}]
    drop c3_vss $strip
    riser $strip [expr {$y0 + 0.1}] $y
}
foreach {trackname x y0} [list c4_out 32.4 [expr {$cout_y + 1.0}] c4_aux_p 40.3 [expr {$caux_p_y + 1.0}] \
        c4_aux_n 47.45 [expr {$caux_n_y + 1.0}]] {
    riser $x $y0 [drop $trackname $x]
}

# Same-net pins a notch apart are joined
rect metal3 [expr {[get Maux_p_mirror1 right] + 0.03}] [expr {[track_y c4_aux_p_mirror] - 0.19}] \
    [expr {[get Maux_p_cascode1 right] + 0.37}] [expr {[track_y c4_aux_p_mirror] + 0.19}]
rect metal2 [expr {[get Maux_p_mirror1 right] + 0.01}] [expr {[track_y c4_aux_p_mirror] - 0.16}] \
    [expr {[get Maux_p_cascode1 right] + 0.39}] [expr {[track_y c4_aux_p_mirror] + 0.16}]

# The power-down gate of the pull-up joins its twin below through metal4
set pdb_riser 23.0
drop c3_pdb $pdb_riser
drop c6_pdb $pdb_riser
riser $pdb_riser [track_y c3_pdb] [track_y c6_pdb]

paint_tracks

# Ports on the tracks' first vias and on the supply spines
proc track_port {net trackname} {
    global tracks
    set x [lindex [lsort -real [dict get $tracks $trackname xs]] 0]
    port_label $net $x [track_y $trackname] metal2
}
foreach {net trackname} {inp c2_inp inm c2_inm out c4_out vbn c1_vbn vbp c5_vbp vcn c3_vcn vcp c6_vcp
        vrefp c3_vrefp vrefn c6_vrefn vclampp clamp_vclampp vclampn c3_vclampn pd c3_pd pdb c3_pdb aux_p c4_aux_p
        cascode_p c6_cascode_p aux_n c4_aux_n cascode_n c3_cascode_n} {
    track_port $net $trackname
}
port_label VDD $vdd_spine [track_y top_vdd] metal3
port_label VSS $vss_spine [track_y bottom_vss] metal3

select top cell
gds write ota.gds
puts "layout written"
quit -noprompt
