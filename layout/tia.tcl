# Sustaining amplifier layout

units microns
drc off
cellname rename (UNNAMED) tia
load tia

set netlist ../xschem/tia.spice
set row_bottom 0.0
set cursor 0.0
set device_gap 1.2
set wire 0.22
set track_pitch 0.9
set drops {}
set cuts {}
set claimed {}
set previous ""
set row_top 0.0
set unit_limit 40.0
set cap_floor 12.5

# Nets that cost the most transimpedance per fF at 940 MHz, then the rest of the signal path
set sensitive {cs1_in seg_e cs1_out rgc_gate rgc_out fvf_gate fb_a}
set signal_path {res_sense mirror_n rgc_in rgc_shift cs1_mid seg_a seg_b seg_c seg_d sf_out
    cs2_gn cs2_gp res_drive}
set groups {}

# Read device sizes from the schematic netlist
proc to_microns {value} {
    set value [string tolower $value]
    if {[string index $value end] eq "u"} {
        return [expr {[string range $value 0 end-1] * 1.0}]
    }
    return [expr {$value * 1e6}]
}

set sizes [dict create]
set models [dict create]
set handle [open $netlist]
foreach line [split [read $handle] "\n"] {
    if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
    set words {}
    foreach word $rest {
        if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
            dict set sizes $name $key $value
        } else {
            lappend words $word
        }
    }
    dict set models $name [lindex $words end]
}
close $handle

proc size_of {name key} {
    global sizes
    return [dict get $sizes $name $key]
}

proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1,$x2)}]] [on_grid [expr {min($y1,$y2)}]] \
        [on_grid [expr {max($x1,$x2)}]] [on_grid [expr {max($y1,$y2)}]]
    paint $layer
}

proc centred {layer x y width height} {
    paint_box $layer [expr {$x - $width/2.0}] [expr {$y - $height/2.0}] \
        [expr {$x + $width/2.0}] [expr {$y + $height/2.0}]
}

# Cuts are painted last, over the finished metal
proc cut {layer x y {size 0.2}} {
    global cuts
    lappend cuts [list $layer $x $y $size]
}

proc instance_box {name} {
    select cell $name
    set values [box values]
    select clear
    return $values
}

# Columns run down to the bus, each at its own x
proc claim_column {x} {
    global claimed
    foreach other $claimed {
        if {abs($other - $x) < 0.505} {
            error "column at $x collides with column at $other"
        }
    }
    lappend claimed $x
}

# Free column between low and high, nearest to target when one is given
proc free_column {low high {target ""}} {
    global claimed
    set best ""
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.005}]} {
        set x [on_grid $x]
        set clear 1
        foreach other $claimed {
            if {abs($other - $x) < 0.595} { set clear 0; break }
        }
        if {!$clear} continue
        if {$target eq ""} { return $x }
        if {$best eq "" || abs($x - $target) < abs($best - $target)} { set best $x }
    }
    if {$best ne ""} { return $best }
    error "no free column between $low and $high"
}

# Start a group of the floorplan a little apart from the last one
proc group {name} {
    global cursor groups
    if {[llength $groups]} { set cursor [expr {$cursor + 1.0}] }
    lappend groups [list $name $cursor]
}

proc add_drop {x top net {layer metal3}} {
    global drops
    claim_column $x
    lappend drops [list $x $top $net $layer]
}

# Via stack from Metal1 to a Metal3 drop
proc stack_to_metal3 {x y net} {
    cut via1 $x $y
    paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.395}]
    cut via2 $x $y
    add_drop $x $y $net
}

# Tie a pMOS source to its well ring on the right, in place of a drop
proc tie_to_ring {x y last} {
    paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$last + 0.66}] [expr {$y + 0.15}]
    paint_box metal1 [expr {$last + 0.38}] [expr {$y - 0.15}] [expr {$last + 0.64}] [expr {$y + 0.15}]
    cut via1 [expr {$last + 0.51}] $y
}

# Place a MOS with its strips wired to drops. The kit's generator puts strip k at
# (k - nf/2)(l + 0.38) from the centre, the gate bars at w/2 + 0.22 above and below it,
# and the lower edge of a pMOS well ring at w/2 + 0.59; the wiring below follows from that.
proc place_mos {name kind width length fingers gate strips bulk} {
    global cursor row_bottom device_gap previous
    set pmos [string match *pmos $kind]
    set gap $device_gap
    if {$pmos && ($bulk ne "vdda" || $previous eq "odd_well")} {
        set gap [expr {$gap + 1.0}]
    }
    set cursor [expr {$cursor + $gap}]

    set parameters [sg13g2::${kind}_defaults]
    dict set parameters w $width
    dict set parameters l $length
    dict set parameters nf $fingers
    foreach {key value} {viasrc 0 viadrn 0 viagate 0 conn_gates 1} {
        dict set parameters $key $value
    }
    if {$pmos} { dict set parameters guard 1 }
    box $cursor $row_bottom $cursor $row_bottom
    magic::gencell sg13g2::$kind $name {*}$parameters
    select clear

    # Shift so that the footprint starts at the cursor
    set step [expr {$length + 0.38}]
    set bounds [instance_box $name]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set first [expr {$centre_x - $fingers / 2.0 * $step}]
    set left [expr {min([lindex $bounds 0], $first - 0.75)}]
    set dx [on_grid [expr {$cursor - $left}]]
    set dy [on_grid [expr {$row_bottom - [lindex $bounds 1]}]]
    select cell $name
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
    select clear
    set bounds [instance_box $name]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set first [expr {$centre_x - $fingers / 2.0 * $step}]
    set last [expr {$first + $fingers * $step}]

    # Gate from the lower gate bar, upper bar widened to Metal1 area
    set gate_y [expr {$centre_y - ($width / 2.0 + 0.22)}]
    set upper_y [expr {$centre_y + ($width / 2.0 + 0.22)}]
    paint_box metal1 $first [expr {$upper_y - 0.11}] $last [expr {$upper_y + 0.11}]
    set gate_x [expr {$first - 0.6}]
    paint_box metal1 $first [expr {$gate_y - 0.11}] [expr {$first + 0.3}] [expr {$gate_y + 0.11}]
    cut via1 [expr {$first + 0.15}] $gate_y
    paint_box metal2 [expr {$gate_x - 0.15}] [expr {$gate_y - 0.11}] [expr {$first + 0.3}] [expr {$gate_y + 0.11}]
    cut via2 $gate_x $gate_y
    add_drop $gate_x $gate_y $gate

    # Source and drain strips: one bar per net on wide fingers, else a drop per strip
    set nets {}
    foreach net $strips {
        if {[lsearch -exact $nets $net] < 0} { lappend nets $net }
    }
    set offsets {0.3 -0.3 0.9 -0.9}
    set use_bars [expr {$fingers > 1}]
    foreach net $nets offset [lrange $offsets 0 [expr {[llength $nets] - 1}]] {
        if {abs($offset) + 0.15 > $width / 2.0 - 0.07} { set use_bars 0 }
        if {$offset < 0 && ($width / 2.0 + 0.22 - 0.11) - (abs($offset) + 0.15) < 0.21} { set use_bars 0 }
    }
    if {$use_bars} {
        foreach net $nets offset $offsets {
            if {$net eq ""} break
            set y [expr {$centre_y + $offset}]
            set xs {}
            for {set k 0} {$k <= $fingers} {incr k} {
                if {[lindex $strips $k] eq $net} {
                    set x [expr {$first + $k * $step}]
                    lappend xs $x
                    cut via1 $x $y
                }
            }
            if {$pmos && $net eq $bulk} {
                tie_to_ring [lindex $xs 0] $y $last
                continue
            }
            set reach [expr {[llength $xs] > 1 ? 0.15 : 0.25}]
            paint_box metal2 [expr {[lindex $xs 0] - $reach}] [expr {$y - 0.15}] \
                [expr {[lindex $xs end] + $reach}] [expr {$y + 0.15}]
            cut via2 [lindex $xs 0] $y
            add_drop [lindex $xs 0] $y $net
        }
    } else {
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [expr {$first + $k * $step}]
            if {$pmos && $k == $fingers && [lindex $strips $k] eq $bulk} {
                cut via1 $x $centre_y
                tie_to_ring $x $centre_y $last
                continue
            }
            stack_to_metal3 $x $centre_y [lindex $strips $k]
        }
    }

    # Well tie ring of a pMOS
    set right [lindex $bounds 2]
    if {$pmos} {
        set ring_x [expr {$last + 0.6}]
        set ring_y [expr {$centre_y - ($width / 2.0 + 0.59)}]
        centred metal1 $ring_x $ring_y 0.3 0.3
        cut via1 $ring_x $ring_y
        centred metal2 $ring_x $ring_y 0.3 0.5
        cut via2 $ring_x $ring_y
        add_drop $ring_x $ring_y $bulk
        set right [expr {max($right, $ring_x + 0.15)}]
    } elseif {$bulk ne "vssa"} {
        error "$name: an nMOS body must be vssa"
    }
    set previous [expr {$pmos && $bulk ne "vdda" ? "odd_well" : "device"}]
    set cursor $right
}

# Place a device; the outer strips take the supply side, or else the source, so that
# a signal drain sits on shared inner strips with the least junction
proc transistor {name drain gate source bulk {fingers {}}} {
    global models
    set kind [dict get $models $name]
    set total [to_microns [size_of $name w]]
    if {$fingers eq ""} { set fingers [size_of $name ng] }
    set outer $source
    set inner $drain
    if {[regexp {^vdd|^vss} $drain] && ![regexp {^vdd|^vss} $source]} {
        set outer $drain
        set inner $source
    }
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $inner : $outer}]
    }
    place_mos $name $kind [expr {$total / $fingers}] [to_microns [size_of $name l]] \
        $fingers $gate $strips $bulk
}

# Shorted dummy beside a matched device, sized like one of its fingers
proc dummy_mos {name like} {
    global models
    set kind [dict get $models $like]
    set supply [expr {[string match *pmos $kind] ? "vdda" : "vssa"}]
    set width [expr {[to_microns [size_of $like w]] / [size_of $like ng]}]
    place_mos $name $kind $width [to_microns [size_of $like l]] 1 $supply [list $supply $supply] $supply
}

# Two devices with a common gate and source as one interdigitated instance
proc interdigitated {name first second gate source drains} {
    global models
    set kind [dict get $models $first]
    set fingers [expr {[size_of $first ng] + [size_of $second ng]}]
    set width [expr {[to_microns [size_of $first w]] / [size_of $first ng]}]
    set other [expr {[to_microns [size_of $second w]] / [size_of $second ng]}]
    if {abs($width - $other) > 1e-6} { error "$first and $second differ in finger width" }
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend strips [expr {$k % 2 ? $source : [lindex $drains [expr {$k / 2}]]}]
    }
    place_mos $name $kind $width [to_microns [size_of $first l]] $fingers $gate $strips vssa
}

# Place rppd units side by side on the row, joined in series at alternate ends.
# Each unit is {instance w l}; nets names the first end, each joint and the last
# end, and an empty name leaves a joint without a drop.
proc rppd_chain {units nets} {
    global cursor row_bottom row_top previous device_gap
    set xs {}
    set tops {}
    set bottoms {}
    foreach unit $units {
        lassign $unit instance width length
        set cursor [expr {$cursor + ($previous eq "resistor" ? 0.6 : $device_gap) + 0.45}]
        set corner [on_grid [expr {$cursor - $width / 2.0}]]
        box $corner [expr {$row_bottom + 0.3}] $corner [expr {$row_bottom + 0.3}]
        set parameters [sg13g2::rppd_defaults]
        foreach {key value} [list w $width l $length guard 0 bar 0 vias 0] {
            dict set parameters $key $value
        }
        magic::gencell sg13g2::rppd $instance {*}$parameters
        select clear
        set bounds [instance_box $instance]
        set x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
        lappend xs $x
        lappend tops [expr {$y + $length / 2.0 + 0.28}]
        lappend bottoms [expr {$y - $length / 2.0 - 0.28}]
        centred metal1 $x [lindex $tops end] 0.46 0.32
        centred metal1 $x [lindex $bottoms end] 0.46 0.32
        set previous resistor
        set cursor [expr {$x + 0.75}]
        set row_top [expr {max($row_top, [lindex $tops end])}]
    }

    # Join the units, top after an even unit, bottom after an odd one
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set ends [expr {$k % 2 ? $tops : $bottoms}]
        if {abs([lindex $ends $k] - [lindex $ends [expr {$k - 1}]]) > 0.001} {
            error "rppd units [lindex $units $k 0] and [lindex $units [expr {$k - 1}] 0] differ in length"
        }
        set y [lindex $ends $k]
        set left [lindex $xs [expr {$k - 1}]]
        set right [lindex $xs $k]
        paint_box metal1 [expr {$left - 0.23}] [expr {$y - 0.16}] [expr {$right + 0.23}] [expr {$y + 0.16}]
        set net [lindex $nets $k]
        if {$net ne ""} {
            set x [expr {($left + $right) / 2.0}]
            centred metal2 $x $y 0.3 0.5
            cut via1 $x $y
            cut via2 $x $y
            add_drop $x $y $net
        }
    }

    # First unit's bottom and the last unit's free end go down to the bus
    set x [lindex $xs 0]
    set y [lindex $bottoms 0]
    centred metal2 $x $y 0.3 0.5
    cut via1 $x $y
    cut via2 $x $y
    add_drop $x $y [lindex $nets 0]
    set x [lindex $xs end]
    if {[llength $xs] % 2} {
        set y [lindex $tops end]
        paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
        cut via1 $x $y
        cut via2 [expr {$x + 0.6}] $y
        add_drop [expr {$x + 0.6}] $y [lindex $nets end]
    } else {
        set y [lindex $bottoms end]
        centred metal2 $x $y 0.3 0.5
        cut via1 $x $y
        cut via2 $x $y
        add_drop $x $y [lindex $nets end]
    }
}

# One resistor of the schematic, as equal units of at most unit_limit
proc resistor {name top bottom {like ""}} {
    global unit_limit
    if {$like eq ""} { set like $name }
    set width [to_microns [size_of $like w]]
    set length [to_microns [size_of $like l]]
    set count 1
    if {$length > $unit_limit / 4.0} {
        # An even count brings both ends down at the foot of the row
        set count [expr {2 * int(ceil($length / (2.0 * $unit_limit) - 1e-9))}]
    }
    set piece [on_grid [expr {$length / $count}]]
    set units {}
    set nets [list $bottom]
    for {set k 0} {$k < $count} {incr k} {
        lappend units [list [expr {$count > 1 ? "${name}_$k" : $name}] $width $piece]
        lappend nets ""
    }
    rppd_chain $units [lreplace $nets end end $top]
}

# Several resistors of the schematic in series, one unit each
proc series {names nets} {
    set units {}
    foreach name $names {
        lappend units [list $name [to_microns [size_of $name w]] [to_microns [size_of $name l]]]
    }
    rppd_chain $units $nets
}

# Place a cap_cmim with its plates brought down on Metal4 risers, either under its
# own plate nearest the given x, or, for one stacked above another, in the gap on its left
proc capacitor {name top bottom x y {aside 0} {top_target ""} {bottom_target ""}} {
    set width [to_microns [size_of $name w]]
    set length [to_microns [size_of $name l]]
    box $x $y $x $y
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $width
    dict set parameters l $length
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    select clear
    set side [expr {$width + 1.2}]

    # Bottom plate: via4 in the plate margin below the MIM, or on a tab to the left
    # when the gap there has two free columns
    if {$aside} {
        set aside [expr {![catch {free_column [expr {$x - 2.0}] [expr {$x - 0.9}]} first]
            && ![catch {free_column [expr {$first + 0.6}] [expr {$x - 0.3}]}]}]
    }
    if {$aside} {
        set bottom_x [free_column [expr {$x - 2.0}] [expr {$x - 0.3}]]
        paint_box metal5 [expr {$bottom_x - 0.25}] [expr {$y + 0.05}] [expr {$x + 0.1}] [expr {$y + 0.55}]
    } else {
        set bottom_x [free_column [expr {$x + 4.0}] [expr {$x + $side - 0.5}] $bottom_target]
    }
    cut via4 $bottom_x [expr {$y + 0.3}]
    add_drop $bottom_x [expr {$y + 0.3}] $bottom metal4

    # Top plate: TopMetal1 tab down to a Metal5 pad below the plate
    set tab_x [expr {$x + 1.82}]
    set pad_y [expr {$y - 1.05}]
    if {$aside} {
        set top_x [free_column [expr {$x - 2.0}] [expr {$x - 0.3}]]
        paint_box metal5 [expr {$top_x - 0.25}] [expr {$y - 1.4}] [expr {$tab_x + 0.41}] [expr {$y - 0.7}]
    } else {
        set top_x [free_column [expr {$tab_x + 0.8}] [expr {$x + $side - 0.5}] $top_target]
        paint_box metal5 [expr {$tab_x - 0.41}] [expr {$y - 1.4}] [expr {$top_x + 0.25}] [expr {$y - 0.7}]
    }
    paint_box metal6 [expr {$tab_x - 0.85}] [expr {$y - 1.75}] [expr {$tab_x + 0.85}] [expr {$y + 1.5}]
    cut via5 $tab_x $pad_y 0.62
    cut via4 $top_x $pad_y
    add_drop $top_x $pad_y $top metal4
    return $side
}

# Input follower and its replica
group input
transistor MREPD fvf_rep fvf_rep vdda vdda 8  ;# twice the schematic's fingers, to keep the row low
transistor MREPC fvf_bias fvf_bias fvf_rep vdda
resistor RREP fvf_bias vssa
transistor MFVS fvf_gate nbias vssa vssa
transistor MFVC fvf_gate fvf_bias res_sense vdda
transistor MIN res_sense fvf_gate vdda vdda
transistor MMIR mirror_n fvf_gate vdda vdda

# Bias lines
group bias
transistor MBIAS ibias ibias vssa vssa
transistor MPREF pbias ibias vssa vssa
transistor MVT vr_d vr_a vssa vssa
transistor MVF pbias vr_d vr_a vssa
resistor RVT vr_a vssa
transistor MVR1 vr_d pbias_ptat vdda vdda
transistor MNB nbias nbias vssa vssa
transistor MNBS nbias pbias vdda vdda
transistor MPBIAS pbias pbias vdda vdda

# Mirror and regulated cascode
group mirror
dummy_mos MDUMMY1 MMD
interdigitated MMDO MMD MMO mirror_n vssa {mirror_n rgc_in mirror_n}
dummy_mos MDUMMY2 MMD
transistor MCAS rgc_out rgc_gate rgc_in vssa
group booster
transistor MBST rgc_gate rgc_shift vssa vssa
transistor MBSTL rgc_gate pbias vdda vdda 2  ;# two fingers put the booster nodes on one inner strip
transistor MBSFS rgc_shift pbias vdda vdda 2
transistor MBSF vssa rgc_in rgc_shift rgc_shift
group load
transistor MRGCL rgc_out rgc_lp vdda vdda
resistor RRGC rgc_out rgc_lp

# Cascode gate feed, under CRGC
group gate_feed
transistor MCGD cs1_cgd cs1_cgd vssa vssa
resistor RCG cs1_cg cs1_cgd
resistor RCGT cs1_cg vdda

# First stage and follower
group first_stage
transistor MSHIFT cs1_in ibias vssa vssa
transistor MCS1 cs1_mid cs1_in vssa vssa
transistor MCS1C cs1_out cs1_cg cs1_mid vssa 4  ;# even finger counts put cs1_out on inner strips only
transistor MCS1L cs1_out pbias_hi vdda vdda 4
transistor MSF vdda cs1_out sf_out vssa

# Feedback and trim
group feedback
resistor RFBDC fb_a cs1_in
resistor RFB cs1_out fb_a
group trim
resistor RRET seg_e vssa
resistor RDUMMY2 vssa vssa RSEG0
series {RSEG0 RSEG1 RSEG2B RSEG2A RSEG4D RSEG4C RSEG4B RSEG4A} {seg_e seg_d seg_c {} seg_b {} {} {} seg_a}
resistor RDUMMY1 vssa vssa RSEG0
transistor MSW0 seg_c trim0 seg_d vssa
transistor MSW1 seg_b trim1 seg_c vssa
transistor MSW2 seg_a trim2 seg_b vssa

# Follower sink and output stage
group output
transistor MSFS sf_out nbias vssa vssa
transistor MCS2D cs2_bn cs2_bn vssa vssa
transistor MCS2DS cs2_bn pbias_ptat vdda vdda
resistor RBN cs2_bn cs2_gn
transistor MCS2N res_drive cs2_gn vssa vssa
transistor MCS2P res_drive cs2_gp vdda vdda
resistor RF2 res_drive cs2_gp

# Bias lines of the first and output stages
group bias_out
transistor MPTR pbias_ptat ibias vssa vssa
transistor MPTF pbias_ptat nbias vssa vssa
transistor MPTD pbias_ptat pbias_ptat vdda vdda
transistor MPREFH pbias_hi nbias vssa vssa
transistor MPBIASH pbias_hi pbias_hi vdda vdda
set row_right [expr {$cursor + 1.0}]
set row_left -1.0
lappend groups [list end $cursor]

# Mean x of the drops of some nets
proc preferred_x {nets} {
    global drops
    set sum 0.0
    set count 0
    foreach drop $drops {
        lassign $drop x top net
        if {[lsearch -exact $nets $net] >= 0} {
            set sum [expr {$sum + $x}]
            incr count
        }
    }
    if {$count == 0} { return "" }
    return [expr {$sum / $count}]
}

proc signal_nets {nets} {
    return [lsearch -all -inline -not -regexp $nets {^vdd|^vss}]
}

# Capacitors in columns over the row, a signal capacitor alone at the foot of its
# column over its own nodes, bias capacitors stacked where there is room
set plates [dict create]
foreach {name top bottom} {
    CBN nbias vssa   CBP pbias vdda   CBPH pbias_hi vdda   CBPT pbias_ptat vdda
    CVR vr_d vssa   CBF fvf_bias vdda   CLP rgc_lp vdda   CRGC rgc_out cs1_in
    CBCG cs1_cg vssa   CTOP fb_a seg_a   CBOT seg_e cs1_in   CCN sf_out cs2_gn
    CCP sf_out cs2_gp
} {
    dict set plates $name [list $top $bottom]
}
set stacks {{CBF CVR} {CBN CBP} {CLP CBCG} {CRGC} {CBOT} {CTOP} {CCN} {CCP} {CBPT CBPH}}

# Columns as close to their nets as they can stand, at least 2.6 um apart
set columns {}
foreach stack $stacks {
    set width 0.0
    foreach name $stack {
        set width [expr {max($width, [to_microns [size_of $name w]] + 1.2)}]
    }
    set wanted [preferred_x [signal_nets [dict get $plates [lindex $stack 0]]]]
    lappend columns [list $stack $width [expr {$wanted - $width / 2.0}]]
}
set columns [lsort -real -index 2 $columns]
set clusters {}
foreach column $columns {
    lassign $column stack width wanted
    lappend clusters [list [list $column] $wanted [expr {$width + 2.6}] $wanted 1]
    while {[llength $clusters] > 1} {
        lassign [lindex $clusters end-1] members start span total count
        lassign [lindex $clusters end] more other extra total2 count2
        if {$start + $span <= $other} break
        set total [expr {$total + $total2 - $count2 * $span}]
        set count [expr {$count + $count2}]
        set merged [list [concat $members $more] [expr {$total / $count}] [expr {$span + $extra}] $total $count]
        set clusters [lreplace $clusters end-1 end $merged]
    }
}
set column_x [expr {$row_left + 1.6}]
set placed {}
foreach cluster $clusters {
    lassign $cluster members start
    set x [expr {max($column_x, $start)}]
    foreach column $members {
        lassign $column stack width
        lappend placed [list $stack [on_grid $x]]
        set x [expr {$x + $width + 2.6}]
    }
    set column_x $x
}
foreach column $placed {
    lassign $column stack x
    set y [expr {$row_bottom + $cap_floor}]
    foreach name $stack {
        lassign [dict get $plates $name] top bottom
        set side [capacitor $name $top $bottom $x $y [expr {$y > $row_bottom + $cap_floor}] \
            [preferred_x [signal_nets $top]] [preferred_x [signal_nets $bottom]]]
        set y [expr {$y + $side + 2.8}]
    }
}
set row_right [expr {max($row_right, $column_x)}]

# Substrate tap under the row, tied to vssa
set tap_y [expr {$row_bottom - 1.2}]
box [on_grid $row_left] [on_grid [expr {$tap_y - 0.15}]] [on_grid $row_right] [on_grid [expr {$tap_y + 0.15}]]
sg13g2::subconn_draw
for {set x [expr {$row_left + 0.5}]} {$x < $row_right - 10.0} {set x [expr {$x + 10.0}]} {
    if {[catch {free_column $x [expr {$x + 9.0}]} tap_x]} continue
    cut via1 $tap_x $tap_y
    centred metal2 $tap_x $tap_y 0.3 0.5
    cut via2 $tap_x $tap_y
    add_drop $tap_x $tap_y vssa
}

# Local tracks: one Metal2 track per net span, packed from the left
set spans [dict create]
foreach drop $drops {
    lassign $drop x top net
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] low high
        dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}
set supplies {vssa vdda}
set signals {}
dict for {net span} $spans {
    if {[lsearch -exact $supplies $net] < 0} { lappend signals [list $net {*}$span] }
}

# Pack the sensitive nets first and the rest of the signal path next, so that they
# take the tracks nearest the row, and the bias lines last
set passes [list {} {} {}]
foreach entry [lsort -real -index 1 $signals] {
    set net [lindex $entry 0]
    set pass [expr {[lsearch -exact $sensitive $net] >= 0 ? 0 : ([lsearch -exact $signal_path $net] >= 0 ? 1 : 2)}]
    lset passes $pass [concat [lindex $passes $pass] [list $entry]]
}
set signals [concat {*}$passes]
set track_ends {}
set track_of [dict create]
foreach entry $signals {
    lassign $entry net low high
    set high [expr {max($high, $low + 1.0)}]
    set index 0
    foreach end $track_ends {
        if {$end + 0.75 <= $low} break
        incr index
    }
    if {$index == [llength $track_ends]} {
        lappend track_ends $high
    } else {
        lset track_ends $index $high
    }
    dict set track_of $net [list $index $low $high $wire]
}
set bus_top [expr {$tap_y - 0.8}]

# A track that carries a sensitive net keeps a free track's space below it
set quiet {}
foreach net $sensitive {
    if {[dict exists $track_of $net]} { lappend quiet [lindex [dict get $track_of $net] 0] }
}
set track_y [dict create]
set y [expr {$bus_top - 0.15}]
for {set index 0} {$index < [llength $track_ends]} {incr index} {
    dict set track_y $index $y
    set y [expr {$y - $track_pitch * ([lsearch -exact $quiet $index] >= 0 ? 2 : 1)}]
}
set supply_y [expr {$y - 0.6}]
foreach net $supplies {
    dict set track_of $net [list $net $row_left $row_right 1.0]
    dict set track_y $net $supply_y
    set supply_y [expr {$supply_y - 1.4}]
}
dict for {net track} $track_of {
    lassign $track index low high width
    set y [dict get $track_y $index]
    paint_box metal2 [expr {$low - 0.15}] [expr {$y - $width / 2.0}] [expr {$high + 0.15}] [expr {$y + $width / 2.0}]
}

# Drops down to their tracks, vssa drops only down to the substrate tap
foreach drop $drops {
    lassign $drop x top net layer
    set to_tap [expr {$net eq "vssa" && $top > $tap_y}]
    if {$to_tap} {
        set y $tap_y
    } else {
        set y [dict get $track_y [lindex [dict get $track_of $net] 0]]
    }
    paint_box $layer [expr {$x - $wire / 2.0}] [expr {$y - 0.15}] [expr {$x + $wire / 2.0}] [expr {$top + 0.15}]
    if {$layer eq "metal4"} {
        cut via3 $x $y
        centred metal3 $x $y 0.3 0.5
    }
    cut via2 $x $y
    if {$to_tap} {
        centred metal2 $x $y 0.3 0.5
        cut via1 $x $y
    }
}

# Resonator pins on Metal3 stubs down to the lower edge of the cell
set cell_bottom [expr {$supply_y + 0.4}]
foreach net {res_sense res_drive} {
    lassign [dict get $track_of $net] index low high
    set y [dict get $track_y $index]
    set x [free_column [expr {$low - 1.0}] [expr {$high + 1.0}] [expr {$net eq "res_sense" ? $low : $high}]]
    claim_column $x
    paint_box metal2 [expr {min($x, $low) - 0.15}] [expr {$y - 0.11}] [expr {max($x, $high) + 0.15}] [expr {$y + 0.11}]
    paint_box metal3 [expr {$x - 0.15}] $cell_bottom [expr {$x + 0.15}] [expr {$y + 0.15}]
    cut via2 $x $y
    box [on_grid [expr {$x - 0.15}]] [on_grid $cell_bottom] [on_grid [expr {$x + 0.15}]] [on_grid [expr {$cell_bottom + 0.3}]]
    label $net c metal3
    port make
}

# Other ports and the probed nets, labelled on their tracks
proc label_track {net is_port} {
    global track_of track_y
    lassign [dict get $track_of $net] index low high
    set y [dict get $track_y $index]
    box [on_grid [expr {$low - 0.1}]] [on_grid [expr {$y - 0.1}]] [on_grid [expr {$low + 0.1}]] [on_grid [expr {$y + 0.1}]]
    label $net c metal2
    if {$is_port} { port make }
}
foreach net {vdda vssa trim2 trim1 trim0 ibias} {
    label_track $net 1
}
foreach net {fvf_gate rgc_in rgc_out rgc_shift cs1_in cs1_mid cs1_out sf_out cs2_gp cs2_gn vr_a} {
    label_track $net 0
}

# Paint the collected cuts
foreach entry $cuts {
    lassign $entry layer x y size
    centred $layer $x $y $size $size
}

# Report and write the cell
select top cell
set extents {}
foreach this [lrange $groups 0 end-1] next [lrange $groups 1 end] {
    lappend extents "[lindex $this 0] [format %.1f [lindex $this 1]]..[format %.1f [lindex $next 1]]"
}
set lengths {}
foreach net {cs1_in seg_e cs1_out rgc_gate rgc_out fvf_gate fb_a sf_out res_drive} {
    lassign [dict get $spans $net] low high
    lappend lengths "$net [format %.1f [expr {$high - $low}]]"
}
puts "groups: [join $extents {, }]"
puts "spans (um): [join $lengths {, }]"
puts "tia: [llength $drops] drops, [llength $track_ends] local tracks, bounding box [box values]"
save tia
gds write tia.gds
quit -noprompt
