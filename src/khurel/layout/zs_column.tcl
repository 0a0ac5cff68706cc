# zs_column layout

namespace eval zs_column {
    namespace import ::khurel::*
    variable rule
    array set rule {
        licon      0.17
        licon_gate 0.06
        diff_enc   0.06
        tap_enc    0.12
        tap_pitch  0.51
        diff_sp    0.27
        poly_sp    0.21
        poly_end   0.13
        pc_pdiff   0.235
        pc_enc_x   0.05
        pc_enc_y   0.08
        li_enc     0.08
        li_sp      0.17
        ptap_well  0.13
        well_enc   0.20
        m1_w       0.23
        m1_sp      0.14
        m1_end     0.06
        m1_pad_x   0.13
        m1_pad_y   0.16
        via1       0.26
        m2_w       0.14
        m2_sp      0.14
        strap_w    0.40
        strap_end  0.26
        margin     0.20
        cut_clear  0.10
        grid       0.005
        w_min      0.42
        w_max      5.0
        l_min      0.15
        l_max      1.0
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_pdiff licon.9 with psdm.5a, li_enc li.5, poly_end poly.8, ptap_well diff/tap.11, well_enc
# diff/tap.8 and diff/tap.10 (0.18) with a margin, m1_pad met1.6 (0.083 um2), via1 Magic's via1 with via.4a
# and via.5a, m2_sp met2.2.
# margin and tap_enc are the lower cells' own tap row insets, which set where their tap cuts lie.

# Round to the manufacturing grid
proc zs_column::up {x} {
    variable rule
    set g $rule(grid)
    return [expr {ceil($x / $g - 1e-6) * $g}]
}

proc zs_column::down {x} {
    variable rule
    set g $rule(grid)
    return [expr {floor($x / $g + 1e-6) * $g}]
}

# Read a saved cell's FIXED_BBOX and label centres in um. Read from the .mag file, because findlabel
# needs a layout window, which Magic has none of in batch.
proc zs_column::readcell {cell} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    set found [dict create labels {}]
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "rlabel"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict set found labels [lindex $line end] [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        } elseif {[lindex $line 0] eq "string" && [lindex $line 1] eq "FIXED_BBOX"} {
            dict set found bbox [lmap v [lrange $line 2 5] {expr {$v / 200.0}}]
        }
    }
    if {![dict exists $found bbox]} { error "zs_column: $cell has no FIXED_BBOX" }
    return $found
}

proc zs_column::at {cell name} {
    if {![dict exists $cell labels $name]} { error "zs_column: a lower cell has no label $name" }
    return [dict get $cell labels $name]
}

# Draw a rectangle, mirrored about x = axis / 2 when side is -1
proc zs_column::mrect {side axis layer x1 y1 x2 y2} {
    if {$side < 0} {
        set x1 [expr {$axis - $x1}]
        set x2 [expr {$axis - $x2}]
    }
    rect $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

# Place a contact column, as many cuts at 0.34 um pitch as fit in h; returns the bottom, top and count
proc zs_column::cutspan {y0 h} {
    variable rule
    set c $rule(licon)
    set n [expr {max(1, int(floor(($h - 2 * $rule(diff_enc) - $c) / 0.34 + 1e-6)) + 1)}]
    set span [expr {$c + ($n - 1) * 0.34}]
    set yb [up [expr {$y0 + ($h - $span) / 2.0}]]
    return [list $yb [expr {$yb + $span}] $n]
}

# Draw a device's diffusion with a contact column at each left edge in columns; returns the cut span
proc zs_column::diffusion {side axis layer contact x0 x1 y0 w columns} {
    variable rule
    set c $rule(licon)
    mrect $side $axis $layer $x0 $y0 $x1 [expr {$y0 + $w}]
    lassign [cutspan $y0 $w] yb yt n
    foreach x $columns {
        for {set i 0} {$i < $n} {incr i} {
            set y [expr {$yb + $i * 0.34}]
            mrect $side $axis $contact $x $y [expr {$x + $c}] [expr {$y + $c}]
        }
        mrect $side $axis locali $x [expr {$yb - $rule(li_enc)}] [expr {$x + $c}] [expr {$yt + $rule(li_enc)}]
    }
    return [list $yb $yt]
}

# Draw a gate contact centred on cx with its cut's bottom at y, li running up and down
proc zs_column::gatecontact {side axis cx y} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    set top [expr {$y + $rule(licon)}]
    mrect $side $axis poly [expr {$cx - $h - $rule(pc_enc_x)}] [expr {$y - $rule(pc_enc_y)}] \
        [expr {$cx + $h + $rule(pc_enc_x)}] [expr {$top + $rule(pc_enc_y)}]
    mrect $side $axis locali [expr {$cx - $h}] [expr {$y - $rule(li_enc)}] [expr {$cx + $h}] [expr {$top + $rule(li_enc)}]
    mrect $side $axis pc [expr {$cx - $h}] $y [expr {$cx + $h}] $top
}

# Drop an mcon with an m1 pad at a centre, and via1 with an m2 pad when asked
proc zs_column::drop {side axis cx cy {via 0}} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    mrect $side $axis locali [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    mrect $side $axis mcon [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]
    pad $side $axis $cx $cy $via
}

# Draw an m1 pad at a centre, and via1 with an m2 pad when asked
proc zs_column::pad {side axis cx cy {via 1}} {
    variable rule
    set px $rule(m1_pad_x)
    set py $rule(m1_pad_y)
    mrect $side $axis metal1 [expr {$cx - $px}] [expr {$cy - $py}] [expr {$cx + $px}] [expr {$cy + $py}]
    if {$via} {
        set v [expr {$rule(via1) / 2.0}]
        mrect $side $axis via1 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
        mrect $side $axis metal2 [expr {$cx - $px}] [expr {$cy - $py}] [expr {$cx + $px}] [expr {$cy + $py}]
    }
}

# Run a vertical metal2 line between two pad centres
proc zs_column::riser {x y0 y1} {
    variable rule
    set hw [expr {$rule(m2_w) / 2.0}]
    rect metal2 [expr {$x - $hw}] [expr {min($y0, $y1)}] [expr {$x + $hw}] [expr {max($y0, $y1)}]
}

# Run a horizontal metal1 line between two x
proc zs_column::wire {x0 x1 y} {
    variable rule
    set hw [expr {$rule(m1_w) / 2.0}]
    rect metal1 [expr {min($x0, $x1)}] [expr {$y - $hw}] [expr {max($x0, $x1)}] [expr {$y + $hw}]
}

# Draw a tap row from x0 to x1 centred on yc, with cuts every 0.51 um outside the lower cells' own rows
proc zs_column::taprow {tap contact x0 x1 yc keepout} {
    variable rule
    set c $rule(licon)
    set e $rule(diff_enc)
    set y0 [expr {$yc - $c / 2.0 - $e}]
    set y1 [expr {$yc + $c / 2.0 + $e}]
    rect $tap $x0 $y0 $x1 $y1
    rect locali $x0 [expr {$y0 + $e}] $x1 [expr {$y1 - $e}]
    lassign $keepout k0 k1
    for {set x [expr {$x0 + $rule(tap_enc)}]} {$x + $c + $rule(tap_enc) <= $x1 + 1e-6} {set x [expr {$x + $rule(tap_pitch)}]} {
        if {$x + $c > $k0 - $rule(cut_clear) && $x < $k1 + $rule(cut_clear)} { continue }
        rect $contact $x [expr {$y0 + $e}] [expr {$x + $c}] [expr {$y1 - $e}]
        rect mcon $x [expr {$y0 + $e}] [expr {$x + $c}] [expr {$y1 - $e}]
    }
}

# Check the sizes against the grid and the drawn range
proc zs_column::sizes {params} {
    variable rule
    set checked [dict create]
    foreach key {rows pre_w_um pre_l_um hi_w_um hi_l_um inv_n_w_um inv_n_l_um inv_p_w_um inv_p_l_um} {
        if {![dict exists $params $key]} { error "zs_column: $key missing" }
        set value [dict get $params $key]
        if {$key ne "rows"} {
            if {![string is double -strict $value]} { error "zs_column: size $key is $value, not a number" }
            if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
                error "zs_column: size $key $value um is off the $rule(grid) um grid"
            }
            set kind [expr {[string match *_w_um $key] ? "w" : "l"}]
            if {$value < $rule(${kind}_min) - 1e-9 || $value > $rule(${kind}_max) + 1e-9} {
                error "zs_column: size $key $value um is outside $rule(${kind}_min) to $rule(${kind}_max) um"
            }
        }
        dict set checked $key $value
    }
    return $checked
}

# Draw the output inverter (side 1) or its dummy (side -1); returns the gate contact's centre x
proc zs_column::inverter {side axis gate ln wn lp wp yNt yA yP0 yTap yNtap} {
    variable rule
    set c $rule(licon)
    set h [expr {$c / 2.0}]
    set e $rule(diff_enc)
    set lg $rule(licon_gate)
    set cy [expr {$yA + $h}]

    # Draw the n and p devices, drains on the outer columns
    set nIn [expr {$gate - $ln - $lg - $c}]
    set pIn [expr {$gate - $lp - $lg - $c}]
    set out [expr {$gate + $lg}]
    set yN0 [expr {$yNt - $wn}]
    set sN [diffusion $side $axis ndiff ndc [expr {$nIn - $e}] [expr {$out + $c + $e}] $yN0 $wn [list $nIn $out]]
    set sP [diffusion $side $axis pdiff pdc [expr {$pIn - $e}] [expr {$out + $c + $e}] $yP0 $wp [list $pIn $out]]

    # Draw the gate, wide parts meeting at the contact
    mrect $side $axis poly [expr {$gate - $ln}] [expr {$yN0 - $rule(poly_end)}] $gate $cy
    mrect $side $axis poly [expr {$gate - $lp}] $cy $gate [expr {$yP0 + $wp + $rule(poly_end)}]
    # Keep the gate pad one metal1 space from the DOUT line
    set xPad [expr {$gate + $lg + $h - $rule(m1_w) / 2.0 - $rule(m1_sp) - $rule(m1_pad_x)}]
    gatecontact $side $axis $xPad $yA
    drop $side $axis $xPad $cy

    # Tie the sources to the rails
    mrect $side $axis locali $nIn $yTap [expr {$nIn + $c}] [lindex $sN 0]
    mrect $side $axis locali $pIn [lindex $sP 1] [expr {$pIn + $c}] $yNtap

    # Join the drains in metal1, or tie them to the rails on the dummy
    if {$side > 0} {
        set cyN [expr {([lindex $sN 0] + [lindex $sN 1]) / 2.0}]
        set cyP [expr {([lindex $sP 0] + [lindex $sP 1]) / 2.0}]
        set cx [expr {$out + $h}]
        drop $side $axis $cx $cyN
        drop $side $axis $cx $cyP
        set reach [expr {$h + $rule(m1_end)}]
        rect metal1 [expr {$cx - $rule(m1_w) / 2.0}] [expr {$cyN - $reach}] [expr {$cx + $rule(m1_w) / 2.0}] \
            [expr {$cyP + $reach}]
    } else {
        mrect $side $axis locali $out $yTap [expr {$out + $c}] [lindex $sN 0]
        mrect $side $axis locali $out [lindex $sP 1] [expr {$out + $c}] $yNtap
    }
    return [expr {$side > 0 ? $xPad : $axis - $xPad}]
}

proc zs_column::draw {params} {
    variable rule
    set sizes [sizes $params]
    dict with sizes {}
    set c $rule(licon)
    set h [expr {$c / 2.0}]
    set e $rule(diff_enc)
    set lg $rule(licon_gate)
    set hTap [expr {$h + $e}]

    # Read the array's, the latch's and the write driver's boxes and pins
    set array [readcell zs_array]
    set sense [readcell zs_sense]
    set wdrv [readcell zs_wdrv]
    lassign [dict get $array bbox] aLeft aBottom aRight height
    lassign [dict get $sense bbox] - - senseWidth senseHeight
    lassign [dict get $wdrv bbox] - - wdrvWidth wdrvHeight
    foreach name {D WE WBL WBLB VDD VSS} {
        lassign [at $wdrv $name] wx($name) wy($name)
    }
    set xRBL [lindex [at $array RBL] 0]
    foreach name {INP INN OUT OUTB EQ VDD VSS} {
        lassign [at $sense $name] sx($name) sy($name)
    }
    if {$sx(INN) - $sx(INP) < $c + 2 * $e + $rule(diff_sp) - 1e-6} {
        error "zs_column: zs_sense's INP and INN are too close for the precharge pair below them"
    }

    # Place the latch upside down so INN sits over RBL
    set x0 [expr {$xRBL - $sx(INN)}]
    set xH [expr {$x0 + $sx(INP)}]
    set xR $xRBL
    set axis [expr {$xH + $xR}]
    set mid [expr {$axis / 2.0}]
    set xOut [expr {$x0 + $sx(OUT)}]
    set xOutB [expr {$x0 + $sx(OUTB)}]
    set xEQ [expr {$x0 + $sx(EQ)}]

    # Place rows bottom to top: the array's top p-tap row, the n row, two gate contact levels, the p row and
    # the latch's n-tap row, which this cell's n-tap row extends
    set wN [expr {max($hi_w_um, $inv_n_w_um)}]
    set wP [expr {max($pre_w_um, $inv_p_w_um)}]
    set yNt [expr {$height + $hTap + $rule(diff_sp) + $wN}]
    set reach [expr {$rule(li_enc) - $e}]
    set yA [expr {$yNt + $reach + $rule(li_sp) + $rule(li_enc)}]
    set yB [expr {$yA + $c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yP0 [expr {$yB + max($c + $rule(pc_pdiff), $c + $rule(li_enc) + $rule(li_sp) + $reach)}]
    set yPt [expr {$yP0 + $wP}]
    set yNtap [expr {$yPt + $rule(diff_sp) + $hTap}]
    set y0 [expr {$yNtap - ($senseHeight - $sy(VDD))}]
    set top [expr {$y0 + $senseHeight}]
    set yINP [expr {$y0 + $senseHeight - $sy(INP)}]
    set yOut [expr {$y0 + $senseHeight - $sy(OUT)}]
    set yEQ [expr {$y0 + $senseHeight - $sy(EQ)}]
    set yVSS [expr {$y0 + $senseHeight - $sy(VSS)}]
    set cyA [expr {$yA + $h}]
    set cyB [expr {$yB + $h}]

    # Place columns: the precharge pair under INP and INN, MCH under HI, the inverter and dummy outside
    set colH [expr {$xH - $h}]
    set gH [expr {$colH - $lg - $pre_l_um}]
    set vH [expr {$gH - $lg - $c}]
    set colR [expr {$xR - $h}]
    set gR [expr {$colR + $c + $lg}]
    set vR [expr {$gR + $pre_l_um + $lg}]
    set gM [down [expr {$xH - $hi_l_um / 2.0}]]
    set mL [expr {$gM - $lg - $c}]
    set mR [expr {$gM + $hi_l_um + $lg}]
    set span [expr {$c + $e + $lg}]
    set clear [expr {$rule(m1_pad_x) + $rule(m1_sp) + $rule(m1_w) / 2.0 - $lg - $h}]
    set gI [up [expr {max($vR + $c + $e + $rule(diff_sp) + $span + $inv_p_l_um,
                          $mR + $c + $e + $rule(diff_sp) + $span + $inv_n_l_um,
                          $axis - ($mL - $e - $rule(diff_sp)) + $span + $inv_n_l_um,
                          max($xOutB, $axis - $xOut) + $clear)}]]
    set outer [expr {$gI + $lg + $c + $e}]
    set xBL [down [expr {min($axis - $outer, $vH - $e, $mL - $e) - $rule(margin)}]]
    set xBR [up [expr {max($outer, $vR + $c + $e, $mR + $c + $e) + $rule(margin)}]]

    # Place the write driver under the array at its left edge, leaving two metal2 tracks between them for
    # the write bitlines' jogs. WBL takes the lower track, so that neither jog crosses the other's riser
    # whichever way the driver's pins lie from the bitlines.
    set xW $aLeft
    set hw [expr {$rule(m2_w) / 2.0}]
    set yJogB [expr {-$rule(m2_sp) - $hw}]
    set yJog [expr {$yJogB - $rule(m2_w) - $rule(m2_sp)}]
    set yW [down [expr {min($yJog - $hw, -$hTap - $rule(ptap_well))}]]
    set bottom [expr {$yW - $wdrvHeight}]
    set left [expr {min($aLeft, $xBL, $xW)}]
    set right [expr {max($aRight, $x0 + $senseWidth, $xBR, $xW + $wdrvWidth)}]

    # Place the array and the latch
    box [nm $aLeft] 0 [nm $aLeft] 0
    getcell zs_array
    box [nm $x0] [nm $y0] [nm $x0] [nm $y0]
    getcell zs_sense v
    box [nm $xW] [nm $bottom] [nm $xW] [nm $bottom]
    getcell zs_wdrv

    # Draw the taps and the n-well
    set inset $rule(margin)
    taprow psd psc [expr {$xBL + $inset}] [expr {$xBR - $inset}] $height [list $inset [expr {$aRight - $inset}]]
    rect metal1 $left [expr {$height - $hTap}] $xBR [expr {$height + $hTap}]
    taprow nsd nsc [expr {$xBL + $inset}] [expr {$xBR - $inset}] $yNtap \
        [list [expr {$x0 + $inset}] [expr {$x0 + $senseWidth - $inset}]]
    set xVDD [lindex [at $array VDD] 0]
    set xVSS [lindex [at $array VSS] 0]
    set halfStrap [expr {$rule(strap_w) / 2.0}]
    rect metal1 [expr {min($xVDD - $halfStrap, $xBL + $inset)}] [expr {$yNtap - $hTap}] \
        [expr {max($xBR - $inset, $x0 + $senseWidth)}] [expr {$yNtap + $hTap}]
    rect nwell $xBL [expr {$yP0 - $rule(well_enc)}] $xBR [expr {$yNtap + $hTap + $rule(well_enc)}]

    # Draw the precharge pair MPH (VDD PRE_N HI) and MPR (RBL PRE_N VDD)
    set sH [diffusion 1 0 pdiff pdc [expr {$vH - $e}] [expr {$colH + $c + $e}] $yP0 $pre_w_um [list $vH $colH]]
    diffusion 1 0 pdiff pdc [expr {$colR - $e}] [expr {$vR + $c + $e}] $yP0 $pre_w_um [list $colR $vR]
    set gateTop [expr {$yP0 + $pre_w_um + $rule(poly_end)}]
    rect poly $gH [expr {$yB - $rule(pc_enc_y)}] [expr {$gH + $pre_l_um}] $gateTop
    rect poly $gR [expr {$yB - $rule(pc_enc_y)}] [expr {$gR + $pre_l_um}] $gateTop
    rect poly $gH [expr {$yB - $rule(pc_enc_y)}] [expr {$gR + $pre_l_um}] [expr {$yB + $c + $rule(pc_enc_y)}]
    foreach col [list $vH $vR] {
        rect locali $col [lindex $sH 1] [expr {$col + $c}] $yNtap
    }

    # Contact PRE_N at the bar's centre and run it out to the left edge. It also runs on past RBL and SA_OUTB
    # as far as it passes HI and SA_OUT, so that its edges couple into both inputs alike.
    gatecontact 1 0 $mid $yB
    drop 1 0 $mid $cyB
    wire $left [expr {max($xR, $xOutB) + $rule(m1_w) / 2.0}] $cyB

    # Draw MCH (VSS HI VSS) under HI
    set yM0 [expr {$yNt - $hi_w_um}]
    set sM [diffusion 1 0 ndiff ndc [expr {$mL - $e}] [expr {$mR + $c + $e}] $yM0 $hi_w_um [list $mL $mR]]
    rect poly $gM [expr {$yM0 - $rule(poly_end)}] [expr {$gM + $hi_l_um}] $cyA
    gatecontact 1 0 $xH $yA
    foreach col [list $mL $mR] {
        rect locali $col $height [expr {$col + $c}] [lindex $sM 0]
    }

    # Draw the output inverter MPO and MNO, and its dummy MPD and MND on SA_OUT
    set xInv [inverter 1 $axis $gI $inv_n_l_um $inv_n_w_um $inv_p_l_um $inv_p_w_um $yNt $yA $yP0 $height $yNtap]
    set xDummy [inverter -1 $axis $gI $inv_n_l_um $inv_n_w_um $inv_p_l_um $inv_p_w_um $yNt $yA $yP0 $height $yNtap]

    # Bring DOUT out to the right edge
    set xDOUT [expr {$gI + $lg + $h}]
    wire $xDOUT $right $cyB

    # Run HI and RBL in metal2 from the precharge drains up to INP and INN, alike
    set cyPre [expr {([lindex $sH 0] + [lindex $sH 1]) / 2.0}]
    foreach x [list $xH $xR] {
        drop 1 0 $x $cyPre 1
        pad 1 0 $x $yINP
        riser $x $cyPre $yINP
    }

    # Carry HI down to MCH's gate and RBL down onto the array's bitline
    drop 1 0 $xH $cyA 1
    riser $xH $cyA $cyPre
    riser $xR [expr {$height - $rule(strap_end)}] $cyPre

    # Take SA_OUT and SA_OUTB down from the latch to the dummy and inverter gates
    foreach {x xGate} [list $xOut $xDummy $xOutB $xInv] {
        pad 1 0 $x $yOut
        pad 1 0 $x $cyA
        riser $x $cyA $yOut
        wire $x $xGate $cyA
    }

    # Join EQ to SE and run SE out to the right edge
    pad 1 0 $xEQ $yEQ
    rect metal2 $mid [expr {$yEQ - $hw}] $right [expr {$yEQ + $hw}]

    # Carry the straps up and tie the n-tap rail and the latch's VSS rail to them
    set v [expr {$rule(via1) / 2.0}]
    set end $rule(strap_end)
    foreach {x y} [list $xVDD $yNtap $xVSS $yVSS] {
        rect metal2 [expr {$x - $halfStrap}] $height [expr {$x + $halfStrap}] [expr {$y + $end}]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    rect metal1 [expr {$xVSS - $halfStrap}] [expr {$yVSS - $hTap}] $x0 [expr {$yVSS + $hTap}]

    # Carry the straps down to the write driver's rails
    foreach {x name} [list $xVDD VDD $xVSS VSS] {
        set y [expr {$bottom + $wy($name)}]
        rect metal2 [expr {$x - $halfStrap}] [expr {$y - $end}] [expr {$x + $halfStrap}] 0
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }

    # Run WBL and WBLB from the write driver over to the array's bitlines
    foreach name {WBL WBLB} y [list $yJog $yJogB] {
        set xFrom [expr {$xW + $wx($name)}]
        set xTo [lindex [at $array $name] 0]
        riser $xFrom $yW [expr {$y + $hw}]
        rect metal2 [expr {min($xFrom, $xTo) - $hw}] [expr {$y - $hw}] [expr {max($xFrom, $xTo) + $hw}] \
            [expr {$y + $hw}]
        riser $xTo [expr {$y - $hw}] 0.16
    }

    # Bring D and WE out to the left edge
    foreach name {D WE} {
        wire $left [expr {$xW + $wx($name)}] [expr {$bottom + $wy($name)}]
    }

    # Label the ports in order
    set q 0.07
    set yStrap [expr {($height + $yNtap) / 2.0}]
    pin VDD metal2 [expr {$xVDD - $q}] [expr {$yStrap - $q}] [expr {$xVDD + $q}] [expr {$yStrap + $q}] 1
    pin VSS metal2 [expr {$xVSS - $q}] [expr {$yStrap - $q}] [expr {$xVSS + $q}] [expr {$yStrap + $q}] 2
    pin PRE_N metal1 [expr {$left + 0.02}] [expr {$cyB - $q}] [expr {$left + 0.16}] [expr {$cyB + $q}] 3
    set index 4
    foreach name {RWL WWL} {
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            lassign [at $array "$name\[$row\]"] x y
            pin "$name\[$row\]" metal1 [expr {$x - $q}] [expr {$y - $q}] [expr {$x + $q}] [expr {$y + $q}] $index
            incr index
        }
    }
    foreach name {D WE} {
        set y [expr {$bottom + $wy($name)}]
        pin $name metal1 [expr {$left + 0.02}] [expr {$y - $q}] [expr {$left + 0.16}] [expr {$y + $q}] $index
        incr index
    }
    pin SE metal2 [expr {$right - 0.16}] [expr {$yEQ - $q}] [expr {$right - 0.02}] [expr {$yEQ + $q}] $index
    pin DOUT metal1 [expr {$right - 0.16}] [expr {$cyB - $q}] [expr {$right - 0.02}] [expr {$cyB + $q}] [incr index]

    # Name the inner nets for probes
    set yLow [expr {($height + $yNt - $wN) / 2.0}]
    set yHigh [expr {($yPt + $yNtap) / 2.0}]
    set yBit 0.09
    foreach {name x y} [list RBL $xR $yLow HI $xH $yHigh SA_OUT $xOut $yHigh SA_OUTB $xOutB $yHigh \
                           WBL [lindex [at $array WBL] 0] $yBit WBLB [lindex [at $array WBLB] 0] $yBit] {
        box [nm [expr {$x - $q}]] [nm [expr {$y - $q}]] [nm [expr {$x + $q}]] [nm [expr {$y + $q}]]
        label $name c metal2
    }

    box [nm $left] [nm $bottom] [nm $right] [nm $top]
    property FIXED_BBOX "[nm $left] [nm $bottom] [nm $right] [nm $top]"
    return [list [format %.3f [expr {$right - $left}]] [format %.3f [expr {$top - $bottom}]]]
}
