# ------------------------------------------------------------------------------
# clockgen.tcl                   clock generator layout, kit generators
# ------------------------------------------------------------------------------

drc off
snap internal
load clockgen -silent

# ------------------------------------------------------------------------------
# Drawing helpers, all in um
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] procs.tcl]
source [file join [file dirname [info script]] rows.tcl]

# ------------------------------------------------------------------------------
# Double rows
# ------------------------------------------------------------------------------

# A double row has pfets over nfets, gate contacts facing the channel B between them, sources
# and drains running out to channel A above the pfets and channel C below the nfets, vss along
# the bottom and vdd along the top, each with its tap. Each column is {pfet nfet}, each device
# {name type w l gate left right}; the two devices of a column share their gate.

proc pfet_strip {row net x} {
    global y_pfet y_rail
    if {$net eq "vdd"} {
        vwire metal1 $x [expr {$y_pfet($row) - 0.1}] $y_rail($row,top)
        return
    }
    set y [track_y $row A $net]
    vwire metal1 $x [expr {$y_pfet($row) - 0.1}] [expr {$y + 0.16}]
    via1 $x $y
    touch $row A $net $x
}
proc nfet_strip {row net x} {
    global y_nfet y_rail
    if {$net eq "vss"} {
        vwire metal1 $x $y_rail($row,bottom) [expr {$y_nfet($row) + 0.1}]
        return
    }
    set y [track_y $row C $net]
    vwire metal1 $x [expr {$y - 0.16}] [expr {$y_nfet($row) + 0.1}]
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
    global y_nfet y_pfet
    set x $x0
    foreach column $columns {
        lassign $column pdev ndev
        set width 0
        foreach dev $column {
            if {$dev ne ""} { set width [expr {max($width, [lindex $dev 3] + 0.58)}] }
        }
        set x [expr {$x + $width / 2.0}]
        set gate ""
        if {$pdev ne ""} {
            lassign $pdev name type w l gate left right
            mos $name $type $x $y_pfet($row) $w $l
            pfet_strip $row $left  [expr {$x - [strip $l]}]
            pfet_strip $row $right [expr {$x + [strip $l]}]
            set top [expr {$y_pfet($row) - $w - 0.335}]
            set bottom [expr {[track_y $row B $gate] - 0.16}]
        }
        if {$ndev ne ""} {
            lassign $ndev name type w l gate left right
            mos $name $type $x $y_nfet($row) $w $l
            nfet_strip $row $left  [expr {$x - [strip $l]}]
            nfet_strip $row $right [expr {$x + [strip $l]}]
            set bottom [expr {$y_nfet($row) + $w + 0.29}]
            if {$pdev eq ""} { set top [expr {[track_y $row B $gate] + 0.16}] }
        }
        gate_stub $row $gate $x $bottom $top
        set x [expr {$x + $width / 2.0 + 0.5}]
    }
    return [expr {$x - 0.5}]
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
# Columns, tracks and crossings
# ------------------------------------------------------------------------------

# Column order, track numbers and crossing positions come from scripts/clockgen_plan.py, which
# wrote layout/clockgen_tables.tcl; the overlap check below guards the tracks.

source [file join [file dirname [info script]] clockgen_tables.tcl]

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------

set x_left   -2.9
set row_gap  1.6
set y0 0.0
foreach row {first second third} {
    set wp 0.42
    foreach column $columns($row) {
        set pdev [lindex $column 0]
        if {$pdev ne ""} { set wp [expr {max($wp, [lindex $pdev 2])}] }
    }
    row_geometry $row $y0 0.42 $wp
    set row_right($row) [row_devices $row 1.0 $columns($row)]
    set well($row) [expr {$wp + 0.6}]
    set y0 [expr {$y_rail($row,top) + $row_gap}]
}
set x_right [expr {max($row_right(first), $row_right(second), $row_right(third)) + 0.6}]
foreach row {first second third} {
    row_rails $row $x_left $x_right $well($row)
}
set top_edge [expr {$y_rail(third,top) + 1.0}]

# ------------------------------------------------------------------------------
# Tracks and crossings
# ------------------------------------------------------------------------------

# Every track runs from its first touch to its last, its net's crossing included. The metal3
# crossing of a net takes a via at each of its tracks, in every row.
foreach key [array names touches] {
    set net [lindex [split $key ,] 2]
    if {[info exists m3($net)]} { lappend touches($key) $m3($net) }
}
foreach key [array names touches] {
    lassign [split $key ,] row channel net
    set xs [lsort -real $touches($key)]
    set extent($key) [list [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]]
    set level($key) [track_y $row $channel $net]
    hwire metal2 $level($key) {*}$extent($key) 0.4
    if {[info exists m3($net)]} {
        via2 $m3($net) $level($key)
        lappend m3_ys($net) $level($key)
    }
}
foreach first [array names extent] {
    foreach second [array names extent] {
        if {$first >= $second || $level($first) != $level($second)} continue
        lassign $extent($first) a0 a1
        lassign $extent($second) b0 b1
        if {$a0 < $b1 + 0.2 && $b0 < $a1 + 0.2} { error "$first and $second overlap" }
    }
}

# ------------------------------------------------------------------------------
# Long devices
# ------------------------------------------------------------------------------

# The L = 8 devices stand upright below the first row, gate contacts on the right and half
# covered, so that sources and drains of neighbours can be joined at the ends. A stack of eight
# joins its devices alternately at the bottom and the top, so both of its ends come out on top.
set y_mid  -5.3
set y_top  [expr {$y_mid + 4.145}]
set y_bot  [expr {$y_mid - 4.145}]
set y_vdd  [expr {$y_mid - 4.94}]
set long_pitch 1.25

proc long {name type x} {
    global kind y_mid
    device $name $kind($type) $x $y_mid 90 w 0.42 l 8 guard 0 topc 1 botc 0 polycov 50 viagate 50
}
# x of the source and drain strips of an upright device
proc sd {type x} { return [expr {$type eq "n" ? $x - 0.155 : $x - 0.18}] }

# joins the ends of two neighbours
proc join_ends {type x0 x1 side} {
    global y_mid
    set y [expr {$side eq "top" ? $y_mid + 4.145 : $y_mid - 4.145}]
    set left  [expr {$type eq "n" ? 0.365 : 0.39}]
    set right [expr {$type eq "n" ? 0.055 : 0.03}]
    rect metal1 [expr {$x0 - $left}] [expr {$y - 0.115}] [expr {$x1 + $right}] [expr {$y + 0.115}]
}

proc long_stack {type names x0} {
    global long_pitch
    set x $x0
    set k 0
    foreach name $names {
        long $name $type $x
        if {$k > 0} { join_ends $type [expr {$x - $long_pitch}] $x [expr {$k % 2 ? "bottom" : "top"}] }
        set x [expr {$x + $long_pitch}]
        incr k
    }
    return [expr {$x - $long_pitch}]
}

# pfets on vdd: the delay stacks with their receiver pull-ups, the phase drivers' pull-ups and
# the sense pull-ups
long xd1_xrs ph 0.6
set xd1_end [long_stack ph {xd1_xs1 xd1_xs2 xd1_xs3 xd1_xs4 xd1_xs5 xd1_xs6 xd1_xs7 xd1_xs8} 1.85]
set xd2_end [long_stack ph {xd2_xs8 xd2_xs7 xd2_xs6 xd2_xs5 xd2_xs4 xd2_xs3 xd2_xs2 xd2_xs1} 11.85]
long xd2_xrs ph 21.85
long xdrv1_xps p 23.6
long xdrv2_xps p 24.85
long xs1_xp ph 27.0
long xs2_xp ph 29.5

# nfets: the sensehi pull-down and the phase drivers' pull-down stacks
long xs3_xn n 31.2
set xdrv1_end [long_stack n {xdrv1_xns1 xdrv1_xns2 xdrv1_xns3 xdrv1_xns4 xdrv1_xns5 xdrv1_xns6 xdrv1_xns7 xdrv1_xns8} 33.2]
set xdrv2_end [long_stack n {xdrv2_xns1 xdrv2_xns2 xdrv2_xns3 xdrv2_xns4 xdrv2_xns5 xdrv2_xns6 xdrv2_xns7 xdrv2_xns8} 43.2]

# vdd rail below, its n-tap under the pfets only
set bank_right [expr {$xdrv2_end + 1.0}]
rect metal1 $x_left [expr {$y_vdd - 0.24}] $bank_right [expr {$y_vdd + 0.24}]
htap ns $y_vdd -0.2 29.9
rect nwell -0.6 [expr {$y_vdd - 0.6}] 30.15 [expr {$y_mid + 4.5}]

# supply ends: pfet singles down to vdd, the stacks' vdd ends down on metal2, the nfet stacks'
# and the sensehi vss ends up to the first row's rail
foreach {type x} {ph 0.6  ph 21.85  p 23.6  p 24.85  ph 27.0  ph 29.5} {
    vwire metal1 [sd $type $x] $y_vdd $y_bot
}
foreach x [list $xd1_end 11.85] {
    via1 [sd ph $x] $y_top
    vwire metal2 [sd ph $x] $y_vdd $y_top 0.32
    via1 [sd ph $x] $y_vdd
}
foreach x [list 31.2 $xdrv1_end $xdrv2_end] {
    vwire metal1 [sd n $x] $y_top 0.0
}

# gate bars: vss on the pfet stacks and pull-ups, vdd on the nfet stacks, and the phases
hwire metal1 $y_mid 0.82 25.31
via1 7.0 $y_mid
vwire metal2 7.0 $y_mid 0.0 0.32
via1 7.0 0.0
hwire metal1 $y_mid 33.41 [expr {$xdrv2_end + 0.44}]
via1 42.9 $y_mid
vwire metal2 42.9 $y_vdd $y_mid 0.32
via1 42.9 $y_vdd
hwire metal1 $y_mid 27.22 28.16
hwire metal1 $y_mid 29.72 32.26

# terminals up to the rows: {net x y}
set terminals [list \
    xd1_r1   [sd ph 0.6]   $y_top \
    xd1_s1   [sd ph 1.85]  $y_top \
    xd2_s1   [sd ph $xd2_end] $y_top \
    xd2_r1   [sd ph 21.85] $y_top \
    xdrv1_sp [sd p 23.6]   $y_top \
    xdrv2_sp [sd p 24.85]  $y_top \
    phi1lo   [sd ph 27.0]  $y_top \
    phi1     28.0          $y_mid \
    phi2lo   [sd ph 29.5]  $y_top \
    phi2hb   [sd n 31.2]   $y_bot \
    phi2     32.1          $y_mid \
    xdrv1_sn [sd n 33.2]   $y_top \
    xdrv2_sn [sd n 43.2]   $y_top]
foreach {net x y} $terminals {
    if {abs($x - $m3($net)) > 0.001} { error "$net: terminal at $x, crossing at $m3($net)" }
    stack $x $y 1 3
    lappend m3_ys($net) $y
}

# ------------------------------------------------------------------------------
# Delay capacitors
# ------------------------------------------------------------------------------

# Both sit on the long pfets, where no crossing runs: bottom plates on metal3, joined and taken
# down to the vss gate bar's riser, top plates up on metal4 to the delay nodes.
device xd1_xcm sky130_fd_pr__cap_mim_m3_1 5.43 $y_mid 0 w 3 l 3
device xd2_xcm sky130_fd_pr__cap_mim_m3_1 10.63 $y_mid 0 w 3 l 3
rect metal3 7.8 [expr {$y_mid - 1.7}] 8.3 [expr {$y_mid + 1.7}]
via2 7.0 [expr {$y_mid + 1.3}]

set y_m1 [track_y first C xd1_m]
via3 $m3(xd1_m) $y_m1
vwire metal4 $m3(xd1_m) [expr {$y_mid + 0.8}] $y_m1 0.5
set y_m2 [track_y first C xd2_m]
via3 $m3(xd2_m) $y_m2
vwire metal4 $m3(xd2_m) -3.0 $y_m2 0.5
hwire metal4 -3.0 9.6 [expr {$m3(xd2_m) + 0.25}] 0.5
vwire metal4 9.6 [expr {$y_mid + 0.8}] -3.0 0.5

# ------------------------------------------------------------------------------
# Crossings, supplies and ports
# ------------------------------------------------------------------------------

# The phases swing the pump's stage capacitors, so they leave on wide metal3.
set ports {clk_slow clk_test test_sel test_clear sleep flag phi1 phi2 cmp strobe gnd_en neg_en}
array set width {phi1 0.8  phi2 0.8}
foreach net [array names m3] {
    set ys [lsort -real $m3_ys($net)]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {$net in $ports} { set high $top_edge }
    set w [expr {[info exists width($net)] ? $width($net) : 0.3}]
    vwire metal3 $m3($net) [expr {$low - 0.2}] [expr {$high + 0.2}] $w
}

# vss and vdd straps on the left, down to every rail
set x_vss -1.1
set x_vdd -2.3
foreach row {first second third} {
    stack $x_vss $y_rail($row,bottom) 1 3
    stack $x_vdd $y_rail($row,top) 1 3
}
stack $x_vdd $y_vdd 1 3
vwire metal3 $x_vss -0.3 [expr {$y_rail(third,bottom) + 0.3}] 0.6
vwire metal3 $x_vdd [expr {$y_vdd - 0.3}] [expr {$y_rail(third,top) + 0.3}] 0.6

foreach net $ports {
    port $net metal3 [expr {$m3($net) - 0.15}] [expr {$top_edge - 0.6}] [expr {$m3($net) + 0.15}] $top_edge
}
port vss metal3 [expr {$x_vss - 0.3}] 2.0 [expr {$x_vss + 0.3}] 3.0
port vdd metal3 [expr {$x_vdd - 0.3}] 2.0 [expr {$x_vdd + 0.3}] 3.0

select top cell
gds write build/layout/clockgen.gds
quit -noprompt
