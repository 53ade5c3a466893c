# Layout of the slew booster, matched to xschem/booster.sch

# Device sizes: total width, length and finger count, each as on the sheet
set BIAS_P {16 1 4}
set BIAS_N {4 1 1}
set FEED {8 1 2}
set WINDOW_SOURCE {8 1 2}
set AMPLIFIER_N {4 0.5 1}
set AMPLIFIER_P {8 0.35 2}
set MIRROR_P {4 0.5 1}
set MIRROR_N {5 0.25 1}
set MIRROR_INPUT_P {4.3 0.5 1}
set MIRROR_INPUT_N {5.25 0.25 1}
set CASCODE_P {6 0.5 2}
set CASCODE_N {4 0.35 1}
set INPUT_CASCODE_P {7 0.5 2}
set LEVEL_P {2.2 0.5 1}
set LEVEL_N {2.625 0.25 1}
set LEVEL_CASCODE_P {2 0.5 1}
set LEVEL_CASCODE_N {16 0.35 4}
set INPUT_SWITCH_P {2 0.15 1}
set INPUT_SWITCH_N {2 0.15 1}
set LEVEL_SOURCE {4.4 1 1}
set LEVEL_SINK {1.1 1 1}
set GATE_SINK {0.42 1.05 1}
set LEG_SOURCE {6.4 1 2}
set LEG_SINK {1.6 1 1}
set FOLLOWER_N {1 0.15 1}
set FOLLOWER_P {1 0.35 1}
set RESERVOIR {10 6 2}
set DECOUPLING {5 4 1}
set SWITCH1_N {2 0.15 1}
set SWITCH1_P {2 0.35 1}
set SWITCH2_N {4 0.15 1}
set SWITCH2_P {9 0.35 3}
set SWITCH3_N {8 0.15 2}
set SWITCH3_P {16 0.35 4}
set OUTPUT_SWITCH_P {16 0.15 4}
set OUTPUT_SWITCH_N {16 0.15 4}
set LEG_SWITCH_P {4 0.15 1}
set LEG_SWITCH_N {2 0.15 1}
set STEER_OUT_P {16 0.15 4}
set STEER_DUMP_P {8 0.15 2}
set STEER_OUT_N {8 0.15 2}
set STEER_DUMP_N {4 0.15 1}
set LOGIC_N {0.42 0.15 1}
set LOGIC_P {1 0.15 1}
set SLOW_N {0.42 1 1}
set SLOW_P {0.84 1 1}
set DRIVER_N {2 0.15 1}
set DRIVER_P {4 0.15 1}
set PULL_N {0.42 0.15 1}
set PULL_P {0.42 0.35 1}
set C2_SIDE 11
set TRACK_PITCH 0.5
set WINDOW_SIDE 3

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

# Devices
proc device {name model size left gate right} {
    global table
    dict set table $name [list $model $size $left $gate $right]
}

proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "p" ? "psubdiff" : "nsubdiff"}]
    set contact [expr {$kind eq "p" ? "psubdiffcont" : "nsubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    rect $contact [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect viali [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect locali [expr {$x1 + 0.12}] [expr {$y1 + 0.04}] [expr {$x2 - 0.12}] [expr {$y2 - 0.04}]
    rect metal1 [expr {$x1 + 0.09}] [expr {$y1 + 0.06}] [expr {$x2 - 0.09}] [expr {$y2 - 0.06}]
}

# A device or a tap is made at the origin first, so that its size is known before it is placed
proc make {token} {
    global table shapes
    if {[lindex $token 0] in {ptap ntap}} {
        dict set shapes $token [list 0.41 1.0]
        return [list 0.41 1.0]
    }
    lassign [dict get $table $token] model size
    global [string toupper $size]
    lassign [set [string toupper $size]] w l nf
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $token w [expr {$w / double($nf)}] l $l nf $nf guard 0
    select cell $token
    set bounds [box values]
    select clear
    set shape [list [expr {([lindex $bounds 2] - [lindex $bounds 0]) / 200.0}] \
        [expr {([lindex $bounds 3] - [lindex $bounds 1]) / 200.0}]]
    dict set shapes $token $shape
    return $shape
}

proc height {token} {
    global table
    if {[lindex $token 0] in {ptap ntap}} { return 1.0 }
    lassign [dict get $table $token] model size
    global [string toupper $size]
    lassign [set [string toupper $size]] w l nf
    expr {$w / double($nf) + ([string match p* $model] ? 1.0 : 0.88)}
}

# Requests of wires into the band's channel: kind, net, x and the end away from the channel
proc request {kind net x y} {
    global requests
    lappend requests [list $kind $net $x $y]
}

# A tap column of the row's height, its contact taken into the gap on its right
proc put_tap {token cx y row_height direction} {
    lassign $token kind net
    set h [max [expr {$row_height - 0.4}] 1.0]
    set x1 [expr {$cx - 0.205}]
    set x2 [expr {$cx + 0.205}]
    tap [string index $kind 0] $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    set spine [expr {$x2 + 0.2}]
    via1 $cx $y
    rect metal2 [expr {$cx - 0.13}] [expr {$y - 0.13}] [expr {$spine + 0.13}] [expr {$y + 0.13}]
    via2 $spine $y
    request spine $net $spine $y
}

proc stripe {nf l k} {
    if {$nf == 1} {
        return [expr {($k - 0.5) * ($l + 0.29)}]
    }
    set pitch [max [expr {$l + 0.29}] 0.48]
    expr {($k - $nf / 2.0) * $pitch}
}

proc finger {nf l k} {
    set pitch [expr {$nf == 1 ? $l + 0.29 : [max [expr {$l + 0.29}] 0.48]}]
    expr {($k - ($nf - 1) / 2.0) * $pitch}
}

# A device centred at (cx, y). Its outer stripes go to the gap on the left, its inner ones to the gap on the right,
# and its gate to the channel from the contact row on the channel's side.
proc put_device {name cx y direction {spines {}}} {
    global table shapes device
    lassign [dict get $table $name] model size left_net gate_net right_net
    global [string toupper $size]
    lassign [set [string toupper $size]] w l nf
    lassign [dict get $shapes $name] width height
    select cell $name
    move to [i [expr {$cx - $width / 2.0}]] [i [expr {$y - $height / 2.0}]]
    select clear
    set left [expr {$cx - $width / 2.0}]
    set right [expr {$cx + $width / 2.0}]
    dict set device $name [list $left $right]

    # Gate bars join every finger at both contact rows, since narrow fingers alternate their contacts. A PMOS poly
    # bar reaches in to the fingers' ends, which the kit's generator leaves short of the far row.
    set finger_w [expr {$w / double($nf)}]
    set offset [expr {[string match p* $model] ? 0.32 : 0.275}]
    set reach [max [expr {$l / 2.0}] 0.165]
    set bar_left [expr {$cx + [finger $nf $l 0] - $reach}]
    set bar_right [expr {$cx + [finger $nf $l [expr {$nf - 1}]] + $reach}]
    foreach side {1 -1} {
        set row_y [expr {$y + $side * ($finger_w / 2.0 + $offset)}]
        rect poly $bar_left [expr {$row_y - 0.165}] $bar_right [expr {$row_y + 0.165}]
        if {[string match p* $model]} {
            rect poly $bar_left $row_y $bar_right [expr {$row_y - $side * 0.2}]
        }
        set half [max [expr {($bar_right - $bar_left) / 2.0 - 0.02}] 0.2]
        set middle [expr {($bar_right + $bar_left) / 2.0}]
        rect metal1 [expr {$middle - $half}] [expr {$row_y - 0.115}] [expr {$middle + $half}] [expr {$row_y + 0.115}]
    }
    set sign [expr {$direction eq "up" ? 1 : -1}]
    request stub $gate_net $cx [expr {$y + $sign * ($finger_w / 2.0 + $offset)}]

    # Pins: single fingers of short devices take their vias outside the stripes, for metal2 spacing
    foreach parity {0 1} net [list $left_net $right_net] {
        set dy [expr {$nf == 1 ? 0 : ($parity == 0 ? -0.25 : 0.25)}]
        set pin_y [expr {$y + $dy}]
        if {$spines eq ""} {
            set spine [expr {$parity == 0 ? $left - 0.2 : $right + 0.2}]
        } else {
            set spine [lindex $spines $parity]
        }
        set xs [list $spine]
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set x [expr {$cx + [stripe $nf $l $k]}]
            if {$nf == 1 && $l < 0.3} {
                set x [expr {$x + ($k == 0 ? -0.1 : 0.1)}]
            }
            via1 $x $pin_y
            lappend xs $x
        }
        set xs [lsort -real $xs]
        rect metal2 [expr {[lindex $xs 0] - 0.13}] [expr {$pin_y - 0.13}] [expr {[lindex $xs end] + 0.13}] [expr {$pin_y + 0.13}]
        via2 $spine $pin_y
        request spine $net $spine $pin_y
    }
}

# N-well over a stretch of a row
proc well {x1 x2 y h} {
    rect nwell [expr {$x1 - 0.45}] [expr {$y - $h / 2.0 - 0.15}] [expr {$x2 + 0.45}] [expr {$y + $h / 2.0 + 0.15}]
}

# One row of a band. Tokens are devices, taps ({ptap NET}, {ntap NET}), {gap W}, well and endwell (an n-well
# island), and strip (a tapped n-well strip between the p-pockets of a deep n-well). Returns the row's extent.
proc place_row {tokens y direction x} {
    global row_wells row_strips
    set row_height 0
    foreach token $tokens {
        if {[lindex $token 0] in {gap well endwell strip}} { continue }
        set row_height [max $row_height [height $token]]
    }
    set gap 1.1
    set start $x
    set well_start {}
    foreach token $tokens {
        switch -- [lindex $token 0] {
            gap { set x [expr {$x + [lindex $token 1]}] }
            well { set well_start $x }
            endwell {
                lappend row_wells [list $well_start [expr {$x - $gap}] $y $row_height]
                set x [expr {$x + 1.4}]
            }
            strip {
                set x [expr {$x + 0.9}]
                make {ntap VDD}
                put_tap {ntap VDD} [expr {$x + 0.205}] $y $row_height $direction
                lappend row_strips [list [expr {$x - 0.4}] [expr {$x + 0.81}]]
                set x [expr {$x + 0.41 + $gap + 0.9}]
            }
            default {
                lassign [make $token] width
                set cx [expr {$x + $width / 2.0}]
                if {[lindex $token 0] in {ptap ntap}} {
                    put_tap $token $cx $y $row_height $direction
                } else {
                    put_device $token $cx $y $direction
                }
                set x [expr {$x + $width + $gap}]
            }
        }
    }
    return [list $start [expr {$x - $gap}] $row_height]
}

# Two rows in slots, each NMOS under its PMOS, so that the gates and the spines of a slot line up
proc place_pairs {pairs y_low y_high x} {
    set gap 1.1
    set start $x
    foreach pair $pairs {
        lassign $pair low high
        lassign [make $low] low_width
        lassign [make $high] high_width
        set width [max $low_width $high_width]
        set cx [expr {$x + $width / 2.0}]
        foreach token [list $low $high] y [list $y_low $y_high] direction {up down} {
            if {[lindex $token 0] in {ptap ntap}} {
                put_tap $token $cx $y [expr {$direction eq "up" ? 1.3 : 2.0}] $direction
            } else {
                put_device $token $cx $y $direction [list [expr {$x - 0.2}] [expr {$x + $width + 0.2}]]
            }
        }
        set x [expr {$x + $width + $gap}]
    }
    return [expr {$x - $gap}]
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

# The channel of a band holds one track a net, and node a has an empty track on each side, since the mirrors
# multiply by eight whatever it couples into their gates: nets of the lower row at the bottom, shared nets in the middle,
# nets of the upper row at the top, so that wires from the two rows meet only on shared nets
proc channel {band bottom low_requests high_requests extra} {
    global channels spines TRACK_PITCH
    set low {}
    set high {}
    foreach request $low_requests { lappend low [lindex $request 1] }
    foreach request $high_requests { lappend high [lindex $request 1] }
    foreach net $extra { lappend high $net }
    set low [lsort -unique $low]
    set high [lsort -unique $high]
    set order {}
    foreach net $low { if {$net ni $high} { lappend order $net } }
    foreach net $low { if {$net in $high} { lappend order $net } }
    foreach net $high { if {$net ni $low} { lappend order $net } }

    # A mirror gate takes a row band's top track, above its supply track. The enable lines share these channels and
    # swing at every boost's start and end, and each femtofarad from them into a gate returns as eight times its
    # charge on VOUT.
    set gates [lmap net $order { expr {$net in {gp gn} ? $net : [continue]} }]
    if {$gates ne "" && $high_requests eq "" && $extra eq ""} {
        set order [lmap net $order { expr {$net in $gates ? [continue] : $net} }]
        foreach supply {VSS VDD} {
            if {$supply in $order} {
                set order [concat [lsearch -all -inline -not -exact $order $supply] $supply]
                break
            }
        }
        set order [concat $order $gates]
    }

    set y [expr {$bottom + 0.5}]
    foreach net $order {
        if {$net eq "a"} { set y [expr {$y + $TRACK_PITCH}] }
        track $band.$net $y
        dict lappend channels $net $band
        set y [expr {$y + $TRACK_PITCH}]
        if {$net eq "a"} { set y [expr {$y + $TRACK_PITCH}] }
    }

    # Spines and gate stubs into the channel
    foreach request [concat $low_requests $high_requests] {
        lassign $request kind net x from
        set to [track_y $band.$net]
        if {$kind eq "spine"} {
            rect metal3 [expr {$x - 0.17}] $from [expr {$x + 0.17}] $to
            via2 $x $to
            lappend spines [list $band $x [min $from $to] [max $from $to]]
        } else {
            rect metal1 [expr {$x - 0.115}] $from [expr {$x + 0.115}] $to
            via1 $x $to
        }
        reach $band.$net $x
    }
    return [expr {$y - 0.1}]
}

# A band: a row with pins up, a channel, and optionally a row with pins down
proc band {name bottom low_tokens {extra {}}} {
    global requests bands row_wells
    set row_height 0
    foreach token $low_tokens {
        if {[lindex $token 0] in {gap well endwell strip}} { continue }
        set row_height [max $row_height [height $token]]
    }
    set y_low [expr {$bottom + $row_height / 2.0 + 0.3}]
    set requests {}
    set extent [place_row $low_tokens $y_low up 1.2]
    set low_requests $requests
    set top [channel $name [expr {$y_low + $row_height / 2.0 + 0.3}] $low_requests {} $extra]
    dict set bands $name [list $bottom $top [lindex $extent 1] $y_low $row_height]
    return [expr {$top + 0.3}]
}

proc pair_band {name bottom pairs} {
    global requests bands TRACK_PITCH
    set low_height 1.3
    set high_height 2.0
    foreach pair $pairs {
        lassign $pair low high
        set low_height [max $low_height [height $low]]
        set high_height [max $high_height [height $high]]
    }
    set y_low [expr {$bottom + $low_height / 2.0 + 0.3}]

    # The channel's size is known from the nets before anything is placed
    set nets_low {}
    set nets_high {}
    foreach pair $pairs {
        foreach token $pair side {low high} {
            if {[lindex $token 0] in {ptap ntap}} {
                lappend nets_$side [lindex $token 1]
            } else {
                global table
                foreach net [lrange [dict get $table $token] 2 4] { lappend nets_$side $net }
            }
        }
    }
    set count [llength [lsort -unique [concat $nets_low $nets_high]]]
    set channel_bottom [expr {$y_low + $low_height / 2.0 + 0.3}]
    set channel_top [expr {$channel_bottom + 0.5 + $count * $TRACK_PITCH - 0.1}]
    set y_high [expr {$channel_top + 0.3 + $high_height / 2.0}]

    set requests {}
    set right [place_pairs $pairs $y_low $y_high 1.2]
    set low_requests {}
    set high_requests {}
    foreach request $requests {
        if {[lindex $request 3] < $channel_bottom} {
            lappend low_requests $request
        } else {
            lappend high_requests $request
        }
    }
    channel $name $channel_bottom $low_requests $high_requests {}
    well 1.2 $right $y_high $high_height
    set top [expr {$y_high + $high_height / 2.0}]
    dict set bands $name [list $bottom $top $right]
    return [expr {$top + 0.3}]
}

drc off
snap internal
load booster -force
set table {}
set shapes {}
set device {}
set tracks {}
set channels {}
set spines {}
set bands {}
set row_wells {}
set row_strips {}

# Bias mirrors and power down
device MBP pfet_01v8_lvt BIAS_P VDD ibp ibp
device MBN nfet_01v8_lvt BIAS_N VSS ibn ibn
device MFEED pfet_01v8_lvt FEED VDD ibp ngate
device MPLS nfet_01v8_lvt LEVEL_SINK VSS ibn plevel
device MNLS pfet_01v8_lvt LEVEL_SOURCE VDD ibp nlevel
device MPDIBP pfet_01v8_lvt PULL_P VDD pdb ibp
device MPDIBN nfet_01v8 PULL_N VSS pd ibn
device MPDNG nfet_01v8 PULL_N VSS pd ngate
device MPDGP pfet_01v8_lvt PULL_P VDD pdb gp
device MPDGN nfet_01v8 PULL_N VSS pd gn

# Charge amplifier, with shorted dummies at the ends of the interdigitated pairs
foreach index {0 1} {
    device M2_$index nfet_01v8_lvt AMPLIFIER_N vb ngate ngate
    device M4_$index pfet_01v8_lvt AMPLIFIER_P vb vp nreplica
    device M1_$index nfet_01v8_lvt AMPLIFIER_N a ngate gp
    device M3_$index pfet_01v8_lvt AMPLIFIER_P a vp gn
    device DUMMY_N$index nfet_01v8_lvt AMPLIFIER_N a a a
    device DUMMY_P$index pfet_01v8_lvt AMPLIFIER_P a a a
}
device MNREP nfet_01v8_lvt MIRROR_INPUT_N VSS nreplica nreplica
foreach index {0 1 2} {
    device MVP$index pfet_01v8_lvt AMPLIFIER_P ibn vp vp
}
device MVPS nfet_01v8_lvt GATE_SINK VSS ibn vp
device MCNG nfet_01v8_lvt DECOUPLING VSS ngate VSS
device MCVB nfet_01v8_lvt DECOUPLING VSS vb VSS
device MCVP pfet_01v8_lvt DECOUPLING VDD vp VDD

# C2's switches
device S1N nfet_01v8_lvt SWITCH1_N vb p1 ctop
device S1P pfet_01v8_lvt SWITCH1_P vb p1b ctop
device S2N nfet_01v8_lvt SWITCH2_N a p2 ctop
device S2P pfet_01v8_lvt SWITCH2_P a p2b ctop
device S4N nfet_01v8_lvt SWITCH1_N VIN p1d cbottom
device S4P pfet_01v8_lvt SWITCH1_P VIN p1db cbottom
device S3N nfet_01v8_lvt SWITCH3_N VCM close3 cbottom
device S3P pfet_01v8_lvt SWITCH3_P VCM close3b cbottom

# P mirror
device MPD pfet_01v8_lvt MIRROR_INPUT_P VDD gp pdiode
device MPSI pfet_01v8 INPUT_SWITCH_P pdiode VSS pdiode_source
device MPCI pfet_01v8_lvt INPUT_CASCODE_P pdiode_source plevel gp
foreach index {0 1 2 3 4 5 6 7} {
    device MPO$index pfet_01v8_lvt MIRROR_P VDD gp pmid
    device MPC$index pfet_01v8_lvt CASCODE_P psource plevel pdrain
    device MNO$index nfet_01v8_lvt MIRROR_N VSS gn nmid
    device MNC$index nfet_01v8 CASCODE_N nsource nlevel ndrain
}
device MPS pfet_01v8 OUTPUT_SWITCH_P pmid pd psource
device MPOUT pfet_01v8 STEER_OUT_P pdrain enb VOUT
device MPDUMP pfet_01v8 STEER_DUMP_P pdrain en VCM
device MPLA pfet_01v8_lvt LEVEL_P VDD pstack pstack
device MPLB pfet_01v8_lvt LEVEL_CASCODE_P pstack plevel plevel
device MPR pfet_01v8_lvt RESERVOIR VDD plevel VDD
device DUMMY_PM0 pfet_01v8_lvt MIRROR_P VDD VDD VDD
device DUMMY_PM1 pfet_01v8_lvt MIRROR_P VDD VDD VDD

# N mirror
device MND nfet_01v8_lvt MIRROR_INPUT_N VSS gn ndiode
device MNSI nfet_01v8 INPUT_SWITCH_N ndiode VDD ndiode_source
device MNCI nfet_01v8 CASCODE_N ndiode_source nlevel gn
device MNS nfet_01v8 OUTPUT_SWITCH_N nmid pdb nsource
device MNOUT nfet_01v8 STEER_OUT_N ndrain en VOUT
device MNDUMP nfet_01v8 STEER_DUMP_N ndrain enb VCM
device MNLA nfet_01v8_lvt LEVEL_N VSS nstack nstack
device MNLB nfet_01v8 LEVEL_CASCODE_N nstack nlevel nlevel
device MNR nfet_01v8_lvt RESERVOIR VSS nlevel VSS
device DUMMY_NM0 nfet_01v8_lvt MIRROR_N VSS VSS VSS
device DUMMY_NM1 nfet_01v8_lvt MIRROR_N VSS VSS VSS

# DONE detector legs
foreach leg {legp legn} {
    foreach index {0 1} {
        device MDP_$leg$index pfet_01v8_lvt MIRROR_P VDD gp ${leg}_pmid
        device MDPC_$leg$index pfet_01v8_lvt CASCODE_P ${leg}_psource plevel $leg
        device MDN_$leg$index nfet_01v8_lvt MIRROR_N VSS gn ${leg}_nmid
        device MDNC_$leg$index nfet_01v8 CASCODE_N ${leg}_nsource nlevel $leg
    }
    device MPS_$leg pfet_01v8 LEG_SWITCH_P ${leg}_pmid enb ${leg}_psource
    device MNS_$leg nfet_01v8 LEG_SWITCH_N ${leg}_nmid en ${leg}_nsource
    device MFN_$leg nfet_01v8_lvt FOLLOWER_N $leg ${leg}_drive VDD
    device MFP_$leg pfet_01v8_lvt FOLLOWER_P $leg ${leg}_drive VSS
}
device MOS_legp nfet_01v8 LEG_SWITCH_N legp_own en legp
device MLEGP nfet_01v8_lvt LEG_SINK VSS ibn legp_own
device MOS_legn pfet_01v8 LEG_SWITCH_P legn_own enb legn
device MLEGN pfet_01v8_lvt LEG_SOURCE VDD ibp legn_own

# Logic gates: an inverter or a slot of a NAND or NOR is an NMOS and a PMOS with one gate
proc inverter {name input output {size LOGIC}} {
    device ${name}N nfet_01v8 ${size}_N VSS $input $output
    device ${name}P pfet_01v8_hvt ${size}_P VDD $input $output
    return [list [list ${name}N ${name}P]]
}
proc nand {name inputs output} {
    set nodes [list $output]
    foreach index [lrange [lsearch -all $inputs *] 1 end] { lappend nodes [string tolower $name]_stack[expr {$index - 1}] }
    lappend nodes VSS
    set slots {}
    foreach input $inputs index [lsearch -all $inputs *] {
        device ${name}N$index nfet_01v8 LOGIC_N [lindex $nodes [expr {$index + 1}]] $input [lindex $nodes $index]
        device ${name}P$index pfet_01v8_hvt LOGIC_P VDD $input $output
        lappend slots [list ${name}N$index ${name}P$index]
    }
    return $slots
}
proc nor {name inputs output} {
    set nodes [list VDD]
    foreach index [lrange [lsearch -all $inputs *] 1 end] { lappend nodes [string tolower $name]_stack[expr {$index - 1}] }
    lappend nodes $output
    set slots {}
    foreach input $inputs index [lsearch -all $inputs *] {
        device ${name}N$index nfet_01v8 LOGIC_N VSS $input $output
        device ${name}P$index pfet_01v8_hvt LOGIC_P [lindex $nodes $index] $input [lindex $nodes [expr {$index + 1}]]
        lappend slots [list ${name}N$index ${name}P$index]
    }
    return $slots
}

set logic_low {}
lappend logic_low {{ptap VSS} {ntap VDD}}
foreach slot [inverter MCL p2d close3b DRIVER] { lappend logic_low $slot }
foreach slot [inverter MDL1 p2d delay1 SLOW] { lappend logic_low $slot }
foreach slot [inverter MDL2 delay1 delay2 SLOW] { lappend logic_low $slot }
foreach slot [nand MHOLD {p2d delay2} hold] { lappend logic_low $slot }
foreach slot [inverter MCLN close3b close3 DRIVER] { lappend logic_low $slot }
device MWR nfet_01v8 LOGIC_N VSS close3b window
device MWP pfet_01v8_hvt LOGIC_P window_feed close3b window
lappend logic_low {MWR MWP}
lappend logic_low {{ptap VSS} {ntap VDD}}
foreach slot [inverter MWAIT window waiting] { lappend logic_low $slot }
foreach slot [nor MS_legp {legp enb} legp_drive] { lappend logic_low $slot }
foreach slot [nand MS_legn {legn en} legn_drive] { lappend logic_low $slot }
foreach slot [inverter MARM arm armb] { lappend logic_low $slot }
foreach slot [inverter MTOUT tout toutb] { lappend logic_low $slot }
foreach slot [inverter MNQUIET legn_drive nquiet] { lappend logic_low $slot }
foreach slot [inverter MNBOOST nquiet nboost] { lappend logic_low $slot }
foreach slot [inverter MPBOOST legp_drive pboost] { lappend logic_low $slot }
lappend logic_low {{ptap VSS} {ntap VDD}}

set logic_high {}
lappend logic_high {{ptap VSS} {ntap VDD}}
foreach slot [nor MSEEN {hold seenb} seen] { lappend logic_high $slot }
foreach slot [nor MSEENB {nboost pboost seen} seenb] { lappend logic_high $slot }
foreach slot [nor MSETTLED {seenb nboost pboost} settled] { lappend logic_high $slot }
foreach slot [nor MQUIET {seen waiting} quiet] { lappend logic_high $slot }
foreach slot [inverter MUNSETTLED settled unsettled] { lappend logic_high $slot }
foreach slot [inverter MSTEADY1 settled steady1 SLOW] { lappend logic_high $slot }
lappend logic_high {{ptap VSS} {ntap VDD}}
foreach slot [inverter MSTEADY2 steady1 steady2 SLOW] { lappend logic_high $slot }
foreach slot [inverter MSTEADY3 steady2 steady3] { lappend logic_high $slot }
foreach slot [nor MSTEADY {steady3 unsettled} steady] { lappend logic_high $slot }
foreach slot [nor MDONEB {steady quiet done} doneb] { lappend logic_high $slot }
lappend logic_high {{ptap VSS} {ntap VDD}}
foreach slot [nor MDONE {armb doneb} done] { lappend logic_high $slot }
foreach slot [nand MGATE {arm toutb doneb} enable] { lappend logic_high $slot }
foreach slot [inverter MEN enable en DRIVER] { lappend logic_high $slot }
foreach slot [inverter MENB en enb DRIVER] { lappend logic_high $slot }
lappend logic_high {{ptap VSS} {ntap VDD}}

# Window ramp source
device MWS pfet_01v8_lvt WINDOW_SOURCE VDD ibp window_feed

# Floorplan, from the bottom: logic, the N and P mirrors, the bias, and the charge amplifier under C2
set y 0.3
set y [pair_band logic_low $y $logic_low]
set y [pair_band logic_high [expr {$y + 0.6}] $logic_high]

set y [band nmirror [expr {$y + 0.6}] {{ptap VSS} DUMMY_NM0 MDN_legp0 MDN_legn0 MNO0 MNO1 {ptap VSS} MNO2 MNO3 MND
    MNO4 MNO5 {ptap VSS} MNO6 MNO7 MDN_legn1 MDN_legp1 DUMMY_NM1 MNREP MNLA {ptap VSS}}]
set y [band ncascode $y {{ptap VSS} MDNC_legp0 MDNC_legn0 MNC0 MNC1 MNC2 MNC3 {ptap VSS} MNCI MNC4 MNC5 MNC6 MNC7
    MDNC_legn1 MDNC_legp1 {ptap VSS} MNLB {ptap VSS}}]
set y [band nswitch $y {{ptap VSS} MNSI MNS MNOUT MNDUMP MNS_legp MNS_legn MOS_legp {ptap VSS} MPDIBN MPDNG MPDGN
    MLEGP MFN_legp MFN_legn {ptap VSS}}]
set y [band pswitch [expr {$y + 0.6}] {well {ntap VDD} MPSI MPS MPOUT MPDUMP MPS_legp MPS_legn MOS_legn {ntap VDD}
    MPDIBP MPDGP MFP_legp MFP_legn {ntap VDD} endwell}]
set y [band pcascode $y {well {ntap VDD} MDPC_legp0 MDPC_legn0 MPC0 MPC1 MPC2 MPC3 {ntap VDD} MPCI MPC4 MPC5 MPC6
    MPC7 MDPC_legn1 MDPC_legp1 {ntap VDD} MPLB {ntap VDD} endwell}]
set y [band pmirror $y {well {ntap VDD} DUMMY_PM0 MDP_legp0 MDP_legn0 MPO0 MPO1 {ntap VDD} MPO2 MPO3 MPD MPO4 MPO5
    {ntap VDD} MPO6 MPO7 MDP_legn1 MDP_legp1 DUMMY_PM1 MPLA {ntap VDD} endwell}]
set y [band pbias $y {well {ntap VDD} MBP MFEED MNLS MWS MLEGN {ntap VDD} MCVP MPR {ntap VDD} endwell}]
set y [band pamplifier $y {well {ntap a} DUMMY_P0 M3_0 endwell well {ntap vb} M4_0 M4_1 {ntap vb} endwell
    well M3_1 DUMMY_P1 {ntap a} endwell well {ntap ibn} MVP0 MVP1 MVP2 {ntap ibn} endwell}]

# The deep n-well keeps 4.5 um from every other n-well
set y [band ncaps [expr {$y + 4.0}] {{ptap VSS} MBN MPLS MVPS {ptap VSS} MCNG MCVB {ptap VSS} MNR {ptap VSS}}]

# M1 and M2 in p-pockets of one deep n-well: the pockets of a hold the dummies and M1, the middle pocket of vb
# holds M2, and tapped n-well strips part them
set y [band amplifier $y {{ptap a} DUMMY_N0 M1_0 strip {ptap vb} M2_0 M2_1 {ptap vb} strip M1_1 DUMMY_N1 {ptap a}}]
lassign [dict get $bands amplifier] bottom top right y_row row_height
set x1 [expr {1.2 - 1.6}]
set x2 [expr {$right + 1.6}]
set y1 [expr {$y_row - $row_height / 2.0 - 1.5}]
set y2 [expr {$y_row + $row_height / 2.0 + 1.5}]
rect dnwell $x1 $y1 $x2 $y2
rect pwell [expr {$x1 + 1.03}] [expr {$y1 + 1.03}] [expr {$x2 - 1.03}] [expr {$y2 - 1.03}]
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x1 + 1.03}] [expr {$y2 + 0.4}]
rect nwell [expr {$x2 - 1.03}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y1 + 1.03}]
rect nwell [expr {$x1 - 0.4}] [expr {$y2 - 1.03}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
foreach strip $row_strips {
    rect nwell [lindex $strip 0] $y1 [lindex $strip 1] $y2
}
set y [max $y [expr {$y2 + 4.6}]]

# C2's switches, with C2 and the window capacitor beside them
set y [band switches $y {{ptap VSS} S1N S2N S4N S3N {ptap VSS} well {ntap VDD} S1P S2P S4P S3P {ntap VDD} endwell} \
    {ctop cbottom window VSS}]

foreach island $row_wells {
    lassign $island x1 x2 y_row h
    well $x1 $x2 $y_row $h
}

# MIM capacitors: the top plate rises from inside the plate, the bottom plate from a metal4 strip on its right
proc mim {name side x y top_net bottom_net band} {
    global spines obstacles
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side guard 0
    select cell $name
    move to [i $x] [i $y]
    select clear
    foreach net [list $top_net $bottom_net] riser_x [list [expr {$x + 0.9}] [expr {$x + $side + 1.4}]] \
            riser_y [list [expr {$y + 1.0}] [expr {$y + 0.5}]] {
        set to [track_y $band.$net]
        via2 $riser_x $to
        via3 $riser_x $to
        reach $band.$net $riser_x
        rect metal4 [expr {$riser_x - 0.2}] $to [expr {$riser_x + 0.2}] $riser_y
        lappend spines [list $band $riser_x $to $riser_y]
        lappend obstacles [list $riser_x $to $riser_y]
    }
}
set obstacles {}
lassign [dict get $bands switches] bottom top right
set mim_y [expr {$top + 1.6}]
mim C2 $C2_SIDE [expr {$right + 1.5}] $mim_y ctop cbottom switches
mim CW $WINDOW_SIDE [expr {$right + $C2_SIDE + 4.5}] $mim_y window VSS switches
set block_top [expr {$mim_y + $C2_SIDE + 0.5}]

# Metal4 spines join the channels of a net. Each takes the free place nearest its tracks' middle, clear of the
# metal3 spines that pass its vias and of the other metal4.
set block_right 0
dict for {name entry} $bands { set block_right [max $block_right [lindex $entry 2]] }
set block_right [max $block_right [expr {$right + $C2_SIDE + $WINDOW_SIDE + 6.0}]]
proc free {x net} {
    global channels spines obstacles
    set ys {}
    foreach band [dict get $channels $net] {
        set y [track_y $band.$net]
        lappend ys $y
        foreach spine $spines {
            lassign $spine spine_band spine_x low high
            if {$spine_band eq $band && abs($x - $spine_x) < 0.75 && $y > $low - 0.76 && $y < $high + 0.76} {
                return 0
            }
        }
    }
    set ys [lsort -real $ys]
    foreach obstacle $obstacles {
        lassign $obstacle other low high
        if {abs($x - $other) < 0.85 && [lindex $ys end] > $low - 0.85 && [lindex $ys 0] < $high + 0.85} { return 0 }
    }
    return 1
}
# The spines of the mirror gates and of the charge amplifier's bias run outside all the others, gp right of the
# block and the rest left of it. The S3, window and enable lines cross the block's height, and a metal4 neighbour
# that swings at a boost's start moves these nets by tens of millivolts, which the mirrors return eight times over
# on VOUT.
set outside [dict create gn -3.0 ngate -4.5 vb -6.0 vp -7.5 gp [expr {round(($block_right + 5.0) / 0.05) * 0.05}]]
dict for {net bandlist} $channels {
    if {[llength $bandlist] < 2} { continue }
    set sum 0
    set count 0
    foreach band $bandlist {
        foreach x [dict get $tracks $band.$net xs] { set sum [expr {$sum + $x}]; incr count }
    }
    set centre [expr {round($sum / $count / 0.05) * 0.05}]

    set chosen {}
    if {[dict exists $outside $net]} { set chosen [dict get $outside $net] }
    for {set step 0} {$chosen eq "" && $step < 2000} {incr step} {
        set x [expr {$centre + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.05}]
        if {$x < -1.5 || $x > $block_right + 3.0} { continue }
        if {[free $x $net]} { set chosen $x }
    }
    if {$chosen eq ""} { error "no place for the spine of $net" }
    set ys {}
    foreach band $bandlist {
        set y [track_y $band.$net]
        via2 $chosen $y
        via3 $chosen $y
        reach $band.$net $chosen
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect metal4 [expr {$chosen - 0.2}] [lindex $ys 0] [expr {$chosen + 0.2}] [lindex $ys end]
    lappend obstacles [list $chosen [lindex $ys 0] [lindex $ys end]]
}

# Tracks
dict for {name entry} $tracks {
    set xs [lsort -real [dict get $entry xs]]
    set y [dict get $entry y]
    rect metal2 [expr {[lindex $xs 0] - 0.19}] [expr {$y - 0.13}] [expr {[lindex $xs end] + 0.19}] [expr {$y + 0.13}]
}

# Ports on the first via of each port's lowest track. p2db has no device in the booster.
proc port_label {net x y layer} {
    box [i $x] [i $y] [i $x] [i $y]
    label $net c $layer
    port make
}
foreach net {VDD VSS VIN VCM VOUT ibp ibn pd pdb p1 p1b p1d p1db p2 p2b p2d arm tout} {
    set band [lindex [dict get $channels $net] 0]
    set x [lindex [lsort -real [dict get $tracks $band.$net xs]] 0]
    port_label $net $x [track_y $band.$net] metal2
}
rect metal2 0.4 -0.6 0.9 -0.34
port_label p2db 0.65 -0.47 metal2

select top cell
puts "block [format %.2f $block_right] um by [format %.2f $block_top] um"
gds write booster.gds
puts "layout written"
quit -noprompt
