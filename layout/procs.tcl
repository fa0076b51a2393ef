# ------------------------------------------------------------------------------
# procs.tcl                      drawing primitives shared by the block layouts
# ------------------------------------------------------------------------------

# All coordinates in um, rounded to the 5 nm manufacturing grid.

proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# a device from the kit's generator, its own origin at (x, y)
proc device {name generator x y orient args} {
    set cell [magic::gencell_makecell sky130::$generator {*}$args]
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

# square vias, centred, with their metal landings
proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc via4 {x y} {
    rect metal4 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect metal5 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    rect via4   [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
}
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} { via$level $x $y }
}

# vertical and horizontal wires of a given width, centred on a line
proc vwire {layer x y0 y1 {width 0.23}} {
    rect $layer [expr {$x - $width / 2.0}] [expr {min($y0, $y1)}] [expr {$x + $width / 2.0}] [expr {max($y0, $y1)}]
}
proc hwire {layer y x0 x1 {width 0.23}} {
    rect $layer [expr {min($x0, $x1)}] [expr {$y - $width / 2.0}] [expr {max($x0, $x1)}] [expr {$y + $width / 2.0}]
}

# tap strips: diffusion, contact, local interconnect and metal1 along a line
proc htap {type y x0 x1} {
    rect ${type}d  $x0 [expr {$y - 0.21}] $x1 [expr {$y + 0.21}]
    rect ${type}c  [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x0 + 0.1}] [expr {$y - 0.13}] [expr {$x1 - 0.1}] [expr {$y + 0.13}]
    rect mcon   [expr {$x0 + 0.2}] [expr {$y - 0.085}] [expr {$x1 - 0.2}] [expr {$y + 0.085}]
}
proc vtap {type x y0 y1} {
    rect ${type}d  [expr {$x - 0.21}] $y0 [expr {$x + 0.21}] $y1
    rect ${type}c  [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
    rect locali [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
    rect mcon   [expr {$x - 0.085}] [expr {$y0 + 0.2}] [expr {$x + 0.085}] [expr {$y1 - 0.2}]
}

# Single-finger devices from the generator, placed by their diffusion edge. An nfet has its
# gate contact on top and its diffusion bottom at y; a pfet has its gate contact below and its
# diffusion top at y; a flipped nfet (orient 180) has its gate below and its diffusion top at y.
set kind(n)  sky130_fd_pr__nfet_01v8
set kind(p)  sky130_fd_pr__pfet_01v8
set kind(ph) sky130_fd_pr__pfet_01v8_hvt

proc mos {name type x y w l {orient 0}} {
    global kind
    if {$type eq "n" && $orient == 0} {
        device $name $kind($type) $x [expr {$y + $w / 2.0 + 0.155}] 0 w $w l $l guard 0 topc 1 botc 0
    } elseif {$type eq "n"} {
        device $name $kind($type) $x [expr {$y - $w / 2.0 - 0.155}] 180 w $w l $l guard 0 topc 1 botc 0
    } else {
        device $name $kind($type) $x [expr {$y - $w / 2.0 - 0.18}] 0 w $w l $l guard 0 topc 0 botc 1
    }
}
# x offset of the source and drain strips from the gate centre
proc strip {l} { return [expr {$l / 2.0 + 0.145}] }

# a deep n-well tub around a p-well of w by h from (x, y), with its n-tap ring in local
# interconnect, so that metal1 crosses it freely
proc tub {x y w h} {
    rect dnwell [expr {$x - 1.1}] [expr {$y - 1.1}] [expr {$x + $w + 1.1}] [expr {$y + $h + 1.1}]
    rect nwell [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + $w + 1.5}] $y
    rect nwell [expr {$x - 1.5}] [expr {$y + $h}] [expr {$x + $w + 1.5}] [expr {$y + $h + 1.5}]
    rect nwell [expr {$x - 1.5}] $y $x [expr {$y + $h}]
    rect nwell [expr {$x + $w}] $y [expr {$x + $w + 1.5}] [expr {$y + $h}]
    foreach {layer inner outer} {nsd 0.3 0.8 locali 0.4 0.7} {
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $w + $outer}] [expr {$y - $inner}]
        rect $layer [expr {$x - $outer}] [expr {$y + $h + $inner}] [expr {$x + $w + $outer}] [expr {$y + $h + $outer}]
        rect $layer [expr {$x - $outer}] [expr {$y - $inner}] [expr {$x - $inner}] [expr {$y + $h + $inner}]
        rect $layer [expr {$x + $w + $inner}] [expr {$y - $inner}] [expr {$x + $w + $outer}] [expr {$y + $h + $inner}]
    }
    rect nsc $x [expr {$y - 0.635}] [expr {$x + $w}] [expr {$y - 0.465}]
    rect nsc $x [expr {$y + $h + 0.465}] [expr {$x + $w}] [expr {$y + $h + 0.635}]
    rect nsc [expr {$x - 0.635}] $y [expr {$x - 0.465}] [expr {$y + $h}]
    rect nsc [expr {$x + $w + 0.465}] $y [expr {$x + $w + 0.635}] [expr {$y + $h}]
}

# a pin label over a rectangle already drawn on its layer
proc port {name layer x0 y0 x1 y1} {
    box [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    label $name c $layer
}
