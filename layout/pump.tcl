# ------------------------------------------------------------------------------
# pump.tcl                       charge pump layout from the kit's generators
# ------------------------------------------------------------------------------

drc off
snap internal
load pump -silent

# ------------------------------------------------------------------------------
# Drawing helpers, all in um
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]

# the same, relative to the origin of the current group
set ox 0
set oy 0
proc lrect {layer x0 y0 x1 y1} {
    global ox oy
    rect $layer [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]
}
proc ldevice {name generator x y orient args} {
    global ox oy
    device $name $generator [expr {$ox + $x}] [expr {$oy + $y}] $orient {*}$args
}
proc lvia {level x y} {
    global ox oy
    via$level [expr {$ox + $x}] [expr {$oy + $y}]
}


# ------------------------------------------------------------------------------
# Reservoir
# ------------------------------------------------------------------------------

# Each unit is a cap_mim_m3_1 with a cap_mim_m3_2 above it, turned 180 degrees and set 2.8 um
# west, so that the upper plate clears the lower unit's contact strip on its east side. The
# lower contact strip is kept narrow for the same reason: Magic cannot hold a mimcc under a mimcap2.
set unit_x  34.4
set unit_y  31.2
set res_x0  18.6
set res_y0  16.2
set columns 4
set rows    4

for {set i 0} {$i < $columns} {incr i} {
    for {set j 0} {$j < $rows} {incr j} {
        set x [expr {$res_x0 + $i * $unit_x}]
        set y [expr {$res_y0 + $j * $unit_y}]
        device xcr1_$i$j sky130_fd_pr__cap_mim_m3_1 $x $y 0 w 29 l 29 ccov -3
        device xcr2_$i$j sky130_fd_pr__cap_mim_m3_2 [expr {$x - 2.8}] $y 180 w 27.8 l 29
    }
}

set res_top   [expr {$res_y0 + ($rows - 1) * $unit_y}]
set res_right [expr {$res_x0 + ($columns - 1) * $unit_x}]

# bottom plates: one metal3 sheet on vss
rect metal3 [expr {$res_x0 - 15.43}] [expr {$res_y0 - 14.7}] [expr {$res_right + 15.43}] [expr {$res_top + 18.2}]

# middle plates: metal4 on vneg, one strip a column, joined between rows
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$res_x0 + $i * $unit_x}]
    rect metal4 [expr {$x - 18.445}] [expr {$res_y0 - 16.2}] [expr {$x + 13.575}] [expr {$res_top + 14.9}]
    if {$i == $columns - 1} continue
    for {set j 0} {$j < $rows - 1} {incr j} {
        set y [expr {$res_y0 + $j * $unit_y}]
        rect metal4 [expr {$x + 13.0}] [expr {$y + 15.1}] [expr {$x + $unit_x - 18.0}] [expr {$y + $unit_y - 15.1}]
    }
}
rect metal4 [expr {$res_x0 - 18.445}] [expr {$res_y0 - 16.2}] [expr {$res_right + 17.5}] [expr {$res_y0 - 15.1}]

# top plates: metal5 on vss, one strip a column, joined above the top row
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$res_x0 + $i * $unit_x}]
    rect metal5 [expr {$x - 15.275}] [expr {$res_y0 - 14.42}] [expr {$x + 12.365}] [expr {$res_top + 18.2}]
    rect metal5 [expr {$x - 18.555}] [expr {$res_y0 - 14.905}] [expr {$x - 16.955}] [expr {$res_top + 14.905}]
}
rect metal5 [expr {$res_x0 - 15.275}] [expr {$res_top + 16.6}] [expr {$res_right + 17.5}] [expr {$res_top + 18.2}]

# vss from the bottom plates up to the top plates, above the top row
for {set i 0} {$i < $columns} {incr i} {
    set x [expr {$res_x0 + $i * $unit_x}]
    set y [expr {$res_top + 17.4}]
    via4 $x $y
    for {set k -2} {$k <= 2} {incr k} { via3 [expr {$x + $k * 0.5}] $y }
}

# vneg leaves the middle plates along the right side, up to the tub
rect metal4 [expr {$res_right + 17.5}] [expr {$res_y0 - 16.2}] 139.8 [expr {$res_y0 - 15.1}]
rect metal4 139.3 [expr {$res_y0 - 16.2}] 139.8 72.9
stack 139.55 72.56 2 4

# vss trunk on metal3, from the bottom plates to the tub and the level shifter
rect metal3 137.0 55.0 156.4 55.6

# ------------------------------------------------------------------------------
# Stage capacitors
# ------------------------------------------------------------------------------

device xc1 sky130_fd_pr__cap_mim_m3_1 152.0 116.6 0 w 22 l 22
device xc2 sky130_fd_pr__cap_mim_m3_1 152.0  92.8 0 w 22 l 22

# n1 runs up the left side to the top plate of xc1, n2 straight up from the tub into xc2
rect metal3 138.4 77.1 138.9 116.2
stack 138.65 77.3 2 3
via3 138.65 116.0
rect metal4 138.43 115.78 141.0 116.22
stack 150.3 80.1 2 4
rect metal4 150.05 79.85 150.55 82.5

# ------------------------------------------------------------------------------
# Tub: transfer devices, clamp and the shifter's nMOS pair
# ------------------------------------------------------------------------------

# The p-well is on vneg and the deep n-well with its ring on vss. Devices sit within about 1 um
# of each other or of the p-tap row, so the p-well that Magic rebuilds from the GDS is one piece.
set ox 146.0
set oy 69.1
set tub_w 9.63
set tub_h 10.0

lrect dnwell -1.1 -1.1 [expr {$tub_w + 1.1}] [expr {$tub_h + 1.1}]
lrect nwell -1.5 -1.5 [expr {$tub_w + 1.5}] 0
lrect nwell -1.5 $tub_h [expr {$tub_w + 1.5}] [expr {$tub_h + 1.5}]
lrect nwell -1.5 0 0 $tub_h
lrect nwell $tub_w 0 [expr {$tub_w + 1.5}] $tub_h

# n-tap ring on vss
foreach {layer inner outer} {nsd 0.3 0.8 locali 0.4 0.7 metal1 0.4 0.7} {
    lrect $layer -$outer -$outer [expr {$tub_w + $outer}] -$inner
    lrect $layer -$outer [expr {$tub_h + $inner}] [expr {$tub_w + $outer}] [expr {$tub_h + $outer}]
    lrect $layer -$outer -$inner -$inner [expr {$tub_h + $inner}]
    lrect $layer [expr {$tub_w + $inner}] -$inner [expr {$tub_w + $outer}] [expr {$tub_h + $inner}]
}
foreach layer {nsc mcon} {
    lrect $layer 0 -0.635 $tub_w -0.465
    lrect $layer 0 [expr {$tub_h + 0.465}] $tub_w [expr {$tub_h + 0.635}]
    lrect $layer -0.635 0 -0.465 $tub_h
    lrect $layer [expr {$tub_w + 0.465}] 0 [expr {$tub_w + 0.635}] $tub_h
}

# p-tap row on vneg
lrect psd    0.4  3.25 9.23 3.67
lrect psc    0.6  3.375 9.03 3.545
lrect locali 0.5  3.33 9.13 3.59
lrect mcon   0.6  3.375 9.03 3.545
lrect metal1 0.3  3.31 9.48 3.61

# devices
ldevice xnb    sky130_fd_pr__nfet_01v8 4.815 1.2 0 w 0.42 l 8 botc 0 polycov 50 guard 0
ldevice xna    sky130_fd_pr__nfet_01v8 4.815 2.5 0 w 0.42 l 8 botc 0 polycov 50 guard 0
ldevice xd1    sky130_fd_pr__nfet_01v8 1.065 6.8 0 w 4 l 0.5 botc 0 guard 0
ldevice xd2    sky130_fd_pr__nfet_01v8 3.14  6.8 0 w 5 l 0.25 nf 2 guard 0
ldevice xd3    sky130_fd_pr__nfet_01v8 5.36  6.8 0 w 5 l 0.25 nf 2 guard 0
ldevice xclamp sky130_fd_pr__nfet_01v8 7.57  6.8 90 w 1 l 4 botc 0 polycov 50 guard 0

# diode connections, gate to drain
lrect metal1 0.835 8.805 1.575 9.035
lrect metal1 1.345 8.6   1.575 9.035
foreach x {3.14 5.36} {
    lrect metal1 [expr {$x - 0.415}] 3.91 [expr {$x + 0.115}] 4.14
    lrect metal1 [expr {$x - 0.115}] 3.91 [expr {$x + 0.115}] 4.4
    lrect metal1 [expr {$x - 0.115}] 9.46 [expr {$x + 0.415}] 9.69
    lrect metal1 [expr {$x - 0.115}] 9.2  [expr {$x + 0.115}] 9.69
}

# vneg: xd3 drain, clamp source and the pair's sources to the p-tap row
lrect metal1 5.245 3.6  5.475 3.95
lrect metal1 7.0   3.6  7.7   4.6
lrect metal1 0.3   2.135 0.785 2.555
lrect metal1 0.3   2.135 0.5  3.61
lrect metal1 8.845 0.835 9.48 1.255
lrect metal1 9.28  0.835 9.48 3.61
lvia 1 0.46 3.46
lrect metal2 -6.61 3.3 0.62 3.62

# vss: xd1 source and clamp drain to the ring
lrect metal1 -0.7 6.0 0.785 6.5
lrect metal1 7.2  8.83 7.6 10.7

# n1 and n2
foreach x {1.46 2.6 3.68} { lvia 1 $x 8.2 }
lrect metal2 -7.51 8.04 3.84 8.36
foreach x {3.14 4.82 5.9} { lvia 1 $x 5.0 }
lrect metal2 2.98 4.84 6.06 5.16
lrect metal2 4.14 4.84 4.46 11.0

# outb: xna drain, xnb gate, down to the shifter
lvia 1 8.96 2.345
lvia 1 8.3  1.53
lrect metal2 8.14 1.37 9.12 1.69
lrect metal2 8.8 -5.2 9.12 2.505
rect metal2 154.8 63.9 155.82 64.22
rect metal2 155.5 58.84 155.82 64.22

# out: xnb drain, xna gate, clamp gate, down to the shifter
lvia 1 0.67 1.045
lvia 1 1.3  2.83
lvia 1 8.19 6.8
lrect metal2 0.51 -9.56 0.83 2.99
lrect metal2 0.51 2.67 8.35 2.99
lrect metal2 8.03 2.67 8.35 6.96

# ring to the vss trunk
lvia 1 [expr {$tub_w + 0.55}] -0.1
lvia 2 [expr {$tub_w + 0.55}] -0.1
lrect metal3 [expr {$tub_w + 0.35}] -13.8 [expr {$tub_w + 0.75}] 0.1

# ------------------------------------------------------------------------------
# Level shifter
# ------------------------------------------------------------------------------

set ox 0
set oy 0

# pMOS inputs and shields in an n-well on vnh
rect nwell 141.8 57.2 149.6 63.3
rect nsd    142.2 57.6  149.2 58.1
rect nsc    142.4 57.765 149.0 57.935
rect locali 142.3 57.7  149.1 58.0
rect mcon   142.4 57.765 149.0 57.935
rect metal1 142.2 57.7  149.2 58.0
device xpa sky130_fd_pr__pfet_01v8 143.0 61.0  0 w 1 l 0.5  botc 0 guard 0
device xsa sky130_fd_pr__pfet_01v8 144.8 60.68 0 w 4 l 0.15 botc 0 guard 0
device xsb sky130_fd_pr__pfet_01v8 146.6 60.68 0 w 4 l 0.15 botc 0 guard 0
device xpb sky130_fd_pr__pfet_01v8 148.4 60.68 0 w 4 l 0.15 botc 0 guard 0

# vnh sources, na and nb
rect metal1 142.49 57.9 142.72 60.5
rect metal1 148.52 57.9 148.72 58.7
rect metal1 143.28 60.1 144.6  60.5
rect metal1 146.75 60.1 148.25 60.5

# xsa gate to the vss trunk
via1 144.8 62.82
via2 144.8 62.82
rect metal3 144.6 55.0 145.0 63.02

# xsb gate on na, over the top of xsa
rect metal1 143.75  60.1   143.95  63.4
rect metal1 143.75  63.2   146.745 63.4
rect metal1 146.455 62.735 146.745 63.4

# outb to xsa, out to xsb
via1 145.02 60.0
rect metal2 144.86 58.84 145.18 60.16
rect metal2 144.86 58.84 155.82 59.16
via1 146.38 59.7
rect metal2 146.22 59.54 146.83 59.86

# input inverter: pMOS in its own n-well on vdd, nMOS on the substrate
rect nwell 151.2 59.9 154.7 62.1
rect nsd    151.6 60.3  152.1 61.7
rect nsc    151.765 60.5 151.935 61.5
rect locali 151.7 60.4  152.0 61.6
rect mcon   151.765 60.5 151.935 61.5
rect metal1 151.7 60.4  152.0 61.6
rect psd    151.6 56.8  152.1 58.2
rect psc    151.765 57.0 151.935 58.0
rect locali 151.7 56.9  152.0 58.1
rect mcon   151.765 57.0 151.935 58.0
rect metal1 151.7 56.9  152.0 58.1
device xpi sky130_fd_pr__pfet_01v8 153.3 61.0 0 w 1 l 0.15 topc 0 guard 0
device xni sky130_fd_pr__nfet_01v8 153.3 57.5 0 w 1 l 0.35 botc 0 guard 0
rect metal1 151.9  60.79 153.19 61.21
rect metal1 151.9  57.29 153.13 57.71
rect metal1 153.5  57.29 154.7  57.71
rect metal1 153.4  60.79 154.7  61.21
rect metal1 154.4  57.29 154.7  61.21
rect metal1 153.1  58.16 153.5  60.3

# inb to xpb, clear to both inputs, vss to the p-tap
via1 154.55 59.5
via1 148.4 62.82
rect metal2 154.39 59.34 154.71 62.98
rect metal2 148.24 62.14 154.71 62.98
via1 153.3 60.0
via2 153.3 60.0
via1 143.0 61.64
via2 143.0 61.64
rect metal3 142.8 56.685 143.2 63.8
rect metal3 153.1 59.8 153.5 63.8
rect metal3 142.8 63.4 153.5 63.8
via1 151.85 56.9
rect metal2 151.69 55.1 152.01 57.06
via2 151.85 55.3

# shield node keepers on the substrate
device xka sky130_fd_pr__nfet_01v8 140.4 56.4 0 w 0.42 l 1 guard 0
device xkb sky130_fd_pr__nfet_01v8 150.4 56.4 0 w 0.42 l 1 guard 0

# xka: vss, na, clear
rect metal1 139.14 56.19 139.87 56.61
via1 139.3 56.4
via2 139.3 56.4
rect metal3 139.1 55.0 139.5 56.6
via1 141.045 56.4
rect metal2 140.885 56.24 141.205 60.46
rect metal2 140.885 60.14 144.41 60.46
via1 144.25 60.3
via1 140.4 56.885
via2 140.4 56.885
rect metal3 140.2 56.685 143.2 57.085

# xkb: vss, nb, inb
rect metal1 151.03 56.3 152.01 56.61
rect metal1 151.69 56.3 152.01 57.06
via1 149.755 56.4
via2 149.755 56.4
rect metal3 149.555 56.2 149.955 60.5
rect metal3 147.3 60.1 149.955 60.5
via2 147.5 60.3
via1 147.5 60.3
rect metal1 149.92 55.8 154.7 56.03
rect metal1 154.4 55.8 154.7 57.29

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# a pin drawn on its layer and labelled
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    port $name $layer $x0 $y0 $x1 $y1
}
pin vss   metal5 20.0 [expr {$res_top + 16.6}] 24.0 [expr {$res_top + 18.2}]
pin vneg  metal4 20.0 [expr {$res_y0 - 16.2}] 24.0 [expr {$res_y0 - 15.1}]
pin n1    metal3 138.4 100.0 138.9 101.0
pin n2    metal4 150.08 81.0 150.52 81.5
pin phi1  metal4 163.43 116.0 163.91 117.0
pin phi2  metal4 163.43 92.0 163.91 93.0
pin vnh   metal1 143.5 57.7 144.5 58.0
pin vdd   metal1 151.7 61.0 152.0 61.5
pin clear metal3 147.0 63.4 148.0 63.8

select top cell
gds write build/layout/pump.gds
quit -noprompt
