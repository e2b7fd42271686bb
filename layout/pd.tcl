# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pd.tcl
# draws the phase detector from spice/pd.sp into build/layout/pd.mag and pd.gds

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# devices of the schematic
set devices {}
set handle [open [file join $root spice pd.sp]]
while {[gets $handle line] >= 0} {
    if {![regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+(.*)$} $line -> name d g s b type rest]} {
        continue
    }
    if {![regexp {w=([0-9.]+)} $rest -> w] || ![regexp {l=([0-9.]+)} $rest -> l]} {
        puts stderr "pd.tcl: $name has no w or l"
        exit 1
    }
    lappend devices [dict create name $name d $d g $g s $s type $type w $w l $l]
}
close $handle
if {[llength $devices] == 0} {
    puts stderr "pd.tcl: no transistor found in spice/pd.sp"
    exit 1
}
set ports {clk_b data middle rst up dn vdd vss}

proc ongrid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return "[format %.3f [ongrid $value]]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# contacts of a generated device, from its .mag (internal units of 5 nm, origin on the device)
proc terminals {def} {
    set handle [open $def.mag]
    set layer ""
    set all {1e9 1e9 -1e9 -1e9}
    set left {1e9 1e9 -1e9 -1e9}
    set right {1e9 1e9 -1e9 -1e9}
    set gate {1e9 1e9 -1e9 -1e9}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set r [list [expr {$x1 * 0.005}] [expr {$y1 * 0.005}] [expr {$x2 * 0.005}] [expr {$y2 * 0.005}]]
        set all [merge $all $r]
        if {$layer eq "polycont"} {
            set gate [merge $gate $r]
        } elseif {$layer eq "ndiffc" || $layer eq "pdiffc"} {
            if {$x2 <= 0} { set left [merge $left $r] } else { set right [merge $right $r] }
        }
    }
    close $handle
    return [dict create all $all s $left d $right g $gate]
}
proc merge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

# via stack from metal1 to metal3 at one point
proc stack13 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.23}] [expr {$x + 0.16}] [expr {$y + 0.23}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.18}] [expr {$y - 0.19}] [expr {$x + 0.18}] [expr {$y + 0.19}]
}
proc stack34 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.19}] [expr {$y - 0.19}] [expr {$x + 0.19}] [expr {$y + 0.19}]
}

# placement
# nmos and pmos rows each take their own slots, with the pmos gates half a slot from the nmos gates,
# so no two stubs in the middle channel share a column. Each row sends its gates into the middle
# channel and its sources and drains into its outer channel. Nets run on metal3 tracks in the
# channels, several nets to a track where their spans do not meet, and change channel on metal4.
set pitch 1.05
set track 0.7
set nhalf 0.365
set phalf 0.545
drc off
cellname rename (UNNAMED) pd
set nslot 0
set pslot 0
foreach device $devices {
    set name [dict get $device name]
    if {[dict get $device type] eq "n"} {
        set x [expr {0.6 + $nslot * $pitch}]
        set origin [expr {$x + $nhalf}]
        incr nslot
    } else {
        set x [expr {0.6 + $pslot * $pitch + $nhalf + $pitch / 2 - $phalf}]
        set origin [expr {$x + $phalf}]
        incr pslot
    }
    dict set placed $name [dict create x $x origin $origin]
}
set width [expr {0.6 + max($nslot, $pslot) * $pitch + 0.6}]

# stubs as planned: channel, net and x of every terminal, and the two tap ties
set reach {}
foreach device $devices {
    set origin [dict get $placed [dict get $device name] origin]
    set outer [expr {[dict get $device type] eq "n" ? "bottom" : "top"}]
    dict lappend reach "$outer [dict get $device s]" [expr {$origin - 0.22}]
    dict lappend reach "$outer [dict get $device d]" [expr {$origin + 0.22}]
    dict lappend reach "middle [dict get $device g]" $origin
}
dict lappend reach "top vdd" -0.315
dict lappend reach "bottom vss" -0.315

# columns near the middle of each net's stubs, kept apart on metal4
set spans {}
dict for {key xs} $reach {
    lassign $key channel net
    dict lappend spans $net $channel
}
set columns {}
set column {}
dict for {net channels} $spans {
    set channels [lsort -unique $channels]
    dict set spans $net $channels
    if {[llength $channels] < 2} { continue }
    set all {}
    foreach channel $channels { lappend all {*}[dict get $reach "$channel $net"] }
    set want [ongrid [expr {([tcl::mathfunc::min {*}$all] + [tcl::mathfunc::max {*}$all]) / 2}]]
    for {set step 0} {$step < 400} {incr step} {
        set try [expr {$want + ($step % 2 ? 1 : -1) * (($step + 1) / 2) * 0.35}]
        set free 1
        foreach used $columns { if {abs($used - $try) < 0.7} { set free 0; break } }
        if {$free} { break }
    }
    lappend columns $try
    dict set column $net $try
}

# tracks by the left-edge rule, per channel
foreach channel {bottom middle top} {
    set intervals {}
    dict for {key xs} $reach {
        lassign $key which net
        if {$which ne $channel} { continue }
        if {[dict exists $column $net]} { lappend xs [dict get $column $net] }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.19}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.19, $left + 0.85)}]
        lappend intervals [list $left $right $net]
    }
    set ends {}
    foreach interval [lsort -real -index 0 $intervals] {
        lassign $interval left right net
        set row -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.45 <= $left} { set row $k; break }
        }
        if {$row < 0} {
            set row [llength $ends]
            lappend ends $right
        } else {
            lset ends $row $right
        }
        set rowof($channel,$net) $row
        set extent($channel,$net) [list $left $right]
    }
    set rows($channel) [llength $ends]
}

# vertical plan, bottom to top
# gencell puts a device's lower left corner on the box, so both rows grow upwards from their base
set nrow 0.0
set nheight 2.6
set pheight 3.9
set bottom_top [expr {$nrow - 1.6}]
set middle_base [expr {$nrow + $nheight + 0.4}]
set middle_top [expr {$middle_base + $rows(middle) * $track}]
set prow [expr {$middle_top + 0.4}]
set top_base [expr {$prow + $pheight + 1.4}]
proc track_y {channel net} {
    global rowof track bottom_top middle_base top_base
    set k $rowof($channel,$net)
    switch $channel {
        bottom { return [expr {$bottom_top - $k * $track}] }
        middle { return [expr {$middle_base + 0.35 + $k * $track}] }
        top { return [expr {$top_base + $k * $track}] }
    }
}

# devices
foreach device $devices {
    set name [dict get $device name]
    set x [dict get $placed $name x]
    if {[dict get $device type] eq "n"} {
        box [um $x] [um $nrow] [um $x] [um $nrow]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w [dict get $device w] l [dict get $device l] nf 1 guard 0 topc 1 botc 0
    } else {
        box [um $x] [um $prow] [um $x] [um $prow]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w [dict get $device w] l [dict get $device l] nf 1 guard 0 topc 0 botc 1
    }
}
writeall force

# stubs from each terminal to its net's track
foreach device $devices {
    set name [dict get $device name]
    set origin [dict get $placed $name origin]
    set type [dict get $device type]
    select cell $name
    lassign [box values] ix1 iy1
    set geometry [terminals [instance list celldef $name]]
    lassign [dict get $geometry all] cx1 cy1
    set ox [expr {$ix1 * 0.005 - $cx1}]
    set oy [expr {$iy1 * 0.005 - $cy1}]
    if {abs($ox - $origin) > 0.01} {
        puts stderr "pd.tcl: $name sits at x $ox, not at its planned $origin"
        exit 1
    }
    foreach pin {s d g} {
        set net [dict get $device $pin]
        lassign [dict get $geometry $pin] tx1 ty1 tx2 ty2
        set ty1 [expr {$ty1 + $oy}]
        set ty2 [expr {$ty2 + $oy}]
        if {$pin eq "g"} {
            set channel middle
            set xc $origin
            set half 0.07
        } else {
            set channel [expr {$type eq "n" ? "bottom" : "top"}]
            set xc [expr {$origin + ($pin eq "s" ? -0.22 : 0.22)}]
            set half 0.115
        }
        if {abs(($tx1 + $tx2) / 2 + $ox - $xc) > 0.01} {
            puts stderr "pd.tcl: $name $pin contact is not where the plan put it"
            exit 1
        }
        set y [track_y $channel $net]
        if {$y < $ty1} {
            rect metal1 [expr {$xc - $half}] $y [expr {$xc + $half}] $ty2
        } else {
            rect metal1 [expr {$xc - $half}] $ty1 [expr {$xc + $half}] $y
        }
        stack13 $xc $y
    }
}

# well and taps
# each strip is tied at its left end to its supply's track
proc tapstrip {diffusion contact y track} {
    global width
    rect $diffusion 0.0 [expr {$y - 0.2}] [expr {$width - 0.6}] [expr {$y + 0.2}]
    rect locali 0.0 [expr {$y - 0.2}] [expr {$width - 0.6}] [expr {$y + 0.2}]
    for {set x 0.2} {$x < $width - 1.0} {set x [expr {$x + 0.8}]} {
        rect $contact $x [expr {$y - 0.085}] [expr {$x + 0.17}] [expr {$y + 0.085}]
    }
    rect viali -0.4 [expr {$y - 0.085}] -0.23 [expr {$y + 0.085}]
    rect locali -0.45 [expr {$y - 0.2}] 0.0 [expr {$y + 0.2}]
    rect metal1 -0.43 [expr {min($y - 0.15, $track)}] -0.2 [expr {max($y + 0.15, $track)}]
    stack13 -0.315 $track
}
rect nwell -0.8 $prow [expr {$width + 0.2}] [expr {$prow + $pheight + 0.8}]
tapstrip nsubdiff nsubdiffcont [expr {$prow + $pheight + 0.35}] [track_y top vdd]
tapstrip psubdiff psubdiffcont [expr {$nrow - 0.7}] [track_y bottom vss]

# tracks and columns
dict for {net channels} $spans {
    set ys {}
    foreach channel $channels {
        set y [track_y $channel $net]
        lappend ys $y
        lassign $extent($channel,$net) left right
        rect metal3 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
        if {[dict exists $column $net]} { stack34 [dict get $column $net] $y }
    }
    if {[dict exists $column $net]} {
        set x [dict get $column $net]
        set ys [lsort -real $ys]
        rect metal4 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    }
}

# ports, labelled on their metal3 tracks
set index 0
foreach port $ports {
    dict for {key xs} $reach {
        lassign $key channel net
        if {$net ne $port} { continue }
        set y [track_y $channel $net]
        set x [lindex [lsort -real $xs] 0]
        box [um [expr {$x - 0.15}]] [um [expr {$y - 0.15}]] [um [expr {$x + 0.15}]] [um [expr {$y + 0.15}]]
        label $port c metal3
        port make [incr index]
        break
    }
}

save pd
gds write pd.gds
quit -noprompt
