# ---------------------------------------------------------------------------
# kf_diff.tcl  layout of the cascoded output differencer
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------------------
# Sizes and nets
# ---------------------------------------------------------------------------
#        name   model       w      l    nf  d     g     s     b
set sizes {
    {xnp    nfet_01v8   4      8    1   outp  dn    vss   vss}
    {xdn    nfet_01v8   4      8    1   dn    dn    vss   vss}
    {xdp    nfet_01v8   4      8    1   dp    dp    vss   vss}
    {xnn    nfet_01v8   4      8    1   outn  dp    vss   vss}
    {xcnu   nfet_01v8   3      1    1   pc    nb    pcm   vss}
    {xcn    nfet_01v8   2      16   1   pcm   nb    vss   vss}
    {xkp    pfet_01v8   40     1    2   outp  pc    sp    vdd}
    {xtp    pfet_01v8   40     1    2   dp    pc    tp    vdd}
    {xtn    pfet_01v8   40     1    2   dn    pc    tn    vdd}
    {xkn    pfet_01v8   40     1    2   outn  pc    sn    vdd}
    {xcb    pfet_01v8   0.5    20   1   pc    pc    vdd   vdd}
    {xxp    pfet_01v8   11.82  4    1   sp    a1l   vdd   vdd}
    {xxn    pfet_01v8   11.82  4    1   sn    a1r   vdd   vdd}
    {xyn    pfet_01v8   11.82  4    1   tn    a1r   vdd   vdd}
    {xyp    pfet_01v8   11.82  4    1   tp    a1l   vdd   vdd}
    {xop1   pfet_01v8   16     4    1   sp    pb    vdd   vdd}
    {xon1   pfet_01v8   16     4    1   sn    pb    vdd   vdd}
    {xop2   pfet_01v8   16     4    1   sp    pb    vdd   vdd}
    {xon2   pfet_01v8   16     4    1   sn    pb    vdd   vdd}
    {xop3   pfet_01v8   16     4    1   sp    pb    vdd   vdd}
    {xon3   pfet_01v8   16     4    1   sn    pb    vdd   vdd}
    {xop4   pfet_01v8   16     4    1   sp    pb    vdd   vdd}
    {xon4   pfet_01v8   16     4    1   sn    pb    vdd   vdd}
    {xop5   pfet_01v8   4      4    1   sp    pb    vdd   vdd}
    {xon5   pfet_01v8   4      4    1   sn    pb    vdd   vdd}
}

# Rows, bottom up. The readers of a1l and a1r stand in common centroid, and
# the current sources of the two legs alternate.
set rows {
    {xnp xdn xdp xnn xcnu xcn}
    {xkp xtp xtn xkn xcb}
    {xxp xxn xyn xyp}
    {xop1 xon1 xop2 xon2 xop3 xon3 xop4 xon4 xop5 xon5}
}

set nets  {vdd vss pb nb a1l a1r outp outn pc pcm sp sn tp tn dp dn}
set ports {vdd vss pb nb a1l a1r outp outn}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
set out [lindex $argv end]
drc off
units internal
load kf_diff -silent
set channels [draw_rows $sizes $rows]
finish_wiring $channels $nets $ports 0.0

select top cell
gds write $out
quit -noprompt
