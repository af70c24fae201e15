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

array set size {
    MPI1     {1.50  0.13 2}    MNI1     {0.52  0.20 2}
    MPI3     {2.10  0.13 2}    MNI3     {0.73  0.20 2}
    MPI5     {2.70  0.13 2}    MNI5     {0.94  0.20 2}
    MPE      {4.70  0.13 2}    MNE      {1.40  0.13 2}
    MPRST    {0.30  0.13 1}    MNRST    {0.15  0.13 1}
    MPPARK   {0.30  0.13 1}    MNPARK   {0.15  0.13 1}

    MPT      {0.45  0.13 1}    MNT      {0.45  0.13 1}
    MPS      {0.45  0.13 1}    MNS      {1.30  0.13 1}

    MPEN1    {2.00  0.13 1}    MNEN1    {1.00  0.13 1}
    MPEN2    {3.90  0.20 2}    MNEN2    {3.00  0.13 2}
    MPENB1   {4.00  0.13 2}    MNENB1   {2.25  0.13 2}
    MPENB2   {16.00 0.13 8}    MNENB2   {8.00  0.13 8}
    MPPARK1  {0.30  0.13 1}    MNPARK1  {0.15  0.13 1}
    MPPARK2  {0.60  0.13 1}    MNPARK2  {0.30  0.13 1}
    MPPARKB1 {0.30  0.13 1}    MNPARKB1 {0.15  0.13 1}
    MPPARKB2 {0.60  0.13 1}    MNPARKB2 {0.30  0.13 1}

    MPTP     {2.00  0.13 1}    MNTK     {0.30  0.13 1}
    MPTB     {0.40  0.13 1}    MNTB     {0.80  0.13 1}
    MPTD     {1.60  0.13 1}    MNTD     {0.80  0.13 1}
}

# Stages from left to right. Stage k sits at 2k mod 9, so every node finds its
# three loads at the same offsets (+1, +2, -3 places, counted round the ring).
# The node tracks run the whole row and every stub spans the whole bus, so all
# nine nodes carry the same wire whatever their place.
set order {0 5 1 6 2 7 3 8 4}

# ---------------------------------------------------------------------------
# Grid
# ---------------------------------------------------------------------------
# Every finger sits in a 0.64 um pitch: contact 0.16, 0.14 to the gate on each
# side and a 0.20 slot, so P and N devices of a column share gate lines even
# where their lengths differ. The 0.14 leaves room for the dog-bone contacts
# of the narrow devices.

set pitch        0.64
set column_space 0.30
set stage_pitch  8.20

# stage rows (y), the vring rail at 0; the rows fit MPE and MNE
set p_top     2.95
set p_bottom  [expr {$p_top - [lindex $size(MPE) 0] / [lindex $size(MPE) 2]}]
set n_bottom  6.85
set n_top     [expr {$n_bottom + [lindex $size(MNE) 0] / [lindex $size(MNE) 2]}]
set vss_rail  [expr {$n_top + 0.60}]

# control tracks in the stage gap (metal3) and the input landing
array set track {vdd 3.30 parkb 3.80 enb 4.30 en 5.50 park 6.00 vss 6.50}
set land 4.90

# tap rows under the vring rail
set tap_p_top    -0.60
set tap_gate     -1.45
set tap_n_top    -1.85
set tap_vss_rail -3.75
set load_gate    -4.40
set load_p_top   -4.80
set tap_vdd_rail -5.85

# driver rows
set drive_vss_rail 0.60
set drive_n_top    3.15
set drive_gate     3.70
set drive_p_bottom 4.25
set drive_vdd_rail 6.85

# node bus (metal5): n0 at bus_bottom, then one track every bus_pitch, with a
# vss shield line between every two tracks and beyond each end. Without the
# shields n0 and n8 would lack the switching neighbour on one side that the
# other nodes have, and their phases would differ.
set bus_pitch  2.00
set bus_bottom [expr {8.60 + $bus_pitch / 2}]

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

# metal1 to a metal3 track at (x, y); the track itself covers via2
proc trackvia {x y} {
    via 1 $x $y
    via 2 $x $y {0.30 0.48} {0.48 0.26}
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

# ---------------------------------------------------------------------------
# mgro_stage
# ---------------------------------------------------------------------------
# Columns from the left: the input pairs (A, B, C), the reset pair (E), the
# enable pair (D) and the park pair (F). A, B, C and E share their source
# columns. Both gates of F end on metal2 pads at the park and parkb tracks,
# and the core takes each to the track that the stage parity needs.

set column(A) 0.0
set column(B) [expr {$column(A) + [device_width [fingers MPI1]] - 0.30}]
set column(C) [expr {$column(B) + [device_width [fingers MPI3]] - 0.30}]
set column(E) [expr {$column(C) + [device_width [fingers MPI5]] - 0.30}]
set column(D) [expr {$column(E) + [device_width [fingers MPRST]] + $column_space}]
set column(F) [expr {$column(D) + [device_width [fingers MPE]] + $column_space}]
set out_x     [contact_x $column(D) 1]

proc stage {} {
    global column size p_top p_bottom n_bottom n_top vss_rail track land out_x
    load mgro_stage
    box values 0 0 0 0

    # input pairs, gates shared through the gap
    foreach {col p n} {A MPI1 MNI1 B MPI3 MNI3 C MPI5 MNI5} {
        set x0 $column($col)
        mos $p $x0 $p_top top
        mos $n $x0 $n_bottom bottom
        gatebar $x0 [fingers $p] [length $p] $p_top $land 1
        gatebar $x0 [fingers $n] [length $n] $n_bottom $land 1
        stack 1 4 [contact_x $x0 1] $land
        foreach j {0 2} {
            strap $x0 $j $p_top 0.0
            strap $x0 $j $n_bottom $vss_rail
        }
    }

    # reset pair
    set x0 $column(E)
    mos MPRST $x0 $p_top top
    mos MNRST $x0 $n_bottom bottom
    gatebar $x0 1 [length MPRST] $p_top $track(parkb) 1
    gatebar $x0 1 [length MNRST] $n_bottom $track(park) 1
    trackvia [contact_x $x0 1] $track(parkb)
    trackvia [contact_x $x0 1] $track(park)
    strap $x0 0 $p_top 0.0
    strap $x0 0 $n_bottom $vss_rail

    # enable pair, out on the centre column
    set x0 $column(D)
    mos MPE $x0 $p_top top
    mos MNE $x0 $n_bottom bottom
    gatebar $x0 [fingers MPE] [length MPE] $p_top $track(enb)
    gatebar $x0 [fingers MNE] [length MNE] $n_bottom $track(en)
    trackvia [contact_x $x0 0] $track(enb)
    trackvia [contact_x $x0 0] $track(en)
    strap $x0 1 $p_bottom $n_top 0.15

    # park pair, out on the right column
    set x0 $column(F)
    mos MPPARK $x0 $p_top top
    mos MNPARK $x0 $n_bottom bottom
    gatebar $x0 1 [length MPPARK] $p_top $track(parkb)
    gatebar $x0 1 [length MNPARK] $n_bottom $track(park)
    via 1 [contact_x $x0 0] $track(parkb)
    via 1 [contact_x $x0 0] $track(park)
    strap $x0 0 $p_top 0.0
    strap $x0 0 $n_bottom $vss_rail
    strap $x0 1 $p_bottom [expr {$n_bottom + max(0.30, [finger MNPARK])}] 0.15

    # pull_up and pull_down straps (metal2) over the drains
    set y_up [expr {$p_top - 0.15}]
    set y_down [expr {$n_bottom + 0.15}]
    rect metal2 [expr {[contact_x $column(A) 1] - 0.15}] [expr {$y_up - 0.15}] \
        [expr {[contact_x $column(D) 2] + 0.15}] [expr {$y_up + 0.15}]
    rect metal2 [expr {[contact_x $column(A) 1] - 0.15}] [expr {$y_down - 0.15}] \
        [expr {[contact_x $column(D) 2] + 0.15}] [expr {$y_down + 0.15}]
    foreach {col j} {A 1 B 1 C 1 E 1 D 0 D 2} {
        via 1 [contact_x $column($col) $j] $y_up {0.30 0.30} {0.30 0.30}
        via 1 [contact_x $column($col) $j] $y_down {0.30 0.30} {0.30 0.30}
    }

    # out strap (metal2) low in the P row to the park pair and the tap
    set y_out [expr {$p_bottom + 0.15}]
    rect metal2 [expr {[contact_x $column(D) 1] - 0.15}] [expr {$y_out - 0.15}] \
        [expr {[contact_x $column(F) 1] + 0.15}] [expr {$y_out + 0.15}]
    via 1 [contact_x $column(D) 1] $y_out {0.30 0.30} {0.30 0.30}
    via 1 [contact_x $column(F) 1] $y_out {0.30 0.30} {0.30 0.30}
    stack 1 4 $out_x $land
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
    global order column size out_x stage_pitch track land bus_bottom bus_pitch
    global p_top p_bottom n_bottom vss_rail
    global tap_gate tap_n_top tap_vss_rail load_gate load_p_top tap_vdd_rail
    global drive_vss_rail drive_n_top drive_gate drive_p_bottom drive_vdd_rail
    load mgro_core
    box values 0 0 0 0

    set right [expr {([llength $order] - 1) * $stage_pitch + $column(F) + [device_width [fingers MPPARK]]}]
    set tap_x [expr {$column(D) + 0.64}]
    set stub_top [expr {$bus_bottom + 8 * $bus_pitch + 0.24}]
    set bus_top [expr {$bus_bottom + 8.5 * $bus_pitch + 0.24}]
    set vss_x [expr {$right + 0.90}]
    set vdd_x [expr {$right + 1.70}]

    # ring stages, taps and node stubs
    foreach position {0 1 2 3 4 5 6 7 8} k $order {
        set x [expr {$position * $stage_pitch}]
        box values $x 0 $x 0
        getcell mgro_stage child 0 0
        identify XS$k
        set cell [expr {$k == 0 ? "mgro_tap_shift" : "mgro_tap"}]
        box values [expr {$x + $tap_x}] 0 [expr {$x + $tap_x}] 0
        getcell $cell child 0 0
        identify XT$k

        # stage parity: park_low and park_highb
        set fx [contact_x [expr {$x + $column(F)}] 0]
        if {$k % 2 == 0} {
            via 2 $fx $track(park) {0.30 0.48} {0.48 0.26}
            rect metal2 [expr {$fx - 0.15}] $track(vdd) [expr {$fx + 0.15}] $track(parkb)
            via 2 $fx $track(vdd) {0.30 0.48} {0.48 0.26}
        } else {
            via 2 $fx $track(parkb) {0.30 0.48} {0.48 0.26}
            rect metal2 [expr {$fx - 0.15}] $track(park) [expr {$fx + 0.15}] $track(vss)
            via 2 $fx $track(vss) {0.30 0.48} {0.48 0.26}
        }

        # node drop from the out strap to the tap gate
        set drop [expr {$x + [contact_x $column(D) 1]}]
        rect metal2 [expr {$drop - 0.15}] $tap_gate [expr {$drop + 0.15}] [expr {$p_bottom + 0.30}]

        # stubs: out and the three inputs, every one up to the top of the bus
        set stubs [list [expr {$x + $out_x}] $k]
        foreach col {A B C} back {1 3 5} {
            lappend stubs [contact_x [expr {$x + $column($col)}] 1] [expr {($k - $back + 9) % 9}]
        }
        foreach {sx node} $stubs {
            rect metal4 [expr {$sx - 0.10}] [expr {$land - 0.24}] [expr {$sx + 0.10}] $stub_top
            via 4 $sx [expr {$bus_bottom + $bus_pitch * $node}] {0.30 0.48} {0.48 0.26}
        }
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
    rect metal2 [expr {$vss_x - 0.15}] $tap_vss_rail [expr {$vss_x + 0.15}] $vss_rail
    via 1 $vss_x $tap_vss_rail
    via 1 $vss_x $vss_rail
    via 2 $vss_x $track(vss) {0.30 0.48} {0.48 0.26}
    stack 2 4 $vss_x $vss_rail
    rect metal4 [expr {$vss_x - 0.15}] $vss_rail [expr {$vss_x + 0.15}] $bus_top
    rect metal2 [expr {$vdd_x - 0.15}] $tap_vdd_rail [expr {$vdd_x + 0.15}] $track(vdd)
    via 1 $vdd_x $tap_vdd_rail
    via 2 $vdd_x $track(vdd) {0.30 0.48} {0.48 0.26}

    # node bus with shields
    set bus_left -0.50
    set bus_right [expr {$vdd_x + 0.30}]
    for {set i 0} {$i <= 9} {incr i} {
        set y [expr {$bus_bottom + ($i - 0.5) * $bus_pitch}]
        rect metal5 $bus_left [expr {$y - 0.10}] $bus_right [expr {$y + 0.10}]
        via 4 $vss_x $y {0.30 0.48} {0.48 0.26}
    }
    for {set k 0} {$k < 9} {incr k} {
        set y [expr {$bus_bottom + $bus_pitch * $k}]
        rect metal5 $bus_left [expr {$y - 0.10}] $bus_right [expr {$y + 0.10}]
        pin n$k metal5 [expr {$bus_right - 0.30}] [expr {$y - 0.10}] $bus_right [expr {$y + 0.10}]
    }

    drivers $right

    # control tracks
    foreach name {vdd parkb enb en park vss} {
        set end [expr {$name eq "vdd" ? $vdd_x + 0.30 : ($name eq "vss" ? $vss_x + 0.30 : $right)}]
        rect metal3 $::drive_left [expr {$track($name) - 0.13}] $end [expr {$track($name) + 0.13}]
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

    # outputs to the control tracks
    foreach {name net} {park2 park parkb2 parkb en2 en enb2 enb} {
        set drain [contact_x $place($name) 1]
        rect metal1 [expr {$drain - 0.15}] [expr {min($track($net), $drive_gate) - 0.24}] [expr {$drain + 0.15}] \
            [expr {max($track($net), $drive_gate) + 0.24}]
        trackvia $drain $track($net)
    }

    # enb2 drains in parallel
    set y_join 5.00
    set nf [fingers MPENB2]
    rect metal2 [expr {[contact_x $place(enb2) 1] - 0.15}] [expr {$y_join - 0.15}] \
        [expr {[contact_x $place(enb2) [expr {$nf - 1}]] + 0.15}] [expr {$y_join + 0.15}]
    for {set j 1} {$j < $nf} {incr j 2} {
        via 1 [contact_x $place(enb2) $j] $y_join {0.30 0.30} {0.30 0.30}
    }

    # park_ring into the limit pair
    set gx [contact_x $place(limit) 0]
    via 1 $gx $drive_gate
    rect metal2 [expr {$gx - 0.15}] $drive_gate [expr {$gx + 0.15}] $track(park)
    via 2 $gx $track(park) {0.30 0.48} {0.48 0.26}

    # tap_limit and tap_side to the level shift under stage 0
    set tap_x [expr {$::column(D) + 0.64}]
    set load_x [expr {$tap_x + [device_width [fingers MPT]] + $::column_space}]
    set limit_drain [contact_x $place(limit) 1]
    set limit_y 4.90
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
    set side_y 2.40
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
    rect metal2 [expr {$vss_x - 0.15}] $drive_vss_rail [expr {$vss_x + 0.15}] $track(vss)
    via 2 $vss_x $track(vss) {0.30 0.48} {0.48 0.26}
    via 1 $vdd_x $drive_vdd_rail
    rect metal2 [expr {$vdd_x - 0.15}] $track(vdd) [expr {$vdd_x + 0.15}] $drive_vdd_rail
    via 2 $vdd_x $track(vdd) {0.30 0.48} {0.48 0.26}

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
