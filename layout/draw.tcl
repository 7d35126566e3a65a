proc box_um {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}
proc rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}
proc place {cell x y} {
    box_um $x $y $x $y
    getcell $cell child 0 0
}
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc hwire {layer x1 x2 y w} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $w / 2.0}] [expr {max($x1, $x2)}] [expr {$y + $w / 2.0}]
}
proc vwire {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}]
}
proc ptap {x1 x2 y} {
    rect psubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect psubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    hwire metal1 $x1 $x2 $y 0.4
}
proc ntap {x1 x2 y} {
    rect nsubdiff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect locali [expr {$x1 + 0.05}] [expr {$y - 0.17}] [expr {$x2 - 0.05}] [expr {$y + 0.17}]
    rect nsubdiffcont [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rect viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    hwire metal1 $x1 $x2 $y 0.6
}
proc label_port {name layer x y index} {
    box_um [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make $index
}
# bounding box (um) of one layer in a cell
proc measure {cell layer} {
    load $cell
    select top cell
    set all [box values]
    select clear
    select area $layer
    set found [select bbox]
    box values {*}$all
    return [lmap v $found { magic::i2u $v }]
}
