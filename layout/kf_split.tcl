# ---------------------------------------------------------------------------
# kf_split.tcl  layout of the class-AB input splitter
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

# ---------------------------------------------------------------------------
# Sizes and nets
# ---------------------------------------------------------------------------
#        name   model           w    l    nf  d     g     s     b
set sizes {
    {xa     nfet_01v8_lvt   16   8    1   ma    iin   vss   vss}
    {xma    nfet_01v8_lvt   16   8    1   mu    iin   vss   vss}
    {xmd    nfet_01v8_lvt   16   8    1   md    d     vss   vss}
    {xmr    nfet_01v8_lvt   16   8    1   mr    d     vss   vss}
    {xra    nfet_01v8_lvt   4    8    1   xr    xr    vss   vss}
    {xac    nfet_01v8_lvt   16   1    1   iin   cn    ma    vss}
    {xmac   nfet_01v8_lvt   16   1    1   ul    cn    mu    vss}
    {xmdc   nfet_01v8_lvt   16   1    1   d     cn    md    vss}
    {xmrc   nfet_01v8_lvt   16   1    1   ur    cn    mr    vss}
    {xf1    nfet_01v8_lvt   25   1    5   x     gs    s     vss}
    {xrf    nfet_01v8_lvt   25   1    5   gs    gs    sr    vss}
    {xcn2   nfet_01v8_lvt   0.42 20   1   cn    cn    vss   vss}
    {xst    nfet_01v8       0.42 4    1   iin   iin   ma    vss}
    {xcp1u  nfet_01v8       3    1    1   cp    nb    cpm   vss}
    {xcp1   nfet_01v8       2    16   1   cpm   nb    vss   vss}
    {xb     pfet_01v8_lvt   16   8    1   mb    iin   s     s}
    {xmb    pfet_01v8_lvt   16   8    1   mv    iin   s     s}
    {xrb    pfet_01v8_lvt   4    8    1   xr    xr    sr    sr}
    {xbc    pfet_01v8_lvt   16   1    1   iin   cp    mb    s}
    {xmbc   pfet_01v8_lvt   16   1    1   d     cp    mv    s}
    {xcp2   pfet_01v8_lvt   0.5  20   1   cp    cp    s     s}
    {xq1    pfet_01v8       7.63 4    1   gs    pb    vdd   vdd}
    {xfb    pfet_01v8       8    4    1   x     pb    vdd   vdd}
    {xf2    pfet_01v8_lvt   30   0.5  1   s     x     vdd   vdd}
    {xcn1   pfet_01v8       4    4    1   cn    pb    vdd   vdd}
}

# Rows, bottom up. The mirror pairs sit side by side.
set rows {
    {xra xa xma xmd xmr}
    {xac xmac xmdc xmrc xf1 xrf xcp1u xcp1 xcn2 xst}
    {xrb xb xmb xbc xmbc xcp2 xq1 xfb xf2 xcn1}
}

set nets  {vdd vss pb nb iin ul ur s sr gs x cn cp cpm ma mb mu mv d md mr xr}
set ports {vdd vss pb nb iin ul ur}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
set out [lindex $argv end]
drc off
units internal

load kf_split -silent
set channels [draw_rows $sizes $rows]
finish_wiring $channels $nets $ports 0.0

select top cell
gds write $out
quit -noprompt
