# Shared drawing procs

namespace eval khurel {
    namespace export nm rect pin
}

# Convert um to Magic internal units (5 nm)
proc khurel::nm {x} {
    return [expr {int(round($x * 200.0))}]
}

proc khurel::rect {layer x1 y1 x2 y2} {
    box [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc khurel::pin {name layer x1 y1 x2 y2 index} {
    box [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    label $name c $layer
    port make $index
}
