# dqs_rx layout
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dqs_rx.tcl
# Writes build/layout/dqs_rx.gds (OUT in the environment overrides it).
# Coordinates in um. One transistor unit (one finger) is drawn by mos_unit and
# stepped; the x half (left) is drawn, the y half is its mirror image about x = 0.
# Wiring: nfet terminals climb on metal2, pfet terminals descend on metal4, to
# one metal3 track a net in the band between the rows.

set out [expr {[info exists env(OUT)] ? $env(OUT) : "build/layout/dqs_rx.gds"}]
drc off
snap internal
load dqs_rx -silent
select top cell
erase

# Convert um to database units (0.005 um)
proc u {v} { return [expr {int(round($v * 200.0))}] }

# Paint one rectangle in the current unit frame
set T {0 0 1 1}
proc R {layer x1 y1 x2 y2} {
    global T
    lassign $T ox oy sx sy
    set a [expr {$ox + $sx * $x1}]; set b [expr {$ox + $sx * $x2}]
    set c [expr {$oy + $sy * $y1}]; set d [expr {$oy + $sy * $y2}]
    box values [u [expr {min($a,$b)}]] [u [expr {min($c,$d)}]] [u [expr {max($a,$b)}]] [u [expr {max($c,$d)}]]
    paint $layer
}
# Global (untransformed) rectangle
proc G {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# ---- one transistor finger
# Local frame: diffusion from x 0 to 2*SD+L, y 0 to W. Gate pad up-left,
# source column down to the rail (or to a via), drain column up to a via.
# Returns the global via points {net x y} of gate, source (if not on the rail)
# and drain.
set SD 0.31
proc mos_unit {kind ox oy sx sy W L g s d rail {tie 0}} {
    global T SD
    set T [list $ox $oy $sx $sy]
    if {$kind eq "n"} { set df ndiff; set dc ndiffc } else { set df pdiff; set dc pdiffc }
    set xr [expr {2*$SD + $L}]
    set xg [expr {$SD + $L}]
    # Draw diffusion and gate
    R $df 0 0 $xr $W
    R poly $SD -0.13 $xg [expr {$W + 0.48}]
    R poly -0.45 [expr {$W + 0.15}] $xg [expr {$W + 0.48}]
    R pc -0.37 [expr {$W + 0.23}] -0.20 [expr {$W + 0.40}]
    R locali -0.45 [expr {$W + 0.23}] -0.12 [expr {$W + 0.40}]
    R viali -0.37 [expr {$W + 0.23}] -0.20 [expr {$W + 0.40}]
    R metal1 -0.55 [expr {$W + 0.15}] -0.08 [expr {$W + 0.48}]
    # Contact source and drain columns
    foreach xc [list 0.06 [expr {$xg + 0.08}]] {
        R $dc $xc 0.06 [expr {$xc + 0.17}] [expr {$W - 0.06}]
        R locali $xc -0.02 [expr {$xc + 0.17}] [expr {$W + 0.02}]
        R viali $xc 0.06 [expr {$xc + 0.17}] [expr {$W - 0.06}]
        R metal1 [expr {$xc - 0.03}] 0 [expr {$xc + 0.2}] $W
    }
    set pts {}
    # Gate: a via, or tied to the source column
    if {$tie} {
        R metal1 -0.55 [expr {$W - 0.3}] 0.26 [expr {$W + 0.48}]
    } else {
        lappend pts [list $g -0.315 [expr {$W + 0.315}]]
    }
    # Source: down to the rail, or a via pad
    if {$s eq $rail} {
        R metal1 0.03 -0.8 0.26 0
    } else {
        R metal1 0.03 -0.35 0.26 0
        R metal1 -0.02 -0.62 0.31 -0.30
        lappend pts [list $s 0.145 -0.46]
    }
    # Drain: up to a via pad, or down to the rail (dummies)
    set xd [expr {$xg + 0.05}]
    if {$d eq $rail} {
        R metal1 $xd -0.8 [expr {$xd + 0.23}] 0
    } else {
        R metal1 $xd $W [expr {$xd + 0.23}] [expr {$W + 0.6}]
        R metal1 [expr {$xd - 0.05}] [expr {$W + 0.5}] [expr {$xd + 0.28}] [expr {$W + 0.82}]
        lappend pts [list $d [expr {$xd + 0.115}] [expr {$W + 0.66}]]
    }
    # Return global points
    set res {}
    foreach p $pts {
        lassign $p n x y
        lappend res [list $n [expr {$ox + $sx * $x}] [expr {$oy + $sy * $y}]]
    }
    return $res
}

# ---- the devices, x half from the centre outwards: {kind W L g s d} and the
# y half's nets {g s d}. Sizes and nets follow blocks/dqs_rx.sp.
# nfet row: the input pair ABBA with a dummy, the tail, M4/M3 with a dummy,
# the second tail, the converter's nfets, the reference and the en nfets.
set nrow {
    {n 3 0.15 {dqs_t tail o1}   {dqs_t tail o1}}
    {n 3 0.15 {dqs_c tail o1b}  {dqs_c tail o1b}}
    {n 3 0.15 {dqs_c tail o1b}  {dqs_c tail o1b}}
    {n 3 0.15 {dqs_t tail o1}   {dqs_t tail o1}}
    {n 3 0.15 {vss vss vss}     {vss vss vss} dummy}
    {n 6.5 0.3 {nb vss tail}    {nb vss tail}}
    {n 6.5 0.3 {nb vss tail}    {nb vss tail}}
    {n 1.5 0.15 {o1 tail2 o2b}  {o1b tail2 o2}}
    {n 1.5 0.15 {o1b tail2 o2}  {o1 tail2 o2b}}
    {n 1.5 0.15 {vss vss vss}   {vss vss vss} dummy}
    {n 8 0.3 {nb vss tail2}     {nb vss tail2}}
    {n 2 0.15 {n4 vss n4}       {n6 vss n6}}
    {n 2 0.15 {n4 vss x}        {n6 vss y}}
    {n 1 0.15 {en_b vss x}      {vss vss y} tieright}
    {n 1 0.15 {x vss xi}        {y vss yi}}
    {n 2 0.15 {xi vss dqs}      {yi vss dqsb}}
    {n 2 0.3 {nb vss nb}        {nb vss nb}}
    {n 0.42 0.15 {en_b vss nb}  {en vss en_b}}
}
# pfet row, sources on vdd
set prow {
    {p 0.42 0.15 {en vdd en_b}  {en vdd en_b}}
    {p 1 0.15 {en_b vdd rb}     {en_b vdd rb}}
    {p 4 0.15 {o2 vdd o2}       {o2b vdd o2b}}
    {p 4 0.15 {o2b vdd n4}      {o2 vdd n6}}
    {p 4 0.15 {o2 vdd x}        {o2b vdd y}}
    {p 1 0.15 {vdd vdd x}       {en vdd y} tieleft}
    {p 3.2 0.15 {x vdd xi}      {y vdd yi}}
    {p 4 0.15 {xi vdd dqs}      {yi vdd dqsb}}
}

# ---- place a row; returns {points xmin xmax}
# NY: the row's base (nfet: diffusion bottom; pfet: diffusion top, drawn downwards)
proc place_row {row kind base rail} {
    global SD
    set pts {}
    set x0 -0.95
    set first 1
    foreach dev $row {
        lassign $dev k W L nl nr flag
        set xr [expr {2*$SD + $L}]
        if {!$first} { set x0 [expr {$x0 - 0.55 - 0.45 - $xr - 0.01}] } else { set x0 [expr {-1.25 - $xr + 0.77}] }
        set first 0
        set sy [expr {$kind eq "n" ? 1 : -1}]
        set tl [expr {$flag eq "dummy" || $flag eq "tieleft"}]
        set tr [expr {$flag eq "dummy" || $flag eq "tieright"}]
        # left (x half), then its mirror image (y half)
        lassign $nl g s d
        foreach p [mos_unit $kind $x0 $base 1 $sy $W $L $g $s $d $rail $tl] { lappend pts $p }
        lassign $nr g s d
        foreach p [mos_unit $kind [expr {-$x0}] $base -1 $sy $W $L $g $s $d $rail $tr] { lappend pts $p }
        set xmin [expr {$x0 - 0.55}]
    }
    return [list $pts $xmin [expr {-$xmin}]]
}

# ---- rows
set NY 0.0
lassign [place_row $nrow n $NY vss] npts nxmin nxmax
set WNMAX 8.0
set WPMAX 4.0
# band of metal3 tracks above the nfet row
set nets {vdd rb nb en en_b dqs_t dqs_c tail o1 o1b tail2 o2 o2b n4 n6 x y xi yi dqs dqsb}
set BAND0 [expr {$NY + $WNMAX + 1.4}]
set i 0
foreach n $nets { set TY($n) [expr {$BAND0 + 0.8 * $i}]; incr i }
set BAND1 [expr {$BAND0 + 0.8 * ($i - 1)}]
set PY [expr {$BAND1 + 1.4 + $WPMAX + 0.82}]
lassign [place_row $prow p $PY vdd] ppts pxmin pxmax

# Rails and taps: vss under the nfet row, vdd over the pfet row
set RX0 [expr {$nxmin - 6.0}]
set RX1 [expr {$nxmax + 8.0}]
G psubdiff [expr {$nxmin - 0.3}] -1.3 [expr {$nxmax + 0.3}] -0.8
G psubdiffcont [expr {$nxmin - 0.1}] -1.135 [expr {$nxmax + 0.1}] -0.965
G locali [expr {$nxmin - 0.18}] -1.135 [expr {$nxmax + 0.18}] -0.965
G viali [expr {$nxmin - 0.1}] -1.135 [expr {$nxmax + 0.1}] -0.965
G metal1 [expr {$nxmin - 0.3}] -1.3 [expr {$nxmax + 0.3}] -0.8
set PR0 [expr {$PY + 0.8}]
G nwell [expr {$pxmin - 0.6}] [expr {$PY - $WPMAX - 0.3}] [expr {$pxmax + 0.6}] [expr {$PR0 + 0.8}]
G nsubdiff [expr {$pxmin - 0.3}] $PR0 [expr {$pxmax + 0.3}] [expr {$PR0 + 0.5}]
G nsubdiffcont [expr {$pxmin - 0.1}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.1}] [expr {$PR0 + 0.335}]
G locali [expr {$pxmin - 0.18}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.18}] [expr {$PR0 + 0.335}]
G viali [expr {$pxmin - 0.1}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.1}] [expr {$PR0 + 0.335}]
G metal1 [expr {$RX0}] $PR0 [expr {$pxmax + 0.3}] [expr {$PR0 + 0.5}]

# ---- resistors, the kit's generator: R1 left of the nfet row, R2 its mirror,
# Rb right of R2. Each pad gets a via to its net's track.
set RC [expr {($BAND0 + $BAND1) / 2.0}]
set rpts {}
proc res {inst l x y top bot} {
    global rpts
    box values [u $x] [u $y] [u $x] [u $y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst l $l w 0.36 wmin 0.36 wmax 0.36 guard 0
    select cell $inst
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set ytop [expr {$by1 / 200.0 - 0.6}]
    set ybot [expr {$by0 / 200.0 + 0.6}]
    # Step the two pads' vias apart in x so that their metal2 never meet
    foreach {yy n dx} [list $ytop $top 0.45 $ybot $bot -0.45] {
        set xv [expr {$x + $dx}]
        G metal1 [expr {min($x, $xv) - 0.17}] [expr {$yy - 0.17}] [expr {max($x, $xv) + 0.17}] [expr {$yy + 0.17}]
        lappend rpts [list $n $xv $yy]
    }
}
set XR1 [expr {$nxmin - 2.5}]
res r1 2.57 $XR1 $RC vdd o1
res r2 2.57 [expr {-$XR1}] $RC vdd o1b
res rb 22.63 [expr {-$XR1 + 4.0}] $RC rb nb

# vdd: the pfet rail down to the vdd track, beyond the rows' left end
set XV [expr {$XR1 - 2.0}]
set PPTS $ppts
lappend PPTS [list vdd $XV [expr {$PR0 + 0.25}]]

# ---- wiring
# nfet and resistor points: via1, metal2 up or down to the track, via2
proc via1 {x y} {
    G metal1 [expr {$x - 0.17}] [expr {$y - 0.16}] [expr {$x + 0.17}] [expr {$y + 0.16}]
    G via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
set span {}
foreach p [concat $npts $rpts] {
    lassign $p n x y
    set ty $TY($n)
    via1 $x $y
    set y0 [expr {min($y, $ty) - 0.185}]
    set y1 [expr {max($y, $ty) + 0.185}]
    G metal2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1
    G via2 [expr {$x - 0.14}] [expr {$ty - 0.14}] [expr {$x + 0.14}] [expr {$ty + 0.14}]
    lappend XS($n) $x
}
# pfet points: via1, via2, via3 stacked, metal4 down to the track, via3
foreach p $PPTS {
    lassign $p n x y
    set ty $TY($n)
    via1 $x $y
    G metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    G via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    G metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    G via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    G metal4 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    G via3 [expr {$x - 0.16}] [expr {$ty - 0.16}] [expr {$x + 0.16}] [expr {$ty + 0.16}]
    lappend XS($n) $x
}
# one metal3 track a net, across its points
foreach n $nets {
    set xs [lsort -real $XS($n)]
    set ty $TY($n)
    G metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.25}] [expr {$ty + 0.2}]
}

# ---- ports, labelled on metal in the top cell
set k 1
foreach n {dqs_t dqs_c en dqs dqsb} {
    set xs [lsort -real $XS($n)]
    set xm [lindex $xs 0]
    box values [u [expr {$xm - 0.2}]] [u [expr {$TY($n) - 0.15}]] [u [expr {$xm + 0.2}]] [u [expr {$TY($n) + 0.15}]]
    label $n c metal3
    port make $k
    incr k
}
box values [u [expr {$nxmin}]] [u -1.25] [u [expr {$nxmin + 0.4}]] [u -0.85]
label vss c metal1
port make $k; incr k
box values [u [expr {$pxmin}]] [u [expr {$PR0 + 0.05}]] [u [expr {$pxmin + 0.4}]] [u [expr {$PR0 + 0.45}]]
label vdd c metal1
port make $k

# ---- check and write
select top cell
drc on
drc check
drc catchup
set nerr [drc list count total]
puts "dqs_rx: magic drc errors: $nerr"
# List each rule broken, with one place
if {$nerr > 0} {
    foreach {why boxes} [drc listall why] {
        set b [lindex $boxes 0]
        puts "  [llength $boxes] x $why at [lmap v $b {expr {$v / 200.0}}]"
    }
}
if {$nerr > 0} {
    puts "dqs_rx: not written: Magic's rules are broken"
    exit 1
}
file mkdir [file dirname $out]
gds write $out
puts "dqs_rx: wrote $out"
quit -noprompt
