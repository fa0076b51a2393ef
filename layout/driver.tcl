# ------------------------------------------------------------------------------
# driver.tcl                     footer gate driver layout, kit generators
# ------------------------------------------------------------------------------

drc off
snap internal
load driver -silent

# ------------------------------------------------------------------------------
# Drawing helpers, all in um
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] rows.tcl]


# ------------------------------------------------------------------------------
# Double rows
# ------------------------------------------------------------------------------

# A double row has pfets over nfets, gate contacts facing the channel B between them, sources
# and drains running out to channel A above the pfets and channel C below the nfets, and a rail
# with its tap at each end. Each column is {pfet nfet}, each device {name type w l gate left
# right}. A pfet and an nfet in one column share their gate, or the pfet's gate track lies above
# the nfet's. A pfet strip whose net has a lane takes a via to a metal2 lane across the row
# instead of a channel track.

proc pfet_strip {row net x} {
    global y_pfet y_rail rail lane
    set y_top $y_pfet($row)
    if {$net eq $rail($row,top)} {
        vwire metal1 $x [expr {$y_top - 0.1}] $y_rail($row,top)
    } elseif {[info exists lane($row,$net)]} {
        via1 $x [expr {$y_top - $lane($row,$net)}]
        touch $row L $net $x
    } else {
        set y [track_y $row A $net]
        vwire metal1 $x [expr {$y_top - 0.1}] [expr {$y + 0.16}]
        via1 $x $y
        touch $row A $net $x
    }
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
    global y_nfet y_pfet column_x track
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
            mos $name $type $x $y_pfet($row) $w $l 0
            pfet_strip $row $left  [expr {$x - [strip $l]}]
            pfet_strip $row $right [expr {$x + [strip $l]}]
            set ppad [expr {$y_pfet($row) - $w - 0.435}]
        }
        if {$ndev ne ""} {
            lassign $ndev name type w l ngate left right
            mos $name $type $x $y_nfet($row) $w $l 0
            nfet_strip $row $left  [expr {$x - [strip $l]}]
            nfet_strip $row $right [expr {$x + [strip $l]}]
            set npad [expr {$y_nfet($row) + $w + 0.39}]
        }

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

# Tracks and lanes, checked against each other, then the metal3 crossings of the row, each
# from its lowest track to its highest. A crossing may be carried on later from m3_low or m3_high.
proc row_wiring {row} {
    global touches m3 m3_low m3_high y_pfet lane
    foreach key [array names touches $row,*] {
        lassign [split $key ,] - channel net
        if {[info exists m3($row,$net)] && $channel ne "L"} { lappend touches($key) $m3($row,$net) }
    }
    foreach key [array names touches $row,*] {
        lassign [split $key ,] - channel net
        set xs [lsort -real $touches($key)]
        set extent($key) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
        if {$channel eq "L"} {
            set y [expr {$y_pfet($row) - $lane($row,$net)}]
            set level($key) $y
            hwire metal2 $y {*}$extent($key) 0.32
        } else {
            set level($key) [track_y $row $channel $net]
            hwire metal2 [track_y $row $channel $net] {*}$extent($key) 0.4
        }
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
        foreach channel {A B C D} {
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
# VDD-domain logic
# ------------------------------------------------------------------------------

set rail(logic,top)    vdd
set rail(logic,bottom) vss
set logic_columns {
    {{xsi1p ph 0.84 0.15 sleep vdd sleepb}    {xsi1n n 0.42 0.15 sleep vss sleepb}}
    {{xsi2p ph 0.84 0.15 sleepb vdd slp}      {xsi2n n 0.42 0.15 sleepb vss slp}}
    {{xsd1p ph 0.84 0.15 slp vdd sd1}         {xsd1n n 0.42 0.15 slp vss sd1}}
    {{xsd2p ph 0.84 0.15 sd1 vdd sd2}         {xsd2n n 0.42 0.15 sd1 vss sd2}}
    {{xsd3p ph 0.84 0.15 sd2 vdd sd3}         {xsd3n n 0.42 0.15 sd2 vss sd3}}
    {{xsd4p ph 0.84 0.15 sd3 vdd sleepd}      {xsd4n n 0.42 0.15 sd3 vss sleepd}}
    {{xpn1p ph 1.68 0.15 slp vdd pgm}         {xpn2n n 0.42 0.15 slp vss pgb}}
    {{xpn2p ph 0.84 0.15 sleepd pgm pgb}      {xpn1n n 0.42 0.15 sleepd vss pgb}}
    {{xpg1p ph 1 0.15 pgb pu1 pg1}            {xpg1n_1 n 1 0.25 pgb vss pg1}}
    {{xkpgm ph 1 1 pgm vdd vdd}               {xpg1n_2 n 1 0.25 pgb pg1 vss}}
    {{xpu1 ph 0.42 1 vss vdd pu1}             {xpg1n_3 n 1 0.25 pgb vss pg1}}
    {{}                                       {xpg1n_4 n 1 0.25 pgb pg1 vss}}
    {{xcl1p ph 1.68 0.15 slp vdd clm}         {xcl1n n 0.42 0.15 slp vss clb}}
    {{xcl2p ph 1.68 0.15 pg2 clm clb}         {xcl2n n 0.42 0.15 pg2 vss clb}}
    {{xkclm ph 1 1 clm vdd vdd}               {}}
    {{xcl3p ph 0.42 0.15 clb cls clampg}      {xcl3n n 0.84 0.15 clb vss clampg}}
    {{xcl4p ph 0.42 4 vss vdd cls}            {}}
    {{xp2sp ph 0.84 0.15 p2 vdd p2lo}         {xp2sn n 0.42 1 p2 vss p2lo}}
    {{xq2p ph 0.84 0.15 p2lo vdd qb}          {xq1n n 0.84 0.15 p2lo qm qb}}
    {{xq1p ph 0.84 0.15 pg1 vdd qb}           {xq2n n 0.84 0.15 pg1 qm vss}}
    {{xpg2p ph 1 0.15 qb pu2 pg2}             {xpg2n_1 n 1 0.25 qb vss pg2}}
    {{xpu2 ph 0.42 1 vss vdd pu2}             {xpg2n_2 n 1 0.25 qb pg2 vss}}
    {{}                                       {xpg2n_3 n 1 0.25 qb vss pg2}}
    {{}                                       {xpg2n_4 n 1 0.25 qb pg2 vss}}
    {{xng1p ph 1 0.15 neg_en vdd negb}        {xng1n n 1 0.15 neg_en ngm negb}}
    {{xng2p ph 1 0.15 sleep vdd negb}         {xng2n n 1 0.15 sleep vss ngm}}
    {{xng3p ph 2 0.15 negb vdd negi}          {xng3n n 1 0.15 negb vss negi}}
    {{xng4p ph 2 0.15 vss negb negbd}         {xng4n n 1 0.15 vdd negb negbd}}
    {{xgd1p ph 1 0.15 gnd_en vdd gndb}        {xgd2n n 1 0.15 gnd_en vss gdm}}
    {{xgd2p ph 1 0.15 sleep vdd gndb}         {xgd1n n 1 0.15 sleep gdm gndb}}
    {{xgd3p ph 2 0.15 gndb vdd gndi}          {xgd3n n 1 0.15 gndb vss gndi}}
    {{xgd4p ph 2 0.15 vss gndb gndbd}         {xgd4n n 1 0.15 vdd gndb gndbd}}
}

# tracks, counted from the bottom of each channel
array set track {
    logic,A,clampg 2  logic,A,clb 2  logic,A,clm 1  logic,A,cls 1  logic,A,gndb 1  logic,A,gndbd 2
    logic,A,gndi 2  logic,A,negb 1  logic,A,negbd 2  logic,A,negi 2  logic,A,p2lo 1  logic,A,pg1 2
    logic,A,pg2 2  logic,A,pgb 2  logic,A,pgm 1  logic,A,pu1 1  logic,A,pu2 1  logic,A,qb 1
    logic,A,sd1 1  logic,A,sd2 1  logic,A,sd3 1  logic,A,sleepb 1  logic,A,sleepd 1  logic,A,slp 1
    logic,B,clb 3  logic,B,clm 5  logic,B,gnd_en 4  logic,B,gndb 4  logic,B,gndbd 4  logic,B,gndi 1
    logic,B,neg_en 2  logic,B,negb 2  logic,B,negbd 2  logic,B,negi 3  logic,B,p2 3  logic,B,p2lo 5
    logic,B,pg1 4  logic,B,pg2 2  logic,B,pgb 5  logic,B,pgm 6  logic,B,qb 3  logic,B,sd1 2
    logic,B,sd2 4  logic,B,sd3 2  logic,B,sleep 1  logic,B,sleepb 2  logic,B,sleepd 4  logic,B,slp 3
    logic,B,vdd 6  logic,B,vss 7
    logic,C,clampg 1  logic,C,clb 1  logic,C,gdm 1  logic,C,gndb 2  logic,C,gndbd 1  logic,C,gndi 1
    logic,C,negb 2  logic,C,negbd 1  logic,C,negi 1  logic,C,ngm 1  logic,C,p2lo 1  logic,C,pg1 1
    logic,C,pg2 1  logic,C,pgb 1  logic,C,qb 2  logic,C,qm 1  logic,C,sd1 1  logic,C,sd2 1
    logic,C,sd3 1  logic,C,sleepb 1  logic,C,sleepd 1  logic,C,slp 1
    logic,D,cls 1  logic,D,gdm 1  logic,D,ngm 1  logic,D,p2lo 1  logic,D,pu1 1  logic,D,pu2 1
    logic,D,qm 1  logic,D,sd1 1  logic,D,sd2 1  logic,D,sd3 2
}
array set tracks {logic,A 2  logic,B 7  logic,C 2  logic,D 2}

# metal3 crossings, one a net
array set m3 {
    logic,sleepb 1.585  logic,slp 2.815  logic,sd1 4.045  logic,sd2 5.275  logic,sd3 6.505
    logic,sleepd 7.735  logic,pgm 9.36  logic,pgb 10.195  logic,pg1 11.5  logic,pu1 13.8
    logic,vss 16.0  logic,clb 19.475  logic,clm 20.5  logic,clampg 22.785  logic,cls 24.5
    logic,p2 28.6  logic,p2lo 29.48  logic,qm 30.7  logic,qb 31.6  logic,pg2 33.71  logic,pu2 34.6
    logic,neg_en 39.0  logic,ngm 40.1  logic,negb 41.3  logic,negi 42.165  logic,negbd 43.395
    logic,vdd 44.1  logic,gnd_en 44.85  logic,gdm 45.6  logic,gndb 46.4  logic,gndi 47.2
    logic,gndbd 48.315  logic,sleep 0.4
}

row_geometry logic 0.0 1.0 2.0
set logic_right [row_devices logic 1.0 $logic_columns]

# MOS loads under the vss rail, turned over: sources and drains up to the rail, gates down to
# channel D
set loads {
    {xsc1  2.5  5 4 sd1}
    {xsc2  7.4  5 4 sd2}
    {xsc3  12.3 5 4 sd3}
    {xkpu1 15.9 1 1 pu1}
    {xkcls 24.5 1 1 cls}
    {xp2sc 28.2 5 4 p2lo}
    {xkqm  32.0 1 1 qm}
    {xkpu2 34.6 1 1 pu2}
    {xkngm 40.1 1 1 ngm}
    {xkgdm 45.6 1 1 gdm}
}
set y_load -0.6
for {set k 1} {$k <= $tracks(logic,D)} {incr k} { set y_track(logic,D,$k) [expr {$y_load - 5.9 - ($k - 1) * $pitch}] }
foreach load $loads {
    lassign $load name x w l net
    mos $name n $x $y_load $w $l 180
    foreach side {-1 1} {
        vwire metal1 [expr {$x + $side * [strip $l]}] [expr {$y_load - 0.1}] 0.0
    }
    set pad [expr {$y_load - $w - 0.39}]
    set y [track_y logic D $net]
    vwire metal1 $x [expr {$y - 0.16}] [expr {$pad + 0.1}]
    via1 $x $y
    touch logic D $net $x
}

row_wiring logic
stack $m3(logic,vss) 0.0 1 3
set m3_low(logic,vss) 0.0
stack $m3(logic,vdd) $y_rail(logic,top) 1 3
set m3_high(logic,vdd) $y_rail(logic,top)
row_rails logic 0.0 [expr {$logic_right + 0.6}] 2.6

# ------------------------------------------------------------------------------
# Output stack
# ------------------------------------------------------------------------------

# MP1, MP2 and MP3 side by side in one n-well on vdd, gate bars above and below each, and the
# stack nodes on wide metal2 straps across the fingers: vdd and p2 over the upper half, p1 and
# vgate over the lower half.
set y_stack -12.0
set upper   [expr {$y_stack + 1.225}]
set lower   [expr {$y_stack - 1.225}]
device xmp1 sky130_fd_pr__pfet_01v8_hvt 8.5   $y_stack 0 w 5 l 0.5  nf 8  guard 0
device xmp2 sky130_fd_pr__pfet_01v8_hvt 16.4  $y_stack 0 w 5 l 0.5  nf 8  guard 0
device xmp3 sky130_fd_pr__pfet_01v8_hvt 23.93 $y_stack 0 w 5 l 0.15 nf 12 guard 0

# fingers: {centre pitch strips even-net odd-net}
foreach {x finger count even odd} {8.5 0.79 9 vdd p1  16.4 0.79 9 p1 p2  23.93 0.48 13 p2 vgate} {
    set first [expr {$x - ($count - 1) * $finger / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set strip_x [expr {$first + $k * $finger}]
        set net [expr {$k % 2 ? $odd : $even}]
        set y [expr {$net eq "vdd" || $net eq "p2" ? $upper : $lower}]
        foreach dy {-0.5 0 0.5} { via1 $strip_x [expr {$y + $dy}] }
    }
}
set strap(vdd)   {1.2 12.0 upper}
set strap(p1)    {5.1 19.9 lower}
set strap(p2)    {13.0 29.1 upper}
set strap(vgate) {20.8 27.7 lower}
foreach net {vdd p1 p2 vgate} {
    lassign $strap($net) x0 x1 side
    hwire metal2 [set $side] $x0 $x1 1.55
}

# gate bars, joined beside each device
foreach {x half left right} {8.5 2.995 4.73 11.7  16.4 2.995 12.63 20.0} {
    foreach y {2.82 -2.82} {
        rect metal1 $left [expr {$y_stack + $y - 0.115}] $right [expr {$y_stack + $y + 0.115}]
    }
    vwire metal1 [expr {$left + 0.115}] [expr {$y_stack - 2.935}] [expr {$y_stack + 2.935}]
}
rect metal1 20.44 [expr {$y_stack + 2.705}] 26.715 [expr {$y_stack + 2.935}]
rect metal1 20.44 [expr {$y_stack - 2.935}] 26.235 [expr {$y_stack - 2.705}]
vwire metal1 20.555 [expr {$y_stack - 2.935}] [expr {$y_stack + 2.935}]

# n-well and its taps on vdd, beside and above the stack
rect nwell 3.3 [expr {$y_stack - 3.2}] 27.2 [expr {$y_stack + 4.0}]
vtap ns 4.0 [expr {$y_stack - 2.4}] [expr {$y_stack + 2.4}]
htap ns [expr {$y_stack + 3.5}] 3.8 26.9
rect metal1 3.87 [expr {$y_stack - 2.3}] 4.13 [expr {$y_stack + 3.63}]
rect metal1 3.87 [expr {$y_stack + 3.37}] 26.8 [expr {$y_stack + 3.63}]
foreach dy {-0.5 0 0.5} { via1 4.0 [expr {$upper + $dy}] }

# p2 clamp, two fingers in the substrate, drains on the p2 strap
set y_clamp [expr {$y_stack - 2.0}]
mos xmcl_1 n 28.0 $y_clamp 4 0.15 0
mos xmcl_2 n 29.1 $y_clamp 4 0.15 0
foreach x {28.22 28.88} { foreach dy {-0.5 0 0.5} { via1 $x [expr {$upper + $dy}] } }
set y_clamp_pad [expr {$y_clamp + 4.275}]
rect metal1 27.855 [expr {$y_clamp_pad - 0.115}] 29.245 [expr {$y_clamp_pad + 0.115}]
vtap ps 29.95 [expr {$y_stack - 2.0}] [expr {$y_stack + 1.0}]
rect metal1 29.82 [expr {$y_stack - 1.9}] 30.08 [expr {$y_stack + 0.9}]
rect metal1 29.2 [expr {$y_stack - 1.9}] 30.08 [expr {$y_stack - 1.6}]

# ------------------------------------------------------------------------------
# Level shifters
# ------------------------------------------------------------------------------

# A double row between vss and vnh: input pfets and their shields in the n-well on vnh, the
# keepers below them in the substrate. The outputs run to the tub on lanes across the pfets.
set rail(shift,top)    vnh
set rail(shift,bottom) vss
set shift_columns {
    {{xnbp  ph 0.42 0.15 lnb vnh neg}       {}}
    {{xlbi2 p  4 0.15 gndi vnh lbsb}         {xlbk2 n 0.42 0.15 gndi vss lbsb}}
    {{xlbs2 ph 4 0.15 vss lbsb gswn}         {}}
    {{xlbi1 p  4 0.15 gndbd vnh lbsa}        {xlbk1 n 0.42 0.15 gndbd vss lbsa}}
    {{xlbs1 ph 4 0.15 vss lbsa gsw}          {}}
    {{xlai2 p  4 0.15 negi vnh lasb}         {xlak2 n 0.42 0.15 negi vss lasb}}
    {{xlas2 ph 4 0.15 vss lasb lnb}          {}}
    {{xlai1 p  4 0.15 negbd vnh lasa}        {xlak1 n 0.42 0.15 negbd vss lasa}}
    {{xlas1 ph 4 0.15 vss lasa lna}          {}}
}
array set track {
    shift,A,neg 1  shift,A,lbsb 1  shift,A,lbsa 1  shift,A,lasb 1  shift,A,lasa 1
    shift,B,gndi 1  shift,B,vss 1  shift,B,gndbd 2  shift,B,negi 3  shift,B,negbd 4  shift,B,lnb 5
    shift,C,lbsb 1  shift,C,lbsa 1  shift,C,lasb 1  shift,C,lasa 1
}
array set tracks {shift,A 1  shift,B 6  shift,C 1}
array set lane {shift,lna 0.5  shift,lnb 1.1  shift,gsw 1.7  shift,gswn 2.3}
set shift_left 51.2
array set m3 {
    shift,lnb 51.4  shift,lbsb 53.515  shift,lbsa 55.975  shift,lasb 58.435  shift,lasa 60.895
    shift,vss 62.6  shift,negi 42.165  shift,negbd 43.395  shift,gndi 47.2  shift,gndbd 48.315
}
row_geometry shift -21.0 0.42 4
set y_pfet_shift $y_pfet(shift)
set y_rail_shift_top $y_rail(shift,top)
touch shift L lnb $m3(shift,lnb)

# ------------------------------------------------------------------------------
# Tub
# ------------------------------------------------------------------------------

# The p-well is on vneg and the deep n-well with its ring on vss. Sources reach the p-tap row by
# local interconnect, so that metal1 can cross the row and the ring: gates and the long devices'
# drains leave upwards to the shifter's lanes, the other sources and drains downwards.
set y_bottom -21.0
set tx 33.2
set ty [expr {$y_bottom + 2.1}]
set tub_w 12.285
set tub_h 5.93
set yb [expr {$ty + 0.9}]

# tub, its n-tap ring tied down to the vss rail at one corner
tub $tx $ty $tub_w $tub_h
rect mcon [expr {$tx + $tub_w + 0.465}] [expr {$ty - 0.635}] [expr {$tx + $tub_w + 0.635}] [expr {$ty - 0.465}]
rect metal1 [expr {$tx + $tub_w + 0.4}] [expr {$y_bottom}] [expr {$tx + $tub_w + 0.7}] [expr {$ty - 0.4}]

# p-tap row on vneg
rect psd    [expr {$tx + 0.2}] [expr {$ty + 0.14}] [expr {$tx + $tub_w - 0.2}] [expr {$ty + 0.56}]
rect psc    [expr {$tx + 0.3}] [expr {$ty + 0.265}] [expr {$tx + $tub_w - 0.3}] [expr {$ty + 0.435}]
rect locali [expr {$tx + 0.2}] [expr {$ty + 0.22}] [expr {$tx + $tub_w - 0.2}] [expr {$ty + 0.48}]
rect mcon   [expr {$tx + 0.3}] [expr {$ty + 0.265}] [expr {$tx + 0.47}] [expr {$ty + 0.435}]
via1 [expr {$tx + 0.385}] [expr {$ty + 0.35}]
hwire metal2 [expr {$ty + 0.35}] 30.8 [expr {$tx + 0.545}] 0.32

# long cross-coupled devices, turned so that the source is below, the drain above and the gate
# contact on the right
foreach {name offset} {xlan1 0.8  xlan2 2.0  xlbn1 3.2  xlbn2 4.4} {
    set x [expr {$tx + $offset}]
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$yb + 2.29}] 90 w 0.42 l 4 guard 0 topc 1 botc 0
    rect locali [expr {$x - 0.265}] [expr {$ty + 0.3}] [expr {$x - 0.045}] [expr {$yb + 0.2}]
}
array set up {
    xlan1 {lna lnb}  xlan2 {lnb lna}  xlbn1 {gsw gswn}  xlbn2 {gswn gsw}
}
foreach {name offset} {xlan1 0.8  xlan2 2.0  xlbn1 3.2  xlbn2 4.4} {
    set x [expr {$tx + $offset}]
    lassign $up($name) drain gate
    set ytop [expr {$yb + 4.58}]
    set y [expr {$y_pfet_shift - $lane(shift,$drain)}]
    vwire metal1 [expr {$x - 0.155}] [expr {$ytop - 0.2}] [expr {$y + 0.16}]
    via1 [expr {$x - 0.155}] $y
    touch shift L $drain [expr {$x - 0.155}]
    set y [expr {$y_pfet_shift - $lane(shift,$gate)}]
    vwire metal1 [expr {$x + 0.33}] [expr {$ytop - 0.5}] [expr {$y + 0.16}]
    via1 [expr {$x + 0.33}] $y
    touch shift L $gate [expr {$x + 0.33}]
}

# short devices: vneg to neg, the vneg-to-vgate stack and the ground switch
mos xnbn n [expr {$tx + 5.5}]   $yb 1 0.15 0
mos xmn3 n [expr {$tx + 6.805}] $yb 1 0.5 0
mos xmn2 n [expr {$tx + 8.285}] $yb 1 0.5 0
mos xmn1 n [expr {$tx + 9.59}]  $yb 2 0.15 0
mos xmng n [expr {$tx + 11.145}] $yb 0.42 1 0
foreach offset {5.28 6.41} {
    rect locali [expr {$tx + $offset - 0.085}] [expr {$ty + 0.3}] [expr {$tx + $offset + 0.085}] [expr {$yb + 0.2}]
}
rect metal1 [expr {$tx + 7.2}] [expr {$yb + 0.1}] [expr {$tx + 7.89}] [expr {$yb + 0.33}]
rect metal1 [expr {$tx + 8.68}] [expr {$yb + 0.1}] [expr {$tx + 9.37}] [expr {$yb + 0.33}]
rect metal1 [expr {$tx + 6.575}] [expr {$yb + 1.16}] [expr {$tx + 8.515}] [expr {$yb + 1.39}]

set y_neg [expr {$y_pfet_shift + 0.5}]
proc tub_up {x from to} {
    vwire metal1 $x $from [expr {$to + 0.16}]
    via1 $x $to
}
tub_up [expr {$tx + 5.5}]    [expr {$yb + 1.2}]  [expr {$y_pfet_shift - $lane(shift,lnb)}]
touch shift L lnb [expr {$tx + 5.5}]
tub_up [expr {$tx + 7.5}]    [expr {$yb + 1.2}]  $y_neg
touch shift A neg [expr {$tx + 7.5}]
tub_up [expr {$tx + 11.145}] [expr {$yb + 0.62}] [expr {$y_pfet_shift - $lane(shift,gsw)}]
touch shift L gsw [expr {$tx + 11.145}]
vwire metal1 [expr {$tx + 9.59}] [expr {$yb + 2.2}] [expr {$y_rail_shift_top}]

# below the tub: vgate to the stack, a to the ground switch, neg up to its track
set y_low1 [expr {$ty - 0.4}]
set y_low2 [expr {$ty - 1.0}]
foreach {offset y} {5.72 y_low2  9.37 y_low2  9.81 y_low1  10.5 y_low2} {
    set x [expr {$tx + $offset}]
    vwire metal1 $x [expr {[set $y] - 0.16}] [expr {$yb + 0.1}]
    via1 $x [set $y]
}
vwire metal1 [expr {$tx + 11.79}] $y_bottom [expr {$yb + 0.1}]
hwire metal2 $y_low1 27.3 [expr {$tx + 10.0}] 0.4
hwire metal2 $y_low2 [expr {$tx + 9.17}] [expr {$tx + 10.7}] 0.4
hwire metal2 $y_low2 [expr {$tx + 5.52}] [expr {$tx + 5.92}] 0.4
via2 [expr {$tx + 5.72}] $y_low2
via2 [expr {$tx + 5.72}] $y_neg
vwire metal3 [expr {$tx + 5.72}] [expr {$y_low2 - 0.2}] [expr {$y_neg + 0.2}] 0.3
touch shift A neg [expr {$tx + 5.72}]

# vgate from the lower strap of MP3 down to the tub
via2 27.5 $lower
via2 27.5 $y_low1
vwire metal3 27.5 [expr {$y_low1 - 0.2}] [expr {$lower + 0.2}] 0.3
# ------------------------------------------------------------------------------
# Level shifters, devices
# ------------------------------------------------------------------------------

set shift_right [row_devices shift [expr {$shift_left + 0.5}] $shift_columns]
row_wiring shift
set y [expr {$y_pfet_shift - $lane(shift,lnb)}]
via2 $m3(shift,lnb) $y
set m3_high(shift,lnb) $y
stack $m3(shift,vss) $y_bottom 1 3
set m3_low(shift,vss) $y_bottom
rect metal1 [expr {$tx + 9.4}] [expr {$y_rail_shift_top - 0.24}] $shift_left [expr {$y_rail_shift_top + 0.24}]
row_rails shift $shift_left [expr {$shift_right + 0.35}] 4.6

# the logic's requests down to the shifters' gate tracks
foreach net {negi negbd gndi gndbd} {
    set m3_high(shift,$net) $m3_low(logic,$net)
}

# ------------------------------------------------------------------------------
# Supplies and the logic's links to the stack
# ------------------------------------------------------------------------------

set block_right [expr {$m3(shift,vss) + 0.5}]
rect metal1 0.0 [expr {$y_bottom - 0.24}] $block_right [expr {$y_bottom + 0.24}]
htap ps $y_bottom 0.2 [expr {$tx - 2.0}]
htap ps $y_bottom [expr {$tx + $tub_w + 2.0}] [expr {$block_right - 0.2}]

# mp3 gate and the clamp sources to the vss rail
vwire metal1 21.3 $y_bottom [expr {$y_stack - 2.8}]
vwire metal1 27.78 $y_bottom [expr {$y_clamp + 0.1}]
vwire metal1 29.32 $y_bottom [expr {$y_clamp + 0.1}]

# vdd and vss between the logic and the rest, on metal4
stack 1.5 $y_rail(logic,top) 1 4
stack 1.5 $upper 2 4
vwire metal4 1.5 $upper $y_rail(logic,top) 0.5
stack 0.5 0.0 1 4
stack 0.5 $y_bottom 1 4
vwire metal4 0.5 $y_bottom 0.0 0.5

# pg1 straight down to the gate bar of mp1
stack 11.5 [expr {$y_stack + 2.82}] 1 3
set m3_low(logic,pg1) [expr {$y_stack + 2.82}]

# pg2 along a jog above the stack to the bar of mp2
via1 19.85 [expr {$y_stack + 2.82}]
vwire metal2 19.85 [expr {$y_stack + 2.82}] -7.9 0.32
hwire metal2 -7.9 19.69 $m3(logic,pg2) 0.3
via2 $m3(logic,pg2) -7.9
set m3_low(logic,pg2) -7.9

# clampg to the clamp's gates
via2 $m3(logic,clampg) -8.5
set m3_low(logic,clampg) -8.5
hwire metal2 -8.5 $m3(logic,clampg) 28.71 0.3
via1 28.55 [expr {$y_clamp_pad + 0.045}]
vwire metal2 28.55 $y_clamp_pad -8.5 0.32

# p2 up to the logic
via2 $m3(logic,p2) $upper
set m3_low(logic,p2) $upper

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set top_edge [expr {$y_rail(logic,top) + 1.0}]
foreach net {sleep neg_en gnd_en} {
    set m3_high(logic,$net) [expr {$top_edge - 0.2}]
}
foreach key [array names m3] {
    vwire metal3 $m3($key) [expr {$m3_low($key) - 0.2}] [expr {$m3_high($key) + 0.2}] 0.3
}

port sleep  metal3 [expr {$m3(logic,sleep) - 0.15}]  [expr {$top_edge - 0.6}] [expr {$m3(logic,sleep) + 0.15}]  $top_edge
port neg_en metal3 [expr {$m3(logic,neg_en) - 0.15}] [expr {$top_edge - 0.6}] [expr {$m3(logic,neg_en) + 0.15}] $top_edge
port gnd_en metal3 [expr {$m3(logic,gnd_en) - 0.15}] [expr {$top_edge - 0.6}] [expr {$m3(logic,gnd_en) + 0.15}] $top_edge
port vdd    metal4 1.25 2.0 1.75 3.0
port vss    metal4 0.25 -10.0 0.75 -9.0
port vgate  metal3 27.35 -17.0 27.65 -16.0
port vneg   metal2 30.8 [expr {$ty + 0.19}] 31.6 [expr {$ty + 0.51}]
port vnh    metal1 [expr {$shift_left + 0.5}] [expr {$y_rail_shift_top - 0.24}] [expr {$shift_left + 1.5}] [expr {$y_rail_shift_top + 0.24}]

select top cell
gds write build/layout/driver.gds
quit -noprompt
