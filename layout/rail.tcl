# ------------------------------------------------------------------------------
# rail.tcl                       vnh doubler layout, kit generators
# ------------------------------------------------------------------------------

drc off
snap internal
load rail -silent

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] rows.tcl]

# ------------------------------------------------------------------------------
# Double rows
# ------------------------------------------------------------------------------

# As in the driver: pfets over nfets, gate contacts facing channel B between them, sources and
# drains out to channel A above the pfets and channel C below the nfets, rails at top and bottom.
# Each column is {pfet nfet}, each device {name type w l gate left right}; a pfet and an nfet in
# one column share their gate. A net that joins only two neighbouring nfet strips is a jumper, a
# metal1 bar just below the nfets. A net in two channels or more takes a metal3 crossing, placed
# next to its strips so that each channel needs one track.

proc column_width {column} {
    set width 0
    foreach dev $column {
        if {$dev ne ""} { set width [expr {max($width, [lindex $dev 3] + 0.58)}] }
    }
    return $width
}

# column centres and the places where each net meets a channel, then the row's right end
proc row_plan {row x0 columns} {
    global column_x rail jumper
    set x $x0
    set index 0
    foreach column $columns {
        set width [column_width $column]
        set x [expr {$x + $width / 2.0}]
        set column_x($row,$index) $x
        lassign $column pdev ndev
        if {$pdev ne ""} {
            lassign $pdev name type w l gate left right
            foreach net [list $left $right] side {-1 1} {
                if {$net ne $rail($row,top)} { touch $row A $net [expr {$x + $side * [strip $l]}] }
            }
            touch $row B $gate $x
        }
        if {$ndev ne ""} {
            lassign $ndev name type w l gate left right
            foreach net [list $left $right] side {-1 1} {
                if {$net ne $rail($row,bottom) && ![info exists jumper($row,$net)]} {
                    touch $row C $net [expr {$x + $side * [strip $l]}]
                }
            }
            touch $row B $gate $x
        }
        set x [expr {$x + $width / 2.0 + 0.5}]
        incr index
    }
    return [expr {$x - 0.5}]
}

proc row_devices {row columns} {
    global y_nfet y_pfet y_rail rail column_x jumper
    set index 0
    foreach column $columns {
        set x $column_x($row,$index)
        lassign $column pdev ndev
        set pgate ""
        set ngate ""
        if {$pdev ne ""} {
            lassign $pdev name type w l pgate left right
            mos $name $type $x $y_pfet($row) $w $l 0
            set y_top $y_pfet($row)
            foreach net [list $left $right] side {-1 1} {
                set xs [expr {$x + $side * [strip $l]}]
                if {$net eq $rail($row,top)} {
                    vwire metal1 $xs [expr {$y_top - 0.1}] $y_rail($row,top)
                } else {
                    set y [track_y $row A $net]
                    vwire metal1 $xs [expr {$y_top - 0.1}] [expr {$y + 0.16}]
                    via1 $xs $y
                }
            }
            set ppad [expr {$y_top - $w - 0.435}]
        }
        if {$ndev ne ""} {
            lassign $ndev name type w l ngate left right
            mos $name $type $x $y_nfet($row) $w $l 0
            set y_bottom $y_nfet($row)
            foreach net [list $left $right] side {-1 1} {
                set xs [expr {$x + $side * [strip $l]}]
                if {$net eq $rail($row,bottom)} {
                    vwire metal1 $xs $y_rail($row,bottom) [expr {$y_bottom + 0.1}]
                } elseif {[info exists jumper($row,$net)]} {
                    vwire metal1 $xs [expr {$y_bottom - 0.415}] [expr {$y_bottom + 0.1}]
                    lappend jumper($row,$net) $xs
                } else {
                    set y [track_y $row C $net]
                    vwire metal1 $xs [expr {$y - 0.16}] [expr {$y_bottom + 0.1}]
                    via1 $xs $y
                }
            }
            set npad [expr {$y_bottom + $w + 0.39}]
        }
        if {$pgate ne "" && $ngate ne ""} {
            if {$pgate ne $ngate} { error "$row column $index: gates differ" }
            vwire metal1 $x [expr {$npad - 0.1}] [expr {$ppad + 0.1}]
            via1 $x [track_y $row B $pgate]
        } elseif {$pgate ne ""} {
            set y [track_y $row B $pgate]
            vwire metal1 $x [expr {$y - 0.16}] [expr {$ppad + 0.1}]
            via1 $x $y
        } else {
            set y [track_y $row B $ngate]
            vwire metal1 $x [expr {$npad - 0.1}] [expr {$y + 0.16}]
            via1 $x $y
        }
        incr index
    }
    foreach key [array names jumper $row,*] {
        set xs [lsort -real $jumper($key)]
        hwire metal1 [expr {$y_nfet($row) - 0.3}] [expr {[lindex $xs 0] - 0.115}] [expr {[lindex $xs end] + 0.115}]
    }
}

# metal2 tracks, checked against each other, then the metal3 crossings from each net's lowest
# track to its highest
proc row_wiring {row} {
    global touches m3 m3_low m3_high
    foreach key [array names touches $row,*] {
        set net [lindex [split $key ,] 2]
        if {[info exists m3($row,$net)]} { lappend touches($key) $m3($row,$net) }
        set xs [lsort -real $touches($key)]
        set extent($key) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    }
    foreach first [array names extent] {
        foreach second [array names extent] {
            if {$first >= $second} continue
            lassign [split $first ,] - channel net
            lassign [split $second ,] - channel2 net2
            if {$channel ne $channel2 || [track_y $row $channel $net] != [track_y $row $channel $net2]} continue
            lassign $extent($first) a0 a1
            lassign $extent($second) b0 b1
            if {$a0 < $b1 + 0.15 && $b0 < $a1 + 0.15} { error "$row: $net and $net2 overlap in channel $channel" }
        }
    }
    foreach key [array names extent] {
        lassign [split $key ,] - channel net
        hwire metal2 [track_y $row $channel $net] {*}$extent($key) 0.4
    }
    foreach key [array names m3 $row,*] {
        set net [lindex [split $key ,] 1]
        set ys {}
        foreach channel {A B C} {
            if {[info exists touches($row,$channel,$net)]} {
                set y [track_y $row $channel $net]
                via2 $m3($key) $y
                lappend ys $y
            }
        }
        set ys [lsort -real $ys]
        set m3_low($key) [lindex $ys 0]
        set m3_high($key) [lindex $ys end]
    }
}

proc rail_line {row side x0 x1 type} {
    global y_rail
    set y $y_rail($row,$side)
    rect metal1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
    htap $type $y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]
}

# ------------------------------------------------------------------------------
# Plate clocks, vdd domain
# ------------------------------------------------------------------------------

set rail(clock,top)    vdd
set rail(clock,bottom) vss
set clock_columns {
    {{xi1p ph 0.42 0.15 cmp vdd cka}   {xi1n n 0.42 0.15 cmp vss cka}}
    {{xi2p ph 0.42 0.15 cka vdd ckb}   {xi2n n 0.42 0.15 cka vss ckb}}
    {{xdap ph 0.42 0.15 cka vdd pa}    {xdan n 0.42 0.15 cka vss das}}
    {{}                                {xdas n 0.42 0.5 vdd das pa}}
    {{}                                {xdbs n 0.42 0.5 vdd pb dbs}}
    {{xdbp ph 0.42 0.15 ckb pb vdd}    {xdbn n 0.42 0.15 ckb dbs vss}}
}
array set track {
    clock,A,cka 1  clock,A,ckb 1  clock,A,pa 1  clock,A,pb 1
    clock,B,cka 2  clock,B,ckb 1  clock,B,cmp 1  clock,B,vdd 3
    clock,C,cka 1  clock,C,ckb 1  clock,C,das 1  clock,C,dbs 1  clock,C,pa 1  clock,C,pb 1
}
array set tracks {clock,A 1  clock,B 3  clock,C 1}
array set m3 {
    clock,cmp 2.865  clock,cka 4.585  clock,ckb 5.815  clock,vdd 6.98  clock,pa 8.625  clock,pb 9.415
}
set clock_left 4.0
set clock_right [row_plan clock $clock_left $clock_columns]
row_geometry clock 1.0 0.42 0.42
row_devices clock $clock_columns
row_wiring clock
rail_line clock bottom [expr {$clock_left - 0.6}] [expr {$clock_right + 0.6}] ps
rail_line clock top    [expr {$clock_left - 0.6}] [expr {$clock_right + 0.6}] ns
rect nwell [expr {$clock_left - 0.6}] [expr {$y_pfet(clock) - 1.0}] [expr {$clock_right + 0.6}] [expr {$y_rail(clock,top) + 0.6}]

# gates of the long pull-downs on vdd
stack $m3(clock,vdd) $y_rail(clock,top) 1 3
set m3_high(clock,vdd) $y_rail(clock,top)

# ------------------------------------------------------------------------------
# Switches and phase gates, vneg..vnh domain
# ------------------------------------------------------------------------------

# nfets in the tub on vneg below, pfets in the n-well on vnh above. Channel B is ten tracks
# tall, which keeps the n-well 4.5 um clear of the deep n-well. The long pull-downs have no
# pfet and sit at the ends, so the n-well spans only the middle columns. The gates follow the
# loop g1, o1, g2, o2 with o2 moved to the front, so that sn and snb stay short and only the
# inner nets snr and snbr cross the row.
set rail(neg,top)    vnh
set rail(neg,bottom) vneg
set neg_columns {
    {{}                                 {xo2n3 n 0.42 4 vnh vneg o2s}}
    {{xo2p2 ph 0.42 0.35 o2m vnh snb}   {xo2n2 n 0.42 0.15 o2m o2s snb}}
    {{xo2p1 ph 0.42 0.35 snbr o2m vnh}  {xo2n1 n 0.42 0.5 snbr o2m vneg}}
    {{}                                 {xg1nm n 0.42 0.5 snb g1m snr}}
    {{xg1pa ph 0.42 0.35 snb vnh g1m}   {xg1na n 0.42 0.5 snb vneg snr}}
    {{xg1pb ph 0.42 0.35 tb g1m snr}    {xg1nb n 0.42 0.5 tb vneg snr}}
    {{xpa ph 0.42 1 tb vnh ta}          {xna n 0.84 0.5 tb vneg ta}}
    {{xpb ph 0.42 1 ta tb vnh}          {xnb n 0.84 0.5 ta tb vneg}}
    {{xg2pb ph 0.42 0.35 ta snbr g2m}   {xg2nb n 0.42 0.5 ta snbr vneg}}
    {{xg2pa ph 0.42 0.35 sn g2m vnh}    {xg2na n 0.42 0.5 sn snbr vneg}}
    {{}                                 {xg2nm n 0.42 0.5 sn snbr g2m}}
    {{xo1p1 ph 0.42 0.35 snr vnh o1m}   {xo1n1 n 0.42 0.5 snr vneg o1m}}
    {{xo1p2 ph 0.42 0.35 o1m vnh sn}    {xo1n2 n 0.42 0.15 o1m sn o1s}}
    {{}                                 {xo1n3 n 0.42 4 vnh o1s vneg}}
    {{}                                 {xqn n 0.42 0.5 snbe vneg q}}
    {{}                                 {xqs n 0.42 0.5 sn q vss}}
}
# The used tracks of channel B are spread over its height, for less coupling between them. ta
# crosses below A, tb below B, vnh in the n-well. snbe is snb carried to the charge return on the
# free top track, joined to snb by the snb crossing.
array set track {
    neg,A,g1m 1  neg,A,g2m 1  neg,A,o1m 1  neg,A,o2m 1  neg,A,sn 1  neg,A,snb 1  neg,A,snbr 1
    neg,A,snr 1  neg,A,ta 1  neg,A,tb 1
    neg,B,vnh 1  neg,B,o2m 3  neg,B,sn 3  neg,B,tb 3  neg,B,snb 5  neg,B,snr 5  neg,B,o1m 7
    neg,B,snbr 7  neg,B,ta 9  neg,B,snbe 10
    neg,C,g1m 1  neg,C,g2m 1  neg,C,o1m 1  neg,C,o2m 1  neg,C,sn 1  neg,C,snb 1  neg,C,snbr 1
    neg,C,snr 1  neg,C,ta 1  neg,C,tb 1  neg,C,q 1  neg,C,vss 1
}
array set tracks {neg,A 1  neg,B 10  neg,C 1}
array set m3 {
    neg,vnh 24.645  neg,snb 25.765  neg,o2m 26.655  neg,g1m 28.235  neg,snr 32.105  neg,ta 33.8
    neg,tb 35.55  neg,snbr 37.21  neg,g2m 41.085  neg,o1m 42.59  neg,sn 44.1  neg,snbe 25.765
}
set jumper(neg,o1s) {}
set jumper(neg,o2s) {}
set neg_left 20.0
set neg_right [row_plan neg $neg_left $neg_columns]

# q crosses between the charge-return switches, vss over the tub ring's east side
set m3(neg,q)   [expr {$column_x(neg,14) + 0.79}]
set m3(neg,vss) [expr {$neg_right + 0.95}]
row_geometry neg 2.0 0.84 0.42
row_devices neg $neg_columns
row_wiring neg

# tub, p-tap rail on vneg
set tub_x [expr {$neg_left - 0.4}]
set tub_y [expr {$y_rail(neg,bottom) - 0.35}]
set tub_w [expr {$neg_right + 0.4 - $tub_x}]
set tub_h [expr {$y_nfet(neg) + 1.2 - $tub_y}]
tub $tub_x $tub_y $tub_w $tub_h
rail_line neg bottom [expr {$tub_x + 0.1}] [expr {$tub_x + $tub_w - 0.1}] ps

# n-well on vnh over the pfet columns
set well_x0 [expr {$column_x(neg,1) - 1.3}]
set well_x1 [expr {$column_x(neg,12) + 1.3}]
set well_y0 [expr {$y_pfet(neg) - 0.92}]
set well_y1 [expr {$y_rail(neg,top) + 0.6}]
rect nwell $well_x0 $well_y0 $well_x1 $well_y1
rail_line neg top $well_x0 $well_x1 ns

# gates of the long pull-downs on vnh
stack $m3(neg,vnh) $y_rail(neg,top) 1 3
set m3_high(neg,vnh) $y_rail(neg,top)

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Each pair is a cap_mim_m3_1 with a cap_mim_m3_2 above it, turned 180 degrees and set 2.8 um
# west so that its plates clear the lower unit's contact strip, as in the pump. The metal4
# between them is the top plate of the lower unit and the bottom plate of the upper one; metal3
# and metal5 are joined above each pair. The lower plate is widened west under the overhang of
# the metal4 and of the upper unit's contact strip: every femtofarad from a top plate to the
# substrate costs about 0.45 mV of vnh headroom, a plate-to-plate one nothing.
# The units are 70 um long for the vnh headroom at ff_1v98_85c. Their lower edge stays where the
# routing below them ends.
set cap_l    70.0
set cap_low  17.55
set cap_high [expr {$cap_low + $cap_l}]
set cap_y    [expr {$cap_low + $cap_l / 2.0}]
set caps {A 20.0  B 57.5  V 95.0}
foreach {unit x} $caps {
    device xc${unit}1 sky130_fd_pr__cap_mim_m3_1 $x $cap_y 0 w 31.5 l $cap_l ccov -3
    device xc${unit}2 sky130_fd_pr__cap_mim_m3_2 [expr {$x - 2.8}] $cap_y 180 w 30.3 l $cap_l
    rect metal3 [expr {$x - 16.68}] [expr {$cap_high + 0.15}] [expr {$x + 16.68}] [expr {$cap_high + 2.95}]
    rect metal3 [expr {$x - 19.9}] [expr {$cap_low - 0.2}] [expr {$x - 16.6}] [expr {$cap_high + 2.95}]
    rect metal5 [expr {$x - 16.525}] [expr {$cap_high - 0.15}] [expr {$x + 13.615}] [expr {$cap_high + 2.95}]
    set y [expr {$cap_high + 2.15}]
    via4 $x $y
    for {set k -2} {$k <= 2} {incr k} { via3 [expr {$x + $k * 0.5}] $y }
}

# hold capacitor to vneg, below V, its top plate joined to V's middle plate
set hold_x 90.0
set hold_y 8.2
device xcn sky130_fd_pr__cap_mim_m3_1 $hold_x $hold_y 0 w 15.5 l 15.5
rect metal4 [expr {$hold_x - 8.0}] [expr {$hold_y + 7.0}] [expr {$hold_x + 6.5}] [expr {$cap_low - 0.25}]

# charge return capacitor east of the tub, between the vnh line and the vdd line, its top plate
# on q and its bottom plate on vss
set return_x 66.0
set return_y 11.0
device xcq sky130_fd_pr__cap_mim_m3_1 $return_x $return_y 0 w 24 l 10

# ------------------------------------------------------------------------------
# Wiring between the rows and the capacitors
# ------------------------------------------------------------------------------

set cap_bottom [expr {$cap_low - 0.4}]
set y_top_route 15.6

# metal3 crossings, extended to the plates and the ports
set m3_high(clock,pa) [expr {$cap_bottom + 0.3}]
set m3_high(clock,pb) $y_top_route
set m3_low(clock,cmp) 0.0
set m3_low(neg,sn)    0.0
set m3_low(neg,snb)   0.0
set m3_high(neg,ta)   $y_top_route
set m3_high(neg,tb)   $y_top_route
set m3_high(clock,vdd) 14.0
set m3_high(neg,q)    11.0
set m3_high(neg,vss)  7.5
foreach key [array names m3] {
    vwire metal3 $m3($key) [expr {$m3_low($key) - 0.2}] [expr {$m3_high($key) + 0.2}] 0.3
}

# ta straight up into A, tb along metal4 to a tab below B, pb along metal2 to a tab below B.
# The tabs keep 1.2 um from each other and from the contact strip of A's lower unit.
foreach net {ta tb} { via3 $m3(neg,$net) $y_top_route }
set x_tb 38.25
rect metal4 [expr {$m3(neg,ta) - 0.25}] [expr {$y_top_route - 0.25}] [expr {$m3(neg,ta) + 0.25}] [expr {$cap_bottom + 0.75}]
hwire metal4 $y_top_route [expr {$m3(neg,tb) - 0.25}] [expr {$x_tb + 0.25}] 0.5
rect metal4 [expr {$x_tb - 0.25}] [expr {$y_top_route - 0.25}] [expr {$x_tb + 0.25}] [expr {$cap_bottom + 0.75}]
set x_pb 41.0
via2 $m3(clock,pb) $y_top_route
hwire metal2 $y_top_route [expr {$m3(clock,pb) - 0.2}] [expr {$x_pb + 0.2}] 0.4
via2 $x_pb $y_top_route
vwire metal3 $x_pb [expr {$y_top_route - 0.2}] [expr {$cap_bottom + 0.4}] 0.4

# vdd on metal5 from the clock row to the top plate of V
set y_vdd 14.0
via3 $m3(clock,vdd) $y_vdd
via4 $m3(clock,vdd) $y_vdd
hwire metal5 $y_vdd [expr {$m3(clock,vdd) - 0.8}] 80.6 1.6
rect metal5 79.0 [expr {$y_vdd - 0.8}] 80.6 [expr {$cap_low + 0.25}]

# vnh from the gate track of the long pull-downs to the hold capacitor, well below the tabs of
# ta and tb
set y_vnh [track_y neg B vnh]
via3 $m3(neg,vnh) $y_vnh
hwire metal4 $y_vnh [expr {$m3(neg,vnh) - 0.25}] [expr {$hold_x - 8.0}] 0.5

# vneg from the p-tap rail to the bottom plate of the hold capacitor
set x_vneg [expr {$tub_x + $tub_w - 0.4}]
via1 $x_vneg $y_rail(neg,bottom)
hwire metal2 $y_rail(neg,bottom) [expr {$x_vneg - 0.16}] 81.1 0.32
via2 80.9 $y_rail(neg,bottom)
rect metal3 80.7 [expr {$y_rail(neg,bottom) - 0.4}] [expr {$hold_x - 8.5}] [expr {$y_rail(neg,bottom) + 0.4}]

# q on metal4 into the top plate of the return capacitor, vss on metal3 into its bottom plate
# and down to the tub ring
via3 $m3(neg,q) 11.0
hwire metal4 11.0 [expr {$m3(neg,q) - 0.25}] [expr {$return_x - 10.0}] 0.5
hwire metal3 7.5 [expr {$m3(neg,vss) - 0.15}] [expr {$return_x - 11.5}] 0.4
set y_vss [track_y neg C vss]
rect mcon [expr {$m3(neg,vss) - 0.085}] [expr {$y_vss - 0.085}] [expr {$m3(neg,vss) + 0.085}] [expr {$y_vss + 0.085}]
via1 $m3(neg,vss) $y_vss

# tub ring to the vss rail
set x_ring [expr {$tub_x - 0.55}]
set y_ring [expr {$tub_y - 0.55}]
rect mcon [expr {$x_ring - 0.085}] [expr {$y_ring - 0.085}] [expr {$x_ring + 0.085}] [expr {$y_ring + 0.085}]
rect metal1 [expr {$clock_right}] [expr {$y_rail(clock,bottom) - 0.24}] [expr {$x_ring + 0.15}] [expr {$y_rail(clock,bottom) + 0.24}]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    port $name $layer $x0 $y0 $x1 $y1
}
pin cmp  metal3 [expr {$m3(clock,cmp) - 0.15}] -0.2 [expr {$m3(clock,cmp) + 0.15}] 0.4
pin sn   metal3 [expr {$m3(neg,sn) - 0.15}] -0.2 [expr {$m3(neg,sn) + 0.15}] 0.4
pin snb  metal3 [expr {$m3(neg,snb) - 0.15}] -0.2 [expr {$m3(neg,snb) + 0.15}] 0.4
pin vss  metal1 [expr {$clock_left}] [expr {$y_rail(clock,bottom) - 0.24}] [expr {$clock_left + 1.0}] [expr {$y_rail(clock,bottom) + 0.24}]
pin vdd  metal1 [expr {$clock_left}] [expr {$y_rail(clock,top) - 0.24}] [expr {$clock_left + 1.0}] [expr {$y_rail(clock,top) + 0.24}]
pin vneg metal2 79.0 [expr {$y_rail(neg,bottom) - 0.16}] 80.0 [expr {$y_rail(neg,bottom) + 0.16}]
pin vnh  metal4 78.0 [expr {$y_vnh - 0.25}] 79.0 [expr {$y_vnh + 0.25}]

select top cell
gds write build/layout/rail.gds
quit -noprompt
