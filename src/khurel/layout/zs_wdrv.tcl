# zs_wdrv layout

namespace eval zs_wdrv {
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
        margin     0.20
        grid       0.005
        w_min      0.42
        w_max      5.0
        l_min      0.15
        l_max      1.0
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_diff licon.14, pc_pdiff licon.9 with psdm.5a, li_enc li.5, poly_end poly.8, poly_sp
# poly.2, well_pdiff diff/tap.8, well_tap diff/tap.10, ptap_well diff/tap.11, m1_pad met1.6 (0.083 um2), via1
# Magic's via1 with via.4a, m2_pad via.5a and met2.5.
# The size range is the device grid of the configurations, over which the template is drawn clean.

# Round up to the manufacturing grid
proc zs_wdrv::up {x} {
    variable rule
    set g $rule(grid)
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

# Offset of a gate contact's cut from its gate's left edge, centred and on the grid
proc zs_wdrv::padoff {l} {
    variable rule
    set g $rule(grid)
    return [expr {floor(($l - $rule(licon)) / 2.0 / $g + 1e-6) * $g}]
}

# Place a contact column, as many cuts at 0.34 um pitch as fit in h; returns the bottom, top and count
proc zs_wdrv::cutspan {y0 h} {
    variable rule
    set c $rule(licon)
    set n [expr {max(1, int(floor(($h - 2 * $rule(diff_enc) - $c) / 0.34 + 1e-6)) + 1)}]
    set span [expr {$c + ($n - 1) * 0.34}]
    set yb [up [expr {$y0 + ($h - $span) / 2.0}]]
    return [list $yb [expr {$yb + $span}] $n]
}

# Draw a diffusion with a contact column at each left edge in columns; returns the cut span
proc zs_wdrv::diffusion {layer contact x0 x1 y0 w columns} {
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

# Draw a gate contact centred on cx with its cut's bottom at y, li running up and down
proc zs_wdrv::gatecontact {cx y} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    set top [expr {$y + $rule(licon)}]
    rect poly [expr {$cx - $h - $rule(pc_enc_x)}] [expr {$y - $rule(pc_enc_y)}] \
        [expr {$cx + $h + $rule(pc_enc_x)}] [expr {$top + $rule(pc_enc_y)}]
    rect locali [expr {$cx - $h}] [expr {$y - $rule(li_enc)}] [expr {$cx + $h}] [expr {$top + $rule(li_enc)}]
    rect pc [expr {$cx - $h}] $y [expr {$cx + $h}] $top
}

# Drop an mcon with an m1 pad at a centre
proc zs_wdrv::drop {cx cy} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    rect locali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    rect metal1 [expr {$cx - $rule(m1_pad_x)}] [expr {$cy - $rule(m1_pad_y)}] \
        [expr {$cx + $rule(m1_pad_x)}] [expr {$cy + $rule(m1_pad_y)}]
}

# Stack mcon, metal1, via1 and metal2 at a centre
proc zs_wdrv::stack {cx cy} {
    variable rule
    set v [expr {$rule(via1) / 2.0}]
    drop $cx $cy
    rect via1 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
    rect metal2 [expr {$cx - $rule(m2_pad_x)}] [expr {$cy - $rule(m2_pad_y)}] \
        [expr {$cx + $rule(m2_pad_x)}] [expr {$cy + $rule(m2_pad_y)}]
}

# Run a horizontal metal1 line between two x
proc zs_wdrv::wire {x0 x1 y} {
    variable rule
    set hw [expr {$rule(m1_w) / 2.0}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$y - $hw}] [expr {max($x0, $x1)}] [expr {$y + $hw}]
}

# Draw a tap row under a metal1 rail, a licon and mcon every 0.51 um
proc zs_wdrv::taprow {tap contact x0 x1 y0 y1 width} {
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
proc zs_wdrv::place {sizes} {
    variable rule
    foreach key {pd_w_um pd_l_um pu_w_um pu_l_um inv_n_w_um inv_n_l_um inv_p_w_um inv_p_l_um} {
        if {![dict exists $sizes $key]} { error "zs_wdrv: size $key missing" }
        set value [dict get $sizes $key]
        if {![string is double -strict $value]} { error "zs_wdrv: size $key is $value, not a number" }
        if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
            error "zs_wdrv: size $key $value um is off the $rule(grid) um grid"
        }
        set kind [expr {[string match *_w_um $key] ? "w" : "l"}]
        if {$value < $rule(${kind}_min) - 1e-9 || $value > $rule(${kind}_max) + 1e-9} {
            error "zs_wdrv: size $key $value um is outside $rule(${kind}_min) to $rule(${kind}_max) um"
        }
        set $key $value
    }
    set c $rule(licon)
    set lg $rule(licon_gate)
    set e $rule(diff_enc)
    set half [expr {$c / 2.0}]
    set reach [expr {$rule(li_enc) - $e}]

    # Place columns left to right: the inverter's source and DN, then the NAND rows' five contact columns
    # under gates WE, DN, D and WE. The n and p gates of a column share their left edge.
    set lInv [expr {max($inv_n_l_um, $inv_p_l_um)}]
    set lNand [expr {max($pd_l_um, $pu_l_um)}]
    set xSrc [expr {$rule(margin) + $e}]
    set gInv [expr {$xSrc + $c + $lg}]
    set xDN [expr {$gInv + $lInv + $lg}]
    set x0 [expr {$xDN + $c + 2 * $e + $rule(diff_sp)}]
    set step [expr {$lNand + 2 * $lg + $c}]
    set columns {}
    set gates {}
    for {set k 0} {$k < 5} {incr k} {
        lappend columns [expr {$x0 + $k * $step}]
        if {$k < 4} { lappend gates [expr {$x0 + $k * $step + $c + $lg}] }
    }
    set xEnd [expr {$x0 + 4 * $step + $c + $e}]
    set width [format %.3f [up [expr {$xEnd + $rule(margin)}]]]

    # Centre each gate contact on the shorter of its gate's two parts; the inverter's sits over its source
    # column, clear of the DN column
    set lMin [expr {min($pd_l_um, $pu_l_um)}]
    set pads [lmap g $gates {expr {$g + [padoff $lMin] + $half}}]
    set padInv [expr {$xSrc + $half}]
    set xWBL [expr {[lindex $columns 1] + $half}]
    set xWBLB [expr {[lindex $columns 3] + $half}]

    # Place rows bottom to top: p-tap, n row, three gate contact levels (WE, DN, D), p row, n-tap
    set yT0 $rule(ptap_well)
    set yT1 [expr {$yT0 + $c + 2 * $e}]
    set yNt [expr {$yT1 + $rule(diff_sp) + max($pd_w_um, $inv_n_w_um)}]
    set levelStep [expr {$c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yWE [expr {$yNt + max($rule(pc_diff), $reach + $rule(li_sp) + $rule(li_enc))}]
    set yDN [expr {$yWE + $levelStep}]
    set yD [expr {$yDN + $levelStep}]
    set yP0 [expr {$yD + $c + max($rule(pc_pdiff), $rule(li_enc) + $rule(li_sp) + $reach)}]
    set yPt [expr {$yP0 + max($pu_w_um, $inv_p_w_um)}]
    set yWell [expr {$yP0 - $rule(well_pdiff)}]
    set yS0 [expr {$yPt + $rule(diff_sp)}]
    set yS1 [expr {$yS0 + $c + 2 * $e}]
    set height [format %.3f [up [expr {$yS1 + $rule(well_tap)}]]]
    set pitch $height

    set placed [dict create]
    foreach name [info locals] {
        if {$name ni {sizes placed key value kind rule k g}} { dict set placed $name [set $name] }
    }
    return $placed
}

proc zs_wdrv::draw {sizes} {
    variable rule
    set placed [place $sizes]
    dict with placed {}
    lassign $columns col0 col1 col2 col3 col4
    lassign $gates gWE gDN gD gWEB
    lassign $pads padWE padDN padD padWEB

    # Draw the taps and the n-well
    set xt0 $rule(margin)
    set xt1 [expr {$width - $rule(margin)}]
    taprow psd psc $xt0 $xt1 $yT0 $yT1 $width
    rect nwell 0 $yWell $width $height
    taprow nsd nsc $xt0 $xt1 $yS0 $yS1 $width

    # Draw MNI (DN D VSS) and MPI (DN D VDD)
    set invLeft [expr {$xSrc - $e}]
    set invRight [expr {$xDN + $c + $e}]
    set sNI [diffusion ndiff ndc $invLeft $invRight [expr {$yNt - $inv_n_w_um}] $inv_n_w_um [list $xSrc $xDN]]
    set sPI [diffusion pdiff pdc $invLeft $invRight $yP0 $inv_p_w_um [list $xSrc $xDN]]

    # Draw the n row WBL MNA XA MNB VSS MND XB MNC WBLB, with no contacts on XA and XB
    set sN [diffusion ndiff ndc [expr {$x0 - $e}] $xEnd [expr {$yNt - $pd_w_um}] $pd_w_um [list $col0 $col2 $col4]]

    # Draw the p row VDD MPA WBL MPB VDD MPD WBLB MPC VDD
    set sP [diffusion pdiff pdc [expr {$x0 - $e}] $xEnd $yP0 $pu_w_um $columns]

    # Draw the gates, n and p parts meeting at their contact
    set h [expr {$c / 2.0}]
    foreach g $gates y [list $yWE $yDN $yD $yWE] {
        set cy [expr {$y + $h}]
        rect poly $g [expr {$yNt - $pd_w_um - $rule(poly_end)}] [expr {$g + $pd_l_um}] $cy
        rect poly $g $cy [expr {$g + $pu_l_um}] [expr {$yP0 + $pu_w_um + $rule(poly_end)}]
    }
    set cyD [expr {$yD + $h}]
    rect poly $gInv [expr {$yNt - $inv_n_w_um - $rule(poly_end)}] [expr {$gInv + $inv_n_l_um}] $cyD
    rect poly $gInv $cyD [expr {$gInv + $inv_p_l_um}] [expr {$yP0 + $inv_p_w_um + $rule(poly_end)}]
    rect poly $padInv [expr {$yD - $rule(pc_enc_y)}] [expr {$gInv + min($inv_n_l_um, $inv_p_l_um)}] \
        [expr {$yD + $c + $rule(pc_enc_y)}]

    # Contact the gates
    foreach x [list $padWE $padDN $padD $padWEB $padInv] y [list $yWE $yDN $yD $yWE $yD] {
        gatecontact $x $y
        drop $x [expr {$y + $h}]
    }

    # Tie the sources to the rails
    foreach {col cuts} [list $xSrc $sNI $col2 $sN] {
        rect locali $col [expr {$yT1 - $e}] [expr {$col + $c}] [lindex $cuts 0]
    }
    foreach {col cuts} [list $xSrc $sPI $col0 $sP $col2 $sP $col4 $sP] {
        rect locali $col [lindex $cuts 1] [expr {$col + $c}] [expr {$yS0 + $e}]
    }

    # Join the inverter's drains in li, the DN column
    rect locali $xDN [lindex $sNI 0] [expr {$xDN + $c}] [lindex $sPI 1]
    set cxDN [expr {$xDN + $h}]
    drop $cxDN [expr {$yDN + $h}]

    # Run WE and D in from the left edge and DN over to MNB and MPB, in metal1
    wire 0 $padWEB [expr {$yWE + $h}]
    wire $cxDN $padDN [expr {$yDN + $h}]
    wire 0 $padD $cyD

    # Bring WBL and WBLB up to metal2 and run them to the top edge over their p drains
    set cyN [expr {([lindex $sN 0] + [lindex $sN 1]) / 2.0}]
    set cyP [expr {([lindex $sP 0] + [lindex $sP 1]) / 2.0}]
    set hw [expr {$rule(m2_w) / 2.0}]
    foreach nCol [list $col0 $col4] x [list $xWBL $xWBLB] {
        set cx [expr {$nCol + $h}]
        stack $cx $cyN
        stack $x $cyP
        rect metal2 [expr {min($cx, $x) - $hw}] [expr {$cyN - $hw}] [expr {max($cx, $x) + $hw}] [expr {$cyN + $hw}]
        rect metal2 [expr {$x - $hw}] [expr {$cyN - $hw}] [expr {$x + $hw}] $height
    }

    # Label the ports in order
    set q 0.07
    pin D metal1 0.02 [expr {$cyD - $q}] 0.16 [expr {$cyD + $q}] 1
    set cyWE [expr {$yWE + $h}]
    pin WE metal1 0.02 [expr {$cyWE - $q}] 0.16 [expr {$cyWE + $q}] 2
    pin WBL metal2 [expr {$xWBL - $q}] [expr {$height - 0.16}] [expr {$xWBL + $q}] [expr {$height - 0.02}] 3
    pin WBLB metal2 [expr {$xWBLB - $q}] [expr {$height - 0.16}] [expr {$xWBLB + $q}] [expr {$height - 0.02}] 4
    set cyS [expr {($yS0 + $yS1) / 2.0}]
    pin VDD metal1 0.02 [expr {$cyS - $q}] 0.16 [expr {$cyS + $q}] 5
    set cyT [expr {($yT0 + $yT1) / 2.0}]
    pin VSS metal1 0.02 [expr {$cyT - $q}] 0.16 [expr {$cyT + $q}] 6

    # Name the inner net for probes
    box [nm [expr {$cxDN - $q}]] [nm [expr {$yDN + $h - $q}]] [nm [expr {$cxDN + $q}]] [nm [expr {$yDN + $h + $q}]]
    label DN c metal1

    box 0 0 [nm $width] [nm $height]
    property FIXED_BBOX "0 0 [nm $width] [nm $height]"
    return [list $width $height]
}
