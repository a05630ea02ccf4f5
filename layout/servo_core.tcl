# ----------------------------------------------------------------------------
# servo_core.tcl  servo_core layout, MIM and poly units from kit generators
# ----------------------------------------------------------------------------

# ============================================================================
# Settings (um)
# ============================================================================
set out       build/layout

# Cint
set unit_w    27.5      ;# MIM unit side, as in the servo_core schematic
set unit_px   30.6      ;# column pitch: capm.11 keeps 1.34 um to the next unit's m3
set unit_py   29.2      ;# row pitch, same rule
set cols      12        ;# active checkerboard, 48 units per side
set rows      8

# input chopper switches; the amplifier repair may still resize them
set sw_wn     0.42      ;# minimum, for the least injected charge
set sw_wp     0.42      ;# pfet half of each gate, the same size; 0 leaves it out
set sw_l      0.15
set sw_lvt    1         ;# low-Vt nfet halves conduct at 0.7 V at ss_cold
# output quad switches
set mbb_wn    1.0       ;# low drop at the folding current
set mbb_wp    2.0       ;# pfet half of each gate
set mbb_l     0.15
# phase drivers, the same in both quads
set drv_l     0.15      ;# minimum logic
set drv_wn    0.42      ;# half the pfet width
set drv_wp    0.84      ;# inverter pfets
set nor_wp    1.68      ;# series nor2 pfets, twice the width
set delay_l   0.5       ;# long L sets the break-before-make gap

# input pair, four fingers per device
set pair_w    5.0       ;# 4 x 5 um = the schematic's 20 um
set pair_l    1.0

file mkdir $out
foreach stale [glob -nocomplain $out/*] { file delete $stale }
cd $out

# ============================================================================
# Drawing helpers
# ============================================================================
proc at {x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc rect {layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; paint $layer }
proc via  {kind x1 y1 x2 y2}  { at $x1 $y1 $x2 $y2; sky130::${kind}_draw }
proc pin  {name layer x1 y1 x2 y2} {
    global pins current
    at $x1 $y1 $x2 $y2
    label $name c $layer
    port make
    set pins($current.$name) [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# centre line from (x1, y1) to (x2, y2), half width hw
proc wire {layer x1 y1 x2 y2 {hw 0.085}} {
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {min($y1, $y2) - $hw}] \
                [expr {max($x1, $x2) + $hw}] [expr {max($y1, $y2) + $hw}]
}

# diffusion contact column with its li
proc contact {type cx y1 y2} {
    rect $type [expr {$cx - 0.085}] [expr {$y1 + 0.06}] [expr {$cx + 0.085}] [expr {$y2 - 0.06}]
    rect li    [expr {$cx - 0.085}] [expr {$y1 - 0.02}] [expr {$cx + 0.085}] [expr {$y2 + 0.02}]
}

# poly contact on a gate head, and li to m1
proc gate_pad {cx cy} {
    rect poly [expr {$cx - 0.165}] [expr {$cy - 0.165}] [expr {$cx + 0.165}] [expr {$cy + 0.165}]
    rect pc   [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect li   [expr {$cx - 0.085}] [expr {$cy - 0.165}] [expr {$cx + 0.085}] [expr {$cy + 0.165}]
}
proc mcon_pad {cx cy} {
    rect mcon [expr {$cx - 0.085}] [expr {$cy - 0.085}] [expr {$cx + 0.085}] [expr {$cy + 0.085}]
    rect m1   [expr {$cx - 0.13}]  [expr {$cy - 0.145}] [expr {$cx + 0.13}]  [expr {$cy + 0.145}]
}

# m1 drop from (cx, y) to a named m2 track; the track later spans its drops
proc drop {track cx y} {
    global trk span
    set ty $trk($track)
    wire m1 $cx $y $cx $ty 0.13
    via via1 [expr {$cx - 0.13}] [expr {$ty - 0.13}] [expr {$cx + 0.13}] [expr {$ty + 0.13}]
    lappend span($track) $cx
}
proc tracks {} {
    global trk span
    foreach track [array names span] {
        set xs [lsort -real $span($track)]
        rect m2 [expr {[lindex $xs 0] - 0.18}] [expr {$trk($track) - 0.18}] \
                [expr {[lindex $xs end] + 0.18}] [expr {$trk($track) + 0.18}]
    }
}

# tap ring (psd or nsd) with li and m1 on its centre line
proc ring {tap x1 y1 x2 y2} {
    set cut [expr {$tap eq "psd" ? "psc" : "nsc"}]
    foreach {a b c d} [list $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2  $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2] {
        wire $tap $a $b $c $d 0.205
        wire li   $a $b $c $d 0.085
        wire m1   $a $b $c $d 0.145
        set dx [expr {$a == $c ? 0 : 0.5}]
        set dy [expr {$b == $d ? 0 : 0.5}]
        wire $cut [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c - $dx}] [expr {$d - $dy}]
        wire mcon [expr {$a + $dx}] [expr {$b + $dy}] [expr {$c - $dx}] [expr {$d - $dy}]
    }
}

# ============================================================================
# Cint array
# ============================================================================
# Checkerboard of ina-intp (A) and inb-intn (B) units in a ring of dummies.
# Top plates rise through via4 to m5 straps, bottom plates drop through via2
# to m2 straps; A straps run to the north buses and B straps to the south
# buses, with the same length, and the two strap slots swap column by column.
# via4 may not stand on the MIM contact, so each plate reaches it through an
# m4 tab in the row gap.
load servo_cint
cellname delete (UNNAMED)
set current servo_cint
set ncol [expr {$cols + 2}]
set nrow [expr {$rows + 2}]

# unit features, from the kit unit's origin
set m5_slot   {{-7.53 -5.93} {4.47 6.07}}      ;# top-plate straps, 1.6 um
set m2_slot   {{12.60 13.55} {13.75 14.70}}    ;# bottom-plate straps
set v2_slot   {{13.22 13.50} {13.80 14.08}}    ;# via2 0.2 um clear of capm
set bus_n     [expr {($nrow - 1) * $unit_py + 15.95}]
set bus_s     -15.95
set bus_w     4.0

# units
for {set k 0} {$k < $ncol} {incr k} {
    for {set r 0} {$r < $nrow} {incr r} {
        set x [expr {$k * $unit_px - 14.68}]
        set y [expr {$r * $unit_py - 13.95}]
        at $x $y $x $y
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 C${k}_$r w $unit_w l $unit_w nx 1 ny 1
    }
}

# straps and plate contacts
for {set i 0} {$i < $cols} {incr i} {
    set x [expr {($i + 1) * $unit_px}]
    foreach net {a b} slot [list [expr {$i % 2}] [expr {1 - $i % 2}]] {
        lassign [lindex $m5_slot $slot] s1 s2
        lassign [lindex $m2_slot $slot] t1 t2
        if {$net eq "a"} {
            rect m5 [expr {$x + $s1}] [expr {$unit_py - 15.1}] [expr {$x + $s2}] [expr {$bus_n + $bus_w}]
            rect m2 [expr {$x + $t1}] [expr {$unit_py - 13.95}] [expr {$x + $t2}] [expr {$bus_n + $bus_w}]
        } else {
            rect m5 [expr {$x + $s1}] [expr {$bus_s - $bus_w}] [expr {$x + $s2}] [expr {$rows * $unit_py + 15.1}]
            rect m2 [expr {$x + $t1}] [expr {$bus_s - $bus_w}] [expr {$x + $t2}] [expr {$rows * $unit_py + 13.95}]
        }
    }
    for {set j 0} {$j < $rows} {incr j} {
        set y [expr {($j + 1) * $unit_py}]
        set slot [expr {($i + $j) % 2 == 0 ? $i % 2 : 1 - $i % 2}]
        lassign [lindex $m5_slot $slot] s1 s2
        lassign [lindex $v2_slot $slot] v1 v2
        rect m4  [expr {$x + $s1 + 0.12}] [expr {$y + 13.55}] [expr {$x + $s2 - 0.12}] [expr {$y + 13.8}]
        via via4 [expr {$x + $s1 + 0.12}] [expr {$y + 13.8}]  [expr {$x + $s2 - 0.12}] [expr {$y + 14.98}]
        via via2 [expr {$x + $v1}] [expr {$y - 12.0}] [expr {$x + $v2}] [expr {$y + 12.0}]
    }
}

# buses, with the ports at their west ends
set xb1 [expr {$unit_px - 9.0}]
set xb2 [expr {$cols * $unit_px + 15.0}]
foreach layer {m5 m2} {
    rect $layer $xb1 $bus_n $xb2 [expr {$bus_n + $bus_w}]
    rect $layer $xb1 [expr {$bus_s - $bus_w}] $xb2 $bus_s
}
pin ina  m5 $xb1 $bus_n [expr {$xb1 + 4}] [expr {$bus_n + $bus_w}]
pin intp m2 $xb1 $bus_n [expr {$xb1 + 4}] [expr {$bus_n + $bus_w}]
pin inb  m5 $xb1 [expr {$bus_s - $bus_w}] [expr {$xb1 + 4}] $bus_s
pin intn m2 $xb1 [expr {$bus_s - $bus_w}] [expr {$xb1 + 4}] $bus_s

# dummies: both plates to vss, joined unit to unit in m4
for {set k 0} {$k < $ncol} {incr k} {
    for {set r 0} {$r < $nrow} {incr r} {
        set edge_x [expr {$k == 0 || $k == $ncol - 1}]
        set edge_y [expr {$r == 0 || $r == $nrow - 1}]
        if {!$edge_x && !$edge_y} continue
        set x [expr {$k * $unit_px}]
        set y [expr {$r * $unit_py}]
        rect m4 [expr {$x + 12.82}] [expr {$y - 13.0}] [expr {$x + 14.3}] [expr {$y + 13.0}]
        if {$edge_y && $k < $ncol - 1} {
            rect m4 [expr {$x + 14.5}] [expr {$y - 4}] [expr {$x + $unit_px - 14.28}] [expr {$y + 4}]
        }
        if {$edge_x && $r < $nrow - 1} {
            rect m4 [expr {$x - 4}] [expr {$y + 13.55}] [expr {$x + 4}] [expr {$y + $unit_py - 13.55}]
        }
        if {$edge_x && $edge_y} {
            # corner dummies tap the substrate
            foreach kind {subconn mcon via1 via2} {
                via $kind [expr {$x + 13.22}] [expr {$y - 10}] [expr {$x + 13.50}] [expr {$y + 10}]
            }
        }
    }
}
pin vss m4 [expr {$unit_px + 14.5}] -4 [expr {$unit_px + 16.0}] 4
save servo_cint

# ============================================================================
# Chopper quads
# ============================================================================
# Driver stages at the bottom, the phase lines above them, then the switch
# row and the x, y, a, b lines on top: the switch gates face the phase
# lines and the switch diffusions face the signal lines.  Switch row from
# the west: nfet pair on a, pfet pair on a, pfet pair on b, nfet pair on b,
# a mirror image with a and b swapped.  x and y trade levels at the centre
# so that a and b see both alike.  x, y and a leave on the west side, a
# topmost, b on the east side and chop through the south side, so that a
# quad's signals and its clock never meet outside it.

# Driver stage: output region, gate(s), far region, P over N on shared
# poly.  An inverter's far region is its source; a nor2 has no pfet contact
# between its series gates, and both ends of its nfets are the output.
proc stage {kind x dir len} {
    global row
    set nf [expr {$kind eq "nor" ? 2 : 1}]
    set widths [expr {$nf == 2 ? [list 0.40 $len 0.40 $len 0.29] : [list 0.40 $len 0.29]}]
    if {$dir eq "R"} { set widths [lreverse $widths] }
    set edges [list $x]
    foreach w $widths { lappend edges [expr {[lindex $edges end] + $w}] }
    set x2   [lindex $edges end]
    set ntop [expr {$row(n) + $row(wn)}]
    set ptop [expr {$row(p) + $row(wp,$kind)}]
    rect ndiff $x $row(n) $x2 $ntop
    rect pdiff $x $row(p) $x2 $ptop

    # gate heads lean away from the output so their pads clear its li
    set heads {}
    for {set g 0} {$g < $nf} {incr g} {
        set gl [lindex $edges [expr {2 * $g + 1}]]
        set gr [expr {$gl + $len}]
        rect poly $gl [expr {$row(n) - 0.13}] $gr [expr {$ptop + 0.13}]
        set lean [expr {max(0.165, $len / 2.0)}]
        lappend heads [expr {$dir eq "L" ? $gl + $lean : $gr - $lean}]
    }
    if {$dir eq "R"} { set heads [lreverse $heads] }
    foreach h $heads { gate_pad $h $row(head) }

    set out [expr {$dir eq "L" ? $x + 0.145 : $x2 - 0.145}]
    set far [expr {$dir eq "L" ? $x2 - 0.145 : $x + 0.145}]
    foreach cx [list $out $far] {
        contact ndc $cx $row(n) $ntop
        contact pdc $cx $row(p) $ptop
    }
    wire li $out $row(n) $out $ptop
    wire li $far $row(rail) $far $ptop
    if {$nf == 2} {
        set mid [expr {([lindex $edges 2] + [lindex $edges 3]) / 2.0}]
        contact ndc $mid $row(n) $ntop
        wire li $mid $row(ring) $mid $row(n)
        wire li $far $ntop $far $row(jog)
        wire li $far $row(jog) $out $row(jog)
    } else {
        wire li $far $row(ring) $far $row(n)
    }
    return [list $x2 $out $heads]
}

proc chopper_cell {cell wn wp l nax nay pax pay {lvt 0}} {
    global trk span row drv_l drv_wn drv_wp nor_wp delay_l current
    load $cell
    set current $cell
    array unset span
    array set row [list ring -0.5  n 0.6  wn $drv_wn  jog 1.37  head 1.87  p 4.15 \
                        wp,inv $drv_wp  wp,nor $nor_wp  rail 6.35]
    set sh   9.45                       ;# switch gate pads
    set sw   9.83                       ;# switch diffusions
    set top  [expr {$sw + max($wn, $wp)}]
    array set trk [list sn.ch 2.45  cn.ch 3.0  chop 3.55 \
        sn 7.3  cn 7.85  sb 8.4  cb 8.95 \
        x.l [expr {$top + 0.6}]   y.r [expr {$top + 0.6}] \
        y.l [expr {$top + 1.15}]  x.r [expr {$top + 1.15}] \
        a   [expr {$top + 1.7}]   b   [expr {$top + 1.7}]]

    # driver stages, west to east
    set x 0.0
    foreach name {sd2 sd1 nor_s inv nor_c cd1 cd2} kind {inv inv nor inv nor inv inv} \
            dir {L L L L R R R} len [list $delay_l $delay_l $drv_l $drv_l $drv_l $delay_l $delay_l] {
        lassign [stage $kind $x $dir $len] x2 out($name) heads($name)
        set x [expr {$x2 + 0.4}]
    }
    set dx2 [expr {$x + 0.2}]
    set xc  [expr {($x - 0.4) / 2.0}]

    # driver wiring: chained stages in li, feedback and phases on m2
    foreach {from to} {sd1 sd2 nor_s sd1 inv nor_s} {
        wire li $out($from) $row(head) [lindex $heads($to) end] $row(head)
    }
    foreach {from to} {nor_c cd1 cd1 cd2} {
        wire li $out($from) $row(head) [lindex $heads($to) 0] $row(head)
    }
    wire li [lindex $heads(inv) 0] $row(head) [lindex $heads(nor_c) end] $row(head)
    foreach {net stage} {sn sd2 sb sd1 cb cd1 cn cd2} {
        mcon_pad $out($stage) $row(head)
        drop $net $out($stage) $row(head)
    }
    drop sn.ch $out(sd2) $row(head)
    drop cn.ch $out(cd2) $row(head)
    foreach {net h} [list cn.ch [lindex $heads(nor_s) 0] sn.ch [lindex $heads(nor_c) 0] \
                          chop [lindex $heads(inv) 0]] {
        mcon_pad $h $row(head)
        drop $net $h $row(head)
    }

    # driver supply: li rail on an n-tap; the phase drops cross it in m1
    rect nsd   -0.6 [expr {$row(rail) - 0.25}] $dx2 [expr {$row(rail) + 0.25}]
    rect nsc  -0.48 [expr {$row(rail) - 0.085}] [expr {$dx2 - 0.12}] [expr {$row(rail) + 0.085}]
    rect li    -0.6 [expr {$row(rail) - 0.2}] $dx2 [expr {$row(rail) + 0.2}]
    rect nwell -0.78 [expr {$row(p) - 0.18}] [expr {$dx2 + 0.18}] [expr {$row(rail) + 0.43}]

    # switch row: the nfet pairs sit outside the delay inverters, their gate
    # drops 0.55 um clear of the phase drops
    set wi  [expr {0.98 + 2 * $l}]
    set xn  [expr {min($xc - 1.4 - 2 * $wi, $out(sd2) - 1.24 - 1.5 * $l)}]
    set pairs [list n $xn $nax $nay a]
    if {$wp > 0} {
        lappend pairs p [expr {$xc - 0.7 - $wi}] $pax $pay a  p [expr {$xc + 0.7}] $pay $pax b
    }
    lappend pairs n [expr {2 * $xc - $xn - $wi}] $nay $nax b
    foreach {type x1 g1 g2 in} $pairs {
        set w  [expr {$type eq "n" ? $wn : $wp}]
        set x2 [expr {$x1 + $wi}]
        set yc [expr {$sw + $w - 0.145}]
        set side [expr {$x1 < $xc ? "l" : "r"}]
        rect ${type}diff $x1 $sw $x2 [expr {$sw + $w}]
        foreach cx [list [expr {$x1 + 0.145}] [expr {$x1 + 0.49 + $l}] [expr {$x2 - 0.145}]] \
                net [list x.$side $in y.$side] {
            contact ${type}dc $cx $sw [expr {$sw + $w}]
            mcon_pad $cx $yc
            drop $net $cx $yc
        }
        foreach k {0 1} g [list $g1 $g2] {
            set gl [expr {$x1 + 0.29 + $k * ($l + 0.40)}]
            set gx [expr {$gl + $l / 2.0}]
            rect poly $gl [expr {$sh - 0.085}] [expr {$gl + $l}] [expr {$sw + $w + 0.13}]
            if {$type eq "n" && $lvt} { rect nmoslvt $gl $sw [expr {$gl + $l}] [expr {$sw + $w}] }
            gate_pad $gx $sh
            mcon_pad $gx $sh
            drop $g $gx $sh
        }
    }

    # Every phase line runs the full width of the switch row.  A line that
    # stopped at its last gate would pass under one side's x contact and not
    # its y contact, and couple the phase into x and y unequally.
    foreach net {sn cn sb cb} {
        lappend span($net) [expr {$xn + 0.145}] [expr {2 * $xc - $xn - 0.145}]
    }

    # switch pfet well, tapped down to the driver rail
    if {$wp > 0} {
        set wtop [expr {$sw + $wp}]
        rect nwell [expr {$xc - 0.88 - $wi}] [expr {$sw - 0.25}] [expr {$xc + 0.88 + $wi}] [expr {$wtop + 0.25}]
        rect nsd   [expr {$xc - 0.25}] $sw [expr {$xc + 0.25}] $wtop
        contact nsc $xc $sw $wtop
        mcon_pad $xc [expr {$sw + 0.145}]
        mcon_pad $xc $row(rail)
        wire m1 $xc $row(rail) $xc [expr {$sw + 0.145}] 0.13
    }

    # x and y trade levels: x through m1, y through m3
    drop x.l [expr {$xc - 0.3}] $trk(x.r)
    drop x.r [expr {$xc - 0.3}] $trk(x.l)
    set ya [expr {$xc - 0.85}]
    set yb [expr {$xc + 0.3}]
    set ym [expr {($trk(y.l) + $trk(y.r)) / 2.0}]
    foreach {cx t} [list $ya y.l $yb y.r] {
        via via2 [expr {$cx - 0.14}] [expr {$trk($t) - 0.14}] [expr {$cx + 0.14}] [expr {$trk($t) + 0.14}]
        lappend span($t) $cx
    }
    wire m3 $ya $trk(y.l) $ya $ym 0.15
    wire m3 $ya $ym $yb $ym 0.15
    wire m3 $yb $ym $yb $trk(y.r) 0.15

    # guard ring and ports: a, x, y and vdd west, b east, chop south
    set rx1 [expr {min(-0.6, $xn) - 0.9}]
    set rx2 [expr {max($dx2, 2 * $xc - $xn) + 0.9}]
    set ry2 [expr {$trk(a) + 0.75}]
    ring psd $rx1 $row(ring) $rx2 $ry2
    set ex1 [expr {$rx1 - 0.3}]
    set ex2 [expr {$rx2 + 0.3}]
    # chop leaves through the south side at the west end, away from the
    # signal lines, so that one side of the quad faces the clock
    set xs [expr {$rx1 + 0.6}]
    via via2 [expr {$xs - 0.14}] [expr {$trk(chop) - 0.14}] [expr {$xs + 0.14}] [expr {$trk(chop) + 0.14}]
    lappend span(chop) $xs
    wire m3 $xs $trk(chop) $xs [expr {$row(ring) - 0.9}] 0.15
    pin chop m3 [expr {$xs - 0.15}] [expr {$row(ring) - 1.05}] [expr {$xs + 0.15}] [expr {$row(ring) - 0.75}]

    foreach t {a x.l y.l} { lappend span($t) $ex1 }
    lappend span(b) $ex2
    tracks

    # phase names for extraction
    foreach net {sn cn sb cb} {
        at [lindex $span($net) 0] $trk($net) [lindex $span($net) 0] $trk($net)
        label $net c m2
    }
    foreach {name t x1} [list a a $ex1  x x.l $ex1  y y.l $ex1  b b [expr {$ex2 - 0.54}]] {
        pin $name m2 [expr {$x1 - 0.18}] [expr {$trk($t) - 0.18}] [expr {$x1 + 0.36}] [expr {$trk($t) + 0.18}]
    }
    mcon_pad -0.4 $row(rail)
    pin vdd m1 -0.57 [expr {$row(rail) - 0.2}] -0.2 [expr {$row(rail) + 0.2}]
    rect m1    -0.57 [expr {$row(rail) - 0.2}] -0.2 [expr {$row(rail) + 0.2}]
    pin vss m1 [expr {$rx1 + 1}] [expr {$row(ring) - 0.145}] [expr {$rx1 + 1.5}] [expr {$row(ring) + 0.145}]
    save $cell
}

chopper_cell chopper     $sw_wn  $sw_wp  $sw_l  sn cn sb cb $sw_lvt
chopper_cell chopper_mbb $mbb_wn $mbb_wp $mbb_l cb sb cn sn

# ============================================================================
# Input pair
# ============================================================================
# MPina (A) and MPinb (B) as a cross quad of finger pairs, ABBA over BAAB,
# with a shorted dummy at each row end.  Gate pads face the middle, drains
# and tail face outwards, and a half turn maps A onto B.  The well is tied
# to tail through an n-tap ring; a p-tap ring on vss surrounds it.

# four-finger strip with a dummy at each end; returns the strip's contact
# centres and the dummies' gate centres
proc pfet_row {y w l hy} {
    set xr [expr {4 * $l + 1.45}]
    set cxs {}
    set dummies {}
    set gates {}
    rect pdiff 0 $y $xr [expr {$y + $w}]
    for {set k 0} {$k < 5} {incr k} {
        lappend cxs [expr {$k * ($l + 0.29) + 0.145}]
        contact pdc [lindex $cxs end] $y [expr {$y + $w}]
    }
    for {set k 0} {$k < 4} {incr k} { lappend gates [expr {$k * ($l + 0.29) + 0.29}] }
    foreach x0 [list [expr {-0.56 - $l}] [expr {$xr + 0.56}]] {
        rect pdiff [expr {$x0 - 0.29}] $y [expr {$x0 + $l + 0.29}] [expr {$y + $w}]
        contact pdc [expr {$x0 - 0.145}] $y [expr {$y + $w}]
        contact pdc [expr {$x0 + $l + 0.145}] $y [expr {$y + $w}]
        lappend gates $x0
        lappend dummies [expr {$x0 + $l / 2}]
    }
    foreach gl $gates {
        rect poly $gl [expr {min($y - 0.13, $hy - 0.165)}] [expr {$gl + $l}] [expr {max($y + $w + 0.13, $hy + 0.165)}]
        rect pmoslvt $gl $y [expr {$gl + $l}] [expr {$y + $w}]
    }
    return [list $cxs $dummies]
}

proc input_pair {cell w l} {
    global trk span current
    load $cell
    set current $cell
    array unset span
    set xr [expr {4 * $l + 1.45}]
    set yt [expr {$w + 2.35}]
    set xl -2.9
    set xh [expr {$xr + 2.9}]
    array set trk [list gp [expr {$w + 0.9}]  gn [expr {$w + 1.45}] \
        db.b -0.6  tail.b -1.15  da.b -1.7 \
        da.t [expr {$yt + $w + 0.6}]  tail.t [expr {$yt + $w + 1.15}]  db.t [expr {$yt + $w + 1.7}]]

    # rows: drains and tail drop to the outer tracks, gates to the middle
    foreach row {t b} y [list $yt 0.0] nets {{da tail db tail da} {db tail da tail db}} \
            gates {{gp gn gn gp} {gn gp gp gn}} {
        set hy  [expr {$row eq "t" ? $yt - 0.35 : $w + 0.35}]
        set sdy [expr {$row eq "t" ? $yt + $w - 0.145 : 0.145}]
        lassign [pfet_row $y $w $l $hy] cxs dummies
        foreach dx $dummies xo [list $xl $xh] {
            gate_pad $dx $hy
            wire li $dx $hy $xo $hy
            wire li [expr {$dx - $l / 2 - 0.145}] [expr {$y + $w / 2}] [expr {$dx + $l / 2 + 0.145}] [expr {$y + $w / 2}]
            wire li $dx [expr {$y + $w / 2}] $xo [expr {$y + $w / 2}]
        }
        foreach cx $cxs net $nets {
            mcon_pad $cx $sdy
            drop $net.$row $cx $sdy
        }
        # the rows' pads sit at opposite ends of the 1 um gates
        foreach k {0 1 2 3} net $gates {
            set gl [expr {$k * ($l + 0.29) + 0.29}]
            set hx [expr {$row eq "t" ? $gl + 0.25 : $gl + $l - 0.25}]
            gate_pad $hx $hy
            mcon_pad $hx $hy
            drop $net $hx $hy
        }
    }

    # sides: da west, db east, tail on both
    foreach {net x} [list da.t -1.7  da.b -1.7  db.t [expr {$xr + 1.7}]  db.b [expr {$xr + 1.7}] \
                          tail.t -2.45  tail.b -2.45  tail.t [expr {$xr + 2.45}]  tail.b [expr {$xr + 2.45}]] {
        lappend span($net) $x
        via via2 [expr {$x - 0.14}] [expr {$trk($net) - 0.14}] [expr {$x + 0.14}] [expr {$trk($net) + 0.14}]
    }
    foreach {x net} [list -1.7 da [expr {$xr + 1.7}] db -2.45 tail [expr {$xr + 2.45}] tail] {
        wire m3 $x $trk($net.b) $x $trk($net.t) 0.15
    }

    # well ring on tail, guard ring on vss
    set yl [expr {$trk(da.b) - 0.9}]
    set yh [expr {$trk(db.t) + 0.9}]
    ring nsd $xl $yl $xh $yh
    foreach x [list $xl $xh] {
        foreach t {tail.t tail.b} {
            via via1 [expr {$x - 0.13}] [expr {$trk($t) - 0.13}] [expr {$x + 0.13}] [expr {$trk($t) + 0.13}]
            lappend span($t) $x
        }
    }
    rect nwell [expr {$xl - 0.4}] [expr {$yl - 0.4}] [expr {$xh + 0.4}] [expr {$yh + 0.4}]
    set gx1 [expr {$xl - 1.4}]
    set gx2 [expr {$xh + 1.4}]
    set gy1 [expr {$yl - 1.4}]
    set gy2 [expr {$yh + 1.4}]
    ring psd $gx1 $gy1 $gx2 $gy2

    # ports on m2: gates east, drains and tail west on the upper tracks
    foreach t {da.t tail.t db.t} { lappend span($t) [expr {$gx1 - 0.3}] }
    foreach t {gp gn} { lappend span($t) [expr {$gx2 + 0.3}] }
    tracks
    foreach {name t} {da da.t tail tail.t db db.t} {
        pin $name m2 [expr {$gx1 - 0.48}] [expr {$trk($t) - 0.18}] [expr {$gx1 + 0.2}] [expr {$trk($t) + 0.18}]
    }
    foreach name {gp gn} {
        pin $name m2 [expr {$gx2 - 0.2}] [expr {$trk($name) - 0.18}] [expr {$gx2 + 0.48}] [expr {$trk($name) + 0.18}]
    }
    pin vss  m1 [expr {$gx1 - 0.145}] [expr {$gy1 + 1}] [expr {$gx1 + 0.145}] [expr {$gy1 + 1.5}]
    save $cell
}

input_pair servo_inpair $pair_w $pair_l

# ============================================================================
# Rows, trunks and passives
# ============================================================================
# A row is one or more diffusion islands on a common baseline.  Each source
# or drain contact rises in m1 to its net's m2 track above the row, or on
# to the tap rail beyond the tracks; each gate head falls to its net's
# track below.  m3 trunks join the tracks of different rows, and m4 is kept
# for the spines, the supplies and the capacitor plates.

# tracks above for diffusion nets, then the rail; tracks below for gates
proc row {name rail y w above below} {
    global trk rowdef
    set rowdef($name) [list $y $rail]
    set ty [expr {$y + $w + 0.6}]
    foreach net $above {
        set trk($name.$net) $ty
        set ty [expr {$ty + 0.6}]
    }
    set trk($name.rail) [expr {$ty + 0.2}]
    set ty [expr {$y - 1.0}]
    foreach net $below {
        set trk($name.$net.g) $ty
        set ty [expr {$ty - 0.6}]
    }
}

# tap strip under the rail's m1
proc rail {name tap x1 x2} {
    global trk
    set y   $trk($name.rail)
    set cut [expr {$tap eq "psd" ? "psc" : "nsc"}]
    rect $tap  $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $cut  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect li    $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    rect mcon  [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect m1    $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
}

# Islands of fingers from x: seq alternates diffusion and gate nets, and
# "|" for a gate net ends an island.  A gate on the rail is a dummy, tied
# to the contact before it.  Returns the east end.
proc strip {name kind x w l seq} {
    global rowdef trk ends
    lassign $rowdef($name) y rail
    set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set dc   [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set cg   [expr {max(0.06, (0.6 - $l - 0.17) / 2.0)}]
    set top  [expr {$y + $w}]
    set hy   [expr {$y - 0.4}]

    # islands first, so that contacts and gates land on diffusion
    set cx [expr {$x + 0.145}]
    set x1 $x
    set items {}
    foreach {net gate} [concat $seq {{}}] {
        lappend items c $cx $net
        if {$gate in {"" "|"}} {
            rect $diff $x1 $y [expr {$cx + 0.145}] $top
            set x1 [expr {$cx + 0.545}]
            set cx [expr {$x1 + 0.145}]
            continue
        }
        set gl [expr {$cx + 0.085 + $cg}]
        lappend items g $gl $gate
        set cx [expr {$gl + $l + $cg + 0.085}]
    }

    set last 0
    foreach {what at net} $items {
        if {$what eq "c"} {
            set cy [expr {$top - 0.145}]
            contact $dc $at $y $top
            mcon_pad $at $cy
            if {$net eq $rail} {
                wire m1 $at $cy $at $trk($name.rail) 0.13
            } else {
                drop $name.$net $at $cy
            }
            set last $at
            continue
        }
        set gx [expr {$at + $l / 2.0}]
        rect poly $at [expr {$hy - 0.165}] [expr {$at + $l}] [expr {$top + 0.13}]
        if {$kind eq "plvt"} { rect pmoslvt $at $y [expr {$at + $l}] $top }
        gate_pad $gx $hy
        if {$net eq $rail} {
            wire li $gx $hy $last $hy
            wire li $last $hy $last $y
        } else {
            mcon_pad $gx $hy
            drop $name.$net.g $gx $hy
        }
    }
    lappend ends($name) [expr {$x1 - 0.545}]
    return [expr {$x1 - 0.545}]
}

# m3 trunk at x through the named tracks
proc trunk {x args} {
    global trk span
    set ys {}
    foreach t $args {
        lappend ys $trk($t)
        via via2 [expr {$x - 0.14}] [expr {$trk($t) - 0.14}] [expr {$x + 0.14}] [expr {$trk($t) + 0.14}]
        lappend span($t) $x
    }
    set ys [lsort -real $ys]
    wire m3 $x [lindex $ys 0] $x [lindex $ys end] 0.15
}

# via stack at (x, y) from metal level lo up to hi
proc stack {x y lo hi} {
    foreach k {1 2 3 4} kind {via1 via2 via3 via4} h {0.13 0.14 0.16 0.59} {
        if {$k >= $lo && $k < $hi} { via $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }
    }
    foreach k {2 3 4} layer {m2 m3 m4} {
        if {$k > $lo && $k < $hi} { rect $layer [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    }
}

# subcell with its origin at (x, y); its pin PIN becomes the track INST.PIN
proc put {cell inst x y} {
    global pins trk pinx
    at $x $y $x $y
    getcell $cell child 0 0
    identify $inst
    foreach key [array names pins $cell.*] {
        set name [lindex [split $key .] 1]
        lassign $pins($key) px py
        set trk($inst.$name)  [expr {$py + $y}]
        set pinx($inst.$name) [expr {$px + $x}]
    }
}

# a subcell pin joins its track, which runs on to the trunks
proc tie {track} {
    global pinx span
    lappend span($track) $pinx($track)
}

# MIM capacitor painted whole, because the kit's generator stops at 30 um
# and the Miller capacitors are 47.8 um square: top plate on m4, bottom on m3
proc mim {x y side} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + $side + 0.2}] [expr {$y + $side + 0.2}]
    rect mimcap $x $y [expr {$x + $side}] [expr {$y + $side}]
    rect mimcapcontact [expr {$x + 0.2}] [expr {$y + 0.2}] [expr {$x + $side - 0.2}] [expr {$y + $side - 0.2}]
    rect m4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $side - 0.195}] [expr {$y + $side - 0.195}]
}

# res_high_po segments of length l in series, joined in m1 at alternate
# ends; 0.83 um is the generator's segment pitch, and the heads sit 1.08 um
# inside its bottom and top.  Returns the two free heads as {x y} pairs.
proc poly_res {name x y l n} {
    at $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $l nx $n snake 0 guard 0
    set top [expr {$y + $l + 3.08}]
    set bot [expr {$y + 1.08}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {$x + 0.175 + $i * 0.83}]
        set hy [expr {$i % 2 ? $bot - 0.8 : $top + 0.8}]
        rect m1 [expr {$xa - 0.125}] [expr {$hy - 0.2}] [expr {$xa + 0.955}] [expr {$hy + 0.2}]
    }
    set xe [expr {$x + 0.175 + ($n - 1) * 0.83}]
    return [list [list [expr {$x + 0.175}] [expr {$bot - 0.8}]] [list $xe [expr {$n % 2 ? $top + 0.8 : $bot - 0.8}]]]
}

# ============================================================================
# servo_core
# ============================================================================
load servo_core
set current servo_core
array unset span
array unset trk
array unset pinx

# ----------------------------------------------------------------------------
# Floorplan (um)
# ----------------------------------------------------------------------------
# West of the array the rows stack above a band that holds the three quads
# and the input pair.  chop runs on one line under the band, so that every
# quad turns its drivers to the clock and its signal side to the rows.
# ina and inb come down and up to the input quad at the array's mid-height,
# and intp and intn run on spines between the quad and the array.
set y0      131.4                       ;# array mid-height: the input quad's a and b
set x_in    -42                         ;# input quad
set x_pair  -57.32                      ;# input pair, its gates level with the quad's x and y
set x_sink  -84                         ;# quad between the pair and the NMOS cascodes
set x_load  -106                        ;# quad between the loads and the PMOS cascodes
set y_band  [expr {$y0 - 11.95}]
set y_pair  [expr {$y0 - 7.0}]
set y_mbb   [expr {$y_pair + 12.95 - 13.53}]
set y_chop  114.0
set x_ina   -45.9                       ;# spines, m4
set x_inb   -26.5
set x_intp  -23
set x_intn  -20
set x_row   -170                        ;# west end of the rows
set x_ch    [expr {$x_row - 1.5}]       ;# west channel, m3 at 0.8 um pitch going west
set x_gap   -111                        ;# between them: the Rz pair

put servo_cint   xcint     0       0
put chopper      xchopin   $x_in   $y_band
put servo_inpair xpair     $x_pair $y_pair
put chopper_mbb  xchopsink $x_sink $y_mbb
put chopper_mbb  xchopload $x_load $y_mbb

# ----------------------------------------------------------------------------
# NMOS sinks and cascodes
# ----------------------------------------------------------------------------
# Each row's baseline follows the rail of the row below, with room for the
# gate tracks and the rings between them.

# sinks MNsinka and MNsinkb on cmctl, 4 x 8 um each in ABBA, L 4 um, with
# MNcmdump and MNcmctl at the ends
set y4 136
row r4 vss $y4 8 {cmy da db cmx} {cmdump cmctl}
set e4 [strip r4 n $x_row 8 4 {cmy cmdump vss cmctl da cmctl vss cmctl db cmctl vss cmctl db cmctl vss
    cmctl da cmctl vss cmctl cmx}]

# on vbnc, L 2 um, 16 um fingers: MNdumpcas (3), MNcasn and MNcasp (4 each,
# ABBA), MNcmcas (3) and the replica diode MNcasrep (1)
row r3 vss [expr {$trk(r4.rail) + 4.8}] 16 {cmy ncn s1n s1p ncp cmdump cmctl cmx vbnx vbnc} {vbnc}
set e3 [strip r3 n $x_row 16 2 {cmy vbnc cmdump vbnc cmy vbnc cmdump | ncn vbnc s1n vbnc ncn |
    ncp vbnc s1p vbnc ncp vbnc s1p vbnc ncp | ncn vbnc s1n vbnc ncn | cmctl vbnc cmx vbnc cmctl vbnc cmx |
    vbnx vbnc vbnc}]
set e [expr {max($e3, $e4)}]
foreach r {r4 r3} { rail $r psd [expr {$x_row - 0.5}] [expr {$e + 0.5}] }
ring psd [expr {$x_row - 1.3}] [expr {$y4 - 2.5}] [expr {$e + 1.3}] [expr {$trk(r3.rail) + 1.1}]

# ----------------------------------------------------------------------------
# PMOS cascodes and mirrors, one well on vdd
# ----------------------------------------------------------------------------
# the MPcasref diode (1.2 um); MPcasn and MPcasp on vbpc, 4 x 8 um each in
# ABBA, L 2 um; MPdiv (8 x 7.5 um) and MPcasrep (7.5 um) on ib
set y2 [expr {$trk(r3.rail) + 4.8}]
row r2 vdd $y2 8 {pcn s1n s1p pcp vbpc vbnd vbnc} {vbpc ib}
set e [strip r2 p $x_row 1.2 2 {vdd vbpc vbpc}]
set e [strip r2 p [expr {$e + 2}] 8 2 {pcn vbpc s1n vbpc pcn | pcp vbpc s1p vbpc pcp vbpc s1p vbpc pcp |
    pcn vbpc s1n vbpc pcn}]
set e [strip r2 p [expr {$e + 2}] 7.5 2 {vdd ib vbnd ib vdd ib vbnd ib vdd ib vbnd ib vdd ib vbnd ib vdd}]
set e2 [strip r2 p [expr {$e + 1}] 7.5 2 {vdd ib vbnc}]

# mirrors on ib, L 2 um, 15 um fingers: MPoutp (6), MPloada and MPloadb (2 each)
# and MPoutn (6), mirror-symmetric, a dummy at each end
row r1b vdd [expr {$trk(r2.rail) + 2.2}] 15 {ao_p pla plb ao_n} {ib}
set e [strip r1b p $x_row 15 2 {vdd vdd vdd ib ao_p ib vdd ib ao_p ib vdd ib ao_p ib vdd ib pla ib vdd
    ib plb ib vdd ib ao_n ib vdd ib ao_n ib vdd ib ao_n ib vdd vdd vdd}]

# mirrors on ib: MPcmtail (3), MPcasbias (2), the MPbias diode (4) and MPtail (8)
row r1 vdd [expr {$trk(r1b.rail) + 2.8}] 15 {cmtail vbnm ib tail} {ib}
strip r1 p $x_row 15 2 {cmtail ib vdd ib cmtail ib vdd ib vbnm ib vdd ib ib ib vdd ib ib ib vdd
    ib tail ib vdd ib tail ib vdd ib tail ib vdd ib tail ib vdd}
set e [expr {max($e, $e2)}]
foreach r {r2 r1b r1} { rail $r nsd [expr {$x_row - 0.5}] [expr {$e + 0.5}] }
ring nsd [expr {$x_row - 1.3}] [expr {$y2 - 2.4}] [expr {$e + 1.3}] [expr {$trk(r1.rail) + 0.9}]
rect nwell [expr {$x_row - 1.7}] [expr {$y2 - 2.8}] [expr {$e + 1.7}] [expr {$trk(r1.rail) + 1.3}]

# ----------------------------------------------------------------------------
# Output devices, their replica and the cascode reference sinks
# ----------------------------------------------------------------------------
# MNoutn and MNoutp, 4 x 5 um each in ABBA, L 1 um, a dummy at each end;
# the MNoutrep diode beside them, 2 x 4.5 um; MNcasref and the MNcasbias
# diode, 2 x 5 um each in ABBA, L 2 um
set y5 [expr {$trk(r1.rail) + 5.8}]
row r5 vss $y5 5 {ao_n ao_p vbpc vbnm vbnd} {s1n s1p vbnm vbnd}
set e [strip r5 n $x_row 5 1 {vss vss vss s1n ao_n s1n vss s1p ao_p s1p vss s1p ao_p s1p vss s1n ao_n s1n vss vss vss}]
set e [strip r5 n [expr {$e + 1}] 4.5 1 {vss vbnd vbnd vbnd vss}]
set e [strip r5 n [expr {$e + 2}] 5 2 {vbpc vbnm vss vbnm vbnm vbnm vss vbnm vbpc}]
rail r5 psd [expr {$x_row - 0.5}] [expr {$e + 0.5}]
ring psd [expr {$x_row - 1.3}] [expr {$y5 - 3.4}] [expr {$e + 1.3}] [expr {$trk(r5.rail) + 1.0}]
set y_cc [expr {$trk(r5.rail) + 4.3}]

# ----------------------------------------------------------------------------
# Common-mode pair, low Vt, in its own well on cmtail
# ----------------------------------------------------------------------------
# MPcma and MPcmb, 2 x 3 um each in ABBA, L 1 um
set x_cm [expr {$x_row + 40}]
row cm cmtail 104 3 {cmctl cmdump} {cm vref}
set e [strip cm plvt $x_cm 3 1 {cmctl cm cmtail vref cmdump vref cmtail cm cmctl}]
rail cm nsd [expr {$x_cm - 0.5}] [expr {$e + 0.5}]
ring nsd [expr {$x_cm - 1.6}] 101.6 [expr {$e + 1.1}] 109.8
rect nwell [expr {$x_cm - 2.0}] 101.2 [expr {$e + 1.5}] 110.2
ring psd [expr {$x_cm - 3.4}] 99.8 [expr {$e + 2.9}] 111.6

# ----------------------------------------------------------------------------
# Decoupling of vbnc
# ----------------------------------------------------------------------------
# MNcasdec, 2 x 10 um, L 10 um, a MOS capacitor to vss; its rail joins the
# quads' vss line on m4
row dec vss 101 10 {} {vbnc}
set e [strip dec n -118 10 10 {vss vbnc vss vbnc vss}]
rail dec psd -118.5 [expr {$e + 0.5}]
stack -118.3 $trk(dec.rail) 1 4

# ----------------------------------------------------------------------------
# Park switches and the servo_off inverter
# ----------------------------------------------------------------------------
# intp parks on ina and intn on inb through T-switches whose middle node is
# clamped to vref while the servo runs
row snp vss 143 1 {intp parkp ina vref} {servo_off servo_on}
set e [strip snp n -61 1 0.15 {intp servo_off parkp}]
set e [strip snp n [expr {$e + 1}] 0.42 0.5 {parkp servo_off ina}]
set e [strip snp n [expr {$e + 1}] 0.42 0.15 {vref servo_on parkp}]
rail snp psd -61.5 [expr {$e + 0.5}]
row spp vdd 149.5 1 {intp parkp ina vref} {servo_on servo_off}
set e [strip spp p -61 1 0.15 {intp servo_on parkp}]
set e [strip spp p [expr {$e + 1}] 0.42 0.5 {parkp servo_on ina}]
set e [strip spp p [expr {$e + 1}] 0.42 0.15 {vref servo_off parkp}]
rail spp nsd -61.5 [expr {$e + 0.5}]
rect nwell -62.2 149.0 [expr {$e + 1.2}] [expr {$trk(spp.rail) + 0.45}]

row snn vss 108 1 {servo_on intn parkn inb vref} {servo_off servo_on}
set e [strip snn n -40 0.42 0.15 {servo_on servo_off vss}]
set e [strip snn n [expr {$e + 1}] 0.42 0.15 {vref servo_on parkn}]
set e [strip snn n [expr {$e + 1}] 0.42 0.5 {inb servo_off parkn}]
set e [strip snn n [expr {$e + 1}] 1 0.15 {parkn servo_off intn}]
rail snn psd -42.6 [expr {$e + 0.5}]
row spn vdd 100.5 1 {servo_on intn parkn inb vref} {servo_on servo_off}
set e [strip spn p -40 0.84 0.15 {servo_on servo_off vdd}]
set e [strip spn p [expr {$e + 1}] 0.42 0.15 {vref servo_off parkn}]
set e [strip spn p [expr {$e + 1}] 0.42 0.5 {inb servo_on parkn}]
set e [strip spn p [expr {$e + 1}] 1 0.15 {parkn servo_on intn}]
rail spn nsd -42.6 [expr {$e + 0.5}]
rect nwell -43.3 100.0 [expr {$e + 1.2}] [expr {$trk(spn.rail) + 0.45}]

# ----------------------------------------------------------------------------
# Passives
# ----------------------------------------------------------------------------
# Miller capacitors side by side, the Rz pair between them
mim [expr {$x_gap - 3.5 - 47.8}] $y_cc 47.8
mim [expr {$x_gap + 3.5}] $y_cc 47.8
foreach name {rzp rzn} x [list [expr {$x_gap - 0.9}] [expr {$x_gap + 0.9}]] {
    poly_res $name [expr {$x - 0.175}] [expr {$y5 + 1}] 5 1
}

# common-mode sense network, cm in the middle; the cascode bias divider,
# Rdivt (10 x 8 um) over Rdivb (9 x 8 um) on one strip, tapped at vbnx
lassign [poly_res rcmp  $x_row               62 25 12] rcmp_a rcmp_b
lassign [poly_res rcmn  [expr {$x_row + 12}] 62 25 12] rcmn_a rcmn_b
lassign [poly_res rdiv  [expr {$x_row + 24}] 62 8 19]  rdiv_a rdiv_b
set rdiv_x [expr {$x_row + 24 + 0.175 + 9 * 0.83 + 0.415}]
set x_ccm [expr {$x_row + 44}]
mim $x_ccm 80 12
mim [expr {$x_ccm + 16}] 80 12

# ----------------------------------------------------------------------------
# Lines between subcell pins
# ----------------------------------------------------------------------------
# gp and gn run straight across from the pair to the input quad
foreach {pair quad} {gp x gn y} {
    tie xpair.$pair
    lappend span(xpair.$pair) $pinx(xchopin.$quad)
}

# The folding-node quad takes db on a and da on b, with ncp on x and ncn
# on y: the quad is symmetric under that exchange, and it lets da turn
# straight in while db passes over the quad.
tie xpair.da
lappend span(xpair.da) $pinx(xchopsink.b)
foreach t {xpair.tail xpair.db xchopsink.a xchopsink.x xchopsink.y
           xchopload.a xchopload.b xchopload.x xchopload.y} { tie $t }

# ----------------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------------
set trk(vref.w)    96.4
set trk(off.w)     97.0
set trk(bot.vss)   60.2
set trk(bot.vbnd)  57.8
set trk(bot.vbnx)  60.8
set trk(bot.intn)  58.4
set trk(bot.intp)  59.0
set trk(bot.cm)    59.6
set trk(tail.e)   157.3

# west channel: bias and common-mode nets; cmtail leaves its rings on m2
set trk(cm.cmtail) $trk(cm.rail)
stack [expr {$x_cm + 0.5}] $trk(cm.cmtail) 1 2
lappend span(cm.cmtail) [expr {$x_cm + 0.5}]
set k 0
foreach tracks {
    {r3.cmy r4.cmy}
    {r3.cmx r4.cmx}
    {r3.cmdump r4.cmdump.g cm.cmdump}
    {r3.cmctl r4.cmctl.g cm.cmctl}
    {r3.vbnx bot.vbnx}
    {r2.vbnd r5.vbnd r5.vbnd.g bot.vbnd}
    {r2.vbnc r3.vbnc r3.vbnc.g dec.vbnc.g}
    {r2.vbpc r2.vbpc.g r5.vbpc}
    {r1.vbnm r5.vbnm r5.vbnm.g}
    {r1.cmtail cm.cmtail}
    {r1.ib r1.ib.g r1b.ib.g r2.ib.g}
    {cm.vref.g vref.w}
} {
    trunk [expr {$x_ch - 0.8 * $k}] {*}$tracks
    incr k
}
set x_vdd  [expr {$x_ch - 0.8 * $k}]
set x_vss  [expr {$x_vdd - 0.8}]
set x_west [expr {$x_vss - 2.0}]

# east channel: from the band up to the rows, 1.6 um apart against coupling;
# tail leaves the pair upwards, clear of da and db
foreach {x tracks} {
    -125.2  {xchopload.x r2.pcn}
    -123.6  {xchopload.a r1b.pla}
    -122.0  {xchopload.y r2.pcp}
    -120.4  {tail.e r1.tail}
    -92.4   {xchopload.b r1b.plb}
    -90.4   {xchopsink.x r3.ncp}
    -89.6   {xchopsink.y r3.ncn}
    -87.6   {xchopsink.a xpair.db r4.db}
    -69.4   {xpair.da r4.da}
    -66.2   {xpair.tail tail.e}
} { trunk $x {*}$tracks }

# output side: s1 up to Rz, ao up to the Miller capacitors' bottom plates
set x_s1p [expr {$x_gap - 0.9}]
set x_s1n [expr {$x_gap + 0.9}]
set x_aop [expr {$x_gap - 3.45}]
set x_aon [expr {$x_gap + 3.45}]
trunk $x_s1p r3.s1p r2.s1p r5.s1p.g
trunk $x_s1n r3.s1n r2.s1n r5.s1n.g
trunk $x_aop r1b.ao_p r5.ao_p
trunk $x_aon r1b.ao_n r5.ao_n
foreach x [list $x_aop $x_aon] { wire m3 $x $trk(r5.ao_n) $x [expr {$y_cc + 0.5}] 0.15 }

# Rz: s1 at the foot, z up to the top plate
set y_rz1 [expr {$y5 + 2.08}]
set y_rz2 [expr {$y5 + 9.08}]
foreach x [list $x_s1p $x_s1n] side {-1 1} {
    wire m3 $x $trk(r5.s1p.g) $x $y_rz1 0.15
    stack $x $y_rz1 1 3
    stack $x $y_rz2 1 4
    wire m4 $x $y_rz2 $x [expr {$y_cc + 1}] 0.3
    wire m4 $x [expr {$y_cc + 1}] [expr {$x_gap + $side * 3.8}] [expr {$y_cc + 1}] 0.3
}

# Rlink: one square of m1 from each output to its integrator node
foreach {x y net} [list $x_aop [expr {$trk(r5.rail) + 2.4}] intp  $x_aon [expr {$trk(r5.rail) + 1.4}] intn] {
    stack $x $y 1 3
    wire m1 $x $y [expr {$x + 2.6}] $y 0.5
    at [expr {$x + 0.8}] [expr {$y - 0.5}] [expr {$x + 1.8}] [expr {$y + 0.5}]
    paint rm1
    stack [expr {$x + 2.6}] $y 1 2
    set trk(link.$net) $y
    lappend span(link.$net) [expr {$x + 2.6}]
}

# common-mode network: resistor heads drop to the lines under them, bottom
# plates reach down to theirs, and the top plates join the cm trunk on m4
foreach {net at} [list bot.intp $rcmp_a  bot.cm $rcmp_b  bot.cm $rcmn_a  bot.intn $rcmn_b \
                       bot.vbnd $rdiv_a] {
    drop $net {*}$at
}
drop bot.vbnx $rdiv_x [expr {62 + 0.28}]
lassign $rdiv_b x y
wire m1 $x $y [expr {$x + 0.7}] $y 0.2
drop bot.vss [expr {$x + 0.7}] $y
foreach {x net} [list [expr {$x_ccm + 6}] bot.intp  [expr {$x_ccm + 22}] bot.intn] {
    wire m3 $x 79.9 $x $trk($net) 0.15
    via via2 [expr {$x - 0.14}] [expr {$trk($net) - 0.14}] [expr {$x + 0.14}] [expr {$trk($net) + 0.14}]
    lappend span($net) $x
}
set x [expr {$x_ccm - 2.5}]
trunk $x bot.cm cm.cm.g
stack $x 86 3 4
wire m4 $x 86 [expr {$x_ccm + 17}] 86 0.4

# ----------------------------------------------------------------------------
# Control lines
# ----------------------------------------------------------------------------
# servo_off, servo_on and vref rise beside the input pair from the lower
# switch rows to the upper ones; vref and servo_off continue west
trunk -63.0 off.w spn.servo_off.g snn.servo_off.g snp.servo_off.g spp.servo_off.g
trunk -63.8 spn.servo_on spn.servo_on.g snn.servo_on snn.servo_on.g snp.servo_on.g spp.servo_on.g
trunk -64.6 vref.w spn.vref snn.vref snp.vref spp.vref
trunk -49.0 snp.parkp spp.parkp
trunk -32.8 snn.parkn spn.parkn

# chop: one line under the band, a stub up to each quad
set trk(chop) $y_chop
foreach q {xchopin xchopsink xchopload} {
    set x $pinx($q.chop)
    wire m3 $x $trk($q.chop) $x $y_chop 0.15
    via via2 [expr {$x - 0.14}] [expr {$y_chop - 0.14}] [expr {$x + 0.14}] [expr {$y_chop + 0.14}]
    lappend span(chop) $x
}

# ----------------------------------------------------------------------------
# Spines
# ----------------------------------------------------------------------------
# ina and inb leave the array's buses on m5 and reach the quad on m4
lassign $pins(servo_cint.ina) xb yn
lassign $pins(servo_cint.inb) xb ys
foreach {net x y pin} [list ina $x_ina $yn a  inb $x_inb $ys b] {
    rect m5 [expr {$x - 0.71}] [expr {$y - 0.8}] [expr {$xb + 1}] [expr {$y + 0.8}]
    stack $x $y 4 5
    wire m4 $x $y $x $y0 0.3
    stack $x $y0 2 4
    tie xchopin.$pin
    lappend span(xchopin.$pin) $x
}
foreach t {snp.ina spp.ina} { lappend span($t) $x_ina; stack $x_ina $trk($t) 2 4 }
foreach t {snn.inb spn.inb} { lappend span($t) $x_inb; stack $x_inb $trk($t) 2 4 }

# intp and intn leave the buses on m2 and run the height of the core on m4
foreach {x y y2} [list $x_intp $yn $trk(bot.intp)  $x_intn $ys $trk(link.intn)] {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.75}] [expr {$xb + 1}] [expr {$y + 0.75}]
    stack $x $y 2 4
    wire m4 $x $y $x $y2 0.3
}
foreach t {link.intp snp.intp spp.intp bot.intp} { lappend span($t) $x_intp; stack $x_intp $trk($t) 2 4 }
foreach t {link.intn snn.intn spn.intn bot.intn} { lappend span($t) $x_intn; stack $x_intn $trk($t) 2 4 }

# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
# m3 trunks at the west edge; rails run out to them on m1, the quads and
# the switch rows on m4
foreach r {r2 r1b r1} { wire m1 $x_vdd $trk($r.rail) $x_row $trk($r.rail) 0.2; stack $x_vdd $trk($r.rail) 1 3 }
foreach r {r4 r3 r5} { wire m1 $x_vss $trk($r.rail) $x_row $trk($r.rail) 0.2; stack $x_vss $trk($r.rail) 1 3 }

# quads; the stacks on the guard rings keep clear of the chop stubs
set y_qdd [expr {$y_mbb + 6.35}]
set y_qss [expr {$y_mbb - 0.5}]
foreach {x y lo} [list $x_vdd $y_qdd 3  $pinx(xchopload.vdd) $y_qdd 1  $pinx(xchopsink.vdd) $y_qdd 1] { stack $x $y $lo 4 }
wire m4 $x_vdd $y_qdd $pinx(xchopsink.vdd) $y_qdd 0.3
foreach {x y lo} [list $x_vss $y_qss 3  [expr {$pinx(xchopload.vss) + 2.5}] $y_qss 1 \
                       [expr {$pinx(xchopsink.vss) + 2.5}] $y_qss 1  $pinx(xpair.vss) $y_qss 1] { stack $x $y $lo 4 }
wire m4 $x_vss $y_qss $pinx(xpair.vss) $y_qss 0.3
wire m4 -118.3 $trk(dec.rail) -118.3 $y_qss 0.3

# switch rows; the input quad takes its supplies from the lower rows
foreach {r x} [list spp $x_vdd  snp $x_vss  spn $x_vdd  snn $x_vss] {
    set y  $trk($r.rail)
    set xe [expr {[lindex $ends($r) end] - 0.3}]
    stack $x $y 3 4
    stack $xe $y 1 4
    wire m4 $x $y $xe $y 0.3
}
foreach {r x pin} [list spn $pinx(xchopin.vdd) vdd  snn -36 vss] {
    stack $x $trk($r.rail) 1 3
    wire m1 $x $trk($r.rail) -40 $trk($r.rail) 0.2
    wire m3 $x $trk($r.rail) $x $trk(xchopin.$pin) 0.15
    stack $x $trk(xchopin.$pin) 1 3
}

# common-mode rings, the replica resistor and the trunks' extent
set trk(cm.vss) 99.8
stack $x_vss $trk(cm.vss) 1 3
wire m1 $x_vss $trk(cm.vss) [expr {$x_cm - 3.4}] $trk(cm.vss) 0.145
wire m3 $x_vdd $trk(spn.rail) $x_vdd $trk(r1.rail) 0.15
wire m3 $x_vss $trk(bot.vss) $x_vss $trk(r5.rail) 0.15
lappend span(bot.vss) $x_vss
via via2 [expr {$x_vss - 0.14}] [expr {$trk(bot.vss) - 0.14}] [expr {$x_vss + 0.14}] [expr {$trk(bot.vss) + 0.14}]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
foreach {net t} {chop chop  vref vref.w  servo_off off.w  ib r1b.ib.g} {
    lappend span($t) $x_west
    pin $net m2 $x_west [expr {$trk($t) - 0.18}] [expr {$x_west + 0.5}] [expr {$trk($t) + 0.18}]
}
foreach {net x y} [list vdd $x_vdd $trk(r1.rail)  vss $x_vss $trk(r5.rail)] {
    wire m3 $x $y $x [expr {$y + 2}] 0.15
    pin $net m3 [expr {$x - 0.15}] [expr {$y + 1.5}] [expr {$x + 0.15}] [expr {$y + 2}]
}
foreach {net layer y} [list ina m5 $yn  intp m2 $yn  inb m5 $ys  intn m2 $ys] {
    pin $net $layer [expr {$xb - 2}] [expr {$y - 0.75}] [expr {$xb - 1}] [expr {$y + 0.75}]
}

tracks
save servo_core

# ============================================================================
# Output and checks
# ============================================================================
# Every GDS is written before the first DRC check, because the check loads
# the DRC's own CIF style, whose output lacks derived layers such as RPM.
set cells {servo_cint chopper chopper_mbb servo_inpair servo_core}
writeall force
foreach cell $cells {
    load $cell
    gds write $cell
}
drc style drc(full)
set report [open drc.txt w]
foreach cell $cells {
    load $cell
    select top cell
    drc check
    drc catchup
    puts $report "$cell [drc list count total]"
    foreach {why boxes} [drc listall why] {
        puts $report "    [llength $boxes] x $why, first at [lmap v [lindex $boxes 0] {expr {$v * 0.005}}] um"
    }
}
close $report

foreach cell {chopper chopper_mbb} {
    load $cell
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}
quit -noprompt
