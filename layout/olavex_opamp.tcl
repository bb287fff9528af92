# ==============================================================================
# olavex_opamp.tcl : Magic layout of the switchable opamp
# ==============================================================================

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# W is the total width of the device, drawn as fingers of W / fingers.
#   name     type  W      L      fingers  drain    gate     source
set devices {
    xmb      pmos  10     0.5    2        ib       ib       vdd
    xmt      pmos  40     0.5    8        tail     ib       vdd
    xm1p     pmos  48     0.5    10       firstp   inp      tail
    xm1n     pmos  48     0.5    10       firstn   inn      tail
    xmdp     nmos  4      1      1        firstp   firstp   vss
    xmdn     nmos  4      1      1        firstn   firstn   vss
    xmxp     nmos  3.76   1      1        firstp   firstn   vss
    xmxn     nmos  3.76   1      1        firstn   firstp   vss
    xmbc     pmos  2      0.5    1        casc     ib       vdd
    xmbd     nmos  0.5    4      1        casc     casc     vss
    xmct     pmos  15     0.5    3        cmtail   ib       vdd
    xmc1     pmos  32     1      8        cmfb1    sense1   cmtail
    xmc2     pmos  32     1      8        cmfb2    sense2   cmtail

    xmn1p    nmos  24     1      6        o1p      firstp   vss
    xmn1n    nmos  24     1      6        o1n      firstn   vss
    xmp1p    pmos  24     0.5    6        o1p      gate1p   vdd
    xmp1n    pmos  24     0.5    6        o1n      gate1n   vdd
    xmq1p    pmos  1.6    0.5    1        gate1p   gate1p   vdd
    xmq1n    pmos  1.6    0.5    1        gate1n   gate1n   vdd
    xms1p    pmos  10.6   0.5    3        gate1p   ib       vdd
    xms1n    pmos  10.6   0.5    3        gate1n   ib       vdd
    xml1p    nmos  2      1      1        sink1p   firstn   foot1
    xml1n    nmos  2      1      1        sink1n   firstp   foot1
    xmk1p    nmos  16.8   0.5    4        sink1p   cmfb1    foot1
    xmk1n    nmos  16.8   0.5    4        sink1n   cmfb1    foot1
    xmh1p    nmos  4      0.5    1        gate1p   casc     sink1p
    xmh1n    nmos  4      0.5    1        gate1n   casc     sink1n
    xmd1     nmos  12     0.5    6        cmd1     cmfb1    vss
    xmhd1    nmos  4.5    0.5    1        cmfb1    casc     cmd1
    xmf1     nmos  8      0.13   2        foot1    en1      vss
    xmr1s    nmos  0.3    0.13   1        sense1   rel1     stack1
    xmr1t    nmos  0.3    0.13   1        stack1   rel1     vss

    xmn2p    nmos  24     1      6        o2p      firstp   vss
    xmn2n    nmos  24     1      6        o2n      firstn   vss
    xmp2p    pmos  24     0.5    6        o2p      gate2p   vdd
    xmp2n    pmos  24     0.5    6        o2n      gate2n   vdd
    xmq2p    pmos  1.6    0.5    1        gate2p   gate2p   vdd
    xmq2n    pmos  1.6    0.5    1        gate2n   gate2n   vdd
    xms2p    pmos  10.6   0.5    3        gate2p   ib       vdd
    xms2n    pmos  10.6   0.5    3        gate2n   ib       vdd
    xml2p    nmos  2      1      1        sink2p   firstn   foot2
    xml2n    nmos  2      1      1        sink2n   firstp   foot2
    xmk2p    nmos  16.8   0.5    4        sink2p   cmfb2    foot2
    xmk2n    nmos  16.8   0.5    4        sink2n   cmfb2    foot2
    xmh2p    nmos  4      0.5    1        gate2p   casc     sink2p
    xmh2n    nmos  4      0.5    1        gate2n   casc     sink2n
    xmd2     nmos  12     0.5    6        cmd2     cmfb2    vss
    xmhd2    nmos  4.5    0.5    1        cmfb2    casc     cmd2
    xmf2     nmos  8      0.13   2        foot2    en2      vss
    xmr2s    nmos  0.3    0.13   1        sense2   rel2     stack2
    xmr2t    nmos  0.3    0.13   1        stack2   rel2     vss
}

# The top plate is the first terminal, as in the schematic.
#   name     W      L      top      bottom
set capacitors {
    xcc1p    23.1   23.1   firstp   o1p
    xcc1n    23.1   23.1   firstn   o1n
    xcc2p    23.1   23.1   firstp   o2p
    xcc2n    23.1   23.1   firstn   o2n
    xco1p    11.55  11.55  sense1   o1p
    xco1n    11.55  11.55  sense1   o1n
    xcd1     11.55  11.55  sense1   en1b
    xcg1     16.33  16.33  sense1   vss
    xco2p    11.55  11.55  sense2   o2p
    xco2n    11.55  11.55  sense2   o2n
    xcd2     11.55  11.55  sense2   en2b
    xcg2     16.33  16.33  sense2   vss
}

set ports {inp inn o1p o1n o2p o2n en1 en1b en2 en2b rel1 rel2 ib vdd vss}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Rows from the bottom up. "cc A B" interleaves the fingers of a matched pair
# as ABBA ABBA, "dummy" repeats the size of the finger next to it.
set rows {
    nmos {dummy xmf1 xmr1s xmr1t xml1p xmk1p xmh1p xmh1n xmk1n xml1n
          xmd1 xmhd1 dummy dummy xmhd2 xmd2 xml2n xmk2n xmh2n xmh2p xmk2p xml2p xmr2t xmr2s
          xmf2 dummy}
    nmos {dummy {cc xmn1p xmn1n} dummy dummy {cc xmn2p xmn2n} dummy}
    nmos {dummy xmdp xmxp xmxn xmdn dummy xmbd}
    pmos {dummy {cc xmp1p xmp1n} dummy dummy xmq1p xmq1n xmq2n xmq2p dummy
          dummy {cc xmp2p xmp2n} dummy}
    pmos {dummy xms1p xms1n xmb xmbc xmt xmct xms2n xms2p dummy}
    pmos {dummy {cc xm1p xm1n} dummy}
    pmos {dummy {cc xmc1 xmc2} dummy}
}
# Routing channel from the left. Each sense or tail net runs between the two
# halves that it serves, so that it couples equally to both. The first-stage
# nets come last, next to the fingers, because a track crosses every column on
# its right. A net missing here is placed after the last one listed.
set channel {
    en1b   en2b   en1    en2    rel1   rel2   stack1 stack2
    inp    ib     inn    casc
    o1p    sense1 o1n
    o2p    sense2 o2n
    sink1p gate1p foot1  gate1n sink1n
    sink2p gate2p foot2  gate2n sink2n
    cmfb1  cmtail cmfb2
    firstp tail   firstn
}
# Tracks and columns of these nets keep a free pitch on each side.
set spaced {
    firstp tail   firstn sense1 sense2
    gate1p gate1n gate2p gate2n cmfb1  cmfb2
    o1p    o1n    o2p    o2n
}
# Outputs either side of a sense track in the capacitor rows
set balanced {{o1p sense1 o1n} {o2p sense2 o2n}}
set cap_rows {
    {xcc1p xcc1n}
    {xcc2p xcc2n}
    {xco1p xco1n xcd1 xcg1}
    {xco2p xco2n xcd2 xcg2}
}

# ------------------------------------------------------------------------------
# Drawing rules of this script (um)
# ------------------------------------------------------------------------------
set grid          0.005
set finger_grid   0.01
set finger_space  0.30
set strip_width   0.26
set via_size      0.20
set track_width   0.30
set track_pitch   0.60
set column_width  0.30
set column_pitch  0.80
set tap_height    1.00
set cap_space     3.00
set cap_pitch     1.00
set top_tab       1.64
set bottom_tab    0.60
set via5_size     0.62

# Offsets of the kit's single-finger device with the gate contact on top
# only: the diffusion centre sits 0.095 below the cell origin, the gate contact
# 0.22 above the diffusion, and the contacts 0.19 outside the gate.
set diff_offset   -0.095
set gate_contact  0.22
set contact_gap   0.19
set diff_end      0.34

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc rect {layer x1 y1 x2 y2} {
    set x1 [snap $x1]; set y1 [snap $y1]; set x2 [snap $x2]; set y2 [snap $y2]
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell name x y} {
    set x [snap $x]; set y [snap $y]
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name
}

# Kit device drawn into a cell named after its size. Magic's own gencell
# names come from a short hash, which gave two finger sizes the same cell.
proc kit_cell {name device args} {
    if {[cellname list exists $name] ne "0"} {return $name}
    set parameters [magic::gencell_defaults $device sg13g2 [dict create {*}$args]]
    cellname create $name
    pushstack $name
    sg13g2::${device}_draw $parameters
    property library sg13g2
    property gencell $device
    property parameters $parameters
    popstack
    return $name
}

proc size_name {prefix w l} {
    return [string map {. p} [format "%s_w%g_l%g" $prefix $w $l]]
}

proc finger_cell {type w l} {
    return [kit_cell [size_name $type $w $l] sg13_lv_$type \
        w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 doports 0 \
        viasrc 0 viadrn 0 viagate 0]
}

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------
array set device {}
foreach {name type w l fingers drain gate source} $devices {
    set finger_w [expr {round(double($w) / $fingers / $finger_grid) * $finger_grid}]
    set device($name) [list $type $finger_w $l $fingers $drain $gate $source]
}
array set capacitor {}
foreach {name w l top bottom} $capacitors {
    set capacitor($name) [list $w $l $top $bottom]
}

# Expand a row into fingers: {instance type w l drain gate source}.
proc row_fingers {type groups} {
    global device
    set power [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set fingers {}
    set pending_dummies 0
    foreach group $groups {
        if {$group eq "dummy"} {
            if {[llength $fingers] == 0} {
                incr pending_dummies
            } else {
                lassign [lindex $fingers end] - - w l
                lappend fingers [list dummy $type $w $l $power $power $power]
            }
            continue
        }
        set sequence {}
        if {[lindex $group 0] eq "cc"} {
            lassign $group - first second
            set count [lindex $device($first) 3]
            for {set i 0} {$i < $count} {incr i} {
                if {$i % 2 == 0} {
                    lappend sequence $first $second
                } else {
                    lappend sequence $second $first
                }
            }
        } else {
            for {set i 0} {$i < [lindex $device($group) 3]} {incr i} {
                lappend sequence $group
            }
        }
        foreach name $sequence {
            lassign $device($name) devtype w l - drain gate source
            if {$devtype ne $type} {error "$name is $devtype in a $type row"}
            while {$pending_dummies > 0} {
                lappend fingers [list dummy $type $w $l $power $power $power]
                incr pending_dummies -1
            }
            lappend fingers [list $name $type $w $l $drain $gate $source]
        }
    }
    return $fingers
}

proc by_column {first second} {
    global column_x
    return [expr {$column_x($first) < $column_x($second) ? -1 : 1}]
}

proc spaced_pair {previous net} {
    global spaced
    return [expr {$previous ne "" && ($previous in $spaced || $net in $spaced)}]
}

proc add_unique {listname item} {
    upvar $listname items
    if {[lsearch -exact $items $item] < 0} {lappend items $item}
}

# one track a net from y up, a free pitch beside every spaced net
proc stack_tracks {nets y pitch result} {
    global track_width
    upvar $result track_y
    array unset track_y
    set previous ""
    foreach net $nets {
        if {[spaced_pair $previous $net]} {set y [expr {$y + $pitch}]}
        set track_y($net) [expr {$y + $track_width / 2.0}]
        set y [expr {$y + $pitch}]
        set previous $net
    }
    return $y
}

# ------------------------------------------------------------------------------
# Fingers
# ------------------------------------------------------------------------------
# Each finger cell is built before the top cell is opened.
set row_list {}
foreach {type groups} $rows {
    set fingers [row_fingers $type $groups]
    foreach finger $fingers {
        lassign $finger - t w l
        finger_cell $t $w $l
    }
    lappend row_list [list $type $fingers]
}

# ------------------------------------------------------------------------------
# Nets and routing columns
# ------------------------------------------------------------------------------
# Every net gets one vertical Metal3 column in the channel, in the order of
# the channel table. The supplies sit next to the devices to keep the taps short.
set nets {}
foreach row $row_list {
    foreach finger [lindex $row 1] {
        foreach net [lrange $finger 4 6] {add_unique nets $net}
    }
}
foreach name [array names capacitor] {
    foreach net [lrange $capacitor($name) 2 3] {add_unique nets $net}
}
foreach port $ports {
    if {[lsearch -exact $nets $port] < 0} {error "port $port is not connected"}
}
set order {}
foreach net $channel {
    if {[lsearch -exact $nets $net] < 0} {error "channel net $net is not connected"}
    lappend order $net
}
foreach net $nets {
    if {$net ni $order && $net ni {vdd vss}} {lappend order $net}
}
lappend order vss vdd

array set column_x {}
set x [expr {$column_pitch / 2.0}]
set previous ""
foreach net $order {
    if {[spaced_pair $previous $net]} {set x [expr {$x + $column_pitch}]}
    set column_x($net) [snap $x]
    set x [expr {$x + $column_pitch}]
    set previous $net
}
set device_x0 [snap [expr {$x + 1.5}]]

array set column_low {}
array set column_high {}
proc use_column {net y} {
    global column_low column_high
    if {![info exists column_low($net)] || $y < $column_low($net)} {set column_low($net) $y}
    if {![info exists column_high($net)] || $y > $column_high($net)} {set column_high($net) $y}
}

# Horizontal track of one net from its column to the points listed.
proc track {layer via net y xs} {
    global column_x track_width via_size
    set x_col $column_x($net)
    set xs [concat $xs $x_col]
    set low [tcl::mathfunc::min {*}$xs]
    set high [tcl::mathfunc::max {*}$xs]
    set half [expr {$track_width / 2.0}]
    rect $layer [expr {$low - $half}] [expr {$y - $half}] [expr {$high + $half}] [expr {$y + $half}]
    square $via $x_col $y $via_size
    use_column $net $y
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
drc off
load olavex_opamp -force
box 0 0 0 0

set y 0.0
set pmos_low ""
set pmos_high 0
set row_right 0
set below_type ""
set below_end 0

foreach row $row_list {
    lassign $row type fingers
    set power [expr {$type eq "pmos" ? "vdd" : "vss"}]
    set tap_diff [expr {$type eq "pmos" ? "nsd" : "psd"}]
    set tap_contact [expr {$type eq "pmos" ? "nsc" : "psc"}]
    set row_bottom $y

    # finger positions
    set x $device_x0
    set positions {}
    set wmax 0
    set previous ""
    foreach finger $fingers {
        lassign $finger - - w l
        set half [expr {$l / 2.0 + $diff_end}]
        if {$previous ne ""} {
            set x [expr {$x + $previous + $finger_space + $half}]
        } else {
            set x [expr {$x + $half}]
        }
        lappend positions [snap $x]
        set previous $half
        if {$w > $wmax} {set wmax $w}
    }
    set row_end [expr {$x + $previous}]

    # track nets of the row
    set sd_nets {}
    set gate_nets {}
    foreach finger $fingers {
        lassign $finger - - - - drain gate source
        add_unique sd_nets $drain
        add_unique sd_nets $source
        add_unique gate_nets $gate
    }
    # Spaced nets take the source and drain tracks nearest the fingers, in the
    # order of the channel, which keeps their strips short beside the strips
    # of other nets.
    set near {}
    set far {}
    foreach net $sd_nets {
        if {$net in $spaced} {lappend near $net} else {lappend far $net}
    }
    set sd_nets [concat $far [lsort -command by_column $near]]

    # Each finger faces its neighbour with the net they share where it can.
    set sides {}
    set facing ""
    foreach finger $fingers {
        lassign $finger - - - - drain - source
        if {$source eq $facing && $drain ne $facing} {
            lappend sides [list $source $drain]
            set facing $drain
        } else {
            lappend sides [list $drain $source]
            set facing $source
        }
    }

    # tap: it runs to the end of the longer of this row and the row of the
    # same type below, so that the tie above a row spans all of it and every
    # point of diffusion is within 20 um of a tie (LU.a, LU.b). The fingers of
    # the first NMOS row, the widest, reach 21.8 um above their own tie.
    set tap_end $row_end
    if {$type eq $below_type && $below_end > $tap_end} {set tap_end $below_end}
    set tap_y [expr {$y + $tap_height / 2.0}]
    set tap_x1 [expr {$column_x($power) + 0.6}]
    rect $tap_diff $tap_x1 $y [expr {$tap_end + 0.5}] [expr {$y + $tap_height}]
    rect $tap_contact [expr {$tap_x1 + 0.1}] [expr {$tap_y - 0.15}] [expr {$tap_end + 0.4}] [expr {$tap_y + 0.15}]
    rect metal1 [expr {$column_x($power) - 0.15}] [expr {$tap_y - 0.2}] [expr {$tap_end + 0.45}] [expr {$tap_y + 0.2}]
    square via1 $column_x($power) $tap_y $via_size
    rect metal2 [expr {$column_x($power) - 0.15}] [expr {$tap_y - 0.15}] [expr {$column_x($power) + 0.15}] [expr {$tap_y + 0.65}]
    square via2 $column_x($power) [expr {$tap_y + 0.5}] $via_size
    use_column $power [expr {$tap_y + 0.5}]
    set y [expr {$y + $tap_height + 0.6}]

    # source and drain tracks
    set y [stack_tracks $sd_nets $y $track_pitch sd_y]
    set y [expr {$y + 0.5}]

    # fingers
    set origin_y [snap [expr {$y + $wmax / 2.0 - $diff_offset}]]
    set diff_center [expr {$origin_y + $diff_offset}]
    set gate_top 0
    array unset sd_points
    array unset gate_points
    foreach finger $fingers position $positions side $sides {
        lassign $finger name t w l drain gate source
        lassign $side left right
        set cell [finger_cell $t $w $l]
        place $cell "${name}_[incr count($name)]" $position $origin_y
        set contact_x [expr {$l / 2.0 + $contact_gap}]
        set half_strip [expr {$strip_width / 2.0}]
        foreach net [list $left $right] sign {-1 1} {
            set xc [expr {$position + $sign * $contact_x}]
            rect metal1 [expr {$xc - $half_strip}] [expr {$sd_y($net) - 0.15}] [expr {$xc + $half_strip}] $diff_center
            square via1 $xc $sd_y($net) $via_size
            lappend sd_points($net) $xc
        }
        set gate_y [expr {$diff_center + $w / 2.0 + $gate_contact}]
        lappend gate_points($gate) [list $position $gate_y]
        if {$gate_y > $gate_top} {set gate_top $gate_y}
    }
    set y [expr {$gate_top + 0.6}]

    # gate tracks
    set previous ""
    foreach net $gate_nets {
        if {[spaced_pair $previous $net]} {set y [expr {$y + $track_pitch}]}
        set previous $net
        set gy [expr {$y + $track_width / 2.0}]
        set xs {}
        foreach point $gate_points($net) {
            lassign $point gx gate_y
            rect metal1 [expr {$gx - $strip_width / 2.0}] $gate_y [expr {$gx + $strip_width / 2.0}] [expr {$gy + 0.15}]
            square via1 $gx $gy $via_size
            lappend xs $gx
        }
        track metal2 via2 $net $gy $xs
        set y [expr {$y + $track_pitch}]
    }
    foreach net $sd_nets {
        track metal2 via2 $net $sd_y($net) $sd_points($net)
    }
    set y [expr {$y + 0.6}]

    if {$type eq "pmos"} {
        if {$pmos_low eq ""} {set pmos_low $row_bottom}
        set pmos_high $y
    }
    if {$row_end > $row_right} {set row_right $row_end}
    set below_type $type
    set below_end $row_end
}

# one n-well over every PMOS row
rect nwell [expr {$column_x(vdd) + 0.3}] [expr {$pmos_low - 0.4}] [expr {$row_right + 1.0}] [expr {$pmos_high - 0.2}]
set y [expr {$y + 1.0}]

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# Each row of capacitors has a Metal4 track for each of its nets below it,
# in the order of the channel.
# The top plate leaves on TopMetal1 down to a TopVia1 on a Metal5 pad, the
# bottom plate on a Metal5 tab, both well clear of the MIM.
foreach cap_row $cap_rows {
    set cap_nets {}
    foreach name $cap_row {
        lassign $capacitor($name) - - top bottom
        add_unique cap_nets $top
        add_unique cap_nets $bottom
    }
    set cap_nets [lsort -command by_column $cap_nets]
    set y [stack_tracks $cap_nets $y $cap_pitch cap_y]
    set y [expr {$y + 1.5}]

    set lmax 0
    foreach name $cap_row {
        lassign $capacitor($name) w l
        if {$l > $lmax} {set lmax $l}
    }
    set cap_center [expr {$y + $lmax / 2.0 + 0.6}]
    set x $device_x0
    array unset cap_points
    foreach name $cap_row {
        lassign $capacitor($name) w l top bottom
        set cell [kit_cell [size_name cmim $w $l] cap_cmim w $w l $l doports 0]
        set cx [expr {$x + $w / 2.0 + 0.6}]
        place $cell $name $cx $cap_center
        set plate_low [expr {$cap_center - $l / 2.0}]

        # top plate
        set tx [expr {$cx - $w / 2.0 + 0.2 + $top_tab / 2.0}]
        set ty $cap_y($top)
        set vy [expr {$ty + 0.6}]
        rect metal6 [expr {$tx - $top_tab / 2.0}] [expr {$vy - $via5_size / 2.0 - 0.32}] [expr {$tx + $top_tab / 2.0}] [expr {$plate_low + 1.0}]
        square via5 $tx $vy $via5_size
        rect metal5 [expr {$tx - $via5_size / 2.0}] [expr {$ty - 0.15}] [expr {$tx + $via5_size / 2.0}] $vy
        square via4 $tx $ty $via_size
        lappend cap_points($top) $tx

        # bottom plate
        set bx [expr {$cx + $w / 2.0 - $bottom_tab / 2.0}]
        set by $cap_y($bottom)
        rect metal5 [expr {$bx - $bottom_tab / 2.0}] [expr {$by - 0.2}] [expr {$bx + $bottom_tab / 2.0}] [expr {$plate_low - 0.3}]
        square via4 $bx $by $via_size
        lappend cap_points($bottom) $bx

        set x [expr {$x + $w + 1.2 + $cap_space}]
    }
    # The two outputs beside a sense track run equally far along it.
    foreach group $balanced {
        lassign $group first middle second
        if {[info exists cap_points($middle)] && [info exists cap_points($first)] && [info exists cap_points($second)]} {
            set reach [tcl::mathfunc::max {*}$cap_points($first) {*}$cap_points($second)]
            lappend cap_points($first) $reach
            lappend cap_points($second) $reach
        }
    }
    foreach net $cap_nets {
        track metal4 via3 $net $cap_y($net) $cap_points($net)
    }
    set y [expr {$cap_center + $lmax / 2.0 + 0.6 + 1.5}]
}

# ------------------------------------------------------------------------------
# Columns and ports
# ------------------------------------------------------------------------------
foreach net $order {
    set x $column_x($net)
    set half [expr {$column_width / 2.0}]
    rect metal3 [expr {$x - $half}] [expr {$column_low($net) - 0.3}] [expr {$x + $half}] [expr {$column_high($net) + 0.3}]
}

# Inner nets are labelled too, so that the extracted netlist keeps the
# schematic's names where the benches probe it.
proc column_label {net} {
    global column_x column_low column_high
    set x $column_x($net)
    set ym [snap [expr {($column_low($net) + $column_high($net)) / 2.0}]]
    box [snap [expr {$x - 0.1}]]um ${ym}um [snap [expr {$x + 0.1}]]um [snap [expr {$ym + 0.2}]]um
    label $net c metal3
}

foreach net $order {
    if {$net ni $ports} {column_label $net}
}
set index 0
foreach port $ports {
    column_label $port
    port make [incr index]
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
expand
drc on
drc check
drc catchup
puts "Magic DRC errors: [drc list count total]"
gds write olavex_opamp.gds
quit -noprompt
