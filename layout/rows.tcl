# ------------------------------------------------------------------------------
# rows.tcl                       channel geometry of the double rows
# ------------------------------------------------------------------------------

# Rows of pfets over nfets with gate contacts facing channel B between them, sources and drains
# out to channel A above the pfets and channel C below the nfets, rails at top and bottom.
set pitch 0.6

proc row_geometry {row y0 wn wp} {
    global tracks y_track y_rail y_nfet y_pfet pitch
    set y_rail($row,bottom) $y0
    set y $y0
    for {set k 1} {$k <= $tracks($row,C)} {incr k} {
        set y_track($row,C,$k) [expr {$y0 + 0.74 + ($k - 1) * $pitch}]
        set y $y_track($row,C,$k)
    }
    set y_nfet($row) [expr {$tracks($row,C) ? $y + 0.46 : $y0 + 0.7}]
    for {set k 1} {$k <= $tracks($row,B)} {incr k} {
        set y_track($row,B,$k) [expr {$y_nfet($row) + $wn + 0.79 + ($k - 1) * $pitch}]
        set y $y_track($row,B,$k)
    }
    set y_pfet($row) [expr {$y + $wp + 0.835}]
    set y $y_pfet($row)
    for {set k 1} {$k <= $tracks($row,A)} {incr k} {
        set y_track($row,A,$k) [expr {$y_pfet($row) + 0.5 + ($k - 1) * $pitch}]
        set y $y_track($row,A,$k)
    }
    set y_rail($row,top) [expr {$tracks($row,A) ? $y + 0.74 : $y + 0.7}]
}

proc track_y {row channel net} {
    global track y_track
    if {![info exists track($row,$channel,$net)]} { error "$row: no track for $net in channel $channel" }
    return $y_track($row,$channel,$track($row,$channel,$net))
}

proc touch {row channel net x} {
    global touches
    lappend touches($row,$channel,$net) $x
}
