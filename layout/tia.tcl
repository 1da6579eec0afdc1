# Sustaining amplifier layout

units microns
drc off
cellname rename (UNNAMED) trial
load trial

set netlist ../xschem/tia.spice
set device_gap 1.2
set wire 0.22
set track_pitch 1.5
set unit_limit 40.0
set cap_floor 12.5

# Nets that cost the most transimpedance per fF at 940 MHz, then the rest of the signal path
set sensitive {cs1_in seg_e cs1_out rgc_gate rgc_out fvf_gate fb_a}
set signal_path {res_sense mirror_n rgc_in rgc_shift cs1_mid cs1_cg seg_a seg_b seg_c seg_d sf_out
    cs2_gn cs2_gp res_drive}
set supplies {vssa vdda}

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

# Round half up, not away from zero, so that the lower row at negative y is drawn
# exactly like the upper row
proc on_grid {value} {
    return [expr {floor($value * 200.0 + 0.5) / 200.0}]
}

# The gate bars lie half a grid step off when w/2 is, and rounding them toward the
# strips leaves 0.175 um of Metal1 space, so they are rounded away from the strips
proc grid_down {value} {
    return [expr {floor($value * 200.0 + 1e-6) / 200.0}]
}

proc grid_up {value} {
    return [expr {ceil($value * 200.0 - 1e-6) / 200.0}]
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

# Each row keeps its own columns, because its drops run only into its own half of the channel
proc claim_column {x} {
    global claimed row
    foreach other [dict get $claimed $row] {
        if {abs($other - $x) < 0.505} {
            error "column at $x collides with column at $other in the $row row"
        }
    }
    dict lappend claimed $row $x
}

# Free column between low and high, nearest to target when one is given
proc free_column {low high {target ""}} {
    global claimed row
    set best ""
    for {set x $low} {$x <= $high} {set x [expr {$x + 0.005}]} {
        set x [on_grid $x]
        set clear 1
        foreach other [dict get $claimed $row] {
            if {abs($other - $x) < 0.595} { set clear 0; break }
        }
        if {!$clear} continue
        if {$target eq ""} { return $x }
        if {$best eq "" || abs($x - $target) < abs($best - $target)} { set best $x }
    }
    if {$best ne ""} { return $best }
    error "no free column between $low and $high in the $row row"
}

# Start a row: the upper row stands on its line, the lower row hangs from it
proc start_row {name} {
    global row cursor previous row_edges
    set row $name
    set cursor 0.0
    set previous ""
    dict set row_edges $name [list 0.0 0.0]
}

proc use_row {name} {
    global row
    set row $name
}

# Start a group a little apart from the last one, or at the anchor
proc group {name {anchor ""}} {
    global cursor groups row
    if {$anchor ne ""} {
        set cursor [expr {max($cursor + 1.0, $anchor)}]
    } elseif {[llength $groups]} {
        set cursor [expr {$cursor + 1.0}]
    }
    lappend groups [list $row $name $cursor]
}

proc left_of {name} {
    global lefts
    return [dict get $lefts $name]
}

proc add_drop {x top net {layer metal3}} {
    global drops row
    claim_column $x
    lappend drops [list $x $top $net $layer $row]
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

# Move a fresh instance onto the row, standing on the upper line or hanging from the lower
proc onto_row {name left_x bottom_gap} {
    global row lines
    set bounds [instance_box $name]
    set dx [on_grid [expr {$left_x}]]
    if {$row eq "upper"} {
        set dy [on_grid [expr {[dict get $lines upper] + $bottom_gap - [lindex $bounds 1]}]]
    } else {
        set dy [on_grid [expr {[dict get $lines lower] - $bottom_gap - [lindex $bounds 3]}]]
    }
    select cell $name
    if {$dx != 0} { move e $dx }
    if {$dy != 0} { move n $dy }
    select clear
}

proc note_extent {name} {
    global lefts row_edges row
    set bounds [instance_box $name]
    dict set lefts $name [lindex $bounds 0]
    lassign [dict get $row_edges $row] low high
    dict set row_edges $row [list [expr {min($low, [lindex $bounds 0])}] [expr {max($high, [lindex $bounds 2])}]]
}

# Place a MOS with its strips wired to drops. The kit's generator puts strip k at
# (k - nf/2)(l + 0.38) from the centre, the gate bars at w/2 + 0.22 above and below it,
# and the lower edge of a pMOS well ring at w/2 + 0.59; the wiring below follows from that.
proc place_mos {name kind width length fingers gate strips bulk} {
    global cursor device_gap previous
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
    box $cursor 0 $cursor 0
    magic::gencell sg13g2::$kind $name {*}$parameters
    select clear

    # Shift so that the footprint starts at the cursor
    set step [expr {$length + 0.38}]
    set bounds [instance_box $name]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set first [expr {$centre_x - $fingers / 2.0 * $step}]
    set left [expr {min([lindex $bounds 0], $first - 0.75)}]
    onto_row $name [expr {$cursor - $left}] 0.0
    note_extent $name
    set bounds [instance_box $name]
    set centre_x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
    set centre_y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
    set first [expr {$centre_x - $fingers / 2.0 * $step}]
    set last [expr {$first + $fingers * $step}]

    # Gate from the lower gate bar, upper bar widened to Metal1 area
    set gate_y [expr {$centre_y - ($width / 2.0 + 0.22)}]
    set upper_y [expr {$centre_y + ($width / 2.0 + 0.22)}]
    paint_box metal1 $first [grid_up [expr {$upper_y - 0.11}]] $last [grid_up [expr {$upper_y + 0.11}]]
    set gate_x [expr {$first - 0.6}]
    paint_box metal1 $first [grid_down [expr {$gate_y - 0.11}]] [expr {$first + 0.3}] [grid_down [expr {$gate_y + 0.11}]]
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
# end, and an empty name leaves a joint without a drop. The near end is the one
# toward the channel.
proc rppd_chain {units nets} {
    global cursor previous device_gap row
    set xs {}
    set near {}
    set far {}
    foreach unit $units {
        lassign $unit instance width length
        set cursor [expr {$cursor + ($previous eq "resistor" ? 0.6 : $device_gap) + 0.45}]
        set corner [on_grid [expr {$cursor - $width / 2.0}]]
        box $corner 0 $corner 0
        set parameters [sg13g2::rppd_defaults]
        foreach {key value} [list w $width l $length guard 0 bar 0 vias 0] {
            dict set parameters $key $value
        }
        magic::gencell sg13g2::rppd $instance {*}$parameters
        select clear
        set bounds [instance_box $instance]
        onto_row $instance 0.0 [expr {0.3 + [lindex $bounds 1]}]
        note_extent $instance
        set bounds [instance_box $instance]
        set x [expr {([lindex $bounds 0] + [lindex $bounds 2]) / 2.0}]
        set y [expr {([lindex $bounds 1] + [lindex $bounds 3]) / 2.0}]
        set top [expr {$y + $length / 2.0 + 0.28}]
        set bottom [expr {$y - $length / 2.0 - 0.28}]
        lappend xs $x
        lappend near [expr {$row eq "upper" ? $bottom : $top}]
        lappend far [expr {$row eq "upper" ? $top : $bottom}]
        centred metal1 $x $top 0.46 0.32
        centred metal1 $x $bottom 0.46 0.32
        set previous resistor
        set cursor [expr {$x + 0.75}]
    }

    # Join the units, far end after an even unit, near end after an odd one
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set ends [expr {$k % 2 ? $far : $near}]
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

    # First unit's near end and the last unit's free end go to the channel
    set x [lindex $xs 0]
    set y [lindex $near 0]
    centred metal2 $x $y 0.3 0.5
    cut via1 $x $y
    cut via2 $x $y
    add_drop $x $y [lindex $nets 0]
    set x [lindex $xs end]
    if {[llength $xs] % 2} {
        set y [lindex $far end]
        paint_box metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.75}] [expr {$y + 0.15}]
        cut via1 $x $y
        cut via2 [expr {$x + 0.6}] $y
        add_drop [expr {$x + 0.6}] $y [lindex $nets end]
    } else {
        set y [lindex $near end]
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
        # An even count brings both ends to the near side of the row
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

# Place a cap_cmim with its plates brought to the channel on Metal4 risers, either
# under its own plate nearest the given x, or, for one stacked beyond another, in the
# gap on its left. Offsets are taken from the plate's edge toward the row, so that a
# capacitor of the lower row is the mirror image of one of the upper row.
proc capacitor {name top bottom x base {aside 0} {top_target ""} {bottom_target ""}} {
    global row
    set width [to_microns [size_of $name w]]
    set length [to_microns [size_of $name l]]
    set side [expr {$width + 1.2}]
    set y [expr {$row eq "upper" ? $base : $base - $side}]
    box $x $y $x $y
    set parameters [sg13g2::cap_cmim_defaults]
    dict set parameters w $width
    dict set parameters l $length
    magic::gencell sg13g2::cap_cmim $name {*}$parameters
    select clear
    set sign [expr {$row eq "upper" ? 1.0 : -1.0}]
    set at [list apply {{base sign offset} { expr {$base + $sign * $offset} }} $base $sign]

    # Bottom plate: via4 in the plate margin toward the row, or on a tab to the left
    # when the gap there has two free columns
    if {$aside} {
        set aside [expr {![catch {free_column [expr {$x - 2.0}] [expr {$x - 0.9}]} first]
            && ![catch {free_column [expr {$first + 0.6}] [expr {$x - 0.3}]}]}]
    }
    if {$aside} {
        set bottom_x [free_column [expr {$x - 2.0}] [expr {$x - 0.3}]]
        paint_box metal5 [expr {$bottom_x - 0.25}] [{*}$at 0.05] [expr {$x + 0.1}] [{*}$at 0.55]
    } else {
        set bottom_x [free_column [expr {$x + 4.0}] [expr {$x + $side - 0.5}] $bottom_target]
    }
    cut via4 $bottom_x [{*}$at 0.3]
    add_drop $bottom_x [{*}$at 0.3] $bottom metal4

    # Top plate: TopMetal1 tab out to a Metal5 pad beyond the plate's edge
    set tab_x [expr {$x + 1.82}]
    set pad_y [{*}$at -1.05]
    if {$aside} {
        set top_x [free_column [expr {$x - 2.0}] [expr {$x - 0.3}]]
        paint_box metal5 [expr {$top_x - 0.25}] [{*}$at -1.4] [expr {$tab_x + 0.41}] [{*}$at -0.7]
    } else {
        set top_x [free_column [expr {$tab_x + 0.8}] [expr {$x + $side - 0.5}] $top_target]
        paint_box metal5 [expr {$tab_x - 0.41}] [{*}$at -1.4] [expr {$top_x + 0.25}] [{*}$at -0.7]
    }
    paint_box metal6 [expr {$tab_x - 0.85}] [{*}$at -1.75] [expr {$tab_x + 0.85}] [{*}$at 1.5]
    cut via5 $tab_x $pad_y 0.62
    cut via4 $top_x $pad_y
    add_drop $top_x $pad_y $top metal4
    return $side
}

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

# Capacitor columns of one row, as close to their nets as they can stand, at least
# 2.6 um apart, the first of a stack nearest the row
proc capacitor_row {stacks} {
    global plates row row_edges cap_floor lines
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
    lassign [dict get $row_edges $row] low high
    set column_x [expr {$low + 0.6}]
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
    set sign [expr {$row eq "upper" ? 1.0 : -1.0}]
    set floor [expr {[dict get $lines $row] + $sign * $cap_floor}]
    foreach column $placed {
        lassign $column stack x
        set base $floor
        set first 1
        foreach name $stack {
            lassign [dict get $plates $name] top bottom
            set side [capacitor $name $top $bottom $x $base [expr {!$first}] \
                [preferred_x [signal_nets $top]] [preferred_x [signal_nets $bottom]]]
            set base [expr {$base + $sign * ($side + 2.8)}]
            set first 0
        }
    }
    dict set row_edges $row [list $low [expr {max($high, $column_x - 2.6)}]]
}

set plates [dict create]
foreach {name top bottom} {
    CBN nbias vssa   CBP pbias vdda   CBPH pbias_hi vdda   CBPT pbias_ptat vdda
    CVR vr_d vssa   CBF fvf_bias vdda   CLP rgc_lp vdda   CRGC rgc_out cs1_in
    CBCG cs1_cg vssa   CTOP fb_a seg_a   CBOT seg_e cs1_in   CCN sf_out cs2_gn
    CCP sf_out cs2_gp
} {
    dict set plates $name [list $top $bottom]
}

# Floorplan: the signal runs left to right along the upper row, and each stage of
# the lower row stands across the channel from the stage it serves
set floorplan {
    start_row upper
    group input
    transistor MFVS fvf_gate nbias vssa vssa
    transistor MFVC fvf_gate fvf_bias res_sense vdda
    transistor MIN res_sense fvf_gate vdda vdda
    transistor MMIR mirror_n fvf_gate vdda vdda
    group mirror
    dummy_mos MDUMMY1 MMD
    interdigitated MMDO MMD MMO mirror_n vssa {mirror_n rgc_in mirror_n}
    dummy_mos MDUMMY2 MMD
    transistor MCAS rgc_out rgc_gate rgc_in vssa
    group booster
    transistor MBSF vssa rgc_in rgc_shift rgc_shift
    transistor MBST rgc_gate rgc_shift vssa vssa
    transistor MBSTL rgc_gate pbias vdda vdda 2  ;# two fingers put the booster nodes on one inner strip
    transistor MBSFS rgc_shift pbias vdda vdda 2
    group first_stage
    transistor MSHIFT cs1_in ibias vssa vssa
    transistor MCS1 cs1_mid cs1_in vssa vssa
    transistor MCS1C cs1_out cs1_cg cs1_mid vssa 4  ;# even finger counts put cs1_out on inner strips only
    transistor MCS1L cs1_out pbias_hi vdda vdda 4
    transistor MSF vdda cs1_out sf_out vssa
    group feedback
    resistor RFB cs1_out fb_a
    resistor RFBDC fb_a cs1_in
    group trim
    resistor RRET seg_e vssa
    resistor RDUMMY2 vssa vssa RSEG0
    series {RSEG0 RSEG1 RSEG2B RSEG2A RSEG4D RSEG4C RSEG4B RSEG4A} {seg_e seg_d seg_c {} seg_b {} {} {} seg_a}
    resistor RDUMMY1 vssa vssa RSEG0
    transistor MSW0 seg_c trim0 seg_d vssa
    transistor MSW1 seg_b trim1 seg_c vssa
    transistor MSW2 seg_a trim2 seg_b vssa
    start_row lower
    group replica
    transistor MREPC fvf_bias fvf_bias fvf_rep vdda
    resistor RREP fvf_bias vssa
    transistor MREPD fvf_rep fvf_rep vdda vdda 8  ;# twice the schematic's fingers, to keep the row low
    group load [expr {[left_of MCAS] - 2.0}]
    transistor MRGCL rgc_out rgc_lp vdda vdda
    resistor RRGC rgc_out rgc_lp
    group gate_feed
    transistor MCGD cs1_cgd cs1_cgd vssa vssa
    resistor RCG cs1_cg cs1_cgd
    resistor RCGT cs1_cg vdda
    group bias
    transistor MBIAS ibias ibias vssa vssa
    transistor MPREF pbias ibias vssa vssa
    transistor MPBIAS pbias pbias vdda vdda
    transistor MNBS nbias pbias vdda vdda
    transistor MNB nbias nbias vssa vssa
    transistor MVR1 vr_d pbias_ptat vdda vdda
    transistor MVF pbias vr_d vr_a vssa
    transistor MVT vr_d vr_a vssa vssa
    resistor RVT vr_a vssa

    group bias_out
    transistor MPTR pbias_ptat ibias vssa vssa
    transistor MPTF pbias_ptat nbias vssa vssa
    transistor MPTD pbias_ptat pbias_ptat vdda vdda
    transistor MPREFH pbias_hi nbias vssa vssa
    transistor MPBIASH pbias_hi pbias_hi vdda vdda
    group output [expr {[left_of MSF] - 2.0}]
    transistor MSFS sf_out nbias vssa vssa
    transistor MCS2D cs2_bn cs2_bn vssa vssa
    transistor MCS2DS cs2_bn pbias_ptat vdda vdda
    resistor RBN cs2_bn cs2_gn
    transistor MCS2N res_drive cs2_gn vssa vssa
    transistor MCS2P res_drive cs2_gp vdda vdda
    resistor RF2 res_drive cs2_gp

    use_row upper
    capacitor_row {{CBF} {CRGC} {CBOT} {CTOP} {CBPH}}
    use_row lower
    capacitor_row {{CLP CBCG} {CBN CVR} {CBP CBPT} {CCN} {CCP}}
}

# Track of each net in its band. The upper band serves nets of the upper row only,
# the lower band those of the lower row, and the middle band the nets of both rows.
# Nets are packed in the order given, each on the first track where it fits and
# below every net that it must pass.
proc pack {entries {above {}}} {
    set tracks {}
    set index_of [dict create]
    foreach entry $entries {
        lassign $entry net low high
        set start 0
        if {[dict exists $above $net]} {
            foreach other [dict get $above $net] {
                if {[dict exists $index_of $other]} {
                    set start [expr {max($start, [dict get $index_of $other] + 1)}]
                }
            }
        }
        for {set index $start} {1} {incr index} {
            if {$index == [llength $tracks]} { lappend tracks {} }
            set free 1
            foreach span [lindex $tracks $index] {
                lassign $span other_low other_high
                if {$low < $other_high + 0.75 && $other_low < $high + 0.75} { set free 0; break }
            }
            if {$free} break
        }
        lset tracks $index [concat [lindex $tracks $index] [list [list $low $high]]]
        dict set index_of $net $index

        # Keep the span beside a sensitive net free on the next track out
        if {[net_rank $net] == 1} {
            if {$index + 1 == [llength $tracks]} { lappend tracks {} }
            lset tracks [expr {$index + 1}] [concat [lindex $tracks [expr {$index + 1}]] [list [list $low $high]]]
        }
    }
    return [list $index_of [llength $tracks]]
}

proc net_rank {net} {
    global sensitive signal_path
    if {$net in {res_sense res_drive}} { return 0 }
    if {[lsearch -exact $sensitive $net] >= 0} { return 1 }
    if {[lsearch -exact $signal_path $net] >= 0} { return 2 }
    return 3
}

proc plan_channel {} {
    global drops supplies spans bands band_size row_edges port_edges

    # Spans of every net, the resonator pins stretched to the side of the cell
    set spans [dict create]
    set rows_of [dict create]
    foreach drop $drops {
        lassign $drop x top net layer row
        if {[lsearch -exact $supplies $net] >= 0} continue
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
        if {![dict exists $rows_of $net] || [lsearch -exact [dict get $rows_of $net] $row] < 0} {
            dict lappend rows_of $net $row
        }
    }
    lassign $port_edges left right
    lassign [dict get $spans res_sense] low high
    dict set spans res_sense [list $left $high]
    lassign [dict get $spans res_drive] low high
    dict set spans res_drive [list $low $right]

    # Band of each net, in order of rank and then from the left
    set members [dict create upper {} middle {} lower {}]
    dict for {net span} $spans {
        set rows [dict get $rows_of $net]
        set band [expr {[llength $rows] > 1 ? "middle" : [lindex $rows 0]}]
        dict lappend members $band [list $net {*}$span [net_rank $net]]
    }

    # In the middle band a net whose drop from above meets another's drop from below
    # must run above it
    set above [dict create]
    set middle_nets {}
    foreach entry [dict get $members middle] { lappend middle_nets [lindex $entry 0] }
    foreach first $drops {
        lassign $first x1 top1 net1 layer1 row1
        if {$row1 ne "upper" || [lsearch -exact $middle_nets $net1] < 0} continue
        foreach second $drops {
            lassign $second x2 top2 net2 layer2 row2
            if {$row2 ne "lower" || $net2 eq $net1 || abs($x1 - $x2) >= 0.6} continue
            if {[lsearch -exact $middle_nets $net2] < 0} continue
            dict lappend above $net2 $net1
        }
    }

    set bands [dict create]
    set band_size [dict create]
    foreach band {upper middle lower} {
        set entries [lsort -integer -index 3 [lsort -real -index 1 [dict get $members $band]]]
        if {$band eq "middle"} { set entries [order_by_constraint $entries $above] }
        lassign [pack $entries $above] index_of count
        dict set bands $band $index_of
        dict set band_size $band $count
    }
}

# Order the middle band so that every net comes after the nets that must run above it
proc order_by_constraint {entries above} {
    set done {}
    set ordered {}
    while {[llength $ordered] < [llength $entries]} {
        set progress 0
        foreach entry $entries {
            set net [lindex $entry 0]
            if {[lsearch -exact $done $net] >= 0} continue
            set ready 1
            if {[dict exists $above $net]} {
                foreach other [dict get $above $net] {
                    if {[lsearch -exact $done $other] < 0} { set ready 0; break }
                }
            }
            if {$ready} {
                lappend done $net
                lappend ordered $entry
                set progress 1
                break
            }
        }
        if {!$progress} { error "middle band: the nets cross each other both ways" }
    }
    return $ordered
}

# Heights of the channel from the upper line down: vdda rail, tap, the three bands,
# tap and vdda rail of the lower row. The thin tap, not the wide rail, stands beside
# the first track, because a signal track beside the rail took 3 fF to vdda.
proc channel_height {} {
    global band_size track_pitch
    set tracks [expr {[dict get $band_size upper] + [dict get $band_size middle] + [dict get $band_size lower]}]
    return [expr {2 * (1.6 + 0.8) + ($tracks - 1 + 2) * $track_pitch}]
}

# Draw twice: a trial to size the channel, then the cell itself
foreach pass {trial tia} {
    # A tia.mag left by an earlier run would be loaded and drawn over
    if {$pass eq "tia"} {
        file delete -force tia.mag
        load tia
    }
    set drops {}
    set cuts {}
    set claimed [dict create upper {} lower {}]
    set groups {}
    set lefts [dict create]
    set row_edges [dict create]
    set lines [dict create upper 0.0 lower [expr {$pass eq "trial" ? -400.0 : -[channel_height]}]]
    eval $floorplan
    lassign [dict get $row_edges upper] upper_left upper_right
    lassign [dict get $row_edges lower] lower_left lower_right
    set cell_left [expr {min($upper_left, $lower_left) - 5.0}]
    set cell_right [expr {max($upper_right, $lower_right) + 5.0}]
    set port_edges [list $cell_left $cell_right]
    plan_channel
}

# Track heights
set upper_line [dict get $lines upper]
set lower_line [dict get $lines lower]
set taps [dict create upper [expr {$upper_line - 1.6}] lower [expr {$lower_line + 1.6}]]
set rails [dict create upper [expr {$upper_line - 0.8}] lower [expr {$lower_line + 0.8}]]
set track_y [dict create]
set quiet_gap [dict create]
set y [expr {[dict get $taps upper] - 0.8}]
foreach band {upper middle lower} {
    set count [dict get $band_size $band]
    for {set index 0} {$index < $count} {incr index} {
        set position [expr {$band eq "lower" ? $count - 1 - $index : $index}]
        dict set track_y $band $position $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$y - $track_pitch}]
}

proc net_track {net} {
    global bands track_y
    foreach band {upper middle lower} {
        if {[dict exists $bands $band $net]} {
            return [dict get $track_y $band [dict get $bands $band $net]]
        }
    }
    error "no track for $net"
}

# Supply taps and rails of each row, joined at both sides of the cell
foreach row {upper lower} {
    set tap_y [dict get $taps $row]
    set rail_y [dict get $rails $row]
    box [on_grid [expr {$cell_left + 2.3}]] [on_grid [expr {$tap_y - 0.15}]] \
        [on_grid [expr {$cell_right - 2.3}]] [on_grid [expr {$tap_y + 0.15}]]
    sg13g2::subconn_draw
    paint_box metal2 [expr {$cell_left + 0.3}] [expr {$rail_y - 0.3}] [expr {$cell_right - 0.3}] [expr {$rail_y + 0.3}]
}
foreach side [list [expr {$cell_left + 2.8}] [expr {$cell_right - 2.8}]] \
        rail_x [list [expr {$cell_left + 1.0}] [expr {$cell_right - 1.0}]] {
    paint_box metal3 [expr {$side - 0.15}] [expr {[dict get $taps lower] - 0.25}] [expr {$side + 0.15}] \
        [expr {[dict get $taps upper] + 0.25}]
    foreach row {upper lower} {
        set tap_y [dict get $taps $row]
        centred metal2 $side $tap_y 0.3 0.5
        cut via1 $side $tap_y
        cut via2 $side $tap_y
        cut via2 $rail_x [dict get $rails $row]
    }
    paint_box metal3 [expr {$rail_x - 0.25}] [expr {[dict get $rails lower] - 0.3}] \
        [expr {$rail_x + 0.25}] [expr {[dict get $rails upper] + 0.3}]
}

# Tracks
dict for {net span} $spans {
    lassign $span low high
    set high [expr {max($high, $low + 1.0)}]
    set y [net_track $net]
    paint_box metal2 [expr {$low - 0.15}] [expr {$y - $wire / 2.0}] [expr {$high + 0.15}] [expr {$y + $wire / 2.0}]
}

# Drops to their tracks, rails or taps. Where drops of one net from both rows land
# within a via's space of each other, a Metal3 bridge joins them and only the first
# keeps its via2.
set painted {}
set landings [dict create]
foreach drop $drops {
    lassign $drop x top net layer row
    set to_tap [expr {$net eq "vssa"}]
    if {$to_tap} {
        set y [dict get $taps $row]
    } elseif {$net eq "vdda"} {
        set y [dict get $rails $row]
    } else {
        set y [net_track $net]
    }
    paint_box $layer [expr {$x - $wire / 2.0}] [expr {min($y, $top) - 0.15}] [expr {$x + $wire / 2.0}] [expr {max($y, $top) + 0.15}]
    if {$layer eq "metal4"} {
        cut via3 $x $y
        centred metal3 $x $y 0.3 0.5
    }
    set bridged 0
    if {!$to_tap && $net ne "vdda" && [dict exists $landings $net]} {
        foreach other [dict get $landings $net] {
            if {abs($other - $x) < 0.6 && abs($other - $x) > 0.001} {
                paint_box metal3 [expr {min($x, $other) - 0.15}] [expr {$y - 0.25}] \
                    [expr {max($x, $other) + 0.15}] [expr {$y + 0.25}]
                set bridged 1
            }
        }
    }
    if {!$bridged} {
        cut via2 $x $y
        dict lappend landings $net $x
    }
    if {$to_tap} {
        centred metal2 $x $y 0.3 0.5
        cut via1 $x $y
    }
    lappend painted [list $x [expr {min($y, $top) - 0.4}] [expr {max($y, $top) + 0.4}] $net $row]
}

# Check that drops of the two rows never meet in the channel
foreach first $painted {
    lassign $first x1 low1 high1 net1 row1
    if {$row1 ne "upper"} continue
    foreach second $painted {
        lassign $second x2 low2 high2 net2 row2
        if {$row2 ne "lower" || $net1 eq $net2 || abs($x1 - $x2) >= 0.6} continue
        if {$low1 < $high2 && $low2 < $high1} {
            error "drops of $net1 and $net2 meet at x = $x1"
        }
    }
}

# Resonator pins at the sides of the cell, other ports and probed nets on their tracks
proc label_net {net x is_port {layer metal2}} {
    set y [net_track $net]
    box [on_grid [expr {$x - 0.1}]] [on_grid [expr {$y - 0.1}]] [on_grid [expr {$x + 0.1}]] [on_grid [expr {$y + 0.1}]]
    label $net c $layer
    if {$is_port} { port make }
}
label_net res_sense [expr {$cell_left + 0.0}] 1
label_net res_drive [expr {$cell_right - 0.0}] 1
foreach net {trim2 trim1 trim0 ibias fvf_gate rgc_in rgc_out rgc_shift cs1_in cs1_mid cs1_out sf_out
        cs2_gp cs2_gn vr_a} {
    lassign [dict get $spans $net] low high
    label_net $net $low [expr {$net in {trim2 trim1 trim0 ibias}}]
}
set rail_y [dict get $rails upper]
box [on_grid [expr {$cell_left + 0.5}]] [on_grid [expr {$rail_y - 0.1}]] [on_grid [expr {$cell_left + 0.7}]] [on_grid [expr {$rail_y + 0.1}]]
label vdda c metal2
port make
set side [expr {$cell_left + 2.8}]
set y [expr {([dict get $taps upper] + [dict get $taps lower]) / 2.0}]
box [on_grid [expr {$side - 0.1}]] [on_grid [expr {$y - 0.1}]] [on_grid [expr {$side + 0.1}]] [on_grid [expr {$y + 0.1}]]
label vssa c metal3
port make

# Paint the collected cuts
foreach entry $cuts {
    lassign $entry layer x y size
    centred $layer $x $y $size $size
}

# Report and write the cell
select top cell
set extents {}
foreach this [lrange $groups 0 end-1] next [lrange $groups 1 end] {
    set end [expr {[lindex $next 0] eq [lindex $this 0] ? [format %.1f [lindex $next 2]] : "end"}]
    lappend extents "[lindex $this 0] [lindex $this 1] [format %.1f [lindex $this 2]]..$end"
}
set lengths {}
foreach net {cs1_in seg_e cs1_out rgc_gate rgc_out fvf_gate fb_a sf_out cs2_gn cs2_gp res_drive
        nbias ibias pbias pbias_ptat pbias_hi} {
    lassign [dict get $spans $net] low high
    lappend lengths "$net [format %.1f [expr {$high - $low}]]"
}
puts "groups: [join $extents {, }]"
puts "spans (um): [join $lengths {, }]"
puts "channel: [dict get $band_size upper] upper, [dict get $band_size middle] middle, [dict get $band_size lower] lower tracks"
puts "tia: [llength $drops] drops, bounding box [box values]"
save tia
gds write tia.gds
quit -noprompt
