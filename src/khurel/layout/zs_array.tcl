# zs_array layout

namespace eval zs_array {
    namespace import ::khurel::*
    variable rule
    array set rule {
        strap_w  0.40
        strap_sp 0.20
        edge     0.30
        via      0.26
        rail     0.29
    }
}

# Return the centre of a port label of a saved cell in um. Read from the .mag file, because findlabel
# needs a layout window, which Magic has none of in batch.
proc zs_array::labelcentre {cell name} {
    set file [open $cell.mag]
    set text [read $file]
    close $file
    foreach line [split $text "\n"] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line end] eq $name} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            return [list [expr {($x1 + $x2) / 400.0}] [expr {($y1 + $y2) / 400.0}]]
        }
    }
    error "zs_array: $cell.mag has no label $name"
}

proc zs_array::draw {params} {
    variable rule
    if {![dict exists $params rows]} { error "zs_array::draw: rows missing" }
    set rows [dict get $params rows]
    set self [cellname list self]

    # Read the bitcell's box and port places
    load zs_cell
    set bbox [property FIXED_BBOX]
    if {[llength $bbox] != 4} { error "zs_array: zs_cell has no FIXED_BBOX" }
    set width [expr {[lindex $bbox 2] / 200.0}]
    set pitch [expr {[lindex $bbox 3] / 200.0}]
    foreach name {RBL WBL WBLB RWL WWL} {
        set at($name) [labelcentre zs_cell $name]
    }
    load $self

    # Place the rows, every odd row mirrored so that neighbours share a tap row
    for {set row 0} {$row < $rows} {incr row} {
        box 0 [nm [expr {$row * $pitch}]] 0 [nm [expr {$row * $pitch}]]
        if {$row % 2} {
            getcell zs_cell v
        } else {
            getcell zs_cell
        }
    }

    # Run the VSS strap at the left edge and the VDD strap inside it, both in metal2
    set height [expr {$rows * $pitch}]
    set xVSS [expr {-$rule(edge) - 2 * $rule(strap_w) - $rule(strap_sp)}]
    set xVDD [expr {-$rule(edge) - $rule(strap_w)}]
    set end $rule(via)
    rect metal2 $xVSS -$end [expr {$xVSS + $rule(strap_w)}] [expr {$height + $end}]
    rect metal2 $xVDD -$end [expr {$xVDD + $rule(strap_w)}] [expr {$height + $end}]

    # Tie every rail to its strap: VSS on even seams, VDD on odd ones
    set half [expr {$rule(via) / 2.0}]
    for {set seam 0} {$seam <= $rows} {incr seam} {
        set y [expr {$seam * $pitch}]
        set x [expr {$seam % 2 ? $xVDD : $xVSS}]
        set cx [expr {$x + $rule(strap_w) / 2.0}]
        rect metal1 $x [expr {$y - $rule(rail) / 2.0}] 0.10 [expr {$y + $rule(rail) / 2.0}]
        rect via1 [expr {$cx - $half}] [expr {$y - $half}] [expr {$cx + $half}] [expr {$y + $half}]
    }

    # Label the ports in order: bitlines at the top, wordlines at the right end of each row
    set q 0.07
    set index 1
    foreach name {RBL WBL WBLB} {
        set x [lindex $at($name) 0]
        pin $name metal2 [expr {$x - $q}] [expr {$height - 0.3}] [expr {$x + $q}] [expr {$height - 0.16}] $index
        incr index
    }
    foreach name {RWL WWL} {
        lassign $at($name) x y
        for {set row [expr {$rows - 1}]} {$row >= 0} {incr row -1} {
            set yr [expr {$row % 2 ? ($row + 1) * $pitch - $y : $row * $pitch + $y}]
            pin "$name\[$row\]" metal1 [expr {$x - $q}] [expr {$yr - $q}] [expr {$x + $q}] [expr {$yr + $q}] $index
            incr index
        }
    }
    set yp [expr {$height / 2.0}]
    pin VDD metal2 [expr {$xVDD + 0.1}] [expr {$yp - $q}] [expr {$xVDD + 0.3}] [expr {$yp + $q}] $index
    pin VSS metal2 [expr {$xVSS + 0.1}] [expr {$yp - $q}] [expr {$xVSS + 0.3}] [expr {$yp + $q}] [incr index]

    set left [nm $xVSS]
    box $left 0 [nm $width] [nm $height]
    property FIXED_BBOX "$left 0 [nm $width] [nm $height]"
    return [list [expr {$width - $xVSS}] $height]
}
