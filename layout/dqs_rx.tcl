# dqs_rx layout
# make build/layout/dqs_rx.gds (OUT names another file); doc/notes/dqs.md
# describes the drawing.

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
# source column down to the rail at yr (or to a via), drain column up to a via.
# Returns the global via points {net x y} of gate, source (if not on the rail)
# and drain.
set SD 0.31
proc mos_unit {kind ox oy sx sy W L g s d rail {tie 0} {yr -0.8}} {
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
        R metal1 0.03 $yr 0.26 0
    } else {
        R metal1 0.03 -0.35 0.26 0
        R metal1 -0.02 -0.62 0.31 -0.30
        lappend pts [list $s 0.145 -0.46]
    }
    # Drain: up to a via pad, or down to the rail (dummies)
    set xd [expr {$xg + 0.05}]
    if {$d eq $rail} {
        R metal1 $xd $yr [expr {$xd + 0.23}] 0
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

# ---- the devices, x half from the centre outwards: {kind W L {g s d} of the
# x half, {g s d} of the y half, flag}; kind r is a resistor {top bottom}.
# Sizes and nets follow blocks/dqs_rx.sp.
# nfet row: the input pair ABBA and a dummy, the load resistor, M4/M3 and a
# dummy, the keep-alive, the converter's nfets, the tails, the reference and
# the en nfets.
set nrow {
    {n 3 0.15 {dqs_t tail o1}   {dqs_c tail o1b}}
    {n 3 0.15 {dqs_t tail o1}   {dqs_c tail o1b}}
    {n 3 0.15 {dqs_t tail o1}   {dqs_c tail o1b}}
    {n 3 0.15 {dqs_t tail o1}   {dqs_c tail o1b}}
    {n 3 0.15 {vss vss vss}     {vss vss vss} dummy}
    {r 2.57 0 {vdd o1}          {vdd o1b}}
    {n 1.5 0.15 {o1 tail2 o2b}  {o1b tail2 o2}}
    {n 1.5 0.15 {o1 tail2 o2b}  {o1b tail2 o2}}
    {n 1.5 0.15 {vss vss vss}   {vss vss vss} dummy}
    {n 0.42 1.5 {nb vss o2b}    {nb vss o2}}
    {n 2 0.15 {n4 vss n4}       {n6 vss n6}}
    {n 1.8 0.15 {n4 vss x}      {n6 vss y}}
    {n 1 0.15 {en_b vss x}      {vss vss y} tieright}
    {n 1 0.15 {x vss xi}        {y vss yi}}
    {n 2 0.15 {xi vss dqs}      {yi vss dqsb}}
    {n 4.3333 0.3 {nb vss tail} {nb vss tail}}
    {n 4.3333 0.3 {nb vss tail} {nb vss tail}}
    {n 4.3333 0.3 {nb vss tail} {nb vss tail}}
    {n 4 0.3 {nb vss tail2}     {nb vss tail2}}
    {n 4 0.3 {nb vss tail2}     {nb vss tail2}}
    {n 2 0.3 {nb vss nb}        {nb vss nb}}
    {n 0.42 0.15 {en_b vss nb}  {en vss en_b}}
}
# pfet row, sources on vdd; the last field is the nfet unit each sits over
set prow {
    {p 4 0.15 {o2b vdd o2b}     {o2 vdd o2} {} 7}
    {p 4 0.15 {o2b vdd n4}      {o2 vdd n6} {} 10}
    {p 4 0.15 {o2 vdd x}        {o2b vdd y} {} 11}
    {p 1 0.15 {vdd vdd x}       {en vdd y} tieleft 12}
    {p 5.1 0.15 {x vdd xi}      {y vdd yi} {} 13}
    {p 4 0.15 {xi vdd dqs}      {yi vdd dqsb} {} 14}
    {p 0.42 0.15 {en vdd en_b}  {en vdd en_b} {} 15}
    {p 1 0.15 {en_b vdd rb}     {en_b vdd rb} {} 16}
}

# ---- resistor, the kit's generator, centred at x y; vias on its two pads
# stepped 0.45 um apart in x so that their metal2 never meet
set rpts {}
proc res {inst l x y top bot} {
    global rpts
    # Place once to learn the cell's offset, then again centred on x y
    foreach pass {1 2} {
        box values [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $inst l $l w 0.36 wmin 0.36 wmax 0.36 guard 0
        select cell $inst
        lassign [box values] bx0 by0 bx1 by1
        set cx [expr {($bx0 + $bx1) / 400.0}]
        set cy [expr {($by0 + $by1) / 400.0}]
        if {$pass == 1} {
            delete
            set x [expr {2 * $x - $cx}]
            set y [expr {2 * $y - $cy}]
        }
        select clear
    }
    set ytop [expr {$by1 / 200.0 - 0.8}]
    set ybot [expr {$by0 / 200.0 + 0.8}]
    foreach {yy n dx} [list $ytop $top 0.45 $ybot $bot -0.45] {
        set xv [expr {$cx + $dx}]
        G metal1 [expr {min($cx, $xv) - 0.17}] [expr {$yy - 0.17}] [expr {max($cx, $xv) + 0.17}] [expr {$yy + 0.17}]
        lappend rpts [list $n $xv $yy]
    }
}

# ---- place a row; returns {points xmin xmax}; X0(i) keeps each unit's x.
# edge: the diffusions' edge next to the band (nfet: top; pfet: bottom), so
# that every gate and drain via sits at one height; hmax: the row's height,
# the rail lies 0.8 um beyond the tallest unit
set rcount 0
proc place_row {row kind edge hmax rail} {
    global SD X0 rcount
    set pts {}
    set first 1
    set i 0
    set sy [expr {$kind eq "n" ? 1 : -1}]
    foreach dev $row {
        lassign $dev k W L nl nr flag al
        set xr [expr {$k eq "r" ? 1.9 : 2*$SD + $L}]
        if {$al ne ""} {
            set x0 $X0($al)
        } elseif {$first} {
            set x0 [expr {-1.25 - $xr + 0.77}]
        } else {
            set x0 [expr {$x0 - 0.55 - 0.45 - $xr - 0.01}]
        }
        set first 0
        if {$kind eq "n"} { set X0($i) $x0 }
        incr i
        if {$k eq "r"} {
            # a resistor below the rail, between the rail and its track
            set xc [expr {$x0 + 0.95}]
            set yc [expr {$edge - $hmax - 0.8 - 0.5 - 0.4 - 3.6}]
            res r[incr rcount] $W $xc $yc {*}$nl
            res r[incr rcount] $W [expr {-$xc}] $yc {*}$nr
            set xmin [expr {$x0 - 0.55}]
            continue
        }
        set oy [expr {$edge - $sy * $W}]
        set yr [expr {-($hmax - $W) - 0.8}]
        set tl [expr {$flag eq "dummy" || $flag eq "tieleft"}]
        set tr [expr {$flag eq "dummy" || $flag eq "tieright"}]
        # left (x half), then its mirror image (y half)
        lassign $nl g s d
        foreach p [mos_unit $kind $x0 $oy 1 $sy $W $L $g $s $d $rail $tl $yr] { lappend pts $p }
        lassign $nr g s d
        foreach p [mos_unit $kind [expr {-$x0}] $oy -1 $sy $W $L $g $s $d $rail $tr $yr] { lappend pts $p }
        if {![info exists xmin] || $x0 - 0.55 < $xmin} { set xmin [expr {$x0 - 0.55}] }
    }
    return [list $pts $xmin [expr {-$xmin}]]
}

# ---- rows and the band of metal3 tracks between them, bottom up; nets of
# the two halves (x and y, ...) share one track, each on its own side
set WNMAX 4.3333
set WPMAX 5.1
set NT 0.0
lassign [place_row $nrow n $NT $WNMAX vss] npts nxmin nxmax
set NR [expr {$NT - $WNMAX - 0.8}]
# nfet-only nets run under the nfet row's rail, the rest between the rows.
# Each switching track has quiet neighbours (vdd2 and vdd3 are vdd shields).
set low {nb {o1 o1b} tail {dqs_t dqs_c} tail2}
set tracks {{n4 n6} en_b {x y} vdd {xi yi} en {dqs dqsb} rb o2 vdd2 o2b vdd3}
set i 0
foreach t $low {
    foreach n $t { set TY($n) [expr {$NR - 0.5 - 0.8 - 0.7 * $i}] }
    incr i
}
set BAND0 [expr {$NT + 1.3}]
set i 0
foreach t $tracks {
    foreach n $t { set TY($n) [expr {$BAND0 + 0.7 * $i}] }
    incr i
}
set nets [concat {*}$tracks]
set tracks [concat $low $tracks]
set BAND1 [expr {$BAND0 + 0.7 * ($i - 1)}]
set PB [expr {$BAND1 + 0.6 + 0.82}]
lassign [place_row $prow p $PB $WPMAX vdd] ppts pxmin pxmax
set PR0 [expr {$PB + $WPMAX + 0.8}]

# Rails and taps: vss under the nfet row, vdd over the pfet row
set RX0 [expr {$nxmin - 4.0}]
G psubdiff [expr {$nxmin - 0.3}] [expr {$NR - 0.5}] [expr {$nxmax + 0.3}] $NR
G psubdiffcont [expr {$nxmin - 0.1}] [expr {$NR - 0.335}] [expr {$nxmax + 0.1}] [expr {$NR - 0.165}]
G locali [expr {$nxmin - 0.18}] [expr {$NR - 0.335}] [expr {$nxmax + 0.18}] [expr {$NR - 0.165}]
G viali [expr {$nxmin - 0.1}] [expr {$NR - 0.335}] [expr {$nxmax + 0.1}] [expr {$NR - 0.165}]
G metal1 [expr {$nxmin - 0.3}] [expr {$NR - 0.5}] [expr {$nxmax + 0.3}] $NR
G nwell [expr {$pxmin - 0.6}] [expr {$PB - 0.3}] [expr {$pxmax + 0.6}] [expr {$PR0 + 0.8}]
G nsubdiff [expr {$pxmin - 0.3}] $PR0 [expr {$pxmax + 0.3}] [expr {$PR0 + 0.5}]
G nsubdiffcont [expr {$pxmin - 0.1}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.1}] [expr {$PR0 + 0.335}]
G locali [expr {$pxmin - 0.18}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.18}] [expr {$PR0 + 0.335}]
G viali [expr {$pxmin - 0.1}] [expr {$PR0 + 0.165}] [expr {$pxmax + 0.1}] [expr {$PR0 + 0.335}]
G metal1 [expr {$RX0}] $PR0 [expr {$pxmax + 0.3}] [expr {$PR0 + 0.5}]

# ---- Rb beyond the nfet row's right end
set XR1 [expr {$nxmin - 1.5}]
res rb 22.63 [expr {$nxmax + 2.0}] 2.0 rb nb

# vdd: the pfet rail down to the vdd track, beyond the rows' left end
set XV [expr {$XR1 - 2.0}]
set PPTS $ppts
lappend PPTS [list vdd $XV [expr {$PR0 + 0.25}]]
lappend PPTS [list vdd2 [expr {$XV + 0.8}] [expr {$PR0 + 0.25}]]
lappend PPTS [list vdd3 [expr {$XV + 1.6}] [expr {$PR0 + 0.25}]]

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
# one metal3 track a net, across its points; the shields span both rows
foreach n {vdd2 vdd3} { lappend XS($n) [expr {max($nxmax, $pxmax)}] }
foreach t $tracks {
    set ext {}
    foreach n $t {
        set xs [lsort -real $XS($n)]
        set ty $TY($n)
        set a [expr {[lindex $xs 0] - 0.25}]
        set b [expr {[lindex $xs end] + 0.25}]
        # metal3's area rule: at least 0.8 um long
        if {$b - $a < 0.8} { set b [expr {$a + 0.8}] }
        foreach e $ext {
            if {$a < [lindex $e 1] + 0.3 && [lindex $e 0] < $b + 0.3} {
                puts "dqs_rx: nets of track $t overlap"
                exit 1
            }
        }
        lappend ext [list $a $b]
        G metal3 $a [expr {$ty - 0.18}] $b [expr {$ty + 0.18}]
    }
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
box values [u [expr {$nxmin}]] [u [expr {$NR - 0.45}]] [u [expr {$nxmin + 0.4}]] [u [expr {$NR - 0.05}]]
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
