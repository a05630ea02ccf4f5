# ----------------------------------------------------------------------------
# servo_core.tcl  servo_core layout: Cint, chopper quads, input pair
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

# input chopper switches; the amplifier repair may resize them
set sw_wn     0.42      ;# small and balanced for low injection
set sw_wp     0.42      ;# pfet half of each gate, the same size
set sw_l      0.15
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
proc pin  {name layer x1 y1 x2 y2} { at $x1 $y1 $x2 $y2; label $name c $layer; port make }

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
# row and the a, b, x, y lines on top: the switch gates face the phase
# lines and the switch diffusions face the signal lines.  Switch row from
# the west: nfet pair on a, pfet pair on a, pfet pair on b, nfet pair on b,
# a mirror image with a and b swapped.  x and y trade levels at the centre
# so that a and b see both alike.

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

proc chopper_cell {cell wn wp l nax nay pax pay} {
    global trk span row drv_l drv_wn drv_wp nor_wp delay_l
    load $cell
    array unset span
    array set row [list ring -0.5  n 0.6  wn $drv_wn  jog 1.37  head 1.87  p 4.15 \
                        wp,inv $drv_wp  wp,nor $nor_wp  rail 6.35]
    set sh   9.45                       ;# switch gate pads
    set sw   9.83                       ;# switch diffusions
    set top  [expr {$sw + max($wn, $wp)}]
    array set trk [list sn.ch 2.45  cn.ch 3.0  chop 3.55 \
        sn 7.3  cn 7.85  sb 8.4  cb 8.95 \
        a [expr {$top + 0.6}]   b [expr {$top + 0.6}] \
        x.l [expr {$top + 1.15}]  y.r [expr {$top + 1.15}] \
        y.l [expr {$top + 1.7}]   x.r [expr {$top + 1.7}]]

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
    foreach {type x1 g1 g2 in} [list n $xn $nax $nay a \
                                     p [expr {$xc - 0.7 - $wi}] $pax $pay a \
                                     p [expr {$xc + 0.7}] $pay $pax b \
                                     n [expr {2 * $xc - $xn - $wi}] $nay $nax b] {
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
            gate_pad $gx $sh
            mcon_pad $gx $sh
            drop $g $gx $sh
        }
    }

    # switch pfet well, tapped down to the driver rail
    set wtop [expr {$sw + $wp}]
    rect nwell [expr {$xc - 0.88 - $wi}] [expr {$sw - 0.25}] [expr {$xc + 0.88 + $wi}] [expr {$wtop + 0.25}]
    rect nsd   [expr {$xc - 0.25}] $sw [expr {$xc + 0.25}] $wtop
    contact nsc $xc $sw $wtop
    mcon_pad $xc [expr {$sw + 0.145}]
    mcon_pad $xc $row(rail)
    wire m1 $xc $row(rail) $xc [expr {$sw + 0.145}] 0.13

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

    # guard ring and ports: a, x, vdd west; b, y, chop east
    set rx1 [expr {min(-0.6, $xn) - 0.9}]
    set rx2 [expr {max($dx2, 2 * $xc - $xn) + 0.9}]
    set ry2 [expr {$trk(x.r) + 0.75}]
    ring psd $rx1 $row(ring) $rx2 $ry2
    set ex1 [expr {$rx1 - 0.3}]
    set ex2 [expr {$rx2 + 0.3}]
    foreach t {a x.l} { lappend span($t) $ex1 }
    foreach t {b y.r chop} { lappend span($t) $ex2 }
    tracks
    foreach {name t x1} [list a a $ex1  x x.l $ex1  b b [expr {$ex2 - 0.54}] \
                              y y.r [expr {$ex2 - 0.54}]  chop chop [expr {$ex2 - 0.54}]] {
        pin $name m2 [expr {$x1 - 0.18}] [expr {$trk($t) - 0.18}] [expr {$x1 + 0.36}] [expr {$trk($t) + 0.18}]
    }
    mcon_pad -0.4 $row(rail)
    pin vdd m1 -0.57 [expr {$row(rail) - 0.2}] -0.2 [expr {$row(rail) + 0.2}]
    rect m1    -0.57 [expr {$row(rail) - 0.2}] -0.2 [expr {$row(rail) + 0.2}]
    pin vss m1 [expr {$rx1 + 1}] [expr {$row(ring) - 0.145}] [expr {$rx1 + 1.5}] [expr {$row(ring) + 0.145}]
    save $cell
}

chopper_cell chopper     $sw_wn  $sw_wp  $sw_l  sn cn sb cb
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
    global trk span
    load $cell
    array unset span
    set xr [expr {4 * $l + 1.45}]
    set yt [expr {$w + 2.35}]
    set xl -2.9
    set xh [expr {$xr + 2.9}]
    array set trk [list gn [expr {$w + 0.9}]  gp [expr {$w + 1.45}] \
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

    # ports: gates west and east on m2, drains south and north on m3
    lappend span(gp) [expr {$gx1 - 0.3}]
    lappend span(gn) [expr {$gx2 + 0.3}]
    tracks
    pin gp m2 [expr {$gx1 - 0.48}] [expr {$trk(gp) - 0.18}] [expr {$gx1 + 0.2}] [expr {$trk(gp) + 0.18}]
    pin gn m2 [expr {$gx2 - 0.2}] [expr {$trk(gn) - 0.18}] [expr {$gx2 + 0.48}] [expr {$trk(gn) + 0.18}]
    wire m3 -1.7 $trk(da.b) -1.7 [expr {$gy1 - 0.3}] 0.15
    wire m3 [expr {$xr + 1.7}] $trk(db.t) [expr {$xr + 1.7}] [expr {$gy2 + 0.3}] 0.15
    pin da   m3 -1.85 [expr {$gy1 - 0.45}] -1.55 [expr {$gy1 + 0.15}]
    pin db   m3 [expr {$xr + 1.55}] [expr {$gy2 - 0.15}] [expr {$xr + 1.85}] [expr {$gy2 + 0.45}]
    pin tail m1 [expr {$xl - 0.145}] [expr {$yl + 1}] [expr {$xl + 0.145}] [expr {$yl + 1.5}]
    pin vss  m1 [expr {$gx1 - 0.145}] [expr {$gy1 + 1}] [expr {$gx1 + 0.145}] [expr {$gy1 + 1.5}]
    save $cell
}

input_pair servo_inpair $pair_w $pair_l

# ============================================================================
# servo_core floorplan
# ============================================================================
# Placement only: the amplifier, CMFB, servo_off switches and all wiring
# come with the assembly.  The input chopper sits west of the array at its
# mid-height, turned so that a faces the ina bus (north-west) and b the inb
# bus (south-west); the pair sits west of it with gp north and gn south.
proc place {cell name orient cx cy} {
    at 0 0 0 0
    getcell $cell $orient
    identify $name
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$cx - ($x2 - $x1) * 0.0025}]] [format %.3fum [expr {$cy - ($y2 - $y1) * 0.0025}]]
}
load servo_core
place servo_cint   xcint     0    0      0
place chopper      xchopin   90  -235    0
place servo_inpair xpair     90  -265    0
place chopper_mbb  xchopload 0   -300   25
place chopper_mbb  xchopsink 0   -300  -25
save servo_core

# ============================================================================
# Output and checks
# ============================================================================
writeall force
drc style drc(full)
set report [open drc.txt w]
foreach cell {servo_cint chopper chopper_mbb servo_inpair servo_core} {
    load $cell
    select top cell
    gds write $cell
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
