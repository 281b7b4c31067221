# procs that every layout script uses: units, boxes, checked contacts, pins and the kit's devices

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc area {x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
}

proc rect {layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    paint $layer
}

# the kit's contact procs only warn on a small box, so check it first
proc contact {kind least x0 y0 x1 y1} {
    if {$x1 - $x0 < $least - 1e-6 || $y1 - $y0 < $least - 1e-6} {
        error "$kind at $x0 $y0 is under $least um"
    }
    area $x0 $y0 $x1 $y1
    sky130::${kind}_draw
}

proc via1 {x0 y0 x1 y1} { contact via1 0.26 $x0 $y0 $x1 $y1 }
proc via2 {x0 y0 x1 y1} { contact via2 0.28 $x0 $y0 $x1 $y1 }
proc via3 {x0 y0 x1 y1} { contact via3 0.32 $x0 $y0 $x1 $y1 }
proc mcon {x0 y0 x1 y1} { contact mcon 0.17 $x0 $y0 $x1 $y1 }

proc pin {name layer x0 y0 x1 y1} {
    area $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# device cells from the kit's generators

proc device {type params} {
    box values 0 0 0 0
    set first [magic::gencell_create $type sky130 $params]
    set cell [instance list celldef $first]
    select cell $first
    delete
    select clear
    return $cell
}

proc place {cell x y} {
    box values 0 0 0 0
    return [getcell $cell child 0 0 parent [um $x] [um $y]]
}
