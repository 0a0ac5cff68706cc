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
        pc_diff    0.19
        pc_pdiff   0.235
        pc_enc_x   0.05
        pc_enc_y   0.08
        li_enc     0.08
        li_sp      0.17
        ptap_well  0.13
        well_pdiff 0.18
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
        via2       0.28
        via2_m2    0.045
        via2_m3    0.025
        via3       0.32
        via3_m3    0.03
        via_lift   0.50
        m4_pad     0.50
        m4_wide_sp 0.40
        lead_w     0.60
        trunk_w    0.40
        lead_land  1.00
        margin     0.20
        cut_clear  0.10
        lg_wide    0.18
        lg_pad     0.08
        grid       0.005
        w_min      0.42
        w_max      5.0
        sw_max     20.0
        l_min      0.15
        l_max      1.0
    }
}
# Rule sources in sky130A.tech: licon_gate licon.11 (0.055), diff_enc licon.5c, tap_enc licon.7, pc_enc
# licon.8 and 8a, pc_pdiff licon.9 with psdm.5a, li_enc li.5, poly_end poly.8, ptap_well diff/tap.11, well_enc
# diff/tap.8 and diff/tap.10 (0.18) with a margin, m1_pad met1.6 (0.083 um2), via1 Magic's via1 with via.4a
# and via.5a, m2_sp met2.2, pc_diff licon.14, well_pdiff diff/tap.8, via2 Magic's via2 with via2.4a and met3.4,
# via3 Magic's via3 with via3.5, m4_pad met3.6 and met4.4a (0.24 um2), m4_wide_sp met4.5b beside the MiM's top
# plate.
# margin and tap_enc are the lower cells' own tap row insets, which set where their tap cuts lie.
# lg_wide keeps a gate contact li.3 clear of the li column beside it, and lg_pad keeps neighbouring gate
# contact pads poly.2 apart.
# MDN and MDP copy mim_load's switch, so they take its range up to sw_max and its fingers.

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

# Split a width into the fewest equal fingers of at most w_max on the grid, as mim_load does; returns the count
# and finger width
proc zs_column::fingers {w} {
    variable rule
    set g $rule(grid)
    set steps [expr {round($w / $g)}]
    for {set count [expr {int(ceil($w / $rule(w_max) - 1e-6))}]} {$steps >= $count * round($rule(w_min) / $g)} {incr count} {
        if {$steps % $count == 0} { return [list $count [expr {$steps / $count * $g}]] }
    }
    error "zs_column: width [format %.3f $w] um does not split into equal fingers of $rule(w_min) to $rule(w_max) um"
}

# Draw a device as count fingers of width w standing on y0, sharing one diffusion, contact columns at col0 and
# every pitch after it; returns the cut span
proc zs_column::fingered {layer contact col0 pitch count w y0} {
    variable rule
    set columns {}
    for {set j 0} {$j <= $count} {incr j} { lappend columns [expr {$col0 + $j * $pitch}] }
    set x0 [expr {$col0 - $rule(diff_enc)}]
    set x1 [expr {[lindex $columns end] + $rule(licon) + $rule(diff_enc)}]
    return [diffusion 1 0 $layer $contact $x0 $x1 $y0 $w $columns]
}

# Join every second column from first in metal1 at y, dropping an mcon on each
proc zs_column::bar {col0 pitch first last y} {
    variable rule
    set h [expr {$rule(licon) / 2.0}]
    if {$last - $first < 2} { return }
    for {set j $first} {$j <= $last} {incr j 2} {
        drop 1 0 [expr {$col0 + $j * $pitch + $h}] $y
    }
    wire [expr {$col0 + $first * $pitch + $h}] [expr {$col0 + $last * $pitch + $h}] $y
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

# Drop a via2 with its metal2 and metal3 pads at a centre
proc zs_column::via2 {cx cy} {
    variable rule
    set v [expr {$rule(via2) / 2.0}]
    set m2 [expr {$v + $rule(via2_m2)}]
    set m3 [expr {$v + $rule(via2_m3)}]
    rect metal2 [expr {$cx - $v}] [expr {$cy - $m2}] [expr {$cx + $v}] [expr {$cy + $m2}]
    rect metal3 [expr {$cx - $m3}] [expr {$cy - $m3}] [expr {$cx + $m3}] [expr {$cy + $m3}]
    rect via2 [expr {$cx - $v}] [expr {$cy - $v}] [expr {$cx + $v}] [expr {$cy + $v}]
}

# Climb from metal1 at a centre to a metal4 pad, via1, via2 and via3 each a lift above the last so that no
# two contacts share a plane; returns the metal4 pad's centre y
proc zs_column::climb {cx cy} {
    variable rule
    set cy2 [expr {$cy + $rule(via_lift)}]
    set cy3 [expr {$cy2 + $rule(via_lift)}]
    set v2 [expr {$rule(via2) / 2.0}]
    set v3 [expr {$rule(via3) / 2.0}]
    set m3 [expr {$v3 + $rule(via3_m3)}]
    set p [expr {$rule(m4_pad) / 2.0}]
    pad 1 0 $cx $cy
    rect metal2 [expr {$cx - $v2}] [expr {$cy - $rule(m1_pad_y)}] [expr {$cx + $v2}] \
        [expr {$cy2 + $v2 + $rule(via2_m2)}]
    via2 $cx $cy2
    rect metal3 [expr {$cx - $m3}] [expr {$cy2 - $v2 - $rule(via2_m3)}] [expr {$cx + $m3}] [expr {$cy3 + $m3}]
    rect via3 [expr {$cx - $v3}] [expr {$cy3 - $v3}] [expr {$cx + $v3}] [expr {$cy3 + $v3}]
    rect metal4 [expr {$cx - $p}] [expr {$cy3 - $p}] [expr {$cx + $p}] [expr {$cy3 + $p}]
    return $cy3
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

# Draw a tap row from x0 to x1 centred on yc, with cuts every 0.51 um outside each keepout span (pairs of x)
proc zs_column::taprow {tap contact x0 x1 yc keepout} {
    variable rule
    set c $rule(licon)
    set e $rule(diff_enc)
    set y0 [expr {$yc - $c / 2.0 - $e}]
    set y1 [expr {$yc + $c / 2.0 + $e}]
    rect $tap $x0 $y0 $x1 $y1
    rect locali $x0 [expr {$y0 + $e}] $x1 [expr {$y1 - $e}]
    for {set x [expr {$x0 + $rule(tap_enc)}]} {$x + $c + $rule(tap_enc) <= $x1 + 1e-6} {set x [expr {$x + $rule(tap_pitch)}]} {
        set clear 1
        foreach {k0 k1} $keepout {
            if {$x + $c > $k0 - $rule(cut_clear) && $x < $k1 + $rule(cut_clear)} { set clear 0 }
        }
        if {!$clear} { continue }
        rect $contact $x [expr {$y0 + $e}] [expr {$x + $c}] [expr {$y1 - $e}]
        rect mcon $x [expr {$y0 + $e}] [expr {$x + $c}] [expr {$y1 - $e}]
    }
}

# Check the sizes against the grid and the drawn range
proc zs_column::sizes {params} {
    variable rule
    set checked [dict create]
    foreach key {rows pre_w_um pre_l_um hi_w_um hi_l_um inv_n_w_um inv_n_l_um inv_p_w_um inv_p_l_um
                 dummy_n_w_um dummy_n_l_um dummy_p_w_um dummy_p_l_um} {
        if {![dict exists $params $key]} { error "zs_column: $key missing" }
        set value [dict get $params $key]
        if {$key ne "rows"} {
            if {![string is double -strict $value]} { error "zs_column: size $key is $value, not a number" }
            if {abs($value / $rule(grid) - round($value / $rule(grid))) > 1e-6} {
                error "zs_column: size $key $value um is off the $rule(grid) um grid"
            }
            set kind [expr {[string match *_w_um $key] ? "w" : "l"}]
            set high [expr {[string match dummy_*_w_um $key] ? $rule(sw_max) : $rule(${kind}_max)}]
            if {$value < $rule(${kind}_min) - 1e-9 || $value > $high + 1e-9} {
                error "zs_column: size $key $value um is outside $rule(${kind}_min) to $high um"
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
    set load [readcell mim_load_sw]
    set cap [readcell mim_load_cap]
    lassign [dict get $load bbox] - - loadWidth loadHeight
    lassign [dict get $cap bbox] - - capWidth capHeight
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

    # Place the gate band over the array's top p-tap row: the n row, two gate contact levels, the p row, an
    # n-tap row and the p-tap row that the precharge rows stand on
    set reach [expr {$rule(li_enc) - $e}]
    set lGate [expr {max($inv_n_l_um, $inv_p_l_um)}]
    set yGn0 [expr {$height + $hTap + $rule(diff_sp)}]
    set yGA [expr {$yGn0 + $inv_n_w_um + $reach + $rule(li_sp) + $rule(li_enc)}]
    set yGB [expr {$yGA + $c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yGp0 [expr {$yGB + max($c + $rule(pc_pdiff), $c + $rule(li_enc) + $rule(li_sp) + $reach)}]
    set yGtap [expr {$yGp0 + $inv_p_w_um + $rule(diff_sp) + $hTap}]
    set floor [up [expr {$yGtap + 2 * $hTap + $rule(well_enc) + $rule(ptap_well)}]]

    # Place rows bottom to top: the gate band's p-tap row, the n row, two gate contact levels, the p row and
    # the latch's n-tap row, which this cell's n-tap row extends
    set wN [expr {max($hi_w_um, $inv_n_w_um)}]
    set wP [expr {max($pre_w_um, $inv_p_w_um)}]
    set yNt [expr {$floor + $hTap + $rule(diff_sp) + $wN}]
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

    # Place MDN and MDP in a band over the latch, in the switch's fingers and columns, their first HI column
    # over the HI riser left of the inverter dummy
    set xHd [expr {[down [expr {min($axis - $outer, $mL - $e) - $rule(diff_sp)}]] - $e - $c}]
    set xHc [expr {$xHd + $h}]
    lassign [fingers $dummy_n_w_um] countN fingerN
    lassign [fingers $dummy_p_w_um] countP fingerP
    set step [expr {$c + 2 * $lg + max($dummy_n_l_um, $dummy_p_l_um)}]
    set xD0 [expr {$xHd - $step}]
    set xDL [expr {$xD0 - $e}]
    set xDR [expr {$xD0 + max($countN, $countP) * $step + $c + $e}]
    set yDN0 [expr {$yVSS + $hTap + $rule(diff_sp)}]
    set yDA [expr {$yDN0 + $fingerN + $reach + $rule(li_sp) + $rule(li_enc)}]
    set yDB [expr {$yDA + $c + 2 * $rule(pc_enc_y) + $rule(poly_sp)}]
    set yDP0 [expr {$yDB + max($c + $rule(pc_pdiff), $c + $rule(li_enc) + $rule(li_sp) + $reach)}]
    set yDtap [expr {$yDP0 + $fingerP + $rule(diff_sp) + $hTap}]
    set top [up [expr {$yDtap + $hTap + $rule(well_enc)}]]

    # Place the write driver under the array at its left edge, leaving two metal2 tracks between them for
    # the write bitlines' jogs. WBL takes the lower track, so that neither jog crosses the other's riser
    # whichever way the driver's pins lie from the bitlines.
    set xW $aLeft
    set hw [expr {$rule(m2_w) / 2.0}]
    set yJogB [expr {-$rule(m2_sp) - $hw}]
    set yJog [expr {$yJogB - $rule(m2_w) - $rule(m2_sp)}]
    set yW [down [expr {min($yJog - $hw, -$hTap - $rule(ptap_well))}]]
    set bottom [expr {$yW - $wdrvHeight}]
    set left [down [expr {min($aLeft, $xBL, $xW, $xDL - $rule(margin))}]]
    if {$xW + $wdrvWidth > $xR} {
        error "zs_column: zs_wdrv reaches past RBL, which runs down beside it to the MiM switch"
    }

    # Place the MiM switch block under the write driver with its RBL under the array's, and the CMODE inverter
    # (MPM and MNM) to its left in the block's rows. The block's own diffusion starts a margin in.
    set lInv [expr {max($inv_n_l_um, $inv_p_l_um)}]
    set invSpan [expr {2 * $c + 2 * $e + 2 * $lg + $lInv}]
    set xBlock [up [expr {max($xR - [lindex [at $load RBL] 0], $left + $invSpan + $rule(diff_sp))}]]
    set base [expr {$bottom - $loadHeight}]
    foreach name {RBL PRE_N CMODE CMODE_N MIM VDD VSS} {
        lassign [at $load $name] x y
        set bx($name) [expr {$xBlock + $x}]
        set by($name) [expr {$base + $y}]
    }
    set xJoin [expr {$xBlock + $rule(margin)}]
    set yMA [expr {$by(CMODE) - $h}]
    set yMNt [expr {$yMA - max($rule(pc_diff), $reach + $rule(li_sp) + $rule(li_enc))}]
    set yMP0 [expr {$by(PRE_N) + $h + max($rule(pc_pdiff), $rule(li_enc) + $rule(li_sp) + $reach)}]
    if {$yMNt - $inv_n_w_um < $by(VSS) + $hTap + $rule(diff_sp) - 1e-6 ||
        $yMP0 + $inv_p_w_um > $by(VDD) - $hTap - $rule(diff_sp) + 1e-6} {
        error "zs_column: mim_load's switch rows are too short for the CMODE inverter; draw mim_load with row_n_um\
            and row_p_um at least the inverter's widths"
    }
    set xIo [expr {$xJoin - $rule(diff_sp) - $e - $c}]
    set gMode [expr {$xIo - $lg - $lInv}]
    set xIs [expr {$gMode - $lg - $c}]

    # Lay the MiM over the array from its foot, the bottom plate's ledge over the VSS strap
    set xVSS [lindex [at $array VSS] 0]
    set xVDD [lindex [at $array VDD] 0]
    set xCap [expr {$xVSS - [lindex [at $cap VSS] 0]}]
    set yCap 0.0
    if {$yCap + $capHeight > $height + 1e-6} {
        error "zs_column: the MiM ([format %.3f $capHeight] um with its plate) is longer than the array ($height um)"
    }

    # Run MPRE_N down the right edge in metal4, clear of the MiM's wide top plate
    set halfTrunk [expr {$rule(trunk_w) / 2.0}]
    set right [expr {max($aRight, $x0 + $senseWidth, $xBR, $xW + $wdrvWidth, $xBlock + $loadWidth,
                         $xDR + $rule(margin))}]
    set xTrunk [up [expr {max($right - $rule(margin) - $halfTrunk,
                              $bx(MIM) + $rule(lead_w) / 2.0 + $rule(m4_wide_sp) + $rule(m4_pad) / 2.0,
                              $xCap + $capWidth + $rule(m4_wide_sp) + $halfTrunk)}]]
    set right [expr {max($right, $xTrunk + $halfTrunk + $rule(margin))}]

    # Place the array and the latch
    box [nm $aLeft] 0 [nm $aLeft] 0
    getcell zs_array
    box [nm $x0] [nm $y0] [nm $x0] [nm $y0]
    getcell zs_sense v
    box [nm $xW] [nm $bottom] [nm $xW] [nm $bottom]
    getcell zs_wdrv
    box [nm $xBlock] [nm $base] [nm $xBlock] [nm $base]
    getcell mim_load_sw
    box [nm $xCap] [nm $yCap] [nm $xCap] [nm $yCap]
    getcell mim_load_cap

    # Draw the taps and the n-well
    set inset $rule(margin)
    taprow psd psc [expr {$xBL + $inset}] [expr {$xBR - $inset}] $height [list $inset [expr {$aRight - $inset}]]
    rect metal1 $left [expr {$height - $hTap}] $xBR [expr {$height + $hTap}]
    set halfStrap [expr {$rule(strap_w) / 2.0}]
    set tapLeft [expr {$xBL + $inset}]
    taprow nsd nsc $tapLeft [expr {$xBR - $inset}] $yNtap \
        [list [expr {$x0 + $inset}] [expr {$x0 + $senseWidth - $inset}] \
             [expr {$xVDD - $halfStrap}] [expr {$xVDD + $halfStrap}]]
    rect metal1 [expr {min($xVDD - $halfStrap, $tapLeft)}] [expr {$yNtap - $hTap}] \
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
        rect locali $col $floor [expr {$col + $c}] [lindex $sM 0]
    }

    # Carry HI from MCH's gate over to its riser in metal1, below the dummy inverter's gate
    if {$xHc - $rule(m1_pad_x) < $xVDD + $halfStrap + $rule(m2_sp) - 1e-6} {
        error "zs_column: no metal2 room for HI between the VDD strap and the HI dummies"
    }
    set yHop [down [expr {$yNt - $inv_n_w_um - $rule(poly_end) - $rule(m1_w) / 2.0 - $h}]]
    pad 1 0 $xHc $yHop
    wire $xHc $xH $yHop
    rect metal1 [expr {$xH - $rule(m1_w) / 2.0}] $yHop [expr {$xH + $rule(m1_w) / 2.0}] $cyA

    # Extend the latch's p-tap row and rail across the column for MDN
    taprow psd psc [expr {$left + $inset}] [expr {$right - $inset}] $yVSS \
        [list [expr {$x0 + $inset}] [expr {$x0 + $senseWidth - $inset}] \
             [expr {$xVSS - $halfStrap}] [expr {$xVSS + $halfStrap}] [expr {$xVDD - $halfStrap}] [expr {$xVDD + $halfStrap}]]
    rect metal1 $left [expr {$yVSS - $hTap}] $right [expr {$yVSS + $hTap}]

    # Draw MDN (HI VSS VDD) and MDP (HI VDD VDD), the far side on the even columns and HI on the odd ones
    set sDN [fingered ndiff ndc $xD0 $step $countN $fingerN $yDN0]
    set sDP [fingered pdiff pdc $xD0 $step $countP $fingerP $yDP0]
    set gD [expr {$xD0 + $c + $lg}]
    set cyDA [expr {$yDA + $h}]
    set cyDB [expr {$yDB + $h}]
    for {set i 0} {$i < $countN} {incr i} {
        set x [expr {$gD + $i * $step}]
        rect poly $x [expr {$yDN0 - $rule(poly_end)}] [expr {$x + $dummy_n_l_um}] $cyDA
    }
    for {set i 0} {$i < $countP} {incr i} {
        set x [expr {$gD + $i * $step}]
        rect poly $x $cyDB [expr {$x + $dummy_p_l_um}] [expr {$yDP0 + $fingerP + $rule(poly_end)}]
    }
    foreach y [list $yDA $yDB] count [list $countN $countP] l [list $dummy_n_l_um $dummy_p_l_um] {
        rect poly $gD [expr {$y - $rule(pc_enc_y)}] [expr {$gD + ($count - 1) * $step + $l}] \
            [expr {$y + $c + $rule(pc_enc_y)}]
    }

    # Tie MDN's gate to the VSS strap, MDP's gate and MDN's far side on its lowest cuts to the VDD strap. Run
    # each tie as tall as its pads, because the strap's pad can fall too close to the device's own.
    set yFar [expr {[lindex $sDN 0] + $h}]
    bar $xD0 $step 0 [expr {$countN - $countN % 2}] $yFar
    drop 1 0 [expr {$xD0 + $h}] $yFar
    set ends {}
    set ties [list $xVSS [expr {$yDA + $h}] $xVDD [expr {$yDB + $h}] $xVDD $yFar]
    foreach y [list $yDA $yDB] l [list $dummy_n_l_um $dummy_p_l_um] {
        set xGate [expr {$gD + [down [expr {$l / 2.0}]]}]
        gatecontact 1 0 $xGate $y
        drop 1 0 $xGate [expr {$y + $h}]
        lappend ends $xGate
    }
    lappend ends [expr {$xD0 + $h}]
    foreach {x y} $ties end $ends {
        pad 1 0 $x $y
        rect metal1 $x [expr {$y - $rule(m1_pad_y)}] $end [expr {$y + $rule(m1_pad_y)}]
    }

    # Tie MDP's far side up to the n-tap row
    for {set j 0} {$j <= $countP} {incr j 2} {
        set x [expr {$xD0 + $j * $step}]
        rect locali $x [lindex $sDP 1] [expr {$x + $c}] $yDtap
    }

    # Join the HI columns, as mim_load joins RBL's: across each row in metal1 and up the first in metal2, on to
    # MCH's gate
    set yHn [expr {([lindex $sDN 0] + [lindex $sDN 1]) / 2.0}]
    set yHp [expr {([lindex $sDP 0] + [lindex $sDP 1]) / 2.0}]
    foreach y [list $yHn $yHp] count [list $countN $countP] {
        drop 1 0 $xHc $y 1
        bar $xD0 $step 1 [expr {$count - ($count % 2 == 0)}] $y
    }
    riser $xHc $yHop $yHp

    # Draw the band's n-tap row and n-well, the tap row tied to the VDD strap
    taprow nsd nsc [expr {$left + $inset}] [expr {$right - $inset}] $yDtap \
        [list [expr {$xVDD - $halfStrap}] [expr {$xVDD + $halfStrap}]]
    rect metal1 $left [expr {$yDtap - $hTap}] $right [expr {$yDtap + $hTap}]
    rect nwell $left [expr {$yDP0 - $rule(well_pdiff)}] $right $top

    # Draw the output inverter MPO and MNO, and its dummy MPD and MND on SA_OUT
    set xInv [inverter 1 $axis $gI $inv_n_l_um $inv_n_w_um $inv_p_l_um $inv_p_w_um $yNt $yA $yP0 $floor $yNtap]
    set xDummy [inverter -1 $axis $gI $inv_n_l_um $inv_n_w_um $inv_p_l_um $inv_p_w_um $yNt $yA $yP0 $floor $yNtap]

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
    foreach {x y} [list $xVDD $yNtap $xVSS $yVSS $xVDD $yDtap $xVDD $yGtap $xVSS $floor] {
        rect metal2 [expr {$x - $halfStrap}] $height [expr {$x + $halfStrap}] [expr {$y + $end}]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }
    rect metal2 [expr {$xVSS - $halfStrap}] $height [expr {$xVSS + $halfStrap}] [expr {$yDA + $h + $end}]
    rect metal1 [expr {$xVSS - $halfStrap}] [expr {$yVSS - $hTap}] $x0 [expr {$yVSS + $hTap}]

    # Carry the straps down to the write driver's rails and on to the switch block's
    foreach {x name} [list $xVDD VDD $xVSS VSS] {
        set y [expr {$bottom + $wy($name)}]
        rect metal2 [expr {$x - $halfStrap}] [expr {$by($name) - $end}] [expr {$x + $halfStrap}] 0
        foreach yVia [list $y $by($name)] {
            rect via1 [expr {$x - $v}] [expr {$yVia - $v}] [expr {$x + $v}] [expr {$yVia + $v}]
        }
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

    # Extend the switch block's tap rows, rails and n-well to the left edge, the cuts clear of the strap vias
    foreach {tap contact name x} [list psd psc VSS $xVSS nsd nsc VDD $xVDD] {
        taprow $tap $contact [expr {$left + $inset}] $xJoin $by($name) \
            [list [expr {$x - $halfStrap}] [expr {$x + $halfStrap}]]
        rect metal1 $left [expr {$by($name) - $hTap}] $xJoin [expr {$by($name) + $hTap}]
    }
    rect nwell $left [expr {$yMP0 - $rule(well_pdiff)}] $xJoin $bottom
    rect nwell [expr {$xBlock + $loadWidth - $rule(margin)}] [expr {$yMP0 - $rule(well_pdiff)}] $right $bottom

    # Draw the CMODE inverter MNM (CMODE_N CMODE VSS) and MPM (CMODE_N CMODE VDD), its gate contact over the
    # source column as in zs_wdrv
    set invLeft [expr {$xIs - $e}]
    set invRight [expr {$xIo + $c + $e}]
    set sMN [diffusion 1 0 ndiff ndc $invLeft $invRight [expr {$yMNt - $inv_n_w_um}] $inv_n_w_um [list $xIs $xIo]]
    set sMP [diffusion 1 0 pdiff pdc $invLeft $invRight $yMP0 $inv_p_w_um [list $xIs $xIo]]
    rect poly $gMode [expr {$yMNt - $inv_n_w_um - $rule(poly_end)}] [expr {$gMode + $inv_n_l_um}] $by(CMODE)
    rect poly $gMode $by(CMODE) [expr {$gMode + $inv_p_l_um}] [expr {$yMP0 + $inv_p_w_um + $rule(poly_end)}]
    set padI [expr {$xIs + $h}]
    rect poly $padI [expr {$yMA - $rule(pc_enc_y)}] [expr {$gMode + min($inv_n_l_um, $inv_p_l_um)}] \
        [expr {$yMA + $c + $rule(pc_enc_y)}]
    gatecontact 1 0 $padI $yMA
    drop 1 0 $padI $by(CMODE)
    rect locali $xIs $by(VSS) [expr {$xIs + $c}] [lindex $sMN 0]
    rect locali $xIs [lindex $sMP 1] [expr {$xIs + $c}] $by(VDD)
    rect locali $xIo [lindex $sMN 0] [expr {$xIo + $c}] [lindex $sMP 1]
    drop 1 0 [expr {$xIo + $h}] $by(CMODE_N)

    # Run CMODE in from the left edge through the inverter's gate to the block, and CMODE_N over to the block
    wire $left $xJoin $by(CMODE)
    wire [expr {$xIo + $h}] $xJoin $by(CMODE_N)

    # Carry RBL down beside the write driver to the block, jogging along the block's n-tap rail if the block
    # had to move right for the inverter
    if {abs($bx(RBL) - $xR) < 1e-6} {
        riser $xR 0.16 [expr {$bottom - $rule(strap_end)}]
    } else {
        riser $xR 0.16 [expr {$by(VDD) - $hw}]
        rect metal2 [expr {$xR - $hw}] [expr {$by(VDD) - $hw}] [expr {$bx(RBL) + $hw}] [expr {$by(VDD) + $hw}]
    }

    # Tie the bottom plate's ledge to the VSS strap through a via2 at the middle of every cell it covers, away
    # from the strap's via1s on the seams
    set cellPitch [expr {$height / $rows}]
    set reachVia2 [expr {$rule(via2) / 2.0 + $rule(via2_m3)}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {($row + 0.5) * $cellPitch}]
        if {$y - $reachVia2 >= $yCap - 1e-6 && $y + $reachVia2 <= $yCap + $capHeight + 1e-6} {
            via2 $xVSS $y
        }
    }

    # Run the MiM's top plate down to the block's MIM pad in metal4
    set hl [expr {$rule(lead_w) / 2.0}]
    set xPlate [expr {$xCap + [lindex [at $cap MIM] 0]}]
    set yLand [expr {$yCap + $rule(lead_land)}]
    rect metal4 [expr {$bx(MIM) - $hl}] [expr {$by(MIM) - $hl}] [expr {$bx(MIM) + $hl}] [expr {$yLand + $hl}]
    rect metal4 [expr {min($bx(MIM), $xPlate) - $hl}] [expr {$yLand - $hl}] [expr {max($bx(MIM), $xPlate) + $hl}] \
        [expr {$yLand + $hl}]

    # Find a metal2 track for PRE_N's drop to the gate band, left of the bitline risers
    set hp $rule(m1_pad_x)
    set low [expr {max($xVDD + $halfStrap, $xHc + $rule(m2_w) / 2.0) + $rule(m2_sp) + $hp}]
    set high [expr {min($xH, $xR, $xOut, $xOutB) - $hp - $rule(m2_sp) - $rule(m2_w) / 2.0}]
    if {$high < $low} { error "zs_column: no metal2 room for PRE_N's drop to the gate band" }

    # Place the band's columns and gates: PRE, G1 (PRE_N) under the drop, VSS and VDD, G2 (CMODE), XG and
    # MPRE_N, G3 (PRE), MPRE_N and VDD
    set gate(1) [down [expr {($low + $high) / 2.0 - $lGate / 2.0}]]
    set gate(2) [expr {$gate(1) + $lGate + 2 * $rule(lg_pad) + $c}]
    set gate(3) [expr {$gate(2) + $lGate + 2 * $rule(lg_pad) + $c}]
    set columns [list [expr {$gate(1) - $rule(lg_wide) - $c}] [expr {$gate(1) + $lGate + $rule(lg_pad)}] \
                     [expr {$gate(2) + $lGate + $rule(lg_pad)}] [expr {$gate(3) + $lGate + $rule(lg_wide)}]]
    lassign $columns colPre colRail colMid colOut
    foreach i {1 2 3} { set gc($i) [expr {$gate($i) + [down [expr {$lGate / 2.0}]]}] }
    set bandLeft [expr {$colPre - $e}]
    set bandRight [expr {$colOut + $c + $e}]

    # Draw MNG, MNY and MNX on one n diffusion and MPG, MPY and MPX on one p diffusion
    set sGN [diffusion 1 0 ndiff ndc $bandLeft $bandRight $yGn0 $inv_n_w_um $columns]
    set sGP [diffusion 1 0 pdiff pdc $bandLeft $bandRight $yGp0 $inv_p_w_um $columns]
    set yGmid [expr {$yGA + $c + $rule(pc_enc_y)}]
    foreach i {1 2 3} {
        rect poly $gate($i) [expr {$yGn0 - $rule(poly_end)}] [expr {$gate($i) + $inv_n_l_um}] $yGmid
        rect poly $gate($i) $yGmid [expr {$gate($i) + $inv_p_l_um}] [expr {$yGp0 + $inv_p_w_um + $rule(poly_end)}]
    }
    set cyGA [expr {$yGA + $h}]
    set cyGB [expr {$yGB + $h}]
    gatecontact 1 0 $gc(1) $yGA
    gatecontact 1 0 $gc(2) $yGA
    gatecontact 1 0 $gc(3) $yGB

    # Tie the rail columns to the taps and join PRE across the rows in li
    rect locali $colRail $height [expr {$colRail + $c}] [lindex $sGN 0]
    foreach col [list $colRail $colOut] {
        rect locali $col [lindex $sGP 1] [expr {$col + $c}] $yGtap
    }
    rect locali $colPre [expr {[lindex $sGN 0] - $rule(li_enc)}] [expr {$colPre + $c}] \
        [expr {[lindex $sGP 1] + $rule(li_enc)}]

    # Feed PRE to G3 on the upper contact level
    drop 1 0 [expr {$colPre + $h}] $cyGB
    drop 1 0 $gc(3) $cyGB
    wire [expr {$colPre + $h}] $gc(3) $cyGB

    # Drop PRE_N from its wire to G1
    drop 1 0 $gc(1) $cyGA 1
    pad 1 0 $gc(1) $cyB
    riser $gc(1) $cyGA $cyB

    # Draw the band's n-tap row and n-well and the p-tap row above, tied to the straps
    taprow nsd nsc [expr {$left + $inset}] [expr {$right - $inset}] $yGtap \
        [list [expr {$xVDD - $halfStrap}] [expr {$xVDD + $halfStrap}]]
    rect metal1 $left [expr {$yGtap - $hTap}] $right [expr {$yGtap + $hTap}]
    rect nwell $left [expr {$yGp0 - $rule(well_pdiff)}] $right [expr {$yGtap + $hTap + $rule(well_enc)}]
    taprow psd psc [expr {$left + $inset}] [expr {$right - $inset}] $floor \
        [list [expr {$xVSS - $halfStrap}] [expr {$xVSS + $halfStrap}] [expr {$xVDD - $halfStrap}] [expr {$xVDD + $halfStrap}]]
    rect metal1 $left [expr {$floor - $hTap}] $right [expr {$floor + $hTap}]

    # Bring CMODE up from its wire in the switch rows, in metal3 across the block to a metal2 riser right of
    # RBL and in metal1 into G2
    set xMode [up [expr {($xR + $rule(m2_w) / 2.0 + $xTrunk - $rule(via2) / 2.0) / 2.0}]]
    set yMode [expr {$by(CMODE) - $rule(via_lift)}]
    pad 1 0 $padI $by(CMODE)
    riser $padI $yMode $by(CMODE)
    foreach x [list $padI $xMode] { via2 $x $yMode }
    set hm [expr {$rule(via2) / 2.0 + $rule(via2_m3)}]
    rect metal3 $padI [expr {$yMode - $hm}] $xMode [expr {$yMode + $hm}]
    riser $xMode $yMode $cyGA
    pad 1 0 $xMode $cyGA
    drop 1 0 $gc(2) $cyGA
    wire $gc(2) $xMode $cyGA

    # Join MPRE_N's n and p drains at the trunk, climb to metal4 there and run down the trunk to metal1 right
    # of the block
    set cyGn [expr {([lindex $sGN 0] + [lindex $sGN 1]) / 2.0}]
    set cyGp [expr {([lindex $sGP 0] + [lindex $sGP 1]) / 2.0}]
    drop 1 0 [expr {$colOut + $h}] $cyGn
    drop 1 0 [expr {$colMid + $h}] $cyGp
    wire [expr {$colOut + $h}] $xTrunk $cyGn
    wire [expr {$colMid + $h}] $xTrunk $cyGp
    rect metal1 [expr {$xTrunk - $rule(m1_w) / 2.0}] [expr {$cyGn - $rule(m1_w) / 2.0}] \
        [expr {$xTrunk + $rule(m1_w) / 2.0}] [expr {$cyGp + $rule(m1_w) / 2.0}]
    set yTrunkTop [climb $xTrunk $cyGp]
    wire $bx(PRE_N) $xTrunk $by(PRE_N)
    set yTrunkFoot [climb $xTrunk $by(PRE_N)]
    set p [expr {$rule(m4_pad) / 2.0}]
    rect metal4 [expr {$xTrunk - $halfTrunk}] [expr {$yTrunkFoot - $p}] [expr {$xTrunk + $halfTrunk}] \
        [expr {$yTrunkTop + $p}]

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
    pin CMODE metal1 [expr {$left + 0.02}] [expr {$by(CMODE) - $q}] [expr {$left + 0.16}] [expr {$by(CMODE) + $q}] \
        [incr index]
    pin DOUT metal1 [expr {$right - 0.16}] [expr {$cyB - $q}] [expr {$right - 0.02}] [expr {$cyB + $q}] [incr index]

    # Name the inner nets for probes
    set yLow [expr {($floor + $yNt - $wN) / 2.0}]
    set yHigh [expr {($yPt + $yNtap) / 2.0}]
    set yBit 0.09
    foreach {name x y} [list RBL $xR $yLow HI $xH $yHigh SA_OUT $xOut $yHigh SA_OUTB $xOutB $yHigh \
                           WBL [lindex [at $array WBL] 0] $yBit WBLB [lindex [at $array WBLB] 0] $yBit] {
        box [nm [expr {$x - $q}]] [nm [expr {$y - $q}]] [nm [expr {$x + $q}]] [nm [expr {$y + $q}]]
        label $name c metal2
    }

    box [nm $left] [nm $base] [nm $right] [nm $top]
    property FIXED_BBOX "[nm $left] [nm $base] [nm $right] [nm $top]"
    return [list [format %.3f [expr {$right - $left}]] [format %.3f [expr {$top - $base}]]]
}
