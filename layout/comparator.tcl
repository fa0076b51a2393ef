# ------------------------------------------------------------------------------
# comparator.tcl                 comparator layout, kit generators
# ------------------------------------------------------------------------------

drc off
snap internal
load comparator -silent

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] rows.tcl]

set kind(pl) sky130_fd_pr__pfet_01v8_lvt
set kind(nl) sky130_fd_pr__nfet_01v8_lvt

# single-finger devices placed as mos does, low-threshold ones included
proc fet {name type x y w l} {
    global kind
    if {[string index $type 0] eq "n"} {
        device $name $kind($type) $x [expr {$y + $w / 2.0 + 0.155}] 0 w $w l $l guard 0 topc 1 botc 0
    } else {
        device $name $kind($type) $x [expr {$y - $w / 2.0 - 0.18}] 0 w $w l $l guard 0 topc 0 botc 1
    }
}

# ------------------------------------------------------------------------------
# Double rows
# ------------------------------------------------------------------------------

# As in the driver: pfets over nfets, gate contacts facing channel B between them, sources and
# drains out to channel A above the pfets and channel C below the nfets, rails at top and bottom.
# Each column is {pfet nfet}, each device {name type w l gate left right}. Where a column's two
# gates differ, the pfet's track lies above the nfet's. A net in two channels or more takes a
# metal3 crossing at m3(row,net).

proc pfet_strip {row net x} {
    global y_pfet y_rail rail
    set y_top $y_pfet($row)
    if {$net eq $rail($row,top)} {
        vwire metal1 $x [expr {$y_top - 0.1}] $y_rail($row,top)
        return
    }
    set y [track_y $row A $net]
    vwire metal1 $x [expr {$y_top - 0.1}] [expr {$y + 0.16}]
    via1 $x $y
    touch $row A $net $x
}
proc nfet_strip {row net x} {
    global y_nfet y_rail rail
    set y_bottom $y_nfet($row)
    if {$net eq $rail($row,bottom)} {
        vwire metal1 $x $y_rail($row,bottom) [expr {$y_bottom + 0.1}]
        return
    }
    set y [track_y $row C $net]
    vwire metal1 $x [expr {$y - 0.16}] [expr {$y_bottom + 0.1}]
    via1 $x $y
    touch $row C $net $x
}

proc gate_stub {row net x from to} {
    set y [track_y $row B $net]
    vwire metal1 $x $from $to
    via1 $x $y
    touch $row B $net $x
}

# places the columns from x0 and returns the row's right end
proc row_devices {row x0 columns} {
    global y_nfet y_pfet column_x
    set x $x0
    set index 0
    foreach column $columns {
        lassign $column pdev ndev
        set width 0
        foreach dev $column {
            if {$dev ne ""} { set width [expr {max($width, [lindex $dev 3] + 0.58)}] }
        }
        set x [expr {$x + $width / 2.0}]
        set column_x($row,$index) $x

        set pgate ""
        set ngate ""
        if {$pdev ne ""} {
            lassign $pdev name type w l pgate left right
            fet $name $type $x $y_pfet($row) $w $l
            pfet_strip $row $left  [expr {$x - [strip $l]}]
            pfet_strip $row $right [expr {$x + [strip $l]}]
            set ppad [expr {$y_pfet($row) - $w - 0.435}]
        }
        if {$ndev ne ""} {
            lassign $ndev name type w l ngate left right
            fet $name $type $x $y_nfet($row) $w $l
            nfet_strip $row $left  [expr {$x - [strip $l]}]
            nfet_strip $row $right [expr {$x + [strip $l]}]
            set npad [expr {$y_nfet($row) + $w + 0.39}]
        }

        if {$pgate eq "tie"} { set pgate "" }
        if {$ngate eq "tie"} { set ngate "" }
        if {$pgate ne "" && $pgate eq $ngate} {
            gate_stub $row $pgate $x [expr {$npad - 0.1}] [expr {$ppad + 0.1}]
        } else {
            if {$pgate ne "" && $ngate ne "" && [track_y $row B $pgate] <= [track_y $row B $ngate]} {
                error "$row column $index: track of $pgate must lie above $ngate"
            }
            if {$pgate ne ""} {
                gate_stub $row $pgate $x [expr {[track_y $row B $pgate] - 0.16}] [expr {$ppad + 0.1}]
            }
            if {$ngate ne ""} {
                gate_stub $row $ngate $x [expr {$npad - 0.1}] [expr {[track_y $row B $ngate] + 0.16}]
            }
        }
        set x [expr {$x + $width / 2.0 + 0.5}]
        incr index
    }
    return [expr {$x - 0.5}]
}

# metal2 tracks, checked against each other, then the metal3 crossings from each net's lowest
# track to its highest
proc row_wiring {row} {
    global touches m3 m3_low m3_high
    foreach key [array names touches $row,*] {
        lassign [split $key ,] - channel net
        if {[info exists m3($row,$net)]} { lappend touches($key) $m3($row,$net) }
        set xs [lsort -real $touches($key)]
        set extent($key) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        set level($key) [track_y $row $channel $net]
        hwire metal2 $level($key) {*}$extent($key) 0.4
    }
    foreach first [array names extent] {
        foreach second [array names extent] {
            if {$first >= $second} continue
            lassign [split $first ,] - channel net
            lassign [split $second ,] - channel2 net2
            if {$channel ne $channel2 || $level($first) != $level($second)} continue
            lassign $extent($first) a0 a1
            lassign $extent($second) b0 b1
            if {$a0 < $b1 + 0.2 && $b0 < $a1 + 0.2} { error "$row: $net and $net2 overlap in channel $channel" }
        }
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

proc row_rails {row x0 x1 well} {
    global y_rail y_pfet
    foreach {side type} {bottom ps top ns} {
        set y $y_rail($row,$side)
        rect metal1 $x0 [expr {$y - 0.24}] $x1 [expr {$y + 0.24}]
        htap $type $y [expr {$x0 + 0.2}] [expr {$x1 - 0.2}]
    }
    rect nwell $x0 [expr {$y_pfet($row) - $well}] $x1 [expr {$y_rail($row,top) + 0.6}]
}

# ------------------------------------------------------------------------------
# Output latch and strobe inverter, vdd domain
# ------------------------------------------------------------------------------

# Mirrored about the block's centre line like the StrongARM above: the strobe inverter on the
# line, the two NAND halves and the set and reset inverters on either side, the flag buffer at
# the east end. outfly and outdummy come down on equal wires, each beside the same clocks.
set x_mid 25.5
set rail(logic,top)    vdd
set rail(logic,bottom) vss
set logic_columns {
    {{xsetp p  0.42 0.35 outfly vdd set_b}       {xsetn nl 1   0.15 outfly vss set_b}}
    {{xh1p1 ph 0.42 0.15 set_b vdd hold}         {xh1n2 n 0.42 0.35 set_b vss h1}}
    {{xh1p2 ph 0.42 0.15 hold_b hold vdd}        {xh1n1 n 0.42 0.35 hold_b h1 hold}}
    {{}                                          {xh1k  n 0.42 1    hold h1 vss}}
    {{xsip  ph 0.84 0.15 strobe vdd strobe_b}    {xsin  n 0.42 0.5  strobe vss strobe_b}}
    {{}                                          {xh2k  n 0.42 1    hold_b vss h2}}
    {{xh2p2 ph 0.42 0.15 hold vdd hold_b}        {xh2n1 n 0.42 0.35 hold hold_b h2}}
    {{xh2p1 ph 0.42 0.15 reset_b hold_b vdd}     {xh2n2 n 0.42 0.35 reset_b h2 vss}}
    {{xresp p  0.42 0.35 outdummy reset_b vdd}   {xresn nl 1   0.15 outdummy reset_b vss}}
    {{xfp   ph 0.84 0.15 hold_b vdd flag}        {xfn   n 0.42 0.35 hold_b vss flag}}
}
array set track {
    logic,A,flag 1  logic,A,hold 1  logic,A,hold_b 1  logic,A,reset_b 1  logic,A,set_b 1
    logic,A,strobe_b 1
    logic,B,outfly 1  logic,B,outdummy 1  logic,B,strobe 1  logic,B,set_b 2  logic,B,reset_b 2
    logic,B,hold 3  logic,B,hold_b 4
    logic,C,flag 1  logic,C,h1 1  logic,C,h2 1  logic,C,hold 2  logic,C,hold_b 2  logic,C,reset_b 1
    logic,C,set_b 1  logic,C,strobe_b 1
}
array set tracks {logic,A 1  logic,B 4  logic,C 2}
array set m3 {
    logic,set_b 19.9  logic,outfly 21.2  logic,hold 22.6  logic,strobe 24.7  logic,strobe_b 25.5
    logic,hold_b 28.4  logic,outdummy 29.8  logic,reset_b 31.1  logic,flag 34.1
}
set logic_left 18.59
row_geometry logic 0.0 1 0.84
set logic_right [row_devices logic $logic_left $logic_columns]
row_wiring logic
set logic_rail_left 16.6
row_rails logic $logic_rail_left [expr {$logic_right + 0.6}] 1.4

# ------------------------------------------------------------------------------
# StrongARM, vnh domain
# ------------------------------------------------------------------------------

# The StrongARM is drawn mirror-symmetric about the centre line, fly nets to the west and their
# dummy twins to the east, so that each pair of nets meets the same wiring. Three rows: the
# cross-coupled pairs with the reset switches and the tail, then the input pair as a
# common-centroid quad in two rows of pfets (xin1 north-west and south-east, xin2 north-east and
# south-west), each row with a dummy at both ends. Dummies have their gate tied to their
# strips. Where a fly net and its twin must cross (the latch gates, the quad's drains and gates)
# they take two tracks of one channel over equal lengths.

# a dummy's gate pad and both strips joined in metal1
proc tie {type x y w l} {
    set half [expr {[strip $l] + 0.13}]
    if {[string index $type 0] eq "n"} {
        rect metal1 [expr {$x - $half}] [expr {$y + $w - 0.1}] [expr {$x + $half}] [expr {$y + $w + 0.39}]
    } else {
        rect metal1 [expr {$x - $half}] [expr {$y - $w - 0.435}] [expr {$x + $half}] [expr {$y - $w + 0.1}]
    }
}
proc tie_dummies {row columns} {
    global column_x y_pfet y_nfet
    set index 0
    foreach column $columns {
        lassign $column pdev ndev
        if {$pdev ne "" && [lindex $pdev 4] eq "tie"} {
            tie p $column_x($row,$index) $y_pfet($row) [lindex $pdev 2] [lindex $pdev 3]
        }
        if {$ndev ne "" && [lindex $ndev 4] eq "tie"} {
            tie n $column_x($row,$index) $y_nfet($row) [lindex $ndev 2] [lindex $ndev 3]
        }
        incr index
    }
}

# a row of pfets alone: gate channel B below, channel A and a vnh rail above
proc pfet_row_geometry {row y0 wp} {
    global tracks y_track y_rail y_pfet pitch
    set y_rail($row,bottom) $y0
    for {set k 1} {$k <= $tracks($row,B)} {incr k} {
        set y_track($row,B,$k) [expr {$y0 + 0.7 + ($k - 1) * $pitch}]
        set y $y_track($row,B,$k)
    }
    set y_pfet($row) [expr {$y + $wp + 0.835}]
    for {set k 1} {$k <= $tracks($row,A)} {incr k} {
        set y_track($row,A,$k) [expr {$y_pfet($row) + 0.5 + ($k - 1) * $pitch}]
        set y $y_track($row,A,$k)
    }
    set y_rail($row,top) [expr {$y + 0.74}]
}

set sa_rail_left  16.6
set sa_rail_right 33.4
set sa_y 9.4
array set m3 {
    cp,strobe_b 25.5  cp,outfly 21.2  cp,pfly 22.0  cp,tail 25.5  cp,pdummy 29.0  cp,outdummy 29.8
    pb,pfly 22.0  pb,top 23.2  pb,tail 25.5  pb,dtop 27.8  pb,pdummy 29.0
    pa,pfly 22.0  pa,top 23.2  pa,tail 25.5  pa,dtop 27.8  pa,pdummy 29.0
}

# cross-coupled pairs, reset switches and tail
set rail(cp,top)    vnh
set rail(cp,bottom) vss
set cp_columns {
    {{}                                        {xrs1  n  0.42 0.15 strobe_b vss pfly}}
    {{}                                        {xrs3  n  0.42 0.15 strobe_b vss outfly}}
    {{xdcp1 pl 1 0.5 tie vnh vnh}              {xdcn1 nl 1 0.5 tie vss vss}}
    {{xcp1  pl 1 0.5 outdummy pfly outfly}     {xcn1  nl 1 0.5 outdummy outfly vss}}
    {{xtail pl 0.63 2 strobe_b tail vnh}       {}}
    {{xcp2  pl 1 0.5 outfly outdummy pdummy}   {xcn2  nl 1 0.5 outfly vss outdummy}}
    {{xdcp2 pl 1 0.5 tie vnh vnh}              {xdcn2 nl 1 0.5 tie vss vss}}
    {{}                                        {xrs4  n  0.42 0.15 strobe_b outdummy vss}}
    {{}                                        {xrs2  n  0.42 0.15 strobe_b pdummy vss}}
}
array set track {
    cp,A,pfly 1  cp,A,pdummy 1  cp,A,outfly 2  cp,A,outdummy 2  cp,A,tail 3
    cp,B,outdummy 3  cp,B,outfly 4  cp,B,strobe_b 6
    cp,C,pfly 1  cp,C,pdummy 1  cp,C,outfly 2  cp,C,outdummy 2
}
array set tracks {cp,A 3  cp,B 6  cp,C 2}
row_geometry cp $sa_y 1 1
row_devices cp 18.59 $cp_columns
tie_dummies cp $cp_columns

# The tail's strip is on the west of xtail and its vnh strip on the east, so the tail track
# runs on over the vnh strip to the same length on both sides.
touch cp A tail [expr {2 * $x_mid - $column_x(cp,4) + [strip 2]}]

# strobe_b runs on tracks 1 and 6 of channel B, the latch gates on tracks 3 and 4 between them,
# so that outfly and outdummy each lie the same distance from a strobe_b wire. Tracks 2 and 5
# carry vss shields, each fed up from a latch nfet dummy: with strobe_b on the next track each
# output took 1.45 fF from it, and the strobe's falling edge kicked both 0.15 V below vss at
# ff_1v98_85c. A vnh shield was tried first and coupled the tail's dip on vnh into outdummy.
set strobe_ends [list [expr {$column_x(cp,0) - 0.2}] [expr {$column_x(cp,8) + 0.2}]]
foreach x $strobe_ends { touch cp B strobe_b $x }
hwire metal2 $y_track(cp,B,1) {*}$strobe_ends 0.4
via2 $m3(cp,strobe_b) $y_track(cp,B,1)

set shield_ends [list [expr {$m3(cp,outfly) - 0.2}] [expr {$m3(cp,outdummy) + 0.2}]]
foreach k {2 5} { hwire metal2 $y_track(cp,B,$k) {*}$shield_ends 0.4 }
set x $column_x(cp,2)
vwire metal1 $x [expr {$y_nfet(cp) + 1.29}] [expr {$y_track(cp,B,2) + 0.16}] 0.3
via1 $x $y_track(cp,B,2)
set x $column_x(cp,6)
vwire metal1 $x [expr {$y_nfet(cp) + 1.29}] [expr {$y_track(cp,B,5) + 0.16}] 0.3
via1 $x $y_track(cp,B,5)
row_wiring cp
set y $y_rail(cp,bottom)
rect metal1 $sa_rail_left [expr {$y - 0.24}] $sa_rail_right [expr {$y + 0.24}]
htap ps $y [expr {$sa_rail_left + 0.2}] [expr {$sa_rail_right - 0.2}]

# input quad, south row then north row, four columns of 3/2 pfets centred on the line
set quad_left [expr {$x_mid - 2 * (2 + 0.58) - 1.5 * 0.5}]
set rail(pb,top) vnh
set pb_columns {
    {{xdin3  pl 3 2 tie vnh vnh}}
    {{xin2_2 pl 3 2 dtop pdummy tail}}
    {{xin1_2 pl 3 2 top tail pfly}}
    {{xdin4  pl 3 2 tie vnh vnh}}
}
array set track {pb,A,pfly 1  pb,A,pdummy 2  pb,A,tail 3  pb,B,top 1  pb,B,dtop 2}
array set tracks {pb,A 3  pb,B 2  pb,C 0}
pfet_row_geometry pb $y_rail(cp,top) 3
row_devices pb $quad_left $pb_columns
tie_dummies pb $pb_columns
row_wiring pb

set rail(pa,top) vnh
set pa_columns {
    {{xdin1  pl 3 2 tie vnh vnh}}
    {{xin1_1 pl 3 2 top pfly tail}}
    {{xin2_1 pl 3 2 dtop tail pdummy}}
    {{xdin2  pl 3 2 tie vnh vnh}}
}
array set track {pa,A,pfly 1  pa,A,pdummy 1  pa,A,tail 1  pa,B,top 1  pa,B,dtop 1}
array set tracks {pa,A 1  pa,B 1  pa,C 0}
pfet_row_geometry pa $y_rail(pb,top) 3
row_devices pa $quad_left $pa_columns
tie_dummies pa $pa_columns
row_wiring pa

# vnh rails over the pfets only, joined at both ends, in one n-well kept to the pfets because
# it leaks to the substrate all the time. The quad is wider than the latch row, so the well
# steps in around the cross-coupled pfets.
set well_left   [expr {$quad_left - 1.19}]
set well_right  [expr {2 * $x_mid - $well_left}]
set latch_left  20.4
set latch_right 30.6
foreach row {cp pb pa} {
    set y $y_rail($row,top)
    rect metal1 $well_left [expr {$y - 0.24}] $well_right [expr {$y + 0.24}]
    if {$row eq "cp"} {
        htap ns $y [expr {$latch_left + 0.2}] [expr {$latch_right - 0.2}]
    } else {
        htap ns $y [expr {$well_left + 0.2}] [expr {$well_right - 0.2}]
    }
}
foreach x [list [expr {$well_left + 0.25}] [expr {$well_right - 0.25}]] {
    vwire metal1 $x $y_rail(cp,top) $y_rail(pa,top) 0.5
}
rect nwell $latch_left [expr {$y_pfet(cp) - 1.6}] $latch_right [expr {$y_rail(cp,top) + 0.6}]
rect nwell $well_left [expr {$y_rail(cp,top) - 0.6}] $well_right [expr {$y_rail(pa,top) + 0.6}]
set y_rail(sa,top)    $y_rail(pa,top)
set y_rail(sa,bottom) $y_rail(cp,bottom)

# each crossing once, from its lowest row to its highest, then the latch's nets down to the
# logic
foreach net {pfly pdummy tail top dtop} {
    set low {}
    set high {}
    foreach row {cp pb pa} {
        if {[info exists m3($row,$net)]} {
            if {[info exists m3_low($row,$net)]} {
                lappend low $m3_low($row,$net)
                lappend high $m3_high($row,$net)
            }
            set x $m3($row,$net)
            unset m3($row,$net)
        }
    }
    set m3(sa,$net) $x
    set m3_low(sa,$net) [tcl::mathfunc::min {*}$low]
    set m3_high(sa,$net) [tcl::mathfunc::max {*}$high]
}
foreach net {strobe_b outfly outdummy} {
    set m3_low(cp,$net) $m3_low(logic,$net)
    unset m3(logic,$net)
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

# Both in one orientation, side by side about the centre line. top and dtop are reached at
# mirrored points of the two top plates, from the switches above and from the pair below;
# bottom and dbottom at each capacitor's own bottom-plate contact on its east side.
set x_fly   13.0
set x_dummy 38.0
set y_link  [expr {$y_rail(sa,top) + 1.2}]
set y_cap   [expr {$y_link + 12.835}]
device xcfly   sky130_fd_pr__cap_mim_m3_1 $x_fly   $y_cap 0 w 22 l 22
device xcdummy sky130_fd_pr__cap_mim_m3_1 $x_dummy $y_cap 0 w 22 l 22

# top and dtop from the pair's gate tracks, on metal4 into the plates
foreach {net x_drop x_plate} [list top $m3(sa,top) [expr {$x_fly + 8.0}] dtop $m3(sa,dtop) [expr {$x_dummy - 8.0}]] {
    set m3_high(sa,$net) $y_link
    via3 $x_drop $y_link
    hwire metal4 $y_link $x_drop $x_plate 0.5
    vwire metal4 $x_plate [expr {$y_link - 0.25}] [expr {$y_cap - 9.0}] 0.5
}

# ------------------------------------------------------------------------------
# Sampling switches, vneg tub
# ------------------------------------------------------------------------------

# nfets in a deep n-well tub with its p-well on vneg, gates up to sn and snb above the tub, the
# plates' nets down to tracks between the devices and the p-tap row. The fly and dummy halves
# mirror each other about the centre line.
set rail(tub,top)    none
set rail(tub,bottom) vneg
set tub_columns {
    {{} {xs3 n 2    0.5 sn   vneg   bottom}}
    {{} {xs2 n 0.42 2   snb  bottom vss}}
    {{} {xs1 n 0.42 0.5 snb  vref   top}}
    {{} {xd1 n 0.42 0.5 snb  dtop   vss}}
    {{} {xd2 n 0.42 2   snb  vss    dbottom}}
    {{} {xd3 n 2    0.5 sn   dbottom vss}}
}
array set track {
    tub,C,top 1  tub,C,dtop 1  tub,C,bottom 2  tub,C,dbottom 2  tub,C,vref 3  tub,C,vss 4
    tub,B,snb 1  tub,B,sn 2
}
array set tracks {tub,A 0  tub,B 2  tub,C 4}
set x_spine 0.55
set x_vref  1.0
set y_plate_link [expr {$y_cap + 12.7}]
array set m3 [list tub,top [expr {$x_fly + 8.0}] tub,dtop [expr {$x_dummy - 8.0}] \
    tub,bottom [expr {$x_fly + 11.68}] tub,dbottom [expr {$x_dummy + 11.68}] tub,sn 31.8 tub,snb 29.3]
set tub_left 19.51
set y_tub [expr {$y_cap + 13.8}]
set tub_wn 2
row_geometry tub $y_tub $tub_wn 0
set tub_right [row_devices tub $tub_left $tub_columns]
touch tub C vss $x_spine
touch tub C vref $x_vref
row_wiring tub

set tub_x [expr {$tub_left - 0.4}]
set tub_y [expr {$y_tub - 0.35}]
set tub_w [expr {$tub_right + 0.4 - $tub_x}]
set tub_h [expr {$y_nfet(tub) + $tub_wn + 0.7 - $tub_y}]
tub $tub_x $tub_y $tub_w $tub_h

# p-tap row on vneg
rect metal1 [expr {$tub_x + 0.1}] [expr {$y_tub - 0.24}] [expr {$tub_x + $tub_w - 0.1}] [expr {$y_tub + 0.24}]
htap ps $y_tub [expr {$tub_x + 0.3}] [expr {$tub_x + $tub_w - 0.3}]

# Plates on metal4 from above the capacitors: top and dtop into the top plates, bottom and
# dbottom onto each capacitor's bottom-plate contact strip on its east side. Metal3 keeps 1.34 um
# from the MIM layer.
foreach {net x y} [list top $m3(tub,top) [expr {$y_cap + 9.0}] dtop $m3(tub,dtop) [expr {$y_cap + 9.0}] \
        bottom $m3(tub,bottom) [expr {$y_cap + 10.6}] dbottom $m3(tub,dbottom) [expr {$y_cap + 10.6}]] {
    set m3_low(tub,$net) $y_plate_link
    via3 $x $y_plate_link
    vwire metal4 $x $y [expr {$y_plate_link + 0.25}] 0.5
}

# sn and snb up to the top edge
set y_top_edge [expr {$y_track(tub,B,2) + 1.4}]
foreach net {sn snb} { set m3_high(tub,$net) [expr {$y_top_edge - 0.2}] }

# ------------------------------------------------------------------------------
# vss
# ------------------------------------------------------------------------------

# a metal1 spine on the west edge joins the two row rails, the tub's vss track and its ring
set y_ring [expr {$tub_y - 0.55}]
rect metal1 [expr {$x_spine - 0.25}] [expr {$y_rail(logic,bottom) - 0.24}] [expr {$x_spine + 0.25}] [expr {[track_y tub C vss] + 0.2}]
via1 $x_spine [track_y tub C vss]
hwire metal1 $y_rail(logic,bottom) $x_spine $logic_rail_left 0.48
hwire metal1 $y_rail(sa,bottom) $x_spine $sa_rail_left 0.48
set x_ring [expr {$tub_x - 0.55}]
rect mcon [expr {$x_ring - 0.085}] [expr {$y_ring - 0.085}] [expr {$x_ring + 0.085}] [expr {$y_ring + 0.085}]
hwire metal1 $y_ring $x_spine [expr {$x_ring + 0.15}] 0.3

# ------------------------------------------------------------------------------
# Crossings and ports
# ------------------------------------------------------------------------------

set y_bottom_edge -1.0
foreach net {strobe flag} { set m3_low(logic,$net) [expr {$y_bottom_edge + 0.2}] }
foreach key [array names m3] {
    vwire metal3 $m3($key) [expr {$m3_low($key) - 0.2}] [expr {$m3_high($key) + 0.2}] 0.3
}

foreach {net row} {strobe logic flag logic sn tub snb tub} {
    set x $m3($row,$net)
    set y [expr {$row eq "tub" ? $y_top_edge - 0.6 : $y_bottom_edge}]
    port $net metal3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$y + 0.6}]
}
set y [track_y tub C vref]
port vref metal2 [expr {$x_vref - 0.2}] [expr {$y - 0.2}] [expr {$x_vref + 0.4}] [expr {$y + 0.2}]
port vss  metal1 [expr {$x_spine - 0.25}] 10.0 [expr {$x_spine + 0.25}] 11.0
port vneg metal1 [expr {$tub_x + 1.0}] [expr {$y_tub - 0.24}] [expr {$tub_x + 2.0}] [expr {$y_tub + 0.24}]
port vnh  metal1 [expr {$well_left + 0.2}] [expr {$y_rail(sa,top) - 0.24}] [expr {$well_left + 1.2}] [expr {$y_rail(sa,top) + 0.24}]
port vdd  metal1 [expr {$logic_rail_left + 0.2}] [expr {$y_rail(logic,top) - 0.24}] [expr {$logic_rail_left + 1.2}] [expr {$y_rail(logic,top) + 0.24}]

select top cell
gds write build/layout/comparator.gds
quit -noprompt
