# ------------------------------------------------------------------------------
# opamp_trim.tcl    drawn output op amp with its trim ladder
# ------------------------------------------------------------------------------
# Run from build/layout with the kit's magicrc; writes opamp_trim.gds there
# and no .mag files, which a later run would load in place of new cells.

# ------------------------------------------------------------------------------
# Rules and pitches (um)
# ------------------------------------------------------------------------------
set track_pitch  0.6
set track_width  0.3
set stub_width   0.2
set trunk_pitch  0.6
set device_gap   0.6
set channel_gap  0.6
set stripe_gap   0.8

set ports {inp inn out nbias t0 t1 t2 t3 t4 t5 half vdd vss}

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc label_at {layer x y name} {
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um \
        [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $name c $layer
}

proc label_position {name} {
    findlabel $name
    return [lrange [box values] 0 1]
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------
# Each generated cell is kept with its bounding box and terminal places
# relative to its origin.
array set cell_box {}
array set cell_terms {}

proc make_cell {cell type params} {
    global cell_box cell_terms
    if {[info exists cell_box($cell)]} {return}
    load $cell
    box values 0 0 0 0
    sg13g2::${type}_draw [dict merge [sg13g2::${type}_defaults] $params]
    select top cell
    set cell_box($cell) [box values]
    property parameters $params
    if {$type eq "rppd"} {
        set cell_terms($cell) [list [label_position R1] [label_position R2]]
    } else {
        set nf [dict get $params nf]
        set l  [dict get $params l]
        set first [label_position [expr {$nf == 1 ? "D" : "D0"}]]
        set gate  [label_position G]
        set pitch [expr {$l + 0.38}]
        set contacts {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend contacts [expr {[lindex $first 0] + $k * $pitch}]
        }
        set middle [expr {$nf / 2}]
        set gate_x [expr {[lindex $first 0] + ($middle + 0.5) * $pitch}]
        set cell_terms($cell) [list $contacts [lindex $first 1] $gate_x [lindex $gate 1]]
    }
}

# Rows hold device records: name cell nets. MOS nets are {drain gate source},
# a resistor's are {top bottom}.
# A long or fingered device's gate contact is left on Metal1: the kit's
# Metal2 over it sits 0.15 um from the drain and source straps, under M2.b.
# On narrow devices the straps are pulled up from the gate instead.
proc mos {name kind w l nf drain gate source} {
    set cell [string map {. p} "${kind}_w${w}_l${l}_nf${nf}"]
    set strap 100
    if {$w < 1} {set strap +57}
    make_cell $cell sg13_lv_$kind [dict create w $w l $l nf $nf topc 0 botc 1 \
        guard 0 conn_gates 1 doports 1 viagate [expr {$nf > 1 || $l >= 1 ? 0 : 100}] \
        viasrc $strap viadrn $strap]
    return [list $name $cell [list $drain $gate $source] mos]
}

proc rppd {name w l top bottom} {
    set cell [string map {. p} "rppd_w${w}_l${l}"]
    make_cell $cell rppd [dict create w $w l $l m 1 nx 1 bar 0 guard 0 doports 1]
    return [list $name $cell [list $top $bottom] res]
}

proc cmim {w l} {
    global cell_box
    set cell [string map {. p} "cmim_w${w}_l${l}"]
    load $cell
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
        [dict create w $w l $l doports 1]]
    select top cell
    set cell_box($cell) [box values]
    return $cell
}

# ------------------------------------------------------------------------------
# Devices by row, bottom to top
# ------------------------------------------------------------------------------
# Ladder units of 11.3u by 14.8u in three rows of eight. Bits 5 and 4 and
# the first two rungs share the middle row about its centre, between dummies.
proc leg {name drain source} {return [mos $name nmos 11.3 14.8 1 $drain nbias $source]}
proc rung {name drain source} {return [mos $name nmos 11.55 14.8 1 $drain nbias $source]}
proc dummy {name} {return [mos $name nmos 11.3 14.8 1 vss vss vss]}

set row_ladder_low [list \
    [dummy xda1] [leg xl3a m3 n2] [leg xl2a m2 n3] [rung xr3 n3 n2] \
    [rung xr4 n4 n3] [leg xl2b c2 m2] [leg xl3b c3 m3] [dummy xda2]]

set row_ladder_mid [list \
    [dummy xdb1] [leg xl5a m5 vss] [leg xl4a m4 n1] [rung xr1 n1 vss] \
    [rung xr2 n2 n1] [leg xl4b c4 m4] [leg xl5b c5 m5] [dummy xdb2]]

set row_ladder_high [list \
    [dummy xdc1] [leg xlha mh n5] [leg xl0a m0 n5] [leg xl1a m1 n4] \
    [rung xr5 n5 n4] [leg xl1b c1 m1] [leg xl0b c0 m0] [leg xlhb ch mh]]

# Leg cascodes in a row of their own, so that the short steering devices
# need no long stubs past the 16 um cascode. Every device keeps the
# schematic's finger width, which the models see.
set row_cascode {}
foreach {bit w} {5 16  4 8  3 4  2 2  1 1  0 0.5} {
    lappend row_cascode [mos xc$bit nmos $w 2 1 x$bit inp c$bit]
}
lappend row_cascode [mos xch nmos 0.5 2 1 xh inp ch]

# Steering pairs and the NMOS half of each local inverter, bit by bit
set row_steer {}
foreach bit {5 4 3 2 1 0} {
    lappend row_steer [mos xs${bit}p nmos 1 0.13 1 o1 t$bit x$bit]
    lappend row_steer [mos xs${bit}n nmos 1 0.13 1 d1 t${bit}b x$bit]
    lappend row_steer [mos xi${bit}n nmos 0.5 0.13 1 t${bit}b t$bit vss]
}
lappend row_steer [mos xshn nmos 1 0.13 1 d1 half xh]
lappend row_steer [mos xshd nmos 1 0.13 1 vdd halfb xh]
lappend row_steer [mos xihn nmos 0.5 0.13 1 halfb half vss]

# Input pair ABBA between the two tail halves, then the nulling resistor
set row_input [list \
    [mos xtaila nmos 4 2 2 tail nbias vss] \
    [mos xm1a nmos 4 3 3 d1 inn tail] [mos xm2a nmos 4 3 3 o1 inp tail] \
    [mos xm2b nmos 4 3 3 o1 inp tail] [mos xm1b nmos 4 3 3 d1 inn tail] \
    [mos xtailb nmos 4 2 2 tail nbias vss] \
    [rppd xrz 1 9 o1 nz]]

# Class-A sink in two rows of 18 fingers
set row_sink_top    [list [mos xm7 nmos 4 2 18 out nbias s7]]
set row_sink_bottom [list [mos xm8 nmos 4 2 18 s7 nbias vss]]

# Mirror load ABBA, second stage and the PMOS half of each inverter
set row_pmos [list \
    [mos xm3a pmos 2 1.5 3 d1 d1 vdd] [mos xm4a pmos 2 1.5 3 o1 d1 vdd] \
    [mos xm4b pmos 2 1.5 3 o1 d1 vdd] [mos xm3b pmos 2 1.5 3 d1 d1 vdd] \
    [mos xm6 pmos 2 0.5 10 out o1 vdd]]
foreach bit {5 4 3 2 1 0} {
    lappend row_pmos [mos xi${bit}p pmos 1 0.13 1 t${bit}b t$bit vdd]
}
lappend row_pmos [mos xihp pmos 1 0.13 1 halfb half vdd]

set rows [list $row_ladder_low $row_ladder_mid $row_ladder_high $row_cascode \
              $row_steer $row_input $row_sink_bottom $row_sink_top $row_pmos]
set well_row 8

set cap_cell [cmim 46 46]

load opamp_trim
box values 0 0 0 0

# ------------------------------------------------------------------------------
# Terminals of each row
# ------------------------------------------------------------------------------
# Source and drain stubs rise to the channel above the row, gate stubs fall
# to the channel below it. A resistor's top rises and its bottom falls.
proc row_terms {row xs origins} {
    global cell_box cell_terms
    set up {}
    set down {}
    foreach device $row x $xs origin $origins {
        lassign $device name cell nets kind
        if {$kind eq "res"} {
            lassign $cell_terms($cell) top bottom
            lappend up   [list [lindex $nets 0] [expr {$x + [lindex $top 0]}] [expr {$origin + [lindex $top 1]}]]
            lappend down [list [lindex $nets 1] [expr {$x + [lindex $bottom 0]}] [expr {$origin + [lindex $bottom 1]}]]
            continue
        }
        lassign $nets drain gate source
        lassign $cell_terms($cell) contacts contact_y gate_x gate_y
        set k 0
        foreach cx $contacts {
            lappend up [list [expr {$k % 2 ? $source : $drain}] [expr {$x + $cx}] \
                [expr {$origin + $contact_y + 0.1}]]
            incr k
        }
        set l [dict get [cellname list property $cell parameters] l]
        lappend down [list $gate [expr {$x + $gate_x}] [expr {$origin + $gate_y}] \
            [expr {[llength $contacts] > 2 || $l >= 1}]]
    }
    return [list $up $down]
}

# Left-edge packing of net spans into tracks; a net with a trunk spans to it.
proc pack_tracks {terms trunk_x} {
    upvar $trunk_x trunks
    array set low {}
    array set high {}
    foreach term $terms {
        lassign $term net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net)  [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    set spans {}
    foreach net [array names low] {
        if {[info exists trunks($net)]} {
            set low($net)  [expr {min($low($net), $trunks($net))}]
            set high($net) [expr {max($high($net), $trunks($net))}]
        }
        lappend spans [list $net [expr {$low($net) - 0.15}] [expr {$high($net) + 0.15}]]
    }
    set spans [lsort -real -index 1 $spans]
    set ends {}
    set placed {}
    foreach span $spans {
        lassign $span net from to
        set track -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] + 0.6 < $from} {set track $t; break}
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends $to
        } else {
            lset ends $track $to
        }
        lappend placed [list $net $track $from $to]
    }
    return [list [llength $ends] $placed]
}

# ------------------------------------------------------------------------------
# Horizontal placement
# ------------------------------------------------------------------------------
set row_xs {}
set row_widths {}
foreach row $rows {
    set x 0.0
    set xs {}
    foreach device $row {
        set cell_extent $cell_box([lindex $device 1])
        set x [expr {$x - [lindex $cell_extent 0]}]
        lappend xs [snap $x]
        set x [expr {$x + [lindex $cell_extent 2] + $device_gap}]
    }
    lappend row_xs $xs
    lappend row_widths [expr {$x - $device_gap}]
}

# Every net met in two channels, every port and the Miller node get a trunk
array set channel_count {}
foreach row $rows xs $row_xs {
    lassign [row_terms $row $xs [lrepeat [llength $xs] 0.0]] up down
    foreach terms [list $up $down] {
        foreach net [lsort -unique [lmap term $terms {lindex $term 0}]] {
            incr channel_count($net)
        }
    }
}
# d1 and o1 sit apart, each between supplies or the output
set trunk_nets [list inp inn nbias vss d1 vdd o1 out nz]
foreach bit {5 4 3 2 1 0} {lappend trunk_nets t$bit t${bit}b c$bit}
lappend trunk_nets half halfb ch
foreach net [array names channel_count] {
    if {$channel_count($net) > 1 && [lsearch $trunk_nets $net] < 0} {
        lappend trunk_nets $net
    }
}

set small_width 0.0
foreach width [lrange $row_widths 3 end] {set small_width [expr {max($small_width, $width)}]}
set trunk_left [snap [expr {$small_width + 2.0}]]
array set trunk_x {}
set k 0
foreach net $trunk_nets {
    set trunk_x($net) [snap [expr {$trunk_left + $k * $trunk_pitch}]]
    incr k
}
set trunk_right [expr {$trunk_left + ($k - 1) * $trunk_pitch}]

# ------------------------------------------------------------------------------
# Vertical placement, channels and tie stripes
# ------------------------------------------------------------------------------
set cap_box $cell_box($cap_cell)
set cap_width  [expr {[lindex $cap_box 2] - [lindex $cap_box 0]}]
set cap_left   [expr {$trunk_right + 4.0}]
set core_right [expr {max([lindex $row_widths 0], $cap_left + $cap_width) + 1.5}]
set core_left  -1.5

array set trunk_low {}
array set trunk_high {}
proc trunk_reach {net y} {
    global trunk_low trunk_high
    if {![info exists trunk_low($net)]} {
        set trunk_low($net) $y
        set trunk_high($net) $y
    }
    set trunk_low($net)  [expr {min($trunk_low($net), $y)}]
    set trunk_high($net) [expr {max($trunk_high($net), $y)}]
}

proc tie_stripe {kind x1 x2 y} {
    if {$kind eq "p"} {
        rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect psc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    } else {
        rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
        rect nsc [expr {$x1 + 0.1}] [expr {$y - 0.1}] [expr {$x2 - 0.1}] [expr {$y + 0.1}]
    }
    rect m1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

proc via_stack {x y top} {
    square via1 $x $y 0.1
    square m2 $x $y 0.2
    if {$top >= 3} {
        square via2 $x $y 0.1
        square m3 $x $y 0.2
    }
    if {$top >= 4} {
        square via3 $x $y 0.1
        square m4 $x $y 0.2
    }
}

set ring_bottom 0.0
set p_stripes [list $ring_bottom]
set n_stripes {}
set y [expr {$ring_bottom + $stripe_gap}]
set row_index 0
set channel_plan {}

foreach row $rows xs $row_xs {
    set well [expr {$row_index == $well_row}]
    if {$well} {
        set well_bottom [expr {$y + 0.2}]
        set y [expr {$well_bottom + 1.2}]
        lappend n_stripes $y
        set y [expr {$y + $stripe_gap}]
    }
    lassign [row_terms $row $xs [lrepeat [llength $xs] 0.0]] up down
    lassign [pack_tracks $down trunk_x] down_count down_tracks
    lassign [pack_tracks $up trunk_x] up_count up_tracks

    # bottom channel, then the devices with their lowest edge on one line
    set down_base [expr {$y + $track_width / 2.0}]
    set y [expr {$down_base + ($down_count - 1) * $track_pitch + $track_width / 2.0 + $channel_gap}]
    set row_bottom $y
    set row_top $y
    set origins {}
    foreach device $row x $xs {
        set extent $cell_box([lindex $device 1])
        set origin [snap [expr {$row_bottom - [lindex $extent 1]}]]
        lappend origins $origin
        set row_top [expr {max($row_top, $origin + [lindex $extent 3])}]
        box values ${x}um ${origin}um ${x}um ${origin}um
        set instance [getcell [lindex $device 1] child 0 0 parent ${x}um ${origin}um]
        select cell $instance
        identify [lindex $device 0]
    }
    set up_base [expr {$row_top + $channel_gap + $track_width / 2.0}]
    set y [expr {$up_base + ($up_count - 1) * $track_pitch + $track_width / 2.0}]

    lassign [row_terms $row $xs $origins] up_abs down_abs
    lappend channel_plan [list $up_abs $up_tracks $up_base]
    lappend channel_plan [list $down_abs $down_tracks $down_base]

    if {$well} {
        set y [expr {$y + $stripe_gap}]
        lappend n_stripes $y
        set well_top [expr {$y + 1.2}]
        set y [expr {$well_top + 0.2}]
        rect nwell [expr {$core_left + 1.2}] $well_bottom [expr {$trunk_right + 2.0}] $well_top
    }
    set y [expr {$y + $stripe_gap}]
    lappend p_stripes $y
    set y [expr {$y + $stripe_gap}]
    if {$row_index == 2} {set ladder_top [lindex $p_stripes end]}
    incr row_index
}
set ring_top [lindex $p_stripes end]

# ------------------------------------------------------------------------------
# Stubs, tracks and trunks
# ------------------------------------------------------------------------------
foreach channel $channel_plan {
    lassign $channel terms tracks base
    array unset track_y
    foreach placed $tracks {
        lassign $placed net track from to
        set ty [expr {$base + $track * $track_pitch}]
        set track_y($net) $ty
        rect m3 $from [expr {$ty - $track_width / 2.0}] $to [expr {$ty + $track_width / 2.0}]
        if {[info exists trunk_x($net)]} {
            square via3 $trunk_x($net) $ty 0.1
            trunk_reach $net $ty
        }
    }
    foreach term $terms {
        lassign $term net x ty_term bar
        set ty $track_y($net)
        if {$bar ne "" && $bar} {
            # via down from the Metal1 gate bar, widened below it only
            set x [snap $x]
            rect m1 [expr {$x - 0.15}] [expr {$ty_term - 0.2}] [expr {$x + 0.15}] [expr {$ty_term + 0.08}]
            square via1 $x [expr {$ty_term - 0.05}] 0.1
            set ty_term [expr {$ty_term + 0.1}]
        }
        set half [expr {$stub_width / 2.0}]
        if {$ty > $ty_term} {
            rect m2 [expr {$x - $half}] $ty_term [expr {$x + $half}] [expr {$ty + 0.15}]
        } else {
            rect m2 [expr {$x - $half}] [expr {$ty - 0.15}] [expr {$x + $half}] $ty_term
        }
        square via2 $x $ty 0.1
    }
}

# ------------------------------------------------------------------------------
# Substrate ties, well ties and the guard ring
# ------------------------------------------------------------------------------
foreach ty $p_stripes {
    tie_stripe p $core_left $core_right $ty
    via_stack $trunk_x(vss) $ty 4
    trunk_reach vss $ty
}
rect psd $core_left $ring_bottom [expr {$core_left + 0.5}] $ring_top
rect psc [expr {$core_left + 0.15}] [expr {$ring_bottom + 0.1}] [expr {$core_left + 0.35}] [expr {$ring_top - 0.1}]
rect m1 [expr {$core_left + 0.1}] $ring_bottom [expr {$core_left + 0.4}] $ring_top
rect psd [expr {$core_right - 0.5}] $ring_bottom $core_right $ring_top
rect psc [expr {$core_right - 0.35}] [expr {$ring_bottom + 0.1}] [expr {$core_right - 0.15}] [expr {$ring_top - 0.1}]
rect m1 [expr {$core_right - 0.4}] $ring_bottom [expr {$core_right - 0.1}] $ring_top

foreach ty $n_stripes {
    tie_stripe n [expr {$core_left + 2.0}] [expr {$trunk_right + 1.2}] $ty
    via_stack $trunk_x(vdd) $ty 4
    trunk_reach vdd $ty
}

# ------------------------------------------------------------------------------
# Miller capacitor and its taps
# ------------------------------------------------------------------------------
# Bottom plate (Metal5) on out, top plate (TopMetal1) on nz. Via4 must keep
# 0.81 um from the MIM, so both taps drop to their trunks left of the cap.
set cap_x [snap [expr {$cap_left - [lindex $cap_box 0]}]]
set cap_y [snap [expr {$ladder_top + 3.0 - [lindex $cap_box 1]}]]
box values ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
set instance [getcell $cap_cell child 0 0 parent ${cap_x}um ${cap_y}um]
select cell $instance
identify xcc

set plate_left [expr {$cap_x + [lindex $cap_box 0]}]
set out_y [expr {$cap_y - 12.0}]
rect m5 [expr {$trunk_x(out) - 0.3}] [expr {$out_y - 0.5}] [expr {$plate_left + 1.0}] [expr {$out_y + 0.5}]
square via4 $trunk_x(out) $out_y 0.1
trunk_reach out $out_y

set nz_y [expr {$cap_y + 12.0}]
set nz_x $trunk_x(nz)
rect m6 [expr {$nz_x - 1.0}] [expr {$nz_y - 1.0}] [expr {$cap_x}] [expr {$nz_y + 1.0}]
square via5 $nz_x $nz_y 0.45
square m5 $nz_x $nz_y 1.0
square via4 $nz_x $nz_y 0.1
trunk_reach nz $nz_y

trunk_reach vss $ring_bottom
trunk_reach vss $ring_top
foreach net $trunk_nets {
    if {![info exists trunk_low($net)]} continue
    set x $trunk_x($net)
    set top [expr {max($trunk_high($net) + 0.15, $trunk_low($net) + 0.6)}]
    rect m4 [expr {$x - 0.15}] [expr {$trunk_low($net) - 0.15}] [expr {$x + 0.15}] $top
}

# ------------------------------------------------------------------------------
# Ports on Metal4, in the schematic's order
# ------------------------------------------------------------------------------
set index 1
foreach net $ports {
    label_at m4 $trunk_x($net) [expr {($trunk_low($net) + $trunk_high($net)) / 2.0}] $net
    select area label
    port make $index
    incr index
}

select top cell
set extent [box values]
puts "opamp_trim extent $extent"
gds write opamp_trim.gds
quit -noprompt
