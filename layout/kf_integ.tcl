# ---------------------------------------------------------------------------
# kf_integ.tcl  layout of the log-domain state integrators
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------------------
# Sizes and nets
# ---------------------------------------------------------------------------
# Every W = 24 um exponential or class-AB device is drawn as two halves
# (_a and _b) in common centroid with its partner of the other half. The
# level copies run at I_f/2 (those of the second states, a copies only),
# and the g copies of the first states and the input are single halves.

#       name   top   w      l
set caps {
    {xc1l   v1l   70.56  70.56}
    {xc1r   v1r   70.56  70.56}
    {xc2l   v2l   70.56  70.56}
    {xc2r   v2r   70.56  70.56}
}

#        name     model       w      l    nf  d     g     s     b
set sizes {
    {xk1lu    nfet_01v8   3.3    1    1   g1l   nb    k1l   vss}
    {xk1l     nfet_01v8   2.21   16   1   k1l   nb    vss   vss}
    {xk1ru    nfet_01v8   3.3    1    1   g1r   nb    k1r   vss}
    {xk1r     nfet_01v8   2.21   16   1   k1r   nb    vss   vss}
    {xj1lu    nfet_01v8   3.3    1    1   a1l   nb    j1l   vss}
    {xj1l     nfet_01v8   2.21   16   1   j1l   nb    vss   vss}
    {xj1ru    nfet_01v8   3.3    1    1   a1r   nb    j1r   vss}
    {xj1r     nfet_01v8   2.21   16   1   j1r   nb    vss   vss}
    {xk2lu    nfet_01v8   6      1    1   g2l   nb    k2l   vss}
    {xk2l     nfet_01v8   4      16   1   k2l   nb    vss   vss}
    {xk2ru    nfet_01v8   6      1    1   g2r   nb    k2r   vss}
    {xk2r     nfet_01v8   4      16   1   k2r   nb    vss   vss}
    {xj2lu    nfet_01v8   3.3    1    1   a2l   nb    j2l   vss}
    {xj2l     nfet_01v8   2.21   16   1   j2l   nb    vss   vss}
    {xj2ru    nfet_01v8   3.3    1    1   a2r   nb    j2r   vss}
    {xj2r     nfet_01v8   2.21   16   1   j2r   nb    vss   vss}
    {xkulu    nfet_01v8   3.3    1    1   gul   nb    kul   vss}
    {xkul     nfet_01v8   2.21   16   1   kul   nb    vss   vss}
    {xkuru    nfet_01v8   3.3    1    1   gur   nb    kur   vss}
    {xkur     nfet_01v8   2.21   16   1   kur   nb    vss   vss}
    {xjulu    nfet_01v8   3.3    1    1   aul   nb    jul   vss}
    {xjul     nfet_01v8   2.12   16   1   jul   nb    vss   vss}
    {xjuru    nfet_01v8   3.3    1    1   aur   nb    jur   vss}
    {xjur     nfet_01v8   2.12   16   1   jur   nb    vss   vss}
    {xs1l1    pfet_01v8   7.63   4    1   v1l   pb    vdd   vdd}
    {xs1r1    pfet_01v8   7.63   4    1   v1r   pb    vdd   vdd}
    {xs1r2    pfet_01v8   7.63   4    1   v1r   pb    vdd   vdd}
    {xs1l2    pfet_01v8   7.63   4    1   v1l   pb    vdd   vdd}
    {xs2l1    pfet_01v8   16     4    1   v2l   pb    vdd   vdd}
    {xs2r1    pfet_01v8   16     4    1   v2r   pb    vdd   vdd}
    {xs2r2    pfet_01v8   7.63   4    1   v2r   pb    vdd   vdd}
    {xs2l2    pfet_01v8   7.63   4    1   v2l   pb    vdd   vdd}
    {xsul1    pfet_01v8   7.63   4    1   ul    pb    vdd   vdd}
    {xsur1    pfet_01v8   7.63   4    1   ur    pb    vdd   vdd}
    {xsur2    pfet_01v8   7      4    1   ur    pb    vdd   vdd}
    {xsul2    pfet_01v8   7      4    1   ul    pb    vdd   vdd}
    {xd2l     pfet_01v8   22.63  4    1   v2l   pb    vdd   vdd}
    {xd2r     pfet_01v8   22.63  4    1   v2r   pb    vdd   vdd}
    {xa1l     pfet_01v8   40     0.5  1   a1l   a1l   v1l   v1l}
    {xa1r     pfet_01v8   40     0.5  1   a1r   a1r   v1r   v1r}
    {xa2l     pfet_01v8   40     0.5  1   a2l   a2l   v2l   v2l}
    {xa2r     pfet_01v8   40     0.5  1   a2r   a2r   v2r   v2r}
    {xaul     pfet_01v8   40     0.5  1   aul   aul   ul    ul}
    {xaur     pfet_01v8   40     0.5  1   aur   aur   ur    ur}
    {xdum1    pfet_01v8   12     4    1   vdd   vdd   vdd   vdd}
    {xg1l_a   pfet_01v8   12     4    1   g1l   g1l   v1l   v1l}
    {xg1r_a   pfet_01v8   12     4    1   g1r   g1r   v1r   v1r}
    {xe1l_a   pfet_01v8   12     4    1   vss   g2l   v1l   v1l}
    {xe1r_a   pfet_01v8   12     4    1   vss   g2r   v1r   v1r}
    {xe1r_b   pfet_01v8   12     4    1   vss   g2r   v1r   v1r}
    {xe1l_b   pfet_01v8   12     4    1   vss   g2l   v1l   v1l}
    {xb1l_a   pfet_01v8   12     4    1   v1l   a1r   vdd   vdd}
    {xb1r_a   pfet_01v8   12     4    1   v1r   a1l   vdd   vdd}
    {xb1r_b   pfet_01v8   12     4    1   v1r   a1l   vdd   vdd}
    {xb1l_b   pfet_01v8   12     4    1   v1l   a1r   vdd   vdd}
    {xg2l_a   pfet_01v8   12     4    1   g2l   g2l   v2l   v2l}
    {xg2r_a   pfet_01v8   12     4    1   g2r   g2r   v2r   v2r}
    {xg2r_b   pfet_01v8   12     4    1   g2r   g2r   v2r   v2r}
    {xg2l_b   pfet_01v8   12     4    1   g2l   g2l   v2l   v2l}
    {xf2l_a   pfet_01v8   12     4    1   vss   g1r   v2l   v2l}
    {xf2r_a   pfet_01v8   12     4    1   vss   g1l   v2r   v2r}
    {xf2r_b   pfet_01v8   12     4    1   vss   g1l   v2r   v2r}
    {xf2l_b   pfet_01v8   12     4    1   vss   g1r   v2l   v2l}
    {xu2l_a   pfet_01v8   12     4    1   vss   gul   v2l   v2l}
    {xu2r_a   pfet_01v8   12     4    1   vss   gur   v2r   v2r}
    {xu2r_b   pfet_01v8   12     4    1   vss   gur   v2r   v2r}
    {xu2l_b   pfet_01v8   12     4    1   vss   gul   v2l   v2l}
    {xb2l_a   pfet_01v8   12     4    1   v2l   a2r   vdd   vdd}
    {xb2r_a   pfet_01v8   12     4    1   v2r   a2l   vdd   vdd}
    {xb2r_b   pfet_01v8   12     4    1   v2r   a2l   vdd   vdd}
    {xb2l_b   pfet_01v8   12     4    1   v2l   a2r   vdd   vdd}
    {xgul_a   pfet_01v8   12     4    1   gul   gul   ul    ul}
    {xgur_a   pfet_01v8   12     4    1   gur   gur   ur    ur}
    {xbul_a   pfet_01v8   12     4    1   ul    aul   vdd   vdd}
    {xbur_a   pfet_01v8   12     4    1   ur    aur   vdd   vdd}
    {xbur_b   pfet_01v8   12     4    1   ur    aur   vdd   vdd}
    {xbul_b   pfet_01v8   12     4    1   ul    aul   vdd   vdd}
    {xdum2    pfet_01v8   12     4    1   vdd   vdd   vdd   vdd}
    {xinitn   nfet_01v8   0.42   0.5  1   init_n init vss   vss}
    {xinitp   pfet_01v8   0.42   0.5  1   init_n init vdd   vdd}
    {xeq1     pfet_01v8   1      0.5  1   v1l   init_n v1r  vdd}
    {xeq2     pfet_01v8   1      0.5  1   v2l   init_n v2r  vdd}
}

# Rows, bottom up: sinks, sources and level copies, then the exponential
# row with a dummy at each end
set rows {
    {xk1l xk1lu xk1ru xk1r xj1l xj1lu xj1ru xj1r xk2l xk2lu xk2ru xk2r
     xj2l xj2lu xj2ru xj2r xkul xkulu xkuru xkur xjul xjulu xjuru xjur xinitn}
    {xs1l1 xs1r1 xs1r2 xs1l2 xs2l1 xs2r1 xs2r2 xs2l2 xsul1 xsur1 xsur2 xsul2
     xd2l xd2r xa1l xa1r xa2l xa2r xaul xaur xinitp xeq1 xeq2}
    {xdum1 xg1l_a xg1r_a xe1l_a xe1r_a xe1r_b xe1l_b
     xb1l_a xb1r_a xb1r_b xb1l_b xg2l_a xg2r_a xg2r_b xg2l_b
     xf2l_a xf2r_a xf2r_b xf2l_b xu2l_a xu2r_a xu2r_b xu2l_b
     xb2l_a xb2r_a xb2r_b xb2l_b xgul_a xgur_a
     xbul_a xbur_a xbur_b xbul_b xdum2}
}

set nets {vdd vss pb nb ul ur a1l a1r v1l v1r v2l v2r g1l g1r g2l g2r gul gur
          a2l a2r aul aur k1l k1r k2l k2r kul kur j1l j1r j2l j2r jul jur
          init init_n}
set ports {vdd vss pb nb ul ur a1l a1r init}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
set out [lindex $argv end]
drc off
units internal
load kf_integ -silent
set channels [draw_rows $sizes $rows]

# Capacitors in one row above the devices, pairs side by side. Each state
# node's spine runs up under its own capacitor into the top plate.
set gap 2.0
set x 0.0
set reach [dict create]
foreach line $caps {
    lassign $line name top w l
    set y [expr {$rows_top + 3.0 + $l / 2.0 + 0.2}]
    set x [expr {$x + $w / 2.0 + 0.93}]
    place_cap $name $w $l $x $y
    lappend plates [list [expr {$x - $w / 2.0 - 0.93}] [expr {$x + $w / 2.0 + 0.93}] \
        [expr {$y - $l / 2.0}] [expr {$y + $l / 2.0}]]
    dict set reach $top [list [expr {$x - 0.73}] $y]
    set x [expr {$x + $w / 2.0 + 0.93 + $gap}]
}
set plate_y [lindex [lindex $plates 0] 2]
dict set reach vdd [list "" [expr {$plate_y + 1.0}]]

set spines [finish_wiring $channels $nets $ports 0.0 $reach]

# Bottom plates joined in m3 and tied to the vdd spine
for {set k 1} {$k < [llength $plates]} {incr k} {
    lassign [lindex $plates [expr {$k - 1}]] - right bottom top
    lassign [lindex $plates $k] left
    rect m3 [expr {$right - 0.5}] $bottom [expr {$left + 0.5}] $top
}
set x_vdd [dict get $spines vdd]
lassign [lindex $plates 0] left - bottom
rect m3 [expr {$x_vdd - 0.3}] [expr {$plate_y + 0.5}] [expr {$left + 0.5}] [expr {$plate_y + 1.5}]
via3 $x_vdd [expr {$plate_y + 1.0}]

select top cell
gds write $out
quit -noprompt
