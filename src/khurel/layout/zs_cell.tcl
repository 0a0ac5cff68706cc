# zs_cell layout

namespace eval zs_cell {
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
        well_pdiff 0.18
        well_tap   0.18
        ptap_well  0.13
        m1_pad_x   0.13
        m1_pad_y   0.16
        m2_w       0.14
        m2_sp      0.14
        margin     0.20
        grid       0.005
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_diff licon.14, pc_pdiff licon.9 with psdm.5a, li_enc li.5, m1_pad m1.4 and m1.5 with
# via.4a and via.5a

# Round up to the manufacturing grid
proc zs_cell::up {x} {
    variable rule
    set g $rule(grid)
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

# Place a contact column, as many cuts at 0.34 um pitch as fit in h; returns the bottom, top and count
proc zs_cell::cutspan {y0 h} {
    variable rule
    set c $rule(licon)
    set n [expr {max(1, int(floor(($h - 2 * 0.06 - $c) / 0.34 + 1e-6)) + 1)}]
    set span [expr {$c + ($n - 1) * 0.34}]
    set yb [up [expr {$y0 + ($h - $span) / 2.0}]]
    return [list $yb [expr {$yb + $span}] $n]
}

# Draw a contact column
proc zs_cell::cuts {layer x y0 h} {
    variable rule
    set c $rule(licon)
    lassign [cutspan $y0 $h] yb top n
    set span [expr {$top - $yb}]
    for {set i 0} {$i < $n} {incr i} {
        set y [expr {$yb + $i * 0.34}]
        rect $layer $x $y [expr {$x + $c}] [expr {$y + $c}]
    }
    # Cover the cuts with li
    rect locali $x [expr {$yb - $rule(li_enc)}] [expr {$x + $c}] [expr {$yb + $span + $rule(li_enc)}]
    return [list $yb [expr {$yb + $span}]]
}

# Draw a poly contact at the cut's lower left corner
proc zs_cell::polycontact {x y} {
    variable rule
    set c $rule(licon)
    rect poly [expr {$x - $rule(pc_enc_x)}] [expr {$y - $rule(pc_enc_y)}] \
        [expr {$x + $c + $rule(pc_enc_x)}] [expr {$y + $c + $rule(pc_enc_y)}]
    rect locali $x [expr {$y - $rule(li_enc)}] [expr {$x + $c}] [expr {$y + $c + $rule(li_enc)}]
    rect pc $x $y [expr {$x + $c}] [expr {$y + $c}]
}

# Stack mcon and metal1 on li at a centre, with via1 and metal2 too when asked
proc zs_cell::stack {cx cy {via 0}} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    rect metal1 [expr {$cx - $rule(m1_pad_x)}] [expr {$cy - $rule(m1_pad_y)}] \
        [expr {$cx + $rule(m1_pad_x)}] [expr {$cy + $rule(m1_pad_y)}]
    rect locali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    if {$via} {
        rect metal2 [expr {$cx - $rule(m1_pad_x)}] [expr {$cy - $rule(m1_pad_y)}] \
            [expr {$cx + $rule(m1_pad_x)}] [expr {$cy + $rule(m1_pad_y)}]
        rect via1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    }
}

# Draw a tap row under a metal1 rail, a licon and mcon every 0.51 um
proc zs_cell::taprow {tap contact x0 x1 y0 y1 width} {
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

# Place every edge from the sizes; returns the sizes, positions and box as a dict
proc zs_cell::place {sizes} {
    variable rule
    foreach key {pd_w_um pd_l_um pu_w_um pu_l_um wa_w_um wa_l_um ra_w_um ra_l_um} {
        if {![dict exists $sizes $key]} { error "zs_cell: size $key missing" }
        set $key [dict get $sizes $key]
    }

    # Hold the template: one poly strip gates each inverter, and the n row steps down from pull-down to access
    if {abs($pd_l_um - $pu_l_um) > 1e-9} {
        error "zs_cell: pull-down and pull-up share one gate length, not $pd_l_um and $pu_l_um um"
    }
    if {$wa_w_um > $pd_w_um + 1e-9} {
        error "zs_cell: write access $wa_w_um um is wider than the pull-down $pd_w_um um"
    }
    set c $rule(licon)
    set lg $rule(licon_gate)
    set lA [expr {max($pd_l_um, $pu_l_um)}]
    set lmin [expr {min($pd_l_um, $pu_l_um)}]
    set wN [expr {max($pd_w_um, $wa_w_um)}]
    # Offset of a cross-coupling poly contact from its gate's left edge, and the gap between the Q (QB)
    # contact and the inner gate that keeps the other node's li branch one li space (li.3) away.
    set pcoff [expr {floor(($lmin - $c) / 2.0 / $rule(grid)) * $rule(grid)}]
    set gin [up [expr {max($lg, $rule(li_sp) - $pcoff, $rule(li_sp) + $c + $pcoff - $lA)}]]

    # Place the n row left to right
    set x0 $rule(margin)
    set xWBL [expr {$x0 + $rule(diff_enc)}]
    # Step the n row where write access and pull-down widths differ. The step keeps poly.4 (0.075) from
    # the narrower gate's end cap and the wide part's cuts licon.5c beyond it.
    set jog [expr {abs($wa_w_um - $pd_w_um) > 1e-9 ? 0.075 : 0.0}]
    set lgJ [up [expr {max($lg, $jog > 0 ? $jog + $rule(diff_enc) : 0)}]]
    set gin [up [expr {max($gin, $lgJ)}]]
    set gx0 [expr {$xWBL + $c + $lg}]
    set xQ [expr {$gx0 + $wa_l_um + $lgJ}]
    set gx1 [expr {$xQ + $c + $gin}]
    set xV [expr {$gx1 + $lA + $lg}]
    set gx2 [expr {$xV + $c + $lg}]
    set xQB [expr {$gx2 + $lA + $gin}]
    set gx3 [expr {$xQB + $c + $lgJ}]
    set xWBLB [expr {$gx3 + $wa_l_um + $lg}]
    set xNend [expr {$xWBLB + $c + $rule(diff_enc)}]
    # Place N5 right of QB, then its RBL contact and the RBL bitline
    set g5 [expr {$xQB + $c + $lg}]
    set xRBL [expr {$g5 + $ra_l_um + $lg}]
    set x5end [expr {$xRBL + $c + $rule(diff_enc)}]
    set cWBL [expr {$xWBL + $c / 2.0}]
    set cWBLB [expr {$xWBLB + $c / 2.0}]
    set cRBLbit [up [expr {max($cWBLB, $xRBL + $c / 2.0) + 2 * $rule(m1_pad_x) + $rule(m2_sp)}]]
    set width [up [expr {max($xNend, $x5end, $cRBLbit + $rule(m1_pad_x)) + $rule(margin)}]]

    # Place rows bottom to top, the p-tap row centred on y = 0
    set yT1 [expr {($c + 2 * $rule(diff_enc)) / 2.0}]
    set yT0 [expr {-$yT1}]
    # Keep the RWL poly contact licon.9 from the p-tap and its m1 pad met1.2 from the VSS rail
    set yRpc [up [expr {$yT1 + max($rule(pc_pdiff), 0.14 + $rule(m1_pad_y) - $c / 2.0)}]]
    # Keep N5 licon.14, poly to diff and li.3 above the RWL pad, counting every cut of a wide N5
    set r5off [lindex [cutspan 0 $ra_w_um] 0]
    set y5b [up [expr {max($yRpc + $c + $rule(pc_diff), $yRpc + $c + $rule(pc_enc_y) + 0.075,
                           $yRpc + $c + 2 * $rule(li_enc) + $rule(li_sp) - $r5off)}]]
    set y5t [expr {$y5b + $ra_w_um}]
    set yW [up [expr {$y5t + $rule(poly_end) + $rule(poly_sp) + ($rule(pc_enc_y) + ($c - 0.15) / 2.0)}]]
    set yWpc [expr {$yW - ($c - 0.15) / 2.0}]
    set yN0 [up [expr {$yWpc + $c + $rule(pc_enc_y) + $rule(poly_sp) + $rule(poly_end)}]]
    set yNt [expr {$yN0 + $wN}]
    # Keep the QB poly contact's li one li space (li.3) from the corner of the VSS column's cut cover, which
    # comes within reach when the n row is narrow
    set nVtop [lindex [cutspan $yN0 $wN] 1]
    set y1 [up [expr {max($yNt + $rule(pc_diff), $nVtop + 2 * $rule(li_enc) + $rule(li_sp))}]]
    set y2 [expr {$y1 + $c + 2 * $rule(li_enc) + $rule(li_sp)}]
    # Keep the VDD column's cut cover one li space above the Q poly contact's li, which it reaches when the p
    # row is just wide enough for one more cut
    set pVoff [lindex [cutspan 0 $pu_w_um] 0]
    set yP0 [up [expr {max($y2 + $c + $rule(pc_pdiff), $y2 + $c + 2 * $rule(li_enc) + $rule(li_sp) - $pVoff)}]]
    set yPt [expr {$yP0 + $pu_w_um}]
    set yS0 [expr {$yPt + $rule(diff_sp)}]
    set yS1 [expr {$yS0 + $c + 2 * $rule(diff_enc)}]
    set yWell0 [expr {$yP0 - $rule(well_pdiff)}]
    set pitch [expr {($yS0 + $yS1) / 2.0}]
    set height [up [expr {$yS1 + $rule(well_tap)}]]

    set placed [dict create]
    foreach name [info locals] {
        if {$name ni {sizes placed key rule}} { dict set placed $name [set $name] }
    }
    return $placed
}

proc zs_cell::draw {sizes} {
    variable rule
    set placed [place $sizes]
    dict with placed {}
    set c $rule(licon)

    # Draw the p-tap, the n-well and the n-tap
    set xt0 $rule(margin)
    set xt1 [expr {$width - $rule(margin)}]
    taprow psd psc $xt0 $xt1 $yT0 $yT1 $width
    rect nwell 0 $yWell0 $width $height
    taprow nsd nsc $xt0 $xt1 $yS0 $yS1 $width

    # Draw the n row WBL N3 Q N1 VSS N2 QB N4 WBLB
    set wlo [expr {min($wa_w_um, $pd_w_um)}]
    rect ndiff [expr {$xWBL - $rule(diff_enc)}] $yN0 $xNend [expr {$yN0 + $wlo}]
    if {$pd_w_um > $wa_w_um} {
        rect ndiff [expr {$gx0 + $wa_l_um + $jog}] $yN0 [expr {$gx3 - $jog}] $yNt
    } elseif {$wa_w_um > $pd_w_um} {
        rect ndiff [expr {$xWBL - $rule(diff_enc)}] $yN0 [expr {$gx1 - $jog}] $yNt
        rect ndiff [expr {$gx2 + $pd_l_um + $jog}] $yN0 $xNend $yNt
    }
    set nWBL [cuts ndc $xWBL $yN0 $wa_w_um]
    set nQ [cuts ndc $xQ $yN0 $wN]
    set nV [cuts ndc $xV $yN0 $wN]
    set nQB [cuts ndc $xQB $yN0 $wN]
    set nWBLB [cuts ndc $xWBLB $yN0 $wa_w_um]

    # Draw the p row Q P1 VDD P2 QB
    rect pdiff [expr {$xQ - $rule(diff_enc)}] $yP0 [expr {$xQB + $c + $rule(diff_enc)}] $yPt
    set pQ [cuts pdc $xQ $yP0 $pu_w_um]
    set pV [cuts pdc $xV $yP0 $pu_w_um]
    set pQB [cuts pdc $xQB $yP0 $pu_w_um]

    # Draw the latch gates, poly A (node QB) and poly B (node Q)
    set ytop [expr {$yPt + $rule(poly_end)}]
    set ybot [expr {$yN0 - $rule(poly_end)}]
    rect poly $gx1 $ybot [expr {$gx1 + $pd_l_um}] $yNt
    rect poly $gx1 $yNt [expr {$gx1 + $lmin}] $yP0
    rect poly $gx1 $yP0 [expr {$gx1 + $pu_l_um}] $ytop
    rect poly $gx2 $ybot [expr {$gx2 + $pd_l_um}] $yNt
    rect poly $gx2 $yNt [expr {$gx2 + $lmin}] $yP0
    rect poly $gx2 $yP0 [expr {$gx2 + $pu_l_um}] $ytop
    set pcA [expr {$gx1 + $pcoff}]
    set pcB [expr {$gx2 + $pcoff}]
    polycontact $pcA $y1
    polycontact $pcB $y2

    # Wire the storage nodes in li, QB on down to N5
    rect locali $xQ [lindex $nQ 0] [expr {$xQ + $c}] [lindex $pQ 1]
    rect locali $xQ $y2 [expr {$pcB + $c}] [expr {$y2 + $c}]
    rect locali $xQB [expr {$y5b + ($ra_w_um - $c) / 2.0}] [expr {$xQB + $c}] [lindex $pQB 1]
    rect locali $pcA $y1 [expr {$xQB + $c}] [expr {$y1 + $c}]
    # Tie the VSS and VDD columns to the taps
    rect locali $xV [expr {$yT0 + $rule(diff_enc)}] [expr {$xV + $c}] [lindex $nV 1]
    rect locali $xV [lindex $pV 0] [expr {$xV + $c}] [expr {$yS1 - $rule(diff_enc)}]

    # Join the N3 and N4 gates for WWL
    set yWt [expr {$yW + 0.15}]
    rect poly $gx0 $yW [expr {$gx0 + $wa_l_um}] [expr {$yN0 + $wa_w_um + $rule(poly_end)}]
    rect poly $gx3 $yW [expr {$gx3 + $wa_l_um}] [expr {$yN0 + $wa_w_um + $rule(poly_end)}]
    rect poly $gx0 $yW [expr {$gx3 + $wa_l_um}] $yWt
    set pcW [expr {$gx0 + $wa_l_um - 0.03}]
    polycontact $pcW $yWpc
    set cyW [expr {$yWpc + $c / 2.0}]
    stack [expr {$pcW + $c / 2.0}] $cyW
    rect metal1 0 [expr {$cyW - 0.115}] $width [expr {$cyW + 0.115}]

    # Draw N5 and its RWL contact
    rect ndiff [expr {$xQB - $rule(diff_enc)}] $y5b $x5end $y5t
    set r5QB [cuts ndc $xQB $y5b $ra_w_um]
    set r5RBL [cuts ndc $xRBL $y5b $ra_w_um]
    rect poly $g5 [expr {$yRpc - $rule(pc_enc_y)}] [expr {$g5 + $ra_l_um}] [expr {$y5t + $rule(poly_end)}]
    set pcR [expr {$g5 + floor(($ra_l_um - $c) / 2.0 / $rule(grid)) * $rule(grid)}]
    polycontact $pcR $yRpc
    set cyR [expr {$yRpc + $c / 2.0}]
    stack [expr {$pcR + $c / 2.0}] $cyR
    rect metal1 0 [expr {$cyR - 0.115}] $width [expr {$cyR + 0.115}]

    # Run the bitlines in metal2 from box edge to box edge
    set cyN [expr {([lindex $nWBL 0] + [lindex $nWBL 1]) / 2.0}]
    stack $cWBL $cyN 1
    stack $cWBLB $cyN 1
    set cy5 [expr {$y5b + $ra_w_um / 2.0}]
    rect locali $xRBL [expr {$cy5 - $c / 2.0}] [expr {$cRBLbit + $c / 2.0}] [expr {$cy5 + $c / 2.0}]
    stack $cRBLbit $cy5 1
    set hw [expr {$rule(m2_w) / 2.0}]
    foreach cx [list $cWBL $cWBLB $cRBLbit] {
        rect metal2 [expr {$cx - $hw}] 0 [expr {$cx + $hw}] $pitch
    }

    # Bring Q and QB up to metal1
    set cyQ [expr {$y1 + $c / 2.0}]
    stack [expr {$xQ + $c / 2.0}] $cyQ
    set cyQB [expr {$y2 + $c / 2.0}]
    stack [expr {$xQB + $c / 2.0}] $cyQB

    # Label the ports in order
    set q 0.07
    pin RBL metal2 [expr {$cRBLbit - $q}] [expr {$pitch - 0.3}] [expr {$cRBLbit + $q}] [expr {$pitch - 0.16}] 1
    pin RWL metal1 [expr {$width - 0.3}] [expr {$cyR - $q}] [expr {$width - 0.16}] [expr {$cyR + $q}] 2
    pin WBL metal2 [expr {$cWBL - $q}] [expr {$pitch - 0.3}] [expr {$cWBL + $q}] [expr {$pitch - 0.16}] 3
    pin WBLB metal2 [expr {$cWBLB - $q}] [expr {$pitch - 0.3}] [expr {$cWBLB + $q}] [expr {$pitch - 0.16}] 4
    pin WWL metal1 [expr {$width - 0.3}] [expr {$cyW - $q}] [expr {$width - 0.16}] [expr {$cyW + $q}] 5
    set cx [expr {$xQ + $c / 2.0}]
    pin Q metal1 [expr {$cx - $q}] [expr {$cyQ - $q}] [expr {$cx + $q}] [expr {$cyQ + $q}] 6
    set cx [expr {$xQB + $c / 2.0}]
    pin QB metal1 [expr {$cx - $q}] [expr {$cyQB - $q}] [expr {$cx + $q}] [expr {$cyQB + $q}] 7
    set cyS [expr {($yS0 + $yS1) / 2.0}]
    pin VDD metal1 0.02 [expr {$cyS - $q}] 0.16 [expr {$cyS + $q}] 8
    set cyT [expr {($yT0 + $yT1) / 2.0}]
    pin VSS metal1 0.02 [expr {$cyT - $q}] 0.16 [expr {$cyT + $q}] 9

    # Set the abutment box on the centre lines of the two tap rows. zs_array mirrors every second row at
    # this pitch, so neighbours draw one tap row and rail on top of each other and share them. Stacked
    # unmirrored, the p-tap would sit 0.10 um from the next n-well, where diff/tap.11 needs 0.13.
    box 0 0 [nm $width] [nm $pitch]
    property FIXED_BBOX "0 0 [nm $width] [nm $pitch]"
    return [list $width $pitch]
}
