# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/pd.tcl
# draws the phase detector from spice/pd.sp into build/layout/pd.mag and pd.gds

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

proc fail {message} {
    puts stderr "pd.tcl: $message"
    exit 1
}

# devices of the schematic
set devices {}
set handle [open [file join $root spice pd.sp]]
while {[gets $handle line] >= 0} {
    if {![regexp {^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np])fet_01v8\s+(.*)$} $line -> name d g s b type rest]} {
        continue
    }
    if {![regexp {w=([0-9.]+)} $rest -> w] || ![regexp {l=([0-9.]+)} $rest -> l]} {
        fail "$name has no w or l"
    }
    dict set devices $name [dict create d $d g $g s $s type $type w $w l $l]
}
close $handle
if {[dict size $devices] == 0} {
    fail "no transistor found in spice/pd.sp"
}
set ports {clk_b data middle rst up dn vdd vss}
set supplies {vdd vss}

# placement, one column a line with its nmos and then its pmos, - for none
# the up branch and the down branch mirror each other about the arming devices
set order {
    xclkd1_n   xclkd1_p
    xclkd2_n   xclkd2_p
    xclkd3_n   xclkd3_p
    xclkd4_n   xclkd4_p
    xup_nclk   -
    xup_nr     xup_p
    xup_fbclk  xup_pclk
    xm1        xm2
    xup_nedge  xup_pedge
    xup_outn   xup_outp
    xarm_nup   xarm_pup
    xarm_nrst  xarm_prst
    xedge_nr   xedge_p
    xedge_nmid xarm_pmid
    xarm_ndn   xarm_pdn
    xdn_outn   xdn_outp
    xdn_nedge  xdn_pedge
    xm3        xm4
    xdn_fbclk  xdn_pdata
    xdn_nr     xdn_p
    xdn_ndata  -
    xdatd4_n   xdatd4_p
    xdatd3_n   xdatd3_p
    xdatd2_n   xdatd2_p
    xdatd1_n   xdatd1_p
}
if {[llength $order] % 2} {
    fail "the placement order needs an nmos and a pmos entry on every column"
}
set placed {}
set columns 0
foreach {nmos pmos} $order {
    foreach name [list $nmos $pmos] type {n p} {
        if {$name eq "-"} { continue }
        if {![dict exists $devices $name]} {
            fail "$name of the placement order is not in spice/pd.sp"
        }
        if {[dict get $devices $name type] ne $type} {
            fail "$name is placed in the ${type}mos row but is not a ${type}fet"
        }
        if {[dict exists $placed $name]} {
            fail "$name is placed twice"
        }
        dict set placed $name $columns
        set cell($columns,$type) $name
    }
    incr columns
}
foreach name [dict keys $devices] {
    if {![dict exists $placed $name]} {
        fail "$name of spice/pd.sp has no place in the placement order"
    }
}

# sides
# devices turn, alone or with a neighbour, while more sources and drains come to face a row neighbour
# or their column partner on the same net. The right half starts mirrored and the columns are tried
# from both ends in turn, so that the two branches come out alike.
proc shared {a b} {
    global supplies
    return [expr {$a eq $b && $a ni $supplies}]
}
proc links {} {
    global cell columns side
    set total 0
    for {set k 0} {$k < $columns} {incr k} {
        set next [expr {$k + 1}]
        foreach type {n p} {
            if {[info exists cell($k,$type)] && [info exists cell($next,$type)]} {
                incr total [shared $side($cell($k,$type),right) $side($cell($next,$type),left)]
            }
        }
        if {[info exists cell($k,n)] && [info exists cell($k,p)]} {
            foreach pin {left right} {
                incr total [shared $side($cell($k,n),$pin) $side($cell($k,p),$pin)]
            }
        }
    }
    return $total
}
proc turn {names} {
    global side
    foreach name $names {
        lassign [list $side($name,right) $side($name,left)] side($name,left) side($name,right)
    }
}
dict for {name device} $devices {
    set side($name,gate) [dict get $device g]
    set side($name,left) [dict get $device s]
    set side($name,right) [dict get $device d]
    if {2 * [dict get $placed $name] >= $columns - 1} { turn $name }
}
set moves {}
for {set k 0} {2 * $k < $columns} {incr k} {
    foreach j [lsort -unique [list $k [expr {$columns - 1 - $k}]]] {
        foreach type {n p} {
            if {![info exists cell($j,$type)]} { continue }
            lappend moves [list $cell($j,$type)]
            foreach i [list [expr {$j - 1}] [expr {$j + 1}]] {
                if {[info exists cell($i,$type)]} { lappend moves [list $cell($j,$type) $cell($i,$type)] }
            }
        }
        if {[info exists cell($j,n)] && [info exists cell($j,p)]} {
            lappend moves [list $cell($j,n) $cell($j,p)]
        }
    }
}
set best [links]
for {set better 1} {$better} {} {
    set better 0
    foreach move $moves {
        turn $move
        set count [links]
        if {$count > $best} {
            set best $count
            set better 1
        } else {
            turn $move
        }
    }
}

# local links, metal1 bridges between strips and crossings of the channel
proc cluster_of {key} {
    global parent
    while {$parent($key) ne $key} { set key $parent($key) }
    return $key
}
proc unite {a b} {
    global parent
    set parent([cluster_of $a]) [cluster_of $b]
}
foreach name [dict keys $placed] {
    foreach pin {left gate right} { set parent($name.$pin) $name.$pin }
}
set bridges {}
set crossings {}
for {set k 0} {$k < $columns} {incr k} {
    foreach type {n p} {
        if {![info exists cell($k,$type)] || ![info exists cell([expr {$k + 1}],$type)]} { continue }
        set a $cell($k,$type)
        set b $cell([expr {$k + 1}],$type)
        if {[shared $side($a,right) $side($b,left)]} {
            unite $a.right $b.left
            lappend bridges [list $a $b $type]
        }
    }
    if {![info exists cell($k,n)] || ![info exists cell($k,p)]} { continue }
    foreach pin {left gate right} {
        if {[shared $side($cell($k,n),$pin) $side($cell($k,p),$pin)]} {
            unite $cell($k,n).$pin $cell($k,p).$pin
            lappend crossings [list $k $pin]
        }
    }
}
foreach crossing $crossings {
    lassign $crossing k pin
    set crossing_of([cluster_of $cell($k,n).$pin]) [list cross $k $pin]
}

# access
# a net reaches its track once from each cluster, on its crossing if it has one and else from the
# terminal nearest the middle of the net. A net on the sources and drains of one row only runs over
# that row and drops onto the strips. The others run in the channel and are reached on verticals.
set pitch 1.1
set reach 0.37
set position {left -1 gate 0 right 1}
proc column_x {k} {
    global pitch
    return [expr {1.0 + $k * $pitch}]
}
proc access_x {net point} {
    global band position reach
    lassign $point kind k pin
    set offset [expr {[dict get $band $net] eq "middle" ? $reach : 0.22}]
    return [expr {[column_x $k] + [dict get $position $pin] * $offset}]
}
set terminals {}
set band {}
dict for {name k} $placed {
    foreach pin {left gate right} {
        set net $side($name,$pin)
        if {$net in $supplies} { continue }
        dict lappend terminals $net [list [dict get $devices $name type] $k $pin [cluster_of $name.$pin]]
        set here [expr {$pin eq "gate" ? "middle" : [dict get $devices $name type]}]
        if {[dict exists $band $net] && [dict get $band $net] ne $here} { set here middle }
        dict set band $net $here
    }
}
set access {}
dict for {net found} $terminals {
    set roots [lsort -unique [lmap terminal $found { lindex $terminal 3 }]]
    if {[llength $roots] < 2 && $net ni $ports} { continue }
    set xs [lmap terminal $found { access_x $net $terminal }]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2}]
    foreach root $roots {
        if {[info exists crossing_of($root)]} {
            dict lappend access $net $crossing_of($root)
            continue
        }
        set best {}
        foreach terminal $found {
            if {[lindex $terminal 3] ne $root} { continue }
            set distance [expr {abs([access_x $net $terminal] - $middle)}]
            if {$best eq {} || $distance < [lindex $best 0]} {
                set best [list $distance {*}[lrange $terminal 0 2]]
            }
        }
        dict lappend access $net [lrange $best 1 end]
    }
}

# tracks, packed by the left-edge rule
# in the channel an nmos vertical and a pmos vertical in one place must meet their tracks in that
# order, so a net takes the lowest free track above every net that has to pass under it
set below {}
set extent {}
dict for {net points} $access {
    dict set below $net {}
    set xs [lmap point $points { access_x $net $point }]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    dict set extent $net [list $left [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $left + 0.6)}]]
    if {[dict get $band $net] ne "middle"} { continue }
    foreach point $points {
        lassign $point kind k pin
        if {$kind ne "cross"} { set vertical($k,$pin,$kind) $net }
    }
}
foreach key [array names vertical *,n] {
    set upper [string range $key 0 end-1]p
    if {[info exists vertical($upper)]} {
        dict lappend below $vertical($upper) $vertical($key)
    }
}
set pending [lsort -command {apply {{a b} {
    global extent
    expr {[lindex [dict get $extent $a] 0] < [lindex [dict get $extent $b] 0] ? -1 : 1}
}}} [dict keys $access]]
set rows [dict create middle 0 n 0 p 0]
while {[llength $pending]} {
    set chosen ""
    foreach net $pending {
        set floor 0
        foreach lower [dict get $below $net] {
            if {![info exists rowof($lower)]} { set floor -1; break }
            set floor [expr {max($floor, $rowof($lower) + 1)}]
        }
        if {$floor >= 0} { set chosen $net; break }
    }
    if {$chosen eq ""} {
        fail "the channel order has a cycle among [join $pending {, }]; change the placement order"
    }
    lassign [dict get $extent $chosen] left right
    set lane [dict get $band $chosen]
    for {set row $floor} {1} {incr row} {
        set free 1
        foreach used [expr {[info exists taken($lane,$row)] ? $taken($lane,$row) : {}}] {
            lassign $used a b
            if {$a < $right + 0.45 && $left < $b + 0.45} { set free 0; break }
        }
        if {$free} { break }
    }
    set rowof($chosen) $row
    lappend taken($lane,$row) [list $left $right]
    dict set rows $lane [expr {max([dict get $rows $lane], $row + 1)}]
    set pending [lsearch -all -inline -exact -not $pending $chosen]
}

proc ongrid {value} { return [expr {round($value / 0.005) * 0.005}] }
proc um {value} { return "[format %.3f [ongrid $value]]um" }
proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc viapad {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# vertical plan
# nmos devices hang from one line and pmos devices stand on another, so all gates face the channel
set track 0.6
set ntop 0.4
dict for {name device} $devices {
    if {[dict get $device type] eq "n"} {
        set ntop [expr {max($ntop, 0.4 + [dict get $device w] + 0.57)}]
    }
}
set pbottom [expr {$ntop + 0.7 + max([dict get $rows middle] - 1, 0) * $track}]
proc track_y {net} {
    global rowof ntop pbottom track band
    switch [dict get $band $net] {
        middle { return [expr {$ntop + 0.35 + $rowof($net) * $track}] }
        n { return [expr {$ntop - 0.64 - $rowof($net) * $track}] }
        p { return [expr {$pbottom + 0.7 + $rowof($net) * $track}] }
    }
}

# devices
# gencell puts the lower left corner of the device on the box. An nmos is w + 0.57 um tall with its gate on top.
drc off
cellname rename (UNNAMED) pd
dict for {name device} $devices {
    set x [column_x [dict get $placed $name]]
    if {[dict get $device type] eq "n"} {
        set y [expr {$ntop - [dict get $device w] - 0.57}]
        box [um [expr {$x - 0.365}]] [um $y] [um [expr {$x - 0.365}]] [um $y]
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w [dict get $device w] l [dict get $device l] nf 1 guard 0 topc 1 botc 0
    } else {
        box [um [expr {$x - 0.545}]] [um $pbottom] [um [expr {$x - 0.545}]] [um $pbottom]
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w [dict get $device w] l [dict get $device l] nf 1 guard 0 topc 0 botc 1
    }
}
writeall force

# metal1 of each generated device, from its .mag (internal units of 5 nm, origin on the device)
# the gate pad is told by its level, as its side pieces lie left and right of the origin like the strips
proc merge {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}
proc pieces {def} {
    set empty {1e9 1e9 -1e9 -1e9}
    set found [dict create all $empty left $empty right $empty gate $empty contact $empty]
    set layer ""
    set metal {}
    set handle [open $def.mag]
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} { continue }
        set r [lmap value [list $x1 $y1 $x2 $y2] { expr {$value * 0.005} }]
        dict set found all [merge [dict get $found all] $r]
        if {$layer eq "polycont"} { dict set found contact [merge [dict get $found contact] $r] }
        if {$layer eq "metal1"} { lappend metal $r }
    }
    close $handle
    lassign [dict get $found contact] -> gy1 -> gy2
    foreach r $metal {
        lassign $r x1 y1 x2 y2
        set part [expr {$y2 >= $gy1 && $y1 <= $gy2 ? "gate" : ($x2 <= 0 ? "left" : "right")}]
        dict set found $part [merge [dict get $found $part] $r]
    }
    return $found
}
dict for {name device} $devices {
    select cell $name
    lassign [box values] ix1 iy1
    set found [pieces [instance list celldef $name]]
    lassign [dict get $found all] cx1 cy1 cx2 cy2
    set ox [expr {$ix1 * 0.005 - $cx1}]
    set oy [expr {$iy1 * 0.005 - $cy1}]
    set x [column_x [dict get $placed $name]]
    if {abs($ox - $x) > 0.01} {
        fail "$name sits at x $ox, not at its planned $x"
    }
    if {[dict get $device type] eq "n" && abs($cy2 + $oy - $ntop) > 0.01} {
        fail "$name reaches y [expr {$cy2 + $oy}], not the planned $ntop"
    }
    if {[dict get $device type] eq "p" && abs($cy1 + $oy - $pbottom) > 0.01} {
        fail "$name stands at y [expr {$cy1 + $oy}], not at the planned $pbottom"
    }
    set device_top($name) [expr {$cy2 + $oy}]
    foreach part {left right gate} {
        lassign [dict get $found $part] x1 y1 x2 y2
        set metal($name,$part) [list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]]
    }
}

# well
# the n-well steps with the pmos heights and is tapped just above each pmos source on vdd, unless a
# neighbouring pmos stands taller, because the implants Magic grows around such a tap would close over
# the neighbour's diffusion. A valley one column wide is filled, as the well may not notch under 1.27 um.
set taps {}
for {set k 0} {$k < $columns} {incr k} {
    set well($k) $pbottom
    if {![info exists cell($k,p)]} { continue }
    set name $cell($k,p)
    set well($k) $device_top($name)
    set taller 0
    foreach j [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {[info exists cell($j,p)] && $device_top($cell($j,p)) > $device_top($name) + 0.001} { set taller 1 }
    }
    foreach pin {left right} {
        if {$side($name,$pin) eq "vdd" && !$taller} {
            lappend taps [list $name $pin]
            set well($k) [expr {$device_top($name) + 0.58}]
        }
    }
}
if {[llength $taps] == 0} {
    fail "no pmos source on vdd is free to tap the well"
}
for {set k 1} {$k < $columns - 1} {incr k} {
    set well($k) [expr {max($well($k), min($well([expr {$k - 1}]), $well([expr {$k + 1}])))}]
}
set top $pbottom
for {set k 0} {$k < $columns} {incr k} {
    set x [column_x $k]
    if {$well($k) > $pbottom} {
        rect nwell [expr {$x - $pitch / 2}] $pbottom [expr {$x + $pitch / 2}] $well($k)
    }
    set top [expr {max($top, $well($k))}]
}
foreach tap $taps {
    lassign $tap name pin
    lassign $metal($name,$pin) x1 -> x2
    set x [column_x [dict get $placed $name]]
    set y [expr {$device_top($name) + 0.2}]
    rect nsubdiff [expr {$x - 0.37}] [expr {$y - 0.2}] [expr {$x + 0.37}] [expr {$y + 0.2}]
    rect locali [expr {$x - 0.37}] [expr {$y - 0.2}] [expr {$x + 0.37}] [expr {$y + 0.2}]
    square nsubdiffcont [expr {$x + [dict get $position $pin] * 0.15}] $y 0.085
    square viali [expr {($x1 + $x2) / 2}] $y 0.085
}
set vss_y 0.0
set vdd_y [expr {$top + 0.3}]

# supply straps
dict for {name device} $devices {
    foreach pin {left right} {
        set net $side($name,$pin)
        if {$net ni $supplies} { continue }
        lassign $metal($name,$pin) x1 y1 x2 y2
        if {$net eq "vss" && [dict get $device type] eq "n"} {
            rect metal1 $x1 $vss_y $x2 $y2
        } elseif {$net eq "vdd" && [dict get $device type] eq "p"} {
            rect metal1 $x1 $y1 $x2 $vdd_y
        } else {
            fail "$name has $net on a [dict get $device type]fet, which the rows cannot supply"
        }
    }
}

# bridges, on the channel end of both strips
foreach bridge $bridges {
    lassign $bridge a b type
    lassign $metal($a,right) -> ay1 ax2 ay2
    lassign $metal($b,left) bx1 by1 -> by2
    if {$type eq "n"} {
        set y2 [expr {min($ay2, $by2)}]
        rect metal1 $ax2 [expr {$y2 - 0.3}] $bx1 $y2
    } else {
        set y1 [expr {max($ay1, $by1)}]
        rect metal1 $ax2 $y1 $bx1 [expr {$y1 + 0.3}]
    }
}

# verticals, beside the gate pads for sources and drains
proc vertical {name pin y} {
    global metal placed reach position
    set x [expr {[column_x [dict get $placed $name]] + [dict get $position $pin] * $reach}]
    lassign $metal($name,$pin) x1 y1 x2 y2
    set overlap [expr {$pin eq "gate" ? 0.1 : 0.3}]
    if {$y > $y2} {
        rect metal1 [expr {$x - 0.07}] [expr {$y2 - $overlap}] [expr {$x + 0.07}] $y
    } else {
        rect metal1 [expr {$x - 0.07}] $y [expr {$x + 0.07}] [expr {$y1 + $overlap}]
    }
}
set halfway [expr {($ntop + $pbottom) / 2}]
foreach crossing $crossings {
    lassign $crossing k pin
    vertical $cell($k,n) $pin $halfway
    vertical $cell($k,p) $pin $halfway
}

# tracks and their vias
dict for {net points} $access {
    set y [track_y $net]
    if {$y < $vss_y + 0.6 || $y > $vdd_y - 0.6} {
        fail "the track of $net runs into a rail; the rows are too short for their tracks"
    }
    lassign [dict get $extent $net] left right
    rect metal2 $left [expr {$y - 0.16}] $right [expr {$y + 0.16}]
    set xs {}
    foreach point $points {
        lassign $point kind k pin
        set x [access_x $net $point]
        lappend xs $x
        if {[dict get $band $net] ne "middle"} {
            lassign $metal($cell($k,$kind),$pin) x1 y1 x2 y2
            rect metal1 $x1 [expr {min($y - 0.16, $y1)}] $x2 [expr {max($y + 0.16, $y2)}]
        } elseif {$kind ne "cross"} {
            vertical $cell($k,$kind) $pin $y
        }
        viapad $x $y
    }
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.45} {
            rect metal1 $a [expr {$y - 0.16}] $b [expr {$y + 0.16}]
        }
    }
}

# rails, vss on a substrate tap strip
set left [expr {[column_x 0] - 0.8}]
set right [expr {[column_x [expr {$columns - 1}]] + 0.8}]
rect metal1 $left [expr {$vdd_y - 0.17}] $right [expr {$vdd_y + 0.17}]
rect psubdiff $left [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.2}]
rect locali $left [expr {$vss_y - 0.2}] $right [expr {$vss_y + 0.2}]
rect metal1 $left [expr {$vss_y - 0.17}] $right [expr {$vss_y + 0.17}]
for {set x [expr {$left + 0.285}]} {$x < $right - 0.285} {set x [expr {$x + 0.8}]} {
    square psubdiffcont $x $vss_y 0.085
    square viali $x $vss_y 0.085
}

# ports, labelled on their tracks, the supplies on their rails
set index 0
foreach port $ports {
    if {$port in $supplies} {
        set x [expr {$left + 0.3}]
        set y [set ${port}_y]
        set layer metal1
    } elseif {[dict exists $access $port]} {
        set x [access_x $port [lindex [dict get $access $port] 0]]
        set y [track_y $port]
        set layer metal2
    } else {
        fail "port $port reaches no device"
    }
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $port c $layer
    port make [incr index]
}

save pd
gds write pd.gds
quit -noprompt
