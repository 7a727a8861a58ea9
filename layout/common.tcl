# ---------------------------------------------------------------------------
# common.tcl  placement and wiring helpers of the drawn core
# ---------------------------------------------------------------------------
# Every device comes from the kit's own generator, with its guard ring. The
# wiring is one m3 trunk per net in the channel above each row, m2 stubs from
# the device terminals up to the trunks, and one m4 spine per net that joins
# its trunks across the rows.

# ---------------------------------------------------------------------------
# Rules of the wiring (um)
# ---------------------------------------------------------------------------
set track_pitch   1.0
set trunk_width   0.5
set stub_width    0.3
set spine_width   0.6
set spine_pitch   1.4
set device_gap    1.6
set row_gap       1.4

# Offsets of the generator's geometry from the finger edge
set gate_offset(n) 0.275
set gate_offset(p) 0.32
set ring_offset(n) 0.785
set ring_offset(p) 0.83

# ---------------------------------------------------------------------------
# Drawing primitives
# ---------------------------------------------------------------------------
# Positions in um go to Magic's internal grid of 5 nm. Every box is set in
# internal units, so the script starts with "units internal".
proc on_grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1, $x2)}]] [on_grid [expr {min($y1, $y2)}]] \
        [on_grid [expr {max($x1, $x2)}]] [on_grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred_box {x y size} {
    set half [expr {$size / 2.0}]
    box values [on_grid [expr {$x - $half}]] [on_grid [expr {$y - $half}]] \
        [on_grid [expr {$x + $half}]] [on_grid [expr {$y + $half}]]
}

proc mcon {x y} { centred_box $x $y 0.17; sky130::mcon_draw }
proc via1 {x y} { centred_box $x $y 0.26; sky130::via1_draw }
proc via2 {x y} { centred_box $x $y 0.28; sky130::via2_draw }
proc via3 {x y} { centred_box $x $y 0.32; sky130::via3_draw }

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
# place NAME MODEL W L NF X Y: one generator cell centred on (X, Y), W the
# total width over NF fingers. Stripe k of a device is a drain for even k
# and a source for odd k, counted from the left.
proc place {name model w l nf x y} {
    global device gate_offset ring_offset
    set kind [string index $model 0]
    set finger [expr {$w / $nf}]
    set pitch [expr {$l + 0.29}]
    set ring_x [expr {$nf * $pitch / 2.0 + 0.57}]
    set ring_y [expr {$finger / 2.0 + $ring_offset($kind)}]

    set llx [on_grid [expr {$x - $ring_x}]]
    set lly [on_grid [expr {$y - $ring_y}]]
    box values $llx $lly $llx $lly
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w [format %.3f [expr {[on_grid $finger] / 200.0}]] l $l nf $nf guard 1

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set device($name) [dict create kind $kind x $x y $y l $l nf $nf \
        finger $finger stripes $stripes ring_x $ring_x ring_y $ring_y \
        gate_y [expr {$y + $finger / 2.0 + $gate_offset($kind)}]]
}

# place_cap NAME W L X Y: one MIM cell centred on its m3 plate. The
# generator's size limits are raised to the schematic's plate. Its top
# plate is contacted over 5 % of its side only, because Magic counts the
# m4 over the whole plate as 84 aF/um^2 to the bottom plate (0.4 pF on a
# 10 pF capacitor) on top of the kit's capacitor model.
proc place_cap {name w l x y} {
    set llx [on_grid [expr {$x - $w / 2.0 - 0.93}]]
    set lly [on_grid [expr {$y - $l / 2.0 - 0.2}]]
    box values $llx $lly $llx $lly
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name \
        w $w l $l wmax $w lmax $l ccov 5
}

# Half sizes of a device cell with its well, for row planning
proc half_width {l nf} {
    return [expr {$nf * ($l + 0.29) / 2.0 + 0.57 + 0.3}]
}
proc half_height {model w nf} {
    global ring_offset
    return [expr {$w / $nf / 2.0 + $ring_offset([string index $model 0]) + 0.3}]
}

# ---------------------------------------------------------------------------
# Terminals
# ---------------------------------------------------------------------------
# Each helper returns the points (x y) where a stub leaves the device.

proc stripe_points {name first} {
    global device
    set d $device($name)
    set y [expr {[dict get $d y] + [dict get $d finger] / 2.0 - 0.25}]
    set points {}
    set stripes [dict get $d stripes]
    for {set k $first} {$k < [llength $stripes]} {incr k 2} {
        set x [lindex $stripes $k]
        via1 $x $y
        lappend points [list $x $y]
    }
    return $points
}
proc drain_points {name} { return [stripe_points $name 0] }
proc source_points {name} { return [stripe_points $name 1] }

# The top gate contacts are joined by one m1 bar that runs out past the
# last stripe, where the stub leaves clear of the source stripe.
proc gate_points {name} {
    global device
    set d $device($name)
    set stripes [dict get $d stripes]
    set y [dict get $d gate_y]
    set x [expr {[lindex $stripes end] + 0.6}]
    rect m1 [expr {[lindex $stripes 0] + 0.165}] [expr {$y - 0.115}] \
        [expr {$x + 0.1}] [expr {$y + 0.115}]
    via1 $x $y
    return [list [list $x $y]]
}

# Well or substrate tap taken from the ring's upper left corner
proc ring_points {name} {
    global device
    set d $device($name)
    set x [expr {[dict get $d x] - [dict get $d ring_x]}]
    set y [expr {[dict get $d y] + [dict get $d ring_y]}]
    mcon $x $y
    via1 $x $y
    return [list [list $x $y]]
}

# Body tied to the source in li1, from the last stripe to the ring's right
# side. The last stripe is a source only for an odd number of fingers.
proc tie_body_to_source {name} {
    global device
    set d $device($name)
    if {[dict get $d nf] % 2 == 0} {
        error "$name: a source tie needs an odd number of fingers"
    }
    set x1 [expr {[lindex [dict get $d stripes] end] - 0.085}]
    set x2 [expr {[dict get $d x] + [dict get $d ring_x] + 0.085}]
    set half [expr {[dict get $d finger] / 2.0}]
    rect li $x1 [expr {[dict get $d y] - $half}] $x2 [expr {[dict get $d y] + $half}]
}

# ---------------------------------------------------------------------------
# Trunks and spines
# ---------------------------------------------------------------------------
# A stub is recorded against its net and channel. finish_wiring then draws
# every stub, trunk and spine, with the trunks of a channel in the order of
# the list nets.

proc stub {channel net points} {
    global stubs
    foreach point $points { lappend stubs($channel,$net) $point }
}

# reach is a dict of net -> {x top} for spines that leave the rows, for
# example to a capacitor above them; an empty x keeps the spine on the left.
proc finish_wiring {channels nets ports left {reach {}}} {
    global stubs track_pitch trunk_width stub_width spine_width spine_pitch
    foreach key [array names stubs] {
        set net [lindex [split $key ,] 1]
        if {[lsearch -exact $nets $net] < 0} { error "net $net has no trunk" }
    }
    set trunk_y [dict create]

    # trunks in each channel
    foreach {channel base} $channels {
        set track 0
        foreach net $nets {
            if {![info exists stubs($channel,$net)]} { continue }
            set y [expr {$base + 0.5 + $track * $track_pitch}]
            dict lappend trunk_y $net $y
            set xs {}
            foreach point $stubs($channel,$net) {
                lassign $point x y0
                rect m2 [expr {$x - $stub_width / 2}] $y0 [expr {$x + $stub_width / 2}] [expr {$y + 0.19}]
                via2 $x $y
                lappend xs $x
            }
            set trunk($channel,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y]
            incr track
        }
    }

    # spines on the left, one for each port or net that spans channels
    set spine_x [dict create]
    set index 0
    foreach net $nets {
        if {![dict exists $trunk_y $net]} { continue }
        set ys [dict get $trunk_y $net]
        set port [expr {[lsearch -exact $ports $net] >= 0}]
        if {[llength $ys] < 2 && !$port} { continue }
        set x ""
        set top [tcl::mathfunc::max {*}$ys]
        if {[dict exists $reach $net]} {
            lassign [dict get $reach $net] x top
        }
        if {$x eq ""} {
            set x [expr {$left - 2.0 - $index * $spine_pitch}]
            incr index
        }
        dict set spine_x $net $x
        set bottom [tcl::mathfunc::min {*}$ys]
        if {$port} { set top [expr {$top + 1.0}] }
        rect m4 [expr {$x - $spine_width / 2}] [expr {$bottom - 0.3}] \
            [expr {$x + $spine_width / 2}] [expr {$top + 0.3}]
        foreach y $ys { via3 $x $y }
        if {$port} {
            box values [on_grid [expr {$x - 0.2}]] [on_grid [expr {$top - 0.2}]] \
                [on_grid [expr {$x + 0.2}]] [on_grid [expr {$top + 0.2}]]
            label $net c m4
        }
    }

    foreach key [array names trunk] {
        lassign [split $key ,] channel net
        lassign $trunk($key) x1 x2 y
        if {[dict exists $spine_x $net]} {
            set x1 [expr {min($x1, [dict get $spine_x $net])}]
            set x2 [expr {max($x2, [dict get $spine_x $net])}]
        }
        rect m3 [expr {$x1 - 0.3}] [expr {$y - $trunk_width / 2}] \
            [expr {$x2 + 0.3}] [expr {$y + $trunk_width / 2}]
    }
    return $spine_x
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# draw_rows places the rows of the size table bottom up, left aligned at
# x = 0, wires every terminal to the channel above its row, and returns the
# channel bases. A body equal to the source is tied in li1; an nfet body on
# vss is the substrate; any other body is wired from its ring.
proc draw_rows {sizes rows} {
    global device_gap row_gap track_pitch rows_top
    foreach line $sizes {
        lassign $line name model w l nf
        set size($name) [list $model $w $l $nf]
        set nets($name) [lrange $line 5 8]
    }

    set channels {}
    set y_floor 0.0
    foreach row $rows {
        set top 0.0
        foreach name $row {
            lassign $size($name) model w l nf
            set top [expr {max($top, [half_height $model $w $nf])}]
        }
        set y [expr {$y_floor + $top}]

        set x 0.0
        set used {}
        foreach name $row {
            lassign $size($name) model w l nf
            lassign $nets($name) d g s b
            set half [half_width $l $nf]
            set x [expr {$x + $half}]
            place $name $model $w $l $nf $x $y
            set x [expr {$x + $half + $device_gap}]

            set channel [llength $channels]
            stub $channel $d [drain_points $name]
            stub $channel $g [gate_points $name]
            stub $channel $s [source_points $name]
            if {$b eq $s} {
                tie_body_to_source $name
            } elseif {!([string index $model 0] eq "n" && $b eq "vss")} {
                stub $channel $b [ring_points $name]
            }
            foreach net [list $d $g $s $b] {
                if {[lsearch -exact $used $net] < 0} { lappend used $net }
            }
        }
        set base [expr {$y + $top}]
        lappend channels [llength $channels] $base
        set rows_top [expr {$base + ([llength $used] + 1) * $track_pitch}]
        set y_floor [expr {$rows_top + $row_gap}]
    }
    return $channels
}
