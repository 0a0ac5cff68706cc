# zs_sense layout

namespace eval zs_sense {
    namespace import ::khurel::*
    variable rule
    array set rule {
        licon      0.17
        licon_gate 0.06
        diff_enc   0.06
        tap_enc    0.12
        diff_sp    0.27
        poly_sp    0.21
        poly_end   0.13
        pc_diff    0.19
        pc_pdiff   0.235
        pc_enc_x   0.05
        pc_enc_y   0.08
        li_enc     0.08
        li_sp      0.17
        li_pitch   0.34
        well_pdiff 0.18
        well_ndiff 0.34
        well_tap   0.18
        ptap_well  0.13
        m1_w       0.23
        m1_sp      0.14
        m1_end     0.06
        m1_pad_x   0.13
        m1_pad_y   0.16
        via1       0.26
        m2_pad_x   0.13
        m2_pad_y   0.16
        margin     0.20
        lu_reach   14.0
        grid       0.005
        w_min      0.42
        w_max      5.0
        l_min      0.15
        l_max      1.0
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_diff licon.14, pc_pdiff licon.9 with psdm.5a, li_enc li.5, poly_end poly.8, poly_sp
# poly.2, well_pdiff diff/tap.8, well_ndiff diff/tap.9, well_tap diff/tap.10, ptap_well diff/tap.11, m1_w and
# m1_end met1.4 and met1.5 on a 0.17 um mcon, m1_pad met1.6 (0.083 um2), via1 Magic's via1 with via.4a,
# m2_pad via.5a and met2.5, lu_reach LU.2 (15 um) less a margin.
# The size range is the device grid of the configurations, over which the template is drawn clean.

# Round up to the manufacturing grid
proc zs_sense::up {x} {
    variable rule
    set g $rule(grid)
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

# Offset of a gate contact from its gate's left edge, centred and on the grid
proc zs_sense::padoff {l} {
    variable rule
    set g $rule(grid)
    return [expr {floor(($l - $rule(licon)) / 2.0 / $g + 1e-6) * $g}]
}

# Step between the two gate contacts of a pair. Contacts on gates shorter than the contact's poly pad
# reach past their gates toward each other, so they step one poly space apart there as well as one li space.
proc zs_sense::padstep {l} {
    variable rule
    set c $rule(licon)
    set overhang [expr {max(0.0, [padoff $l] + $c + $rule(pc_enc_x) - $l)}]
    if {$c + 2 * $rule(licon_gate) - 2 * $overhang < $rule(poly_sp) - 1e-6} {
        return [expr {max($rule(li_pitch), $c + 2 * $rule(pc_enc_y) + $rule(poly_sp))}]
    }
    return $rule(li_pitch)
}

# Place a contact column, as many cuts at 0.34 um pitch as fit in h; returns the bottom, top and count
proc zs_sense::cutspan {y0 h} {
    variable rule
    set c $rule(licon)
    set n [expr {max(1, int(floor(($h - 2 * $rule(diff_enc) - $c) / 0.34 + 1e-6)) + 1)}]
    set span [expr {$c + ($n - 1) * 0.34}]
    set yb [up [expr {$y0 + ($h - $span) / 2.0}]]
    return [list $yb [expr {$yb + $span}] $n]
}

# Draw a diffusion with a contact column at each left edge in columns; returns the cut span
proc zs_sense::diffusion {layer contact x0 x1 y0 w columns} {
    variable rule
    set c $rule(licon)
    rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    lassign [cutspan $y0 $w] yb yt n
    foreach x $columns {
        for {set i 0} {$i < $n} {incr i} {
            set y [expr {$yb + $i * 0.34}]
            rect $contact $x $y [expr {$x + $c}] [expr {$y + $c}]
        }
        rect locali $x [expr {$yb - $rule(li_enc)}] [expr {$x + $c}] [expr {$yt + $rule(li_enc)}]
    }
    return [list $yb $yt]
}

# Draw a gate contact with its cut's lower left corner at x y, li running sideways
proc zs_sense::gatecontact {x y} {
    variable rule
    set c $rule(licon)
    rect poly [expr {$x - $rule(pc_enc_x)}] [expr {$y - $rule(pc_enc_y)}] \
        [expr {$x + $c + $rule(pc_enc_x)}] [expr {$y + $c + $rule(pc_enc_y)}]
    rect locali [expr {$x - $rule(li_enc)}] $y [expr {$x + $c + $rule(li_enc)}] [expr {$y + $c}]
    rect pc $x $y [expr {$x + $c}] [expr {$y + $c}]
}

# Drop an mcon at a centre, with an m1 pad when asked
proc zs_sense::drop {cx cy {pad 0}} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    rect locali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    if {$pad} {
        rect metal1 [expr {$cx - $rule(m1_pad_x)}] [expr {$cy - $rule(m1_pad_y)}] \
            [expr {$cx + $rule(m1_pad_x)}] [expr {$cy + $rule(m1_pad_y)}]
    }
}

# Stack mcon, metal1, via1 and metal2 at a centre
proc zs_sense::stack {cx cy} {
    variable rule
    set v [expr {$rule(via1) / 2.0}]
    drop $cx $cy 1
    rect via1 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
    rect metal2 [expr {$cx - $rule(m2_pad_x)}] [expr {$cy - $rule(m2_pad_y)}] \
        [expr {$cx + $rule(m2_pad_x)}] [expr {$cy + $rule(m2_pad_y)}]
}

# Draw a vertical metal1 line between the centres of its end mcons
proc zs_sense::line {x y0 y1} {
    variable rule
    set hw [expr {$rule(m1_w) / 2.0}]
    set reach [expr {$rule(licon) / 2.0 + $rule(m1_end)}]
    rect metal1 [expr {$x - $hw}] [expr {min($y0, $y1) - $reach}] [expr {$x + $hw}] [expr {max($y0, $y1) + $reach}]
}

# Run li sideways from a gate contact's cut at x y to an mcon centred on xto
proc zs_sense::route {x xto y} {
    variable rule
    set c $rule(licon)
    set x0 [expr {min($x - $rule(li_enc), $xto - $c / 2.0)}]
    set x1 [expr {max($x + $c + $rule(li_enc), $xto + $c / 2.0)}]
    rect locali $x0 $y $x1 [expr {$y + $c}]
}

# Draw a tap row under a metal1 rail, a licon and mcon every 0.51 um
proc zs_sense::taprow {tap contact x0 x1 y0 y1 width} {
    variable rule
    set c $rule(licon)
    set yc0 [expr {$y0 + $rule(diff_enc)}]
    set yc1 [expr {$y1 - $rule(diff_enc)}]
    rect $tap $x0 $y0 $x1 $y1
    rect locali $x0 $yc0 $x1 $yc1
    rect metal1 0 $y0 $width $y1
    for {set x [expr {$x0 + $rule(tap_enc)}]} {$x + $c + $rule(tap_enc) <= $x1 + 1e-6} {set x [expr {$x + 0.51}]} {
        rect $contact $x $yc0 [expr {$x + $c}] $yc1
        rect mcon $x $yc0 [expr {$x + $c}] $yc1
    }
}

# Draw a p-tap column rising from the p-tap row, with licons every 0.51 um
proc zs_sense::tapcolumn {x0 y0 y1 ytop} {
    variable rule
    set c $rule(licon)
    set xc0 [expr {$x0 + $rule(diff_enc)}]
    rect psd $x0 $y0 [expr {$xc0 + $c + $rule(diff_enc)}] $ytop
    set last $y1
    for {set y [expr {$y1 + $rule(li_sp)}]} {$y + $c + $rule(tap_enc) <= $ytop + 1e-6} {set y [expr {$y + 0.51}]} {
        rect psc $xc0 $y [expr {$xc0 + $c}] [expr {$y + $c}]
        set last [expr {$y + $c}]
    }
    rect locali $xc0 $y0 [expr {$xc0 + $c}] [expr {$last + $rule(li_enc)}]
}

# Place every edge from the sizes; returns the sizes, positions and box as a dict
proc zs_sense::place {sizes} {
    variable rule
    foreach key {pass_w_um pass_l_um pp_w_um pp_l_um np_w_um np_l_um tail_w_um tail_l_um dzs_w_um dzs_l_um
                 foot_w_um foot_l_um} {
        if {![dict exists $sizes $key]} { error "zs_sense: size $key missing" }
        set value [dict get $sizes $key]
        if {![string is double -strict $value]} { error "zs_sense: size $key is $value, not a number" }
        if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
            error "zs_sense: size $key $value um is off the $rule(grid) um grid"
        }
        set kind [expr {[string match *_w_um $key] ? "w" : "l"}]
        if {$value < $rule(${kind}_min) - 1e-9 || $value > $rule(${kind}_max) + 1e-9} {
            error "zs_sense: size $key $value um is outside $rule(${kind}_min) to $rule(${kind}_max) um"
        }
        set $key $value
    }
    set c $rule(licon)
    set lg $rule(licon_gate)
    set e $rule(diff_enc)
    set half [expr {$c / 2.0}]
    set reach [expr {$rule(li_enc) - $e}]

    # Set the vertical lines as offsets from the centre line: TAIL on it in metal1 under SE in metal2,
    # a VSS spur either side, OUT and OUTB outside every contact column that they serve
    set d [up [expr {$rule(m1_w) + $rule(m1_sp)}]]
    set p [expr {$half + $e + $rule(diff_sp) / 2.0}]
    set lStrip [expr {max($dzs_l_um, $np_l_um, $pp_l_um)}]
    set lRow1 [expr {max($tail_l_um, $foot_l_um)}]
    set t [up [expr {max($d + $rule(m1_w) + $rule(m1_sp), $c + 2 * $lg + $lStrip, $p + $c + 2 * $lg + $pass_l_um)}]]
    set span [expr {1.5 * $c + 2 * $lg + $e}]
    set reachStrip [expr {$span + $lStrip}]
    set reachRow1 [expr {$d + $span + $lRow1}]
    set reachPass [expr {$p + $span + $pass_l_um}]
    # Keep the EQ pin and, mirrored, the SE stack one metal1 space clear of the VSS spurs
    set eqPad [expr {$d + $half + $lg + [padoff $foot_l_um] + $half}]
    set eqPin [up [expr {max($eqPad, $d + $rule(m1_w) / 2.0 + $rule(m1_sp) + $rule(m1_pad_x))}]]

    # Place rows bottom to top: p-tap, MNT and MNF, MND and MNM, MN1 and MN2, MPI and MPIB, MP1 and MP2, n-tap
    set clear [expr {max($rule(pc_diff), $reach + $rule(li_sp))}]
    set padCap [expr {$c + $rule(pc_enc_y) + $rule(poly_sp) + $rule(poly_end)}]
    set yT0 $rule(ptap_well)
    set yT1 [expr {$yT0 + $c + 2 * $e}]
    set yN1 [expr {$yT1 + $rule(diff_sp)}]
    set n1top [expr {$yN1 + max($tail_w_um, $foot_w_um)}]
    set ySE [expr {$n1top + $clear}]
    set yX [expr {$ySE + $rule(li_pitch)}]
    set yEQ [expr {$yX + $rule(li_pitch)}]
    set yN2 [expr {$yEQ + max($padCap, $c + $rule(li_sp) + $reach)}]
    set n2top [expr {$yN2 + $dzs_w_um}]
    set yMND [expr {$n2top + $clear}]
    set yMNM [expr {$yMND + [padstep $dzs_l_um]}]
    set yN3 [expr {$yMNM + max($padCap, $c + $rule(li_sp) + $reach)}]
    set n3top [expr {$yN3 + $np_w_um}]
    set yMN1 [expr {$n3top + $clear}]
    set yMN2 [expr {$yMN1 + [padstep $np_l_um]}]
    # Keep the SE bar one poly space above the MN2 contact's pad
    set yPASS [expr {$yMN2 + $c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yP1 [expr {max($yPASS + $c + $rule(pc_pdiff), $n3top + $rule(well_ndiff) + $rule(well_pdiff))}]
    set yWell [expr {$yP1 - $rule(well_pdiff)}]
    set p1top [expr {$yP1 + $pass_w_um}]
    # Keep the MP1 contact's pad one poly space above the pass gates' end caps
    set yMP1 [expr {$p1top + max($rule(pc_pdiff), $rule(poly_end) + $rule(poly_sp) + $rule(pc_enc_y))}]
    set yMP2 [expr {$yMP1 + [padstep $pp_l_um]}]
    set yP2 [expr {$yMP2 + $c + max($rule(pc_pdiff), $rule(li_sp) + $reach)}]
    set p2top [expr {$yP2 + $pp_w_um}]
    set yS0 [expr {$p2top + $rule(diff_sp)}]
    set yS1 [expr {$yS0 + $c + 2 * $e}]
    set height [format %.3f [up [expr {$yS1 + $rule(well_tap)}]]]
    set pitch $height

    # Run p-tap columns up both sides when MN1 and MN2 lie beyond latch-up reach of the p-tap row
    set sideTaps [expr {$n3top - $yT1 > $rule(lu_reach)}]
    set halfWidth [expr {max($t + $rule(m1_w) / 2.0, $reachStrip, $reachRow1, $reachPass, $eqPin + $rule(m1_pad_x))}]
    if {$sideTaps} {
        set tapIn [up [expr {max($t + $half + $rule(li_sp) - $e, $eqPin + $half + $rule(li_sp) - $e,
                                 $reachStrip + $rule(diff_sp), $reachRow1 + $rule(diff_sp))}]]
        set halfWidth [expr {max($halfWidth, $tapIn + $c + 2 * $e)}]
    }
    set xc [up [expr {$halfWidth + $rule(margin)}]]
    set width [format %.3f [expr {2 * $xc}]]

    # Place contact columns (left edges) and gates (left edges) left to right
    set sL [expr {$xc - $half}]
    foreach {row l} [list DZS $dzs_l_um NP $np_l_um PP $pp_l_um] {
        set g1$row [expr {$sL - $lg - $l}]
        set a$row [expr {[set g1$row] - $lg - $c}]
        set g2$row [expr {$xc + $half + $lg}]
        set b$row [expr {[set g2$row] + $l + $lg}]
    }
    set tailCol [expr {$xc - $d - $half}]
    set gMNT [expr {$tailCol - $lg - $tail_l_um}]
    set vssLeft [expr {$gMNT - $lg - $c}]
    set xCol [expr {$xc + $d - $half}]
    set gMNF [expr {$xCol + $c + $lg}]
    set vssRight [expr {$gMNF + $foot_l_um + $lg}]
    set inpCol [expr {$xc - $p - $half}]
    set gMPI [expr {$inpCol - $lg - $pass_l_um}]
    set outCol [expr {$gMPI - $lg - $c}]
    set innCol [expr {$xc + $p - $half}]
    set gMPIB [expr {$innCol + $c + $lg}]
    set outbCol [expr {$gMPIB + $pass_l_um + $lg}]
    set xOUT [expr {$xc - $t}]
    set xOUTB [expr {$xc + $t}]
    set xVSS [expr {$xc + $d}]
    set xEQ [expr {$xc + $eqPin}]
    set xSE [expr {$xc - $eqPin}]

    set placed [dict create]
    foreach name [info locals] {
        if {$name ni {sizes placed key value kind rule row l}} { dict set placed $name [set $name] }
    }
    return $placed
}

proc zs_sense::draw {sizes} {
    variable rule
    set placed [place $sizes]
    dict with placed {}

    # Draw the taps and the n-well
    set xt0 $rule(margin)
    set xt1 [expr {$width - $rule(margin)}]
    taprow psd psc $xt0 $xt1 $yT0 $yT1 $width
    rect nwell 0 $yWell $width $height
    taprow nsd nsc $xt0 $xt1 $yS0 $yS1 $width
    if {$sideTaps} {
        set ytop [expr {$yWell - $rule(ptap_well)}]
        tapcolumn [expr {$xc - $tapIn - $c - 2 * $e}] $yT0 $yT1 $ytop
        tapcolumn [expr {$xc + $tapIn}] $yT0 $yT1 $ytop
    }

    # Draw MNT (VSS SE TAIL) and MNF (X EQ VSS)
    set sT [diffusion ndiff ndc [expr {$vssLeft - $e}] [expr {$tailCol + $c + $e}] $yN1 $tail_w_um \
                [list $vssLeft $tailCol]]
    set sF [diffusion ndiff ndc [expr {$xCol - $e}] [expr {$vssRight + $c + $e}] $yN1 $foot_w_um \
                [list $xCol $vssRight]]
    rect poly $gMNT [expr {$yN1 - $rule(poly_end)}] [expr {$gMNT + $tail_l_um}] $ySE
    rect poly $gMNF [expr {$yN1 - $rule(poly_end)}] [expr {$gMNF + $foot_l_um}] $yEQ
    foreach {col cuts} [list $vssLeft $sT $vssRight $sF] {
        rect locali $col [expr {$yT1 - $e}] [expr {$col + $c}] [lindex $cuts 0]
    }

    # Draw MND (OUT OUTB X) and MNM (X VSS OUTB)
    set sD [diffusion ndiff ndc [expr {$aDZS - $e}] [expr {$bDZS + $c + $e}] $yN2 $dzs_w_um [list $aDZS $sL $bDZS]]
    rect poly $g1DZS [expr {$yN2 - $rule(poly_end)}] [expr {$g1DZS + $dzs_l_um}] $yMND
    rect poly $g2DZS [expr {$yN2 - $rule(poly_end)}] [expr {$g2DZS + $dzs_l_um}] $yMNM

    # Draw MN1 (OUT OUTB TAIL) and MN2 (TAIL OUT OUTB)
    set sN [diffusion ndiff ndc [expr {$aNP - $e}] [expr {$bNP + $c + $e}] $yN3 $np_w_um [list $aNP $sL $bNP]]
    rect poly $g1NP [expr {$yN3 - $rule(poly_end)}] [expr {$g1NP + $np_l_um}] $yMN1
    rect poly $g2NP [expr {$yN3 - $rule(poly_end)}] [expr {$g2NP + $np_l_um}] $yMN2

    # Draw MPI (OUT SE INP) and MPIB (INN SE OUTB), their gates joined by the SE bar
    set sP [diffusion pdiff pdc [expr {$outCol - $e}] [expr {$inpCol + $c + $e}] $yP1 $pass_w_um \
                [list $outCol $inpCol]]
    diffusion pdiff pdc [expr {$innCol - $e}] [expr {$outbCol + $c + $e}] $yP1 $pass_w_um [list $innCol $outbCol]
    set barTop [expr {$yPASS + $c + $rule(pc_enc_y)}]
    foreach g [list $gMPI $gMPIB] {
        rect poly $g $barTop [expr {$g + $pass_l_um}] [expr {$p1top + $rule(poly_end)}]
    }
    rect poly $gMPI [expr {$yPASS - $rule(pc_enc_y)}] [expr {$gMPIB + $pass_l_um}] $barTop

    # Draw MP1 (OUT OUTB VDD) and MP2 (VDD OUT OUTB)
    set sQ [diffusion pdiff pdc [expr {$aPP - $e}] [expr {$bPP + $c + $e}] $yP2 $pp_w_um [list $aPP $sL $bPP]]
    rect poly $g1PP $yMP1 [expr {$g1PP + $pp_l_um}] [expr {$p2top + $rule(poly_end)}]
    rect poly $g2PP $yMP2 [expr {$g2PP + $pp_l_um}] [expr {$p2top + $rule(poly_end)}]
    rect locali $sL [lindex $sQ 1] [expr {$sL + $c}] [expr {$yS1 - $e}]

    # Contact the gates
    set pcMNT [expr {$gMNT + [padoff $tail_l_um]}]
    set pcMNF [expr {$gMNF + [padoff $foot_l_um]}]
    set pcMND [expr {$g1DZS + [padoff $dzs_l_um]}]
    set pcMNM [expr {$g2DZS + $dzs_l_um - [padoff $dzs_l_um] - $c}]
    set pcMN1 [expr {$g1NP + [padoff $np_l_um]}]
    set pcMN2 [expr {$g2NP + $np_l_um - [padoff $np_l_um] - $c}]
    set pcMP1 [expr {$g1PP + [padoff $pp_l_um]}]
    set pcMP2 [expr {$g2PP + $pp_l_um - [padoff $pp_l_um] - $c}]
    set pcSE [expr {$xc - $half}]
    foreach {x y} [list $pcMNT $ySE $pcMNF $yEQ $pcMND $yMND $pcMNM $yMNM $pcMN1 $yMN1 $pcMN2 $yMN2 \
                       $pcSE $yPASS $pcMP1 $yMP1 $pcMP2 $yMP2] {
        gatecontact $x $y
    }

    # Route the gates to their lines
    set h [expr {$c / 2.0}]
    foreach {x xto y} [list $pcMND $xOUTB $yMND $pcMN1 $xOUTB $yMN1 $pcMP1 $xOUTB $yMP1 $pcMN2 $xOUT $yMN2 \
                           $pcMP2 $xOUT $yMP2 $pcMNM $xVSS $yMNM $pcMNT $xSE $ySE $pcMNF $xEQ $yEQ] {
        route $x $xto $y
    }
    foreach {x y} [list $xOUTB $yMND $xOUTB $yMN1 $xOUTB $yMP1 $xOUT $yMN2 $xOUT $yMP2 $xVSS $yMNM] {
        drop $x [expr {$y + $h}]
    }
    drop $xEQ [expr {$yEQ + $h}] 1

    # Carry SE from MNT up to the pass gates in metal2
    set cySE0 [expr {$ySE + $h}]
    set cySE1 [expr {$yPASS + $h}]
    stack $xSE $cySE0
    stack $xc $cySE1
    rect metal2 [expr {$xSE - $rule(m2_pad_x)}] [expr {$cySE0 - $rule(m2_pad_y)}] \
        [expr {$xc + $rule(m2_pad_x)}] [expr {$cySE0 + $rule(m2_pad_y)}]
    rect metal2 [expr {$xc - $rule(m2_pad_x)}] [expr {$cySE0 - $rule(m2_pad_y)}] \
        [expr {$xc + $rule(m2_pad_x)}] [expr {$cySE1 + $rule(m2_pad_y)}]

    # Join X from MNF up to the MND and MNM source
    rect locali $xCol [lindex $sF 1] [expr {$xCol + $c}] [expr {$yX + $c}]
    rect locali $sL $yX [expr {$xCol + $c}] [expr {$yX + $c}]
    rect locali $sL $yX [expr {$sL + $c}] [lindex $sD 0]

    # Join TAIL from MNT up to the MN1 and MN2 source on the centre line
    set cyT [expr {([lindex $sT 0] + [lindex $sT 1]) / 2.0}]
    set cyN [expr {([lindex $sN 0] + [lindex $sN 1]) / 2.0}]
    rect locali $tailCol [expr {$cyT - $h}] [expr {$xc + $h}] [expr {$cyT + $h}]
    drop $xc $cyT
    drop $xc $cyN

    # Bring the drains out to OUT and OUTB
    set cyD [expr {([lindex $sD 0] + [lindex $sD 1]) / 2.0}]
    set cyP [expr {([lindex $sP 0] + [lindex $sP 1]) / 2.0}]
    set cyQ [expr {([lindex $sQ 0] + [lindex $sQ 1]) / 2.0}]
    foreach {left right cy} [list $aDZS $bDZS $cyD $aNP $bNP $cyN $outCol $outbCol $cyP $aPP $bPP $cyQ] {
        rect locali [expr {$xOUT - $h}] [expr {$cy - $h}] [expr {$left + $c}] [expr {$cy + $h}]
        rect locali $right [expr {$cy - $h}] [expr {$xOUTB + $h}] [expr {$cy + $h}]
        drop $xOUT $cy
        drop $xOUTB $cy
    }

    # Draw the metal1 lines
    line $xOUT $cyD $cyQ
    line $xOUTB $cyD $cyQ
    line $xc $cyT $cyN

    # Run a VSS spur up to MNM's gate and mirror it on the left, so MND and MNM see the same metal
    foreach x [list $xVSS [expr {$xc - $d}]] {
        rect metal1 [expr {$x - $rule(m1_w) / 2.0}] $yT0 [expr {$x + $rule(m1_w) / 2.0}] \
            [expr {$yMNM + $c + $rule(m1_end)}]
    }

    # Bring INP and INN up to metal1
    drop [expr {$xc - $p}] $cyP 1
    drop [expr {$xc + $p}] $cyP 1

    # Label the ports in order
    set q 0.07
    pin INP metal1 [expr {$xc - $p - $q}] [expr {$cyP - $q}] [expr {$xc - $p + $q}] [expr {$cyP + $q}] 1
    pin INN metal1 [expr {$xc + $p - $q}] [expr {$cyP - $q}] [expr {$xc + $p + $q}] [expr {$cyP + $q}] 2
    set cySE [expr {($yN2 + $n2top) / 2.0}]
    pin SE metal2 [expr {$xc - $q}] [expr {$cySE - $q}] [expr {$xc + $q}] [expr {$cySE + $q}] 3
    set cyEQ [expr {$yEQ + $h}]
    pin EQ metal1 [expr {$xEQ - $q}] [expr {$cyEQ - $q}] [expr {$xEQ + $q}] [expr {$cyEQ + $q}] 4
    pin OUT metal1 [expr {$xOUT - $q}] [expr {$cyN - $q}] [expr {$xOUT + $q}] [expr {$cyN + $q}] 5
    pin OUTB metal1 [expr {$xOUTB - $q}] [expr {$cyN - $q}] [expr {$xOUTB + $q}] [expr {$cyN + $q}] 6
    set cyS [expr {($yS0 + $yS1) / 2.0}]
    pin VDD metal1 0.02 [expr {$cyS - $q}] 0.16 [expr {$cyS + $q}] 7
    set cyT0 [expr {($yT0 + $yT1) / 2.0}]
    pin VSS metal1 0.02 [expr {$cyT0 - $q}] 0.16 [expr {$cyT0 + $q}] 8

    # Name the inner nets for probes
    foreach {name x y} [list TAIL $xc $cyT X $xc [expr {$yX + $h}]] {
        box [nm [expr {$x - $q}]] [nm [expr {$y - $q}]] [nm [expr {$x + $q}]] [nm [expr {$y + $q}]]
        label $name c locali
    }

    box 0 0 [nm $width] [nm $height]
    property FIXED_BBOX "0 0 [nm $width] [nm $height]"
    return [list $width $height]
}
