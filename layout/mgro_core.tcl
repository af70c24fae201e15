# ---------------------------------------------------------------------------
# mgro_core.tcl    drawn MGRO core with interleaved stages
# ---------------------------------------------------------------------------
# usage: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
#            layout/mgro_core.tcl   (writes build/layout/mgro_core.gds)

# ---------------------------------------------------------------------------
# Device sizes (um), as in the mgro_stage and mgro_core schematics
# ---------------------------------------------------------------------------
# Total width w over nf fingers. The drivers are drawn in fingers where the
# schematic has one wide device; LVS merges them back.

proc device {name w l nf} { set ::size($name) [list $w $l $nf] }

# stage: input pairs 1.7 times the first sizing, which reached 54 ps at
# slow_cold and 0.93 V against 24 fF of drawn wiring a node; weights
# 1 : 1.4 : 1.8 kept, since other weights lost the fundamental mode
device MPI1     2.55  0.13 1   ;# in1, lightest path, trims the edge
device MNI1     0.88  0.20 1   ;# rise and fall phases near equal
device MPI3     3.57  0.13 1   ;# in3, middle path
device MNI3     1.24  0.20 1
device MPI5     4.59  0.13 1   ;# in5, heaviest path, sets the speed at slow_cold
device MNI5     1.60  0.20 1
device MPE      8.00  0.13 2   ;# enable in series with the inputs, 1.7 times as they are
device MNE      2.38  0.13 2
device MPRST    0.30  0.13 1   ;# reset of pull_up and pull_down, minimum
device MNRST    0.15  0.13 1
device MPPARK   1.20  0.13 1   ;# park within 10 percent 0.9 ns after park_ring at slow_cold
device MNPARK   0.45  0.13 1   ;# gate at vdd, so a third of the PMOS

# node taps, unchanged: about 3 percent of the node load
device MPT      0.45  0.13 1
device MNT      0.45  0.13 1
device MPS      0.30  0.13 1
device MNS      1.30  0.13 1

# en and enb drivers 1.7 times the first sizing, as their load is
device MPEN1    3.40  0.13 2   ;# about FO3 into the second stage
device MNEN1    1.70  0.13 2
device MPEN2    6.64  0.20 4   ;# long L, slow en_ring rise
device MNEN2    5.10  0.13 4   ;# fast en_ring fall, freeze edge
device MPENB1   6.80  0.13 4   ;# about FO3 into the second stage
device MNENB1   3.84  0.13 4
device MPENB2   27.24 0.13 12  ;# nine enable gates, freeze edge meets en_ring
device MNENB2   13.56 0.13 12  ;# fast enb_ring fall, PMOS enable leads at start

# park drivers, three times minimum for a fast park edge
device MPPARK1  0.90  0.13 1
device MNPARK1  0.45  0.13 1
device MPPARK2  1.80  0.13 1
device MNPARK2  0.90  0.13 1
device MPPARKB1 0.90  0.13 1
device MNPARKB1 0.45  0.13 1
device MPPARKB2 1.80  0.13 1
device MNPARKB2 0.90  0.13 1

# level shift and tap driver of n0
device MPTP     2.00  0.13 1
device MNTK     0.30  0.13 1
device MPTB     0.60  0.13 1
device MNTB     0.60  0.13 1
device MPTD     1.60  0.13 1
device MNTD     0.80  0.13 1

# Stages from left to right. Stage k sits at place 4k mod 9, so every node
# finds its three loads at the same offsets (+2, +3, +4 places, counted round
# the ring).
set order {0 7 5 3 1 8 6 4 2}

# Parked value of n0 to n8: the fundamental mode as n5 begins to rise, so the
# first pulse of n0, which clocks the counter, has its full width
set start_pattern {0 1 0 1 0 0 1 0 1}
set spread 4

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
# Every finger sits in a 0.64 um pitch: contact 0.16, 0.14 to the gate on each
# side and a 0.20 slot, so P and N devices of a column share gate lines even
# where their lengths differ. The 0.14 leaves room for the dog-bone contacts
# of the narrow devices.

set pitch        0.64
set column_space 0.30
set stage_pitch  5.10

# stage rows (y), the vring rail at 0; each row fits its tallest finger
proc tallest {names} {
    set height 0
    foreach name $names {
        set height [expr {max($height, [lindex $::size($name) 0] / [lindex $::size($name) 2])}]
    }
    return $height
}
set p_bottom  0.60
set p_top     [expr {$p_bottom + [tallest {MPI1 MPI3 MPI5 MPE MPRST MPPARK}]}]

# Gap between the P and N rows: the control tracks of the P gates (metal2),
# the node bus, then the control tracks of the N gates (metal2).
set bus_pitch  0.55
set bus_bottom [expr {$p_top + 1.95}]
set bus_top    [expr {$bus_bottom + 8 * $bus_pitch}]
array set track [list \
    vdd   [expr {$p_top + 0.40}] \
    parkb [expr {$p_top + 0.90}] \
    enb   [expr {$p_top + 1.40}] \
    en    [expr {$bus_top + 0.55}] \
    park  [expr {$bus_top + 1.05}] \
    vss   [expr {$bus_top + 1.55}]]

# park gate contacts, each halfway between the two tracks it may join
set park_high_y [expr {($track(vdd) + $track(parkb)) / 2}]
set park_low_y  [expr {($track(park) + $track(vss)) / 2}]

set n_bottom  [expr {$track(vss) + 0.40}]
set n_top     [expr {$n_bottom + [tallest {MNI1 MNI3 MNI5 MNE MNRST MNPARK}]}]
set vss_rail  [expr {$n_top + 0.85}]

# tap rows under the vring rail
set tap_p_top    -0.60
set tap_gate     -1.45
set tap_n_top    -1.85
set tap_vss_rail -3.75
set load_gate    -4.40
set load_p_top   -4.80
set tap_vdd_rail -5.85

# driver rows, with the gate line above the enb track, where the driver
# joins park_ring to the limit pair on metal2
set drive_gate     [expr {$track(enb) + 0.80}]
set drive_n_top    [expr {$drive_gate - 0.55}]
set drive_vss_rail [expr {$drive_n_top - 2.55}]
set drive_p_bottom [expr {$drive_gate + 0.55}]
set drive_vdd_rail [expr {$drive_p_bottom + 2.90}]

# Node bus in the stage gap: nine lanes, every node in one lane for the
# length of one place. Node j runs in lane (4j - place) mod 9, so at every
# place its own stage finds out in lane 0 and in1, in3 and in5 in lanes 5, 6
# and 7, and lands them there without a stub; every node passes each lane
# once. The lanes of even places are on metal5 and those of odd places on
# metal3, so that at every change of place a node steps one lane down on a
# metal4 jog while the node from lane 0 climbs to lane 8 across the bus.
# Neighbouring lanes hold nodes two phases apart, which switch the same way;
# the node before and the node after each node lie beside it for the same
# length, so their pulls cancel.
set jog_start  4.00
set jog_pitch  0.50

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# square via of 0.2 um centred at (x, y) with its metal pads
proc via {level x y {lower_pad {0.30 0.48}} {upper_pad {0.30 0.48}}} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    lassign $lower_pad lw lh
    lassign $upper_pad uw uh
    rect [lindex $metals [expr {$level - 1}]] [expr {$x - $lw / 2}] [expr {$y - $lh / 2}] \
        [expr {$x + $lw / 2}] [expr {$y + $lh / 2}]
    rect [lindex $metals $level] [expr {$x - $uw / 2}] [expr {$y - $uh / 2}] \
        [expr {$x + $uw / 2}] [expr {$y + $uh / 2}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal `from` up to metal `to`, stacked at one point
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
    }
}

# metal1 to a metal2 track at (x, y)
proc trackvia {x y} {
    via 1 $x $y {0.30 0.36} {0.48 0.26}
}

# node landing: via stack from metal1 to metal5 with small pads, so that the
# lanes beside it keep their spacing
proc lanestack {x y} {
    set metals {metal1 metal2 metal3 metal4 metal5}
    for {set level 1} {$level <= 4} {incr level} {
        foreach metal [lrange $metals [expr {$level - 1}] $level] {
            rect $metal [expr {$x - 0.24}] [expr {$y - 0.15}] [expr {$x + 0.24}] [expr {$y + 0.15}]
        }
        rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# poly contact centred at (x, y) with poly and metal1 pads
proc polycontact {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.18}] [expr {$x + 0.15}] [expr {$y + 0.18}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

proc length {name}  { return [lindex $::size($name) 1] }
proc fingers {name} { return [lindex $::size($name) 2] }
proc finger {name}  { return [expr {[lindex $::size($name) 0] / [fingers $name]}] }

# x of contact column j and of gate slot j of a device starting at x0
proc contact_x {x0 j} { return [expr {$x0 + 0.15 + $::pitch * $j}] }
proc gate_x {x0 j}    { return [expr {$x0 + 0.47 + $::pitch * $j}] }
proc device_width {nf} { return [expr {0.30 + $::pitch * $nf}] }

# MOS device with vertical gates, its edge `align` (top or bottom) at y.
# Fingers under 0.30 um get dog-bone contacts that grow away from that edge.
# Returns the diffusion box and the span of the contact rows.
proc mos {name x0 y align} {
    lassign $::size($name) w l nf
    set finger [expr {$w / $nf}]
    set kind [string index $name 1]
    set diff [expr {$kind eq "P" ? "pdiff" : "ndiff"}]
    set cont [expr {$kind eq "P" ? "pdc" : "ndc"}]
    if {$align eq "top"} {
        set y0 [expr {$y - $finger}]
        set y1 $y
    } else {
        set y0 $y
        set y1 [expr {$y + $finger}]
    }
    set x1 [expr {$x0 + [device_width $nf]}]
    rect $diff $x0 $y0 $x1 $y1

    # contact rows, dog-bone below 0.30 um
    if {$finger < 0.30} {
        if {$align eq "top"} {
            set c0 [expr {$y1 - 0.30}]
            set c1 $y1
        } else {
            set c0 $y0
            set c1 [expr {$y0 + 0.30}]
        }
    } else {
        set c0 $y0
        set c1 $y1
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set cx [contact_x $x0 $j]
        rect $diff [expr {$cx - 0.15}] $c0 [expr {$cx + 0.15}] $c1
        rect $cont [expr {$cx - 0.08}] [expr {$c0 + 0.07}] [expr {$cx + 0.08}] [expr {$c1 - 0.07}]
        rect metal1 [expr {$cx - 0.08}] $c0 [expr {$cx + 0.08}] $c1
    }

    for {set j 0} {$j < $nf} {incr j} {
        set gx [gate_x $x0 $j]
        rect poly [expr {$gx - $l / 2}] [expr {$y0 - 0.18}] [expr {$gx + $l / 2}] [expr {$y1 + 0.18}]
    }
    return [list $x0 $y0 $x1 $y1 $c0 $c1]
}

# metal1 line on contact column j from y1 to y2
proc strap {x0 j y1 y2 {half 0.08}} {
    set cx [contact_x $x0 $j]
    rect metal1 [expr {$cx - $half}] [expr {min($y1, $y2)}] [expr {$cx + $half}] [expr {max($y1, $y2)}]
}

# gate bar of nf fingers at y from the device edge at y_edge, poly contact
# over contact column j
proc gatebar {x0 nf l y_edge y {j 0}} {
    for {set i 0} {$i < $nf} {incr i} {
        set gx [gate_x $x0 $i]
        rect poly [expr {$gx - $l / 2}] [expr {min($y, $y_edge)}] [expr {$gx + $l / 2}] [expr {max($y, $y_edge)}]
    }
    set cx [contact_x $x0 $j]
    set x1 [expr {min($cx - 0.15, [gate_x $x0 0] - $l / 2)}]
    set x2 [expr {max($cx + 0.15, [gate_x $x0 [expr {$nf - 1}]] + $l / 2)}]
    rect poly $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    polycontact $cx $y
}

# port label on a metal rectangle
proc pin {name layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# node bus: lane height, lane metal of a place, x of the jog that leaves a
# lane after a place and of the one that enters it
proc lane_y {lane} { return [expr {$::bus_bottom + $::bus_pitch * $lane}] }
proc lane_layer {position} { return [expr {$position % 2 == 0 ? "metal5" : "metal3"}] }

proc jog_x {position lane} {
    set column [expr {$lane == 0 ? 2 : ($lane % 2 == 1 ? 0 : 1)}]
    return [expr {$position * $::stage_pitch + $::jog_start + $column * $::jog_pitch}]
}

proc arrival_x {position lane} {
    return [jog_x $position [expr {($lane + 1) % 9}]]
}

# metal4 of a jog to the lane at x
proc lane_via {x lane position} {
    if {[lane_layer $position] eq "metal5"} {
        via 4 $x [lane_y $lane] {0.26 0.30} {0.30 0.26}
    } else {
        via 3 $x [lane_y $lane] {0.30 0.26} {0.26 0.30}
    }
}

# ---------------------------------------------------------------------------
# mgro_stage
# ---------------------------------------------------------------------------
# One diffusion strip a row. Fingers from the left: the park pair (F), the
# input pairs (A, B, C), the enable pair (D, two fingers) and the reset pair
# (E). Neighbours share their contact column, which carries in turn out,
# vring, pull_up, vring, pull_up, out, pull_up and vring (vss in the N row).
# The inputs have one finger each and take their gate contact on the gate
# line, on the lane of their node.

array set slot {F 0 A 1 B 2 C 3 D 4 E 6}
foreach name [array names slot] {
    set column($name) [expr {$pitch * $slot($name)}]
}
set stage_width [device_width 7]
set out_x       [contact_x 0 5]

# gate line of a one-finger device from its row to y, contact at y
proc gateline {x0 l y_edge y} {
    set gx [gate_x $x0 0]
    rect poly [expr {$gx - $l / 2}] [expr {min($y, $y_edge)}] [expr {$gx + $l / 2}] [expr {max($y, $y_edge)}]
    polycontact $gx $y
}

proc stage {} {
    global column size p_top p_bottom n_bottom n_top vss_rail track out_x spread park_high_y park_low_y
    load mgro_stage
    box values 0 0 0 0

    foreach {col p n} {F MPPARK MNPARK A MPI1 MNI1 B MPI3 MNI3 C MPI5 MNI5 D MPE MNE E MPRST MNRST} {
        mos $p $column($col) $p_top top
        mos $n $column($col) $n_bottom bottom
    }

    # input gates, landed on the lane that holds their node at this place
    foreach {col p n} {A MPI1 MNI1 B MPI3 MNI3 C MPI5 MNI5} back {1 3 5} {
        set land [lane_y [expr {(-$spread * $back) % 9}]]
        gateline $column($col) [length $p] $p_top $land
        gateline $column($col) [length $n] $n_bottom $land
        lanestack [gate_x $column($col) 0] $land
    }

    # park gates, each halfway between the two tracks that the core may join
    gateline $column(F) [length MPPARK] $p_top $park_high_y
    gateline $column(F) [length MNPARK] $n_bottom $park_low_y

    # enable and reset gates to their tracks
    gatebar $column(D) 2 [length MPE] $p_top $track(enb) 2
    gatebar $column(D) 2 [length MNE] $n_bottom $track(en) 2
    trackvia [contact_x $column(D) 2] $track(enb)
    trackvia [contact_x $column(D) 2] $track(en)
    gatebar $column(E) 1 [length MPRST] $p_top $track(parkb) 1
    gatebar $column(E) 1 [length MNRST] $n_bottom $track(park) 1
    trackvia [contact_x $column(E) 1] $track(parkb)
    trackvia [contact_x $column(E) 1] $track(park)

    # sources to the rails
    foreach j {1 3 7} {
        strap 0 $j $p_top 0.0
        strap 0 $j $n_bottom $vss_rail
    }

    # pull_up and pull_down straps (metal2) over the drains
    set y_up [expr {$p_top - 0.15}]
    set y_down [expr {$n_bottom + 0.15}]
    foreach y [list $y_up $y_down] {
        rect metal2 [expr {[contact_x 0 2] - 0.15}] [expr {$y - 0.15}] [expr {[contact_x 0 6] + 0.15}] [expr {$y + 0.15}]
        foreach j {2 4 6} {
            via 1 [contact_x 0 $j] $y {0.30 0.30} {0.30 0.30}
        }
    }

    # out: the enable drain runs through the gap, and a metal2 strap in the
    # P row and one above the N row join the park drain to it
    set y_out [expr {$p_bottom + 0.15}]
    set y_nout [expr {$n_top + 0.25}]
    strap 0 5 [expr {$y_out - 0.15}] [expr {$y_nout + 0.15}] 0.15
    strap 0 0 [expr {$y_out - 0.15}] $p_top 0.15
    strap 0 0 $n_bottom [expr {$y_nout + 0.15}] 0.15
    foreach y [list $y_out $y_nout] {
        rect metal2 [expr {[contact_x 0 0] - 0.15}] [expr {$y - 0.15}] [expr {[contact_x 0 5] + 0.15}] [expr {$y + 0.15}]
        via 1 [contact_x 0 0] $y {0.30 0.30} {0.30 0.30}
        via 1 [contact_x 0 5] $y {0.30 0.30} {0.30 0.30}
    }
    lanestack $out_x [lane_y 0]
}

# ---------------------------------------------------------------------------
# mgro_tap
# ---------------------------------------------------------------------------
# The ring-level inverter of every node and the pair that its output drives.
# On n0 that pair is the level shift (MPTS and MNTS); on the other nodes it
# is the same pair with source and drain tied, so every tap_mid has the same
# load.

proc tap {name shift} {
    global size tap_p_top tap_gate tap_n_top tap_vss_rail load_gate load_p_top tap_vdd_rail
    load $name
    box values 0 0 0 0
    set x0 0.0
    set xs [expr {$x0 + [device_width [fingers MPT]] + $::column_space}]

    # ring-level inverter
    mos MPT $x0 $tap_p_top top
    mos MNT $x0 $tap_n_top top
    set half [expr {[length MPT] / 2}]
    rect poly [expr {[gate_x $x0 0] - $half}] [expr {$tap_n_top - 0.1}] [expr {[gate_x $x0 0] + $half}] \
        [expr {$tap_p_top - [finger MPT]}]
    gatebar $x0 1 [length MNT] $tap_n_top $tap_gate
    via 1 [contact_x $x0 0] $tap_gate {0.30 0.36}
    strap $x0 0 $tap_p_top 0.0
    strap $x0 0 [expr {$tap_n_top - [finger MNT]}] $tap_vss_rail
    strap $x0 1 [expr {$tap_p_top - 0.40}] [expr {$tap_n_top - 0.05}] 0.15

    # load pair on tap_mid
    mos MNS $xs $tap_n_top top
    mos MPS $xs $load_p_top top
    gatebar $xs 1 [length MNS] $tap_n_top $tap_gate
    gatebar $xs 1 [length MPS] $load_p_top $load_gate
    rect metal1 [expr {[contact_x $x0 1] - 0.15}] [expr {$tap_gate - 0.15}] \
        [expr {[contact_x $xs 0]}] [expr {$tap_gate + 0.15}]
    set riser [contact_x $x0 1]
    via 1 $riser $tap_gate
    via 1 $riser $load_gate
    rect metal2 [expr {$riser - 0.15}] $load_gate [expr {$riser + 0.15}] $tap_gate
    rect metal1 [expr {$riser - 0.15}] [expr {$load_gate - 0.15}] [contact_x $xs 0] [expr {$load_gate + 0.15}]

    set mns_bottom [expr {$tap_n_top - [lindex $size(MNS) 0]}]
    set mps_bottom [expr {$load_p_top - [lindex $size(MPS) 0]}]
    strap $xs 0 $mns_bottom $tap_vss_rail
    if {$shift} {
        # tap_side joins both drains, tap_limit leaves from the MPTS source
        set cx [contact_x $xs 1]
        via 1 $cx [expr {$tap_n_top - 0.40}]
        via 1 $cx [expr {$load_p_top - 0.22}]
        rect metal2 [expr {$cx - 0.15}] [expr {$load_p_top - 0.22}] [expr {$cx + 0.15}] [expr {$tap_n_top - 0.40}]
        via 1 [contact_x $xs 0] [expr {$load_p_top - 0.22}]
    } else {
        strap $xs 1 $mns_bottom $tap_vss_rail
        strap $xs 0 $mps_bottom $tap_vdd_rail
        strap $xs 1 $mps_bottom $tap_vdd_rail
    }
}

# ---------------------------------------------------------------------------
# mgro_core
# ---------------------------------------------------------------------------

proc core {} {
    global order column size out_x stage_pitch stage_width track bus_bottom bus_pitch spread park_high_y park_low_y start_pattern
    global p_top p_bottom n_bottom vss_rail
    global tap_gate tap_n_top tap_vss_rail load_gate load_p_top tap_vdd_rail
    global drive_vss_rail drive_n_top drive_gate drive_p_bottom drive_vdd_rail
    load mgro_core
    box values 0 0 0 0

    set right [expr {([llength $order] - 1) * $stage_pitch + $stage_width}]
    set tap_x [expr {$out_x - 0.15}]
    set ports_end [expr {[jog_x 8 0] + 0.75}]
    set vss_x [expr {max($right + 0.90, $ports_end + 0.50)}]
    set vdd_x [expr {$vss_x + 0.80}]

    # ring stages and taps
    foreach position {0 1 2 3 4 5 6 7 8} k $order {
        set x [expr {$position * $stage_pitch}]
        box values $x 0 $x 0
        getcell mgro_stage child 0 0
        identify XS$k
        set cell [expr {$k == 0 ? "mgro_tap_shift" : "mgro_tap"}]
        box values [expr {$x + $tap_x}] 0 [expr {$x + $tap_x}] 0
        getcell $cell child 0 0
        identify XT$k

        # start pattern: park_highb to vdd or parkb, park_low to park or vss
        set fx [gate_x [expr {$x + $column(F)}] 0]
        set parked_low [expr {[lindex $start_pattern $k] == 0}]
        set high [expr {$parked_low ? $track(vdd) : $track(parkb)}]
        set low [expr {$parked_low ? $track(park) : $track(vss)}]
        foreach {y1 y2} [list $park_high_y $high $park_low_y $low] {
            rect metal1 [expr {$fx - 0.15}] [expr {min($y1, $y2) - 0.18}] [expr {$fx + 0.15}] [expr {max($y1, $y2) + 0.18}]
            trackvia $fx $y2
        }

        # node drop from the out strap to the tap gate
        set drop [expr {$x + $out_x}]
        rect metal2 [expr {$drop - 0.15}] $tap_gate [expr {$drop + 0.15}] [expr {$p_bottom + 0.30}]

    }

    # vring well, rail and ties
    rect nwell -0.50 -1.36 [expr {$right + 0.50}] [expr {$p_top + 0.31}]
    rect metal1 -0.50 -0.20 [expr {$right + 0.50}] 0.20
    rect nsd 0.0 -0.15 $right 0.15
    rect nsc 0.07 -0.08 [expr {$right - 0.07}] 0.08

    # stage vss rail
    rect metal1 -0.50 [expr {$vss_rail - 0.20}] [expr {$vss_x + 0.30}] [expr {$vss_rail + 0.20}]
    rect psd 0.0 [expr {$vss_rail - 0.15}] $right [expr {$vss_rail + 0.15}]
    rect psc 0.07 [expr {$vss_rail - 0.08}] [expr {$right - 0.07}] [expr {$vss_rail + 0.08}]

    # tap vss rail
    rect metal1 0.0 [expr {$tap_vss_rail - 0.20}] [expr {$vss_x + 0.30}] [expr {$tap_vss_rail + 0.20}]
    rect psd 0.0 [expr {$tap_vss_rail - 0.15}] $right [expr {$tap_vss_rail + 0.15}]
    rect psc 0.07 [expr {$tap_vss_rail - 0.08}] [expr {$right - 0.07}] [expr {$tap_vss_rail + 0.08}]

    # tap vdd well and rail
    rect nwell -0.50 [expr {$tap_vdd_rail - 0.39}] [expr {$vdd_x + 0.50}] [expr {$load_p_top + 0.31}]
    rect metal1 0.0 [expr {$tap_vdd_rail - 0.20}] [expr {$vdd_x + 0.30}] [expr {$tap_vdd_rail + 0.20}]
    rect nsd 0.0 [expr {$tap_vdd_rail - 0.15}] $right [expr {$tap_vdd_rail + 0.15}]
    rect nsc 0.07 [expr {$tap_vdd_rail - 0.08}] [expr {$right - 0.07}] [expr {$tap_vdd_rail + 0.08}]

    # supply straps at the right end
    rect metal3 [expr {$vss_x - 0.15}] $tap_vss_rail [expr {$vss_x + 0.15}] $vss_rail
    stack 1 3 $vss_x $tap_vss_rail
    stack 1 3 $vss_x $vss_rail
    via 2 $vss_x $track(vss) {0.48 0.26} {0.30 0.48}
    rect metal2 [expr {$vdd_x - 0.15}] $tap_vdd_rail [expr {$vdd_x + 0.15}] $track(vdd)
    via 1 $vdd_x $tap_vdd_rail
    via 1 $vdd_x $track(vdd) {0.30 0.48} {0.30 0.48}

    # node bus: lanes, then the jogs after every place; the jogs after the
    # last place give every node the same set of jogs, and the ports sit on
    # the lanes beyond them
    for {set position 0} {$position <= 9} {incr position} {
        set layer [lane_layer $position]
        for {set lane 0} {$lane < 9} {incr lane} {
            set x1 [arrival_x [expr {$position - 1}] $lane]
            set x2 [expr {$position < 9 ? [jog_x $position $lane] : $x1 + 0.60}]
            set y [lane_y $lane]
            rect $layer [expr {$x1 - 0.15}] [expr {$y - 0.10}] [expr {$x2 + 0.15}] [expr {$y + 0.10}]
            if {$position == 9} {
                set node [expr {(7 * $lane) % 9}]
                pin n$node $layer [expr {$x2 - 0.30}] [expr {$y - 0.10}] [expr {$x2 + 0.15}] [expr {$y + 0.10}]
            }
        }
        if {$position == 9} { break }
        for {set lane 0} {$lane < 9} {incr lane} {
            set jx [jog_x $position $lane]
            set y1 [lane_y $lane]
            set y2 [lane_y [expr {($lane + 8) % 9}]]
            rect metal4 [expr {$jx - 0.10}] [expr {min($y1, $y2) - 0.15}] [expr {$jx + 0.10}] [expr {max($y1, $y2) + 0.15}]
            lane_via $jx $lane $position
            lane_via $jx [expr {($lane + 8) % 9}] [expr {$position + 1}]
        }
    }

    drivers $right

    # control tracks
    foreach name {vdd parkb enb en park vss} {
        set end [expr {$name eq "vdd" ? $vdd_x + 0.30 : ($name eq "vss" ? $vss_x + 0.30 : $right)}]
        rect metal2 $::drive_left [expr {$track($name) - 0.13}] $end [expr {$track($name) + 0.13}]
    }

    pin vring metal1 -0.50 -0.20 0.0 0.20
    pin vss metal1 -0.50 [expr {$vss_rail - 0.20}] 0.0 [expr {$vss_rail + 0.20}]
}

# ---------------------------------------------------------------------------
# Enable, park and tap drivers
# ---------------------------------------------------------------------------
# Inverter columns on vdd, left of the ring. Each column has the P device above
# the gap and the N device below it, on one gate line.

# column, P device, N device, gate net
set drive_columns {
    park1  MPPARK1  MNPARK1  park
    park2  MPPARK2  MNPARK2  park_ring
    parkb1 MPPARKB1 MNPARKB1 parkb
    parkb2 MPPARKB2 MNPARKB2 parkb_ring
    en1    MPEN1    MNEN1    en
    en2    MPEN2    MNEN2    en_ring
    enb1   MPENB1   MNENB1   enb
    enb2   MPENB2   MNENB2   enb_ring
    limit  MPTP     MNTK     park_ring
    buffer MPTB     MNTB     tap_side
    driver MPTD     MNTD     tap_buffer
}

proc drivers {right} {
    global size track drive_columns drive_vss_rail drive_n_top drive_gate drive_p_bottom drive_vdd_rail
    global tap_n_top load_p_top

    # columns from left to right, the last one 2.5 um left of the ring
    set widths 0
    foreach {name p n gate} $drive_columns {
        set widths [expr {$widths + [device_width [fingers $p]] + $::column_space}]
    }
    set x [expr {-2.5 - $widths + $::column_space}]
    set left [expr {$x - 1.5}]
    set ::drive_left $left

    foreach {name p n gate} $drive_columns {
        set nf [fingers $p]
        set place($name) $x
        set pbox [mos $p $x $drive_p_bottom bottom]
        set nbox [mos $n $x $drive_n_top top]
        gatebar $x $nf [length $p] $drive_p_bottom $drive_gate
        gatebar $x $nf [length $n] $drive_n_top $drive_gate

        # sources to the rails, drains through the gap
        for {set j 0} {$j <= $nf} {incr j 2} {
            strap $x $j $drive_p_bottom $drive_vdd_rail
            strap $x $j $drive_n_top $drive_vss_rail
        }
        if {$name ne "limit"} {
            for {set j 1} {$j <= $nf} {incr j 2} {
                strap $x $j [expr {[lindex $nbox 4] + 0.02}] [expr {[lindex $pbox 5] - 0.02}] 0.15
            }
        }
        set x [expr {$x + [device_width $nf] + $::column_space}]
    }

    # first stages to second stages
    foreach {from to} {park1 park2 parkb1 parkb2 en1 en2 enb1 enb2 limit buffer buffer driver} {
        set drain [contact_x $place($from) 1]
        rect metal1 [expr {$drain - 0.15}] [expr {$drive_gate - 0.15}] [contact_x $place($to) 0] \
            [expr {$drive_gate + 0.15}]
    }

    # outputs to the control tracks, on metal1 down to the P gate tracks and
    # on metal3 over the vdd rail up to the N gate tracks
    foreach {name net} {park2 park parkb2 parkb en2 en enb2 enb} {
        set drain [contact_x $place($name) 1]
        if {$track($net) < $drive_gate} {
            rect metal1 [expr {$drain - 0.15}] [expr {$track($net) - 0.24}] [expr {$drain + 0.15}] \
                [expr {$drive_gate + 0.24}]
            trackvia $drain $track($net)
        } else {
            stack 1 3 $drain $drive_gate
            rect metal3 [expr {$drain - 0.15}] $drive_gate [expr {$drain + 0.15}] $track($net)
            via 2 $drain $track($net) {0.48 0.26} {0.30 0.48}
        }
    }

    # drains in parallel where a column has more than two fingers
    set y_join [expr {$drive_p_bottom + 1.00}]
    foreach {name p n gate} $drive_columns {
        set nf [fingers $p]
        if {$nf <= 2} { continue }
        rect metal2 [expr {[contact_x $place($name) 1] - 0.15}] [expr {$y_join - 0.15}] \
            [expr {[contact_x $place($name) [expr {$nf - 1}]] + 0.15}] [expr {$y_join + 0.15}]
        for {set j 1} {$j < $nf} {incr j 2} {
            via 1 [contact_x $place($name) $j] $y_join {0.30 0.30} {0.30 0.30}
        }
    }

    # park_ring into the limit pair
    set gx [contact_x $place(limit) 0]
    via 1 $gx $drive_gate
    via 2 $gx $drive_gate
    rect metal3 [expr {$gx - 0.15}] $drive_gate [expr {$gx + 0.15}] $track(park)
    via 2 $gx $track(park) {0.48 0.26} {0.30 0.48}

    # tap_limit and tap_side to the level shift under stage 0
    set tap_x [expr {$::out_x - 0.15}]
    set load_x [expr {$tap_x + [device_width [fingers MPT]] + $::column_space}]
    set limit_drain [contact_x $place(limit) 1]
    set limit_y [expr {$drive_p_bottom + 1.00}]
    set limit_x -1.90
    set limit_end [contact_x $load_x 0]
    set limit_low [expr {$load_p_top - 0.22}]
    stack 1 3 $limit_drain $limit_y
    rect metal3 [expr {$limit_drain - 0.15}] [expr {$limit_y - 0.15}] [expr {$limit_x + 0.15}] [expr {$limit_y + 0.15}]
    via 3 $limit_x $limit_y
    rect metal4 [expr {$limit_x - 0.15}] $limit_low [expr {$limit_x + 0.15}] $limit_y
    via 3 $limit_x $limit_low
    rect metal3 [expr {$limit_x - 0.15}] [expr {$limit_low - 0.15}] [expr {$limit_end + 0.15}] [expr {$limit_low + 0.15}]
    via 2 $limit_end $limit_low

    set side_drain [contact_x $place(limit) 1]
    set side_y [expr {$track(vdd) - 0.65}]
    set side_x -1.20
    set side_end [contact_x $load_x 1]
    set side_low [expr {$tap_n_top - 0.40}]
    strap $place(limit) 1 [expr {$side_y - 0.24}] [expr {$drive_gate + 0.15}] 0.15
    stack 1 3 $side_drain $side_y
    rect metal3 [expr {$side_drain - 0.15}] [expr {$side_y - 0.15}] [expr {$side_x + 0.15}] [expr {$side_y + 0.15}]
    via 3 $side_x $side_y
    rect metal4 [expr {$side_x - 0.15}] $side_low [expr {$side_x + 0.15}] $side_y
    via 3 $side_x $side_low
    rect metal3 [expr {$side_x - 0.15}] [expr {$side_low - 0.15}] [expr {$side_end + 0.15}] [expr {$side_low + 0.15}]
    via 2 $side_end $side_low

    # wells, rails and ties
    set end [expr {$x - $::column_space}]
    rect nwell [expr {$left - 0.31}] [expr {$drive_p_bottom - 0.31}] [expr {$end + 0.31}] [expr {$drive_vdd_rail + 0.39}]
    rect metal1 $left [expr {$drive_vdd_rail - 0.20}] $end [expr {$drive_vdd_rail + 0.20}]
    rect nsd $left [expr {$drive_vdd_rail - 0.15}] $end [expr {$drive_vdd_rail + 0.15}]
    rect nsc [expr {$left + 0.07}] [expr {$drive_vdd_rail - 0.08}] [expr {$end - 0.07}] [expr {$drive_vdd_rail + 0.08}]
    rect metal1 $left [expr {$drive_vss_rail - 0.20}] $end [expr {$drive_vss_rail + 0.20}]
    rect psd $left [expr {$drive_vss_rail - 0.15}] $end [expr {$drive_vss_rail + 0.15}]
    rect psc [expr {$left + 0.07}] [expr {$drive_vss_rail - 0.08}] [expr {$end - 0.07}] [expr {$drive_vss_rail + 0.08}]

    # supplies to the vdd and vss tracks
    set vss_x [expr {$left + 0.30}]
    set vdd_x [expr {$left + 0.90}]
    via 1 $vss_x $drive_vss_rail
    stack 1 3 $vss_x $drive_vss_rail
    rect metal3 [expr {$vss_x - 0.15}] $drive_vss_rail [expr {$vss_x + 0.15}] $track(vss)
    via 2 $vss_x $track(vss) {0.48 0.26} {0.30 0.48}
    stack 1 3 $vdd_x $drive_vdd_rail
    rect metal3 [expr {$vdd_x - 0.15}] $track(vdd) [expr {$vdd_x + 0.15}] $drive_vdd_rail
    via 2 $vdd_x $track(vdd) {0.48 0.26} {0.30 0.48}

    # ports
    foreach {name net} {park1 park parkb1 parkb en1 en enb1 enb} {
        set gx [contact_x $place($name) 0]
        pin $net metal1 [expr {$gx - 0.15}] [expr {$drive_gate - 0.18}] [expr {$gx + 0.15}] [expr {$drive_gate + 0.18}]
    }
    set drain [contact_x $place(driver) 1]
    pin tap metal1 [expr {$drain - 0.15}] [expr {$drive_gate - 0.15}] [expr {$drain + 0.15}] [expr {$drive_gate + 0.15}]
    pin vdd metal1 $left [expr {$drive_vdd_rail - 0.20}] [expr {$left + 0.40}] [expr {$drive_vdd_rail + 0.20}]
}

# ---------------------------------------------------------------------------
# Build
# ---------------------------------------------------------------------------

stage
tap mgro_tap 0
tap mgro_tap_shift 1
core

file mkdir build/layout
gds write build/layout/mgro_core.gds
# keep_open leaves an interactive session running after the build
if {![info exists keep_open]} { quit -noprompt }
