# Drawing steps shared by the cells' layout scripts: set-up, boxes in um on
# the 5 nm grid, vias, tap rings, labels and the kit's device generators

# an empty cell of this name in build/layout, with DRC off while drawing
proc begin_cell {name} {
    set project [file normalize [file join [file dirname [info script]] ..]]
    set outdir [file join $project build layout]
    file mkdir $outdir
    cd $outdir
    drc off
    snap internal
    cellname rename (UNNAMED) $name
    load $name
}

# the .mag and the GDS, then out of Magic
proc finish_cell {name} {
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}

proc um {value} { return [format %.3fum [expr {round($value / 0.005) * 0.005}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc clear {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    erase $layer
}

# square via area centred on a point
proc via {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# tap ring on one box: diffusion, contact, li, mcon and metal1 on every side
proc tapring {x1 y1 x2 y2 width diffusion contact} {
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    foreach side $sides {
        lassign $side a b c d
        rect $diffusion $a $b $c $d
        rect locali $a $b $c $d
        rect metal1 $a $b $c $d
    }
    foreach side $sides {
        lassign $side a b c d
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        rect viali [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

proc net_label {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

# gencell places the fixed bounding box's lower left at the box corner
proc place {generator name parameters x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$generator $name {*}$parameters
}
