# mim_load layout

namespace eval mim_load {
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
        m1_w       0.23
        m1_pad_x   0.13
        m1_pad_y   0.16
        via1       0.26
        m2_w       0.14
        m2_pad_x   0.13
        m2_pad_y   0.16
        via2       0.28
        via2_m2    0.045
        via2_m3    0.025
        via2_pitch 1.0
        via3       0.32
        via3_m3    0.03
        via_lift   0.50
        m4_pad     0.50
        lead_w     0.60
        capm_m3    0.20
        capm_cc    0.20
        cc_m4      0.005
        capm_via2  0.14
        margin     0.20
        grid       0.005
        w_min      0.42
        w_max      5.0
        sw_max     20.0
        l_min      0.15
        l_max      1.0
        mim_min    2.0
        mim_w_max  10.0
        mim_l_max  100.0
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_diff licon.14, pc_pdiff licon.9 with psdm.5a, li_enc li.5, poly_end poly.8, poly_sp
# poly.2, well_pdiff diff/tap.8, well_tap diff/tap.10, ptap_well diff/tap.11, m1_pad met1.6 (0.083 um2), via1
# Magic's via1 with via.4a, m2_pad via.5a and met2.5, via2 Magic's via2 with via2.4a and met3.4, via3 Magic's
# via3 with via3.5, m4_pad met3.6 and met4.4a (0.24 um2), capm_m3 capm.3 (0.14) as the kit's generator draws
# it, capm_cc capm.4, cc_m4 met4.3, capm_via2 capm.8 (0.1) with a margin.
# The device range is the sizer's grid. The switch may be up to four times as wide, drawn as fingers of at most
# w_max. The MiM range starts at the kit generator's least side, and zs_column
# checks that the plate fits over its array.

# Round up to the manufacturing grid
proc mim_load::up {x} {
    variable rule
    set g $rule(grid)
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

# Offset of a gate contact's cut from its gate's left edge, centred and on the grid
proc mim_load::padoff {l} {
    variable rule
    set g $rule(grid)
    return [expr {floor(($l - $rule(licon)) / 2.0 / $g + 1e-6) * $g}]
}

# Place a contact column, as many cuts at 0.34 um pitch as fit in h; returns the bottom, top and count
proc mim_load::cutspan {y0 h} {
    variable rule
    set c $rule(licon)
    set n [expr {max(1, int(floor(($h - 2 * $rule(diff_enc) - $c) / 0.34 + 1e-6)) + 1)}]
    set span [expr {$c + ($n - 1) * 0.34}]
    set yb [up [expr {$y0 + ($h - $span) / 2.0}]]
    return [list $yb [expr {$yb + $span}] $n]
}

# Draw a diffusion with a contact column at each left edge in columns; returns the cut span
proc mim_load::diffusion {layer contact x0 x1 y0 w columns} {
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

# Split a width into the fewest equal fingers of at most w_max on the grid; returns the count and finger width.
# Unequal fingers are not drawn, because the jog between them breaks the diffusion overhang rule (poly.7).
proc mim_load::fingers {w} {
    variable rule
    set g $rule(grid)
    set steps [expr {round($w / $g)}]
    for {set count [expr {int(ceil($w / $rule(w_max) - 1e-6))}]} {$steps >= $count * round($rule(w_min) / $g)} {incr count} {
        if {$steps % $count == 0} { return [list $count [expr {$steps / $count * $g}]] }
    }
    error "mim_load: width [format %.3f $w] um does not split into equal fingers of $rule(w_min) to $rule(w_max) um"
}

# Draw a device as count fingers of width w sharing one diffusion, contact columns at col0 and every pitch
# after it. The diffusion hangs from yEdge when hang is 1, or stands on it. Returns the cut span.
proc mim_load::fingered {layer contact col0 pitch count w yEdge hang} {
    set columns {}
    for {set j 0} {$j <= $count} {incr j} { lappend columns [expr {$col0 + $j * $pitch}] }
    variable rule
    set x0 [expr {$col0 - $rule(diff_enc)}]
    set x1 [expr {[lindex $columns end] + $rule(licon) + $rule(diff_enc)}]
    return [diffusion $layer $contact $x0 $x1 [expr {$hang ? $yEdge - $w : $yEdge}] $w $columns]
}

# Join every second column from first in metal1 at y, dropping an mcon on each
proc mim_load::bar {col0 pitch first last y} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    if {$last - $first < 2} { return }
    for {set j $first} {$j <= $last} {incr j 2} {
        drop [expr {$col0 + $j * $pitch + $h}] $y
    }
    wire [expr {$col0 + $first * $pitch + $h}] [expr {$col0 + $last * $pitch + $h}] $y
}

# Draw a gate contact centred on cx with its cut's bottom at y, li running up and down
proc mim_load::gatecontact {cx y} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    set top [expr {$y + $rule(licon)}]
    rect poly [expr {$cx - $h - $rule(pc_enc_x)}] [expr {$y - $rule(pc_enc_y)}] \
        [expr {$cx + $h + $rule(pc_enc_x)}] [expr {$top + $rule(pc_enc_y)}]
    rect locali [expr {$cx - $h}] [expr {$y - $rule(li_enc)}] [expr {$cx + $h}] [expr {$top + $rule(li_enc)}]
    rect pc [expr {$cx - $h}] $y [expr {$cx + $h}] $top
}

# Drop an mcon with an m1 pad at a centre
proc mim_load::drop {cx cy} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    rect locali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect metal1 [expr {$cx - $rule(m1_pad_x)}] [expr {$cy - $rule(m1_pad_y)}] \
        [expr {$cx + $rule(m1_pad_x)}] [expr {$cy + $rule(m1_pad_y)}]
}

# Stack mcon, metal1, via1 and metal2 at a centre
proc mim_load::stack {cx cy} {
    variable rule
    set v [expr {$rule(via1) / 2.0}]
    drop $cx $cy
    rect via1 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
    rect metal2 [expr {$cx - $rule(m2_pad_x)}] [expr {$cy - $rule(m2_pad_y)}] \
        [expr {$cx + $rule(m2_pad_x)}] [expr {$cy + $rule(m2_pad_y)}]
}

# Drop a via2 with its metal2 and metal3 pads at a centre
proc mim_load::via2 {cx cy} {
    variable rule
    set v [expr {$rule(via2) / 2.0}]
    set m2 [expr {$v + $rule(via2_m2)}]
    set m3 [expr {$v + $rule(via2_m3)}]
    rect metal2 [expr {$cx - $v}] [expr {$cy - $m2}] [expr {$cx + $v}] [expr {$cy + $m2}]
    rect metal3 [expr {$cx - $m3}] [expr {$cy - $m3}] [expr {$cx + $m3}] [expr {$cy + $m3}]
    rect via2 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
}

# Join metal2 at a centre up to metal4 at cy3, via2 below and via3 above on one metal3 pad. The two cuts sit
# apart, because Magic keeps a contact from overlapping another on the metal3 plane.
proc mim_load::climb {cx cy cy3} {
    variable rule
    set v2 [expr {$rule(via2) / 2.0}]
    set v3 [expr {$rule(via3) / 2.0}]
    set m3 [expr {$v3 + $rule(via3_m3)}]
    set p [expr {$rule(m4_pad) / 2.0}]
    via2 $cx $cy
    rect metal3 [expr {$cx - $m3}] [expr {$cy - $v2 - $rule(via2_m3)}] [expr {$cx + $m3}] [expr {$cy3 + $m3}]
    rect metal4 [expr {$cx - $p}] [expr {$cy3 - $p}] [expr {$cx + $p}] [expr {$cy3 + $p}]
    rect via3 [expr {$cx - $v3}] [expr {$cy3 - $v3}] [expr {$cx + $v3}] [expr {$cy3 + $v3}]
}

# Run a horizontal metal1 line between two x
proc mim_load::wire {x0 x1 y} {
    variable rule
    set hw [expr {$rule(m1_w) / 2.0}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$y - $hw}] [expr {max($x0, $x1)}] [expr {$y + $hw}]
}

# Run a vertical metal2 line between two y
proc mim_load::riser {x y0 y1} {
    variable rule
    set hw [expr {$rule(m2_w) / 2.0}]
    rect metal2 [expr {$x - $hw}] [expr {min($y0, $y1)}] [expr {$x + $hw}] [expr {max($y0, $y1)}]
}

# Draw a tap row under a metal1 rail, a licon and mcon every 0.51 um
proc mim_load::taprow {tap contact x0 x1 y0 y1 width} {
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

# Check the sizes against the grid and the drawn range; returns them with the optional row heights
proc mim_load::sizes {params} {
    variable rule
    set checked [dict create]
    foreach key {sw_n_w_um sw_n_l_um sw_p_w_um sw_p_l_um pre_w_um pre_l_um mim_w_um mim_l_um} {
        if {![dict exists $params $key]} { error "mim_load: size $key missing" }
        set value [dict get $params $key]
        if {![string is double -strict $value]} { error "mim_load: size $key is $value, not a number" }
        if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
            error "mim_load: size $key $value um is off the $rule(grid) um grid"
        }
        switch -glob $key {
            mim_w_um { set range [list $rule(mim_min) $rule(mim_w_max)] }
            mim_l_um { set range [list $rule(mim_min) $rule(mim_l_max)] }
            sw_*_w_um { set range [list $rule(w_min) $rule(sw_max)] }
            *_w_um { set range [list $rule(w_min) $rule(w_max)] }
            default { set range [list $rule(l_min) $rule(l_max)] }
        }
        lassign $range low high
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            error "mim_load: size $key [format %.3f $value] um is outside $low to $high um"
        }
        dict set checked $key $value
    }

    # Take the least row heights (row_n_um, row_p_um) that a neighbour sharing the switch rows needs
    foreach key {row_n_um row_p_um} {
        set value 0.0
        if {[dict exists $params $key]} {
            set value [dict get $params $key]
            if {![string is double -strict $value] || $value < 0 || $value > $rule(w_max) + 1e-9} {
                error "mim_load: $key is $value, not a row height up to $rule(w_max) um"
            }
        }
        dict set checked $key $value
    }
    return $checked
}

# Place every edge of the switch block and the MiM from the sizes; returns the sizes, positions and box as
# a dict
proc mim_load::place {params} {
    variable rule
    set sizes [sizes $params]
    dict with sizes {}
    set c $rule(licon)
    set lg $rule(licon_gate)
    set e $rule(diff_enc)
    set h [expr {$c / 2.0}]
    set reach [expr {$rule(li_enc) - $e}]

    # Place columns left to right: the precharge chain VDD MPA XP MPB MIM, with no contact on XP, then the
    # switch pair's fingers MIM MNS/MPS RBL MNS/MPS MIM and so on. The switch gates share their left edges.
    lassign [fingers $sw_n_w_um] lastN fingerN
    lassign [fingers $sw_p_w_um] lastP fingerP
    set xV [expr {$rule(margin) + $e}]
    set gA [expr {$xV + $c + $lg}]
    set xX [expr {$gA + $pre_l_um + $lg}]
    set gB [expr {$xX + $c + $lg}]
    set xM2 [expr {$gB + $pre_l_um + $lg}]
    set chainEnd [expr {$xM2 + $c + $e}]
    set xM1 [expr {$chainEnd + $rule(diff_sp) + $e}]
    set gS [expr {$xM1 + $c + $lg}]
    set step [expr {$c + 2 * $lg + max($sw_n_l_um, $sw_p_l_um)}]
    set xR [expr {$xM1 + $step}]
    set xEnd [expr {$xM1 + max($lastN, $lastP) * $step + $c + $e}]
    set blockWidth [format %.3f [up [expr {$xEnd + $rule(margin)}]]]
    set padN [expr {$gS + [padoff $sw_n_l_um] + $h}]
    set padS [expr {$gS + [padoff $sw_p_l_um] + $h}]
    set padB [expr {$gB + [padoff $pre_l_um] + $h}]
    set padA [expr {$gA + [padoff $pre_l_um] + $h}]

    # Place rows bottom to top: p-tap, n row, gate contact levels CMODE, CMODE_N and PRE_N, p row, n-tap
    set yT0 $rule(ptap_well)
    set yT1 [expr {$yT0 + $c + 2 * $e}]
    set yNt [expr {$yT1 + $rule(diff_sp) + max($fingerN, $row_n_um)}]
    set levelStep [expr {$c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yA [expr {$yNt + max($rule(pc_diff), $reach + $rule(li_sp) + $rule(li_enc))}]
    set yB [expr {$yA + $levelStep}]
    set yC [expr {$yB + $levelStep}]
    set yP0 [expr {$yC + $c + max($rule(pc_pdiff), $rule(li_enc) + $rule(li_sp) + $reach)}]
    set yPt [expr {$yP0 + max($fingerP, $pre_w_um, $row_p_um)}]
    set yWell [expr {$yP0 - $rule(well_pdiff)}]
    set yS0 [expr {$yPt + $rule(diff_sp)}]
    set yS1 [expr {$yS0 + $c + 2 * $e}]
    set blockHeight [format %.3f [up [expr {$yS1 + $rule(well_tap)}]]]
    set cyA [expr {$yA + $h}]
    set cyB [expr {$yB + $h}]
    set cyC [expr {$yC + $h}]
    set cyVSS [expr {($yT0 + $yT1) / 2.0}]
    set cyVDD [expr {($yS0 + $yS1) / 2.0}]

    # Lift MIM to metal4 beside the CMODE_N level, on the switch's MIM column
    set xMc [expr {$xM1 + $h}]
    set xRc [expr {$xR + $h}]
    set cyMIM [expr {$cyB + $rule(via_lift)}]

    # Place the MiM with a metal3 ledge on its left for the VSS via2 column, capm inside the bottom plate, and
    # the top plate's contact and metal4 inside capm
    set v2 [expr {$rule(via2) / 2.0}]
    set ledge [up [expr {$rule(via2_m3) + $rule(via2) + $rule(capm_via2)}]]
    set xVia2 [expr {$rule(via2_m3) + $v2}]
    set capWidth [format %.3f [up [expr {$ledge + $mim_w_um + $rule(capm_m3)}]]]
    set capHeight [format %.3f [up [expr {$mim_l_um + 2 * $rule(capm_m3)}]]]
    set m4Left [expr {$ledge + $rule(capm_cc) - $rule(cc_m4)}]
    set m4Right [expr {$ledge + $mim_w_um - $rule(capm_cc) + $rule(cc_m4)}]
    set m4Bottom [expr {$rule(capm_m3) + $rule(capm_cc) - $rule(cc_m4)}]

    # Stand the MiM on the block, its ledge over the VSS strap at the left edge
    set yCap $blockHeight
    set width [format %.3f [expr {max($blockWidth, $capWidth)}]]
    set height [format %.3f [expr {$blockHeight + $capHeight}]]
    set pitch $height

    set placed [dict create]
    foreach name [info locals] {
        if {$name ni {params placed rule}} { dict set placed $name [set $name] }
    }
    return $placed
}

# Draw the switch and precharge devices with the block's lower left corner at the origin
proc mim_load::switches {placed} {
    variable rule
    dict with placed {}

    # Draw the taps and the n-well
    set xt0 $rule(margin)
    set xt1 [expr {$blockWidth - $rule(margin)}]
    taprow psd psc $xt0 $xt1 $yT0 $yT1 $blockWidth
    rect nwell 0 $yWell $blockWidth $blockHeight
    taprow nsd nsc $xt0 $xt1 $yS0 $yS1 $blockWidth

    # Draw MNS (MIM CMODE RBL) and MPS (MIM CMODE_N RBL)
    set sN [fingered ndiff ndc $xM1 $step $lastN $fingerN $yNt 1]
    set sS [fingered pdiff pdc $xM1 $step $lastP $fingerP $yP0 0]

    # Draw the chain VDD MPA XP MPB MIM
    set sC [diffusion pdiff pdc [expr {$xV - $e}] $chainEnd $yP0 $pre_w_um [list $xV $xM2]]

    # Draw the gates, each running from its device to its own contact level, the switch's fingers joined there
    for {set i 0} {$i < $lastN} {incr i} {
        set x [expr {$gS + $i * $step}]
        rect poly $x [expr {$yNt - $fingerN - $rule(poly_end)}] [expr {$x + $sw_n_l_um}] $cyA
    }
    for {set i 0} {$i < $lastP} {incr i} {
        set x [expr {$gS + $i * $step}]
        rect poly $x $cyB [expr {$x + $sw_p_l_um}] [expr {$yP0 + $fingerP + $rule(poly_end)}]
    }
    foreach y [list $yA $yB] last [list $lastN $lastP] l [list $sw_n_l_um $sw_p_l_um] {
        rect poly $gS [expr {$y - $rule(pc_enc_y)}] [expr {$gS + ($last - 1) * $step + $l}] \
            [expr {$y + $c + $rule(pc_enc_y)}]
    }
    rect poly $gB $cyB [expr {$gB + $pre_l_um}] [expr {$yP0 + $pre_w_um + $rule(poly_end)}]
    rect poly $gA $cyC [expr {$gA + $pre_l_um}] [expr {$yP0 + $pre_w_um + $rule(poly_end)}]
    foreach x [list $padN $padS $padB $padA] y [list $yA $yB $yB $yC] {
        gatecontact $x $y
        drop $x [expr {$y + $h}]
    }

    # Tie MPA's source to VDD
    rect locali $xV [lindex $sC 1] [expr {$xV + $c}] [expr {$yS0 + $e}]

    # Run CMODE and CMODE_N in from the left edge and PRE_N out to the right edge, in metal1
    wire 0 $padN $cyA
    wire 0 $padS $cyB
    wire $padA $blockWidth $cyC

    # Join RBL and MIM across the rows in metal2, RBL on to the top edge
    set cyN [expr {([lindex $sN 0] + [lindex $sN 1]) / 2.0}]
    set cyS [expr {([lindex $sS 0] + [lindex $sS 1]) / 2.0}]
    set cyM [expr {([lindex $sC 0] + [lindex $sC 1]) / 2.0}]
    set xM2c [expr {$xM2 + $h}]
    foreach {x y} [list $xRc $cyN $xRc $cyS $xMc $cyN $xMc $cyS $xM2c $cyM] {
        stack $x $y
    }
    riser $xRc $cyN $blockHeight
    riser $xMc $cyN [expr {min($cyS, $cyM)}]

    # Join the switch's other fingers in metal1 across each row, RBL through the risers' pads and MIM on the
    # lowest cuts
    foreach span [list $sN $sS] center [list $cyN $cyS] last [list $lastN $lastP] {
        bar $xM1 $step 1 [expr {$last - ($last % 2 == 0)}] $center
        bar $xM1 $step 0 [expr {$last - $last % 2}] [expr {[lindex $span 0] + $h}]
    }

    # Join the two p drains on MIM with one metal2 plate over both pads, because a thin bar beside a pad
    # leaves a notch whenever the pads sit less than a spacing apart
    rect metal2 [expr {$xM2c - $rule(m2_pad_x)}] [expr {min($cyS, $cyM) - $rule(m2_pad_y)}] \
        [expr {$xMc + $rule(m2_pad_x)}] [expr {max($cyS, $cyM) + $rule(m2_pad_y)}]

    # Bring MIM up to metal4 for the lead from the MiM
    climb $xMc $cyB $cyMIM

    # Label the ports
    set q 0.07
    pin RBL metal2 [expr {$xRc - $q}] [expr {$blockHeight - 0.16}] [expr {$xRc + $q}] [expr {$blockHeight - 0.02}] 1
    pin PRE_N metal1 [expr {$blockWidth - 0.16}] [expr {$cyC - $q}] [expr {$blockWidth - 0.02}] [expr {$cyC + $q}] 2
    pin CMODE metal1 0.02 [expr {$cyA - $q}] 0.16 [expr {$cyA + $q}] 3
    pin CMODE_N metal1 0.02 [expr {$cyB - $q}] 0.16 [expr {$cyB + $q}] 4
    pin VDD metal1 0.02 [expr {$cyVDD - $q}] 0.16 [expr {$cyVDD + $q}] 5
    pin VSS metal1 0.02 [expr {$cyVSS - $q}] 0.16 [expr {$cyVSS + $q}] 6
    pin MIM metal4 [expr {$xMc - $q}] [expr {$cyMIM - $q}] [expr {$xMc + $q}] [expr {$cyMIM + $q}] 7

    box 0 0 [nm $blockWidth] [nm $blockHeight]
    property FIXED_BBOX "0 0 [nm $blockWidth] [nm $blockHeight]"
}

# Draw the MiM with its bottom plate's lower left corner at the origin
proc mim_load::plate {placed} {
    variable rule
    dict with placed {}
    set x0 $ledge
    set y0 $rule(capm_m3)
    set x1 [expr {$x0 + $mim_w_um}]
    set y1 [expr {$y0 + $mim_l_um}]
    set in $rule(capm_cc)
    rect metal3 0 0 $capWidth $capHeight
    rect mimcap $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + $in}] [expr {$y0 + $in}] [expr {$x1 - $in}] [expr {$y1 - $in}]
    rect metal4 $m4Left [expr {$y0 + $in - $rule(cc_m4)}] $m4Right [expr {$y1 - $in + $rule(cc_m4)}]

    # Label the plates, VSS on the ledge
    set q 0.07
    set cy [expr {$capHeight / 2.0}]
    set cx [expr {($m4Left + $m4Right) / 2.0}]
    pin MIM metal4 [expr {$cx - $q}] [expr {$cy - $q}] [expr {$cx + $q}] [expr {$cy + $q}] 1
    pin VSS metal3 [expr {$xVia2 - $q}] [expr {$cy - $q}] [expr {$xVia2 + $q}] [expr {$cy + $q}] 2

    box 0 0 [nm $capWidth] [nm $capHeight]
    property FIXED_BBOX "0 0 [nm $capWidth] [nm $capHeight]"
}

# Draw a part as its own cell and save it, so that zs_column can place the block and the MiM apart. Delete
# the old file first, because load would read it back.
proc mim_load::part {cell draw placed} {
    file delete -force $cell.mag
    load $cell
    $draw $placed
    save $cell
}

proc mim_load::draw {params} {
    variable rule
    set placed [place $params]
    dict with placed {}
    set self [cellname list self]
    set q 0.07

    # Draw the block and the MiM as cells, then stand the MiM on the block
    part mim_load_sw switches $placed
    part mim_load_cap plate $placed
    load $self
    box 0 0 0 0
    getcell mim_load_sw
    box 0 [nm $yCap] 0 [nm $yCap]
    getcell mim_load_cap

    # Tie the bottom plate's ledge down to the block's VSS rail through via2s and a metal2 strap
    set top [expr {$yCap + $capHeight - $rule(via2_m3) - $v2}]
    set first [expr {$yCap + $rule(via2_m3) + $v2}]
    for {set y $first} {$y <= $top + 1e-6} {set y [expr {$y + $rule(via2_pitch)}]} {
        via2 $xVia2 $y
    }
    set v [expr {$rule(via1) / 2.0}]
    rect metal2 [expr {$xVia2 - $v2}] [expr {$cyVSS - $rule(m2_pad_y)}] [expr {$xVia2 + $v2}] $first
    rect via1 [expr {$xVia2 - $v}] [expr {$cyVSS - $v}] [expr {$xVia2 + $v}] [expr {$cyVSS + $v}]

    # Run the MiM's metal4 down to the block's MIM pad
    set hl [expr {$rule(lead_w) / 2.0}]
    set xLead [expr {min(max($xMc, $m4Left + $hl), $m4Right - $hl)}]
    set yTop [expr {$yCap + $m4Bottom + $rule(lead_w)}]
    rect metal4 [expr {$xMc - $hl}] [expr {$cyMIM - $hl}] [expr {$xMc + $hl}] $yTop
    rect metal4 [expr {min($xMc, $xLead) - $hl}] [expr {$yTop - $rule(lead_w)}] [expr {max($xMc, $xLead) + $hl}] $yTop

    # Label the ports in order over the top cell's own metal
    set ports [list \
        RBL metal2 [expr {$xRc - $q}] [expr {$blockHeight - 0.16}] [expr {$xRc + $q}] [expr {$blockHeight - 0.02}] \
        PRE_N metal1 [expr {$blockWidth - 0.16}] [expr {$cyC - $q}] [expr {$blockWidth - 0.02}] [expr {$cyC + $q}] \
        CMODE metal1 0.02 [expr {$cyA - $q}] 0.16 [expr {$cyA + $q}] \
        CMODE_N metal1 0.02 [expr {$cyB - $q}] 0.16 [expr {$cyB + $q}] \
        VDD metal1 0.02 [expr {$cyVDD - $q}] 0.16 [expr {$cyVDD + $q}] \
        VSS metal2 [expr {$xVia2 - $q}] [expr {$cyVSS - $q}] [expr {$xVia2 + $q}] [expr {$cyVSS + $q}]]
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        rect $layer $x1 $y1 $x2 $y2
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }

    box 0 0 [nm $width] [nm $height]
    property FIXED_BBOX "0 0 [nm $width] [nm $height]"
    return [list $width $height]
}
