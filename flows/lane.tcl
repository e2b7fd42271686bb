#!/usr/bin/env tclsh
# usage: tclsh flows/lane.tcl model|lane
# Runs under the sign-off tool as a command bench. Only figures go to standard output; every log stays in
# $SIGNOFF_DIR, and any failure exits non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]

proc fail {message} {
    puts stderr "lane: $message"
    exit 1
}

proc need_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "\$$name is not set; run this under the sign-off tool"
    }
    return $::env($name)
}

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {path} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# timing of the burst, in seconds
set ui 625e-12
set edge 30e-12
set burst(zeros) 64
set burst(preamble) 32
set burst(prbs) 255
set burst(tail) 25
set word_clock [expr {16 * $ui}]

# solver settings, the same at every corner, chosen in notes/lane.md
set lane_step_limit 20p
set lane_options "klu reltol=2e-3 rshunt=1e12"

proc spice_time {seconds} {
    return [format %.6e $seconds]
}

# Clock and data sources are B sources of time. A PWL or PULSE source sets a breakpoint at every corner,
# and ngspice cuts the step after each one to a tenth and restarts at first order, which cost more than a
# third of the lane's time points. Edges stay 30 ps linear ramps (data) or about 24 ps from 10 to 90 % (clocks).

# data source for a bit sequence, one value every step, edges centred on the change times
proc data_source {name node values first_change step high} {
    global edge
    set points [list 0 [expr {[lindex $values 0] * $high}]]
    set previous [lindex $values 0]
    for {set n 1} {$n < [llength $values]} {incr n} {
        set value [lindex $values $n]
        if {$value != $previous} {
            set when [expr {$first_change + ($n - 1) * $step}]
            lappend points [spice_time [expr {$when - $edge / 2}]] [expr {$previous * $high}]
            lappend points [spice_time [expr {$when + $edge / 2}]] [expr {$value * $high}]
            set previous $value
        }
    }
    # a B source's pwl carries its last segment on past its last point, so the level is held to 1 s
    lappend points 1 [expr {$previous * $high}]
    return "$name $node 0 v=pwl(time, [join $points {, }])"
}

# clock source rising through the midpoint at first_rise + n UI
proc clock_source {name node high first_rise} {
    global ui
    return "$name $node 0 v=[expr {$high / 2}]*(1+tanh(9*sin(6.283185307*(time-[spice_time $first_rise])/$ui)))"
}

proc run_ngspice {deck log} {
    set here [pwd]
    cd [file dirname $deck]
    set failed [catch {exec ngspice -b [file tail $deck] > $log 2>@1} message]
    cd $here
    if {$failed} {
        fail "ngspice failed on $deck, see $log: [lindex [split $message \n] 0]"
    }
    set text [read_file $log]
    # a transient op is ngspice's last resort for the operating point, and it drops every .ic
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^Warning: .*IC on non-existent node}
            {(?m)^Note: Transient op started}} {
        if {[regexp $pattern $text line]} {
            fail "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {(?m)^Transient analysis time = (\S+)} $text -> seconds]} {
        fail "ngspice ran no transient analysis in $deck"
    }
    return $seconds
}

proc includes {{channel ""}} {
    global root
    set lines [list ".include [need_env SIGNOFF_HEADER]" ".include [need_env SIGNOFF_NETLIST]"]
    foreach parent {tx_ser clk_drv dline deser master_dll tx_lane side_comparator rx_lane} {
        lappend lines ".include $root/spice/$parent.sp"
    }
    if {$channel ne ""} {
        lappend lines ".include $channel"
    }
    return [join $lines \n]
}

# block step: the master DLL alone, for the corner's park voltage. The master is locked long before any
# burst, so only its settled vpark matters here, and its lock from minimum delay is bench/master_dll.sp's.
# It runs in pieces from a warm start near the line's 1.5 UI control voltage, each piece starting where
# the last one ended, until vpark moves less than master_settle over the last 15 ns of a piece.
array set warm_start {tt 0.81 ss 0.89 ff 0.73}
set master_piece 50e-9
set master_pieces 6
set master_settle 0.002

proc master_step {folder vdd} {
    global ui warm_start master_piece master_pieces master_settle lane_step_limit lane_options
    set corner [need_env SIGNOFF_CORNER]
    set vpark [expr {[info exists warm_start($corner)] ? $warm_start($corner) : 0.47 * $vdd}]
    set late [spice_time [expr {$master_piece - 10e-9}]]
    set early_end [spice_time [expr {$master_piece - 15e-9}]]
    set early_start [spice_time [expr {$master_piece - 25e-9}]]
    for {set piece 1} {$piece <= $master_pieces} {incr piece} {
        set deck "* master dll lock at $corner, piece $piece
[includes]
vsupply vdd 0 $vdd
[clock_source bclock source $vdd 115e-12]
rclock source clk_in 50
xbuffer_n clk_in clock_n vdd 0 bench_inverter
xbuffer_p clock_n clock_p vdd 0 bench_inverter
xdist clock_p clock_n clk clk_b vdd 0 clk_dist
vreset rst_source 0 0
rreset rst_source rst 1k
xmaster clk clk_b rst vpark lock vdd 0 master_dll
.ic v(vpark)=$vpark
.option $lane_options
.save v(vpark) v(xmaster.start) v(xmaster.data) v(lock)

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
tran $lane_step_limit [spice_time $master_piece]
meas tran vpark_final avg v(vpark) from=$late to=[spice_time $master_piece]
meas tran vpark_early avg v(vpark) from=$early_start to=$early_end
echo vpark_final = \$&vpark_final
echo vpark_early = \$&vpark_early
meas tran edge_in when v(xmaster.start)=[expr {$vdd / 2}] rise=1 td=$late
let window = edge_in + [expr {$ui / 2}]
meas tran edge_out when v(xmaster.data)=[expr {$vdd / 2}] rise=1 td=\$&window
let delay_ui = (edge_out - edge_in) / $ui
echo master_delay_ui = \$&delay_ui
meas tran lock_end find v(lock) at=[spice_time $master_piece]
let lock_flag = lock_end gt [expr {$vdd / 2}]
echo master_lock_flag = \$&lock_flag
rusage all
.endc
.end
"
        write_file $folder/master$piece.sp $deck
        run_ngspice $folder/master$piece.sp $folder/master$piece.log
        set text [read_file $folder/master$piece.log]
        if {![regexp {(?m)^vpark_final = (\S+)} $text -> final] || ![regexp {(?m)^vpark_early = (\S+)} $text -> early]} {
            fail "the master DLL run printed no park voltage, see $folder/master$piece.log"
        }
        set vpark $final
        if {abs($final - $early) < $master_settle} {
            if {![regexp {(?m)^master_delay_ui = (\S+)} $text -> delay]
                    || ![regexp {(?m)^master_lock_flag = (\S+)} $text -> flag]} {
                fail "the master DLL run printed no replica delay or lock flag, see $folder/master$piece.log"
            }
            return [list $final $delay $flag]
        }
    }
    fail "the master DLL has not settled: vpark moved [format %.4f [expr {$final - $early}]] V in 15 ns of piece $master_pieces"
}

# serialiser clock edges at 1 ns + n UI; the serialiser needs four clocks in reset, and loads on the
# first rising edge after rst falls
proc burst_times {} {
    global ui
    set start 1e-9
    set release [expr {$start + 6 * $ui + $ui / 2}]
    return [list $start $release [expr {$release + $ui / 2}]]
}

# mean phase of the preamble's edges at the line input after clk_b, from a lane run's waves.
# The first twelve UI of the preamble are left out, so the edges after the static zeros have settled.
proc arrival_step {folder vdd} {
    global root ui burst
    set first_load [lindex [burst_times] 2]
    set after [expr {$first_load + ($burst(zeros) + 12) * $ui}]
    if {[catch {exec python3 $root/flows/lanemeasure.py arrival --waves $folder/waves.txt --vdd $vdd \
            --start $after --edges 8 2>@1} text] || ![regexp {arrival_ui = (\S+)} $text -> arrival]} {
        fail "no arrival phase from $folder/waves.txt: $text"
    }
    return $arrival
}

# replay step: the lane's loop alone (clk_dist, line, detectors, pump and sampler) driven by the line
# input's edges of a lane run, moved by shift UI, then by 16 more 1010 edges at the preamble's settled
# phase. vctl starts, released, where the lane's vctl stood at its first preamble edge, and vpark is held
# at the lane's there, because both leave park by some millivolts that move the wrap by hundredths of a
# UI. The loop went to the long side when vctl ends below its start.
set replay_settle 16

proc replay_step {folder vdd start_levels edges shift} {
    global ui edge lane_step_limit lane_options replay_settle root
    lassign $start_levels vctl_start vpark
    set start 0.5e-9
    set reference [expr {$start + 8 * $ui}]
    set clock_edge 40e-12
    set first [lindex $edges 0 0]
    set level [expr {[lindex $edges 0 1] > 0 ? 0 : 1}]
    set points [list 0 [expr {$level * $vdd}]]
    set fractions {}
    foreach pair $edges {
        lassign $pair when sense
        set at [expr {$reference + ($when + $shift) * $ui}]
        lappend points [spice_time [expr {$at - $edge / 2}]] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [spice_time [expr {$at + $edge / 2}]] [expr {$level * $vdd}]
        lappend fractions [expr {$when - floor($when)}]
    }
    # settled phase: circular mean of the last eight edges
    set x 0.0
    set y 0.0
    foreach fraction [lrange $fractions end-7 end] {
        set x [expr {$x + cos(6.283185307 * $fraction)}]
        set y [expr {$y + sin(6.283185307 * $fraction)}]
    }
    set settled [expr {atan2($y, $x) / 6.283185307}]
    set base [expr {round([lindex $edges end 0] - $settled)}]
    for {set k 1} {$k <= $replay_settle} {incr k} {
        set at [expr {$reference + ($base + $k + $settled + $shift) * $ui}]
        lappend points [spice_time [expr {$at - $edge / 2}]] [expr {$level * $vdd}]
        set level [expr {1 - $level}]
        lappend points [spice_time [expr {$at + $edge / 2}]] [expr {$level * $vdd}]
    }
    lappend points 1 [expr {$level * $vdd}]
    set release [expr {$reference + ($first + $shift - 4) * $ui}]
    set stop [expr {$reference + ($base + $replay_settle + $settled + $shift + 2) * $ui}]
    set deck "* lane loop on replayed line input edges at [need_env SIGNOFF_CORNER], shift $shift UI
[includes]
vsupply vdd 0 $vdd
.func ramp(x) {min(1, max(0, x))}
.func wrapped(t, delay, period) {max(t - delay, 0) - period * floor(max(t - delay, 0) / period)}
.func trapezoid(t, delay, period, rise) {ramp(wrapped(t, delay, period) / rise) - ramp((wrapped(t, delay, period) - period / 2) / rise)}
bclock_p clock_a 0 v=$vdd * (1 - trapezoid(time, [spice_time [expr {$start + $ui / 2 - $clock_edge / 2}]], $ui, $clock_edge))
bclock_n clock_b 0 v=$vdd * trapezoid(time, [spice_time [expr {$start + $ui / 2 - $clock_edge / 2}]], $ui, $clock_edge)
rclock_p clock_a clock_pin 50
rclock_n clock_b clock_nin 50
xclockp_p clk_p clock_pin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockp_n clk_p clock_pin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclockn_p clk_n clock_nin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclockn_n clk_n clock_nin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdist clk_p clk_n clk clk_b vdd 0 clk_dist
bpattern pattern 0 v=pwl(time, [join $points {, }])
rpattern pattern pattern_in 50
xdrive_p drive pattern_in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive_n drive pattern_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuffer_p sliced drive vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbuffer_n sliced drive 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vrelease release_source 0 pwl(0 $vdd [spice_time $release] $vdd [spice_time [expr {$release + $edge}]] 0)
rreset release_source pdrst 150
vpark_release park 0 0
vpark vpark 0 $vpark
ven en 0 $vdd
xline sliced vctl en out outb data datab middle middleb icp vpark vdd 0 dline
xhold up_r dn_r pdrst pdrst_f vdd 0 pd_hold
xpd_rise clk_b data middle pdrst up_r dn_r vdd 0 pd
xpd_fall clk_b datab middleb pdrst_f up_f dn_f vdd 0 pd
xpump up_r dn_r up_f dn_f icp park vpark vctl park_out vdd 0 cp
xsampler out outb clk q vdd 0 sampler
xdeserclk_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 w=1.75 l=0.15 m=13 ad=0.51 as=0.51 pd=4.08 ps=4.08
xdeserclk_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 w=2.04 l=0.15 m=13 ad=0.59 as=0.59 pd=4.66 ps=4.66
.ic v(vctl)=$vctl_start
.option $lane_options
.save v(sliced) v(clk_b) v(vctl)

.control
set wr_singlescale
set wr_vecnames
tran $lane_step_limit [spice_time $stop]
let sliced = v(sliced)
let clk_b = v(clk_b)
let vctl = v(vctl)
wrdata waves.txt sliced clk_b vctl
meas tran vctl_end find v(vctl) at=[spice_time [expr {$stop - 10e-12}]]
echo vctl_end = \$&vctl_end
rusage all
.endc
.end
"
    file mkdir $folder
    write_file $folder/replay.sp $deck
    run_ngspice $folder/replay.sp $folder/replay.log
    set text [read_file $folder/replay.log]
    if {![regexp {(?m)^vctl_end = (\S+)} $text -> vctl_end]} {
        fail "the replay printed no vctl at its end, see $folder/replay.log"
    }
    set after [expr {$reference + ($first + $shift + 12) * $ui - $ui / 2}]
    if {[catch {exec python3 $root/flows/lanemeasure.py arrival --waves $folder/waves.txt \
            --vdd $vdd --start $after --edges 8 2>@1} text] || ![regexp {arrival_ui = (\S+)} $text -> arrival]} {
        fail "no arrival phase from $folder/waves.txt: $text"
    }
    return [list $arrival [expr {$vctl_end < $vctl_start}]]
}

# the transistors' wrap: the arrival above which the loop leaves park for the long side. Replays of the
# arrival run's line input, moved in time, bracket it from the model's worst arrival and bisect it.
set wrap_bracket 0.12
set wrap_halvings 4

proc circular {value} {
    return [expr {$value - round($value)}]
}

proc wrap_search {folder vdd start_levels edges measured model_arrival} {
    global wrap_bracket wrap_halvings
    set runs 0

    # the replay's arrival follows the shift one for one, less the clock path's difference from the
    # lane, which a first replay at the arrival run's own timing gives
    lassign [replay_step $folder/replay[incr runs] $vdd $start_levels $edges 0] arrival long
    set offset [circular [expr {$arrival - $measured}]]
    set side [list apply {{folder vdd start_levels edges measured offset runs wanted} {
        set shift [circular [expr {$wanted - $measured - $offset}]]
        lassign [replay_step $folder/replay$runs $vdd $start_levels $edges $shift] arrival long
        if {abs([circular [expr {$arrival - $wanted}]]) > 0.01} {
            fail "replay $runs ran at an arrival of [format %.4f $arrival] UI for [format %.4f $wanted] UI"
        }
        return $long
    }} $folder $vdd $start_levels $edges $measured $offset]

    set low [expr {$model_arrival - $wrap_bracket}]
    set high [expr {$model_arrival + $wrap_bracket}]
    set low_long [{*}$side [incr runs] $low]
    set high_long [{*}$side [incr runs] $high]
    for {set tries 0} {$tries < 3 && ($low_long || !$high_long)} {incr tries} {
        if {$low_long && $high_long} {
            set high $low
            set low [expr {$low - 2 * $wrap_bracket}]
            set high_long 1
            set low_long [{*}$side [incr runs] $low]
        } elseif {!$low_long && !$high_long} {
            set low $high
            set high [expr {$high + 2 * $wrap_bracket}]
            set low_long 0
            set high_long [{*}$side [incr runs] $high]
        } else {
            fail "the replays went long at [format %.3f $low] UI and short at [format %.3f $high] UI of arrival"
        }
    }
    if {$low_long || !$high_long} {
        fail "no wrap found between [format %.3f $low] and [format %.3f $high] UI of arrival in $runs replays"
    }
    for {set n 0} {$n < $wrap_halvings} {incr n} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$side [incr runs] $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set wrap [expr {($low + $high) / 2}]
    return [list [expr {$wrap - floor($wrap)}] [expr {$high - $low}] $runs]
}

# lane step: the whole transistor lane with the bench around it
proc lane_step {folder vdd vpark levels phase {stop_ui 0}} {
    global ui edge burst root word_clock lane_step_limit lane_options
    set supply(tx) [setting LANE_VDD_TX $vdd]
    set supply(rx) [setting LANE_VDD_RX $vdd]
    set channel [setting LANE_CHANNEL $root/spice/channel.sp]
    set half [expr {$ui / 2}]

    set bits [exec python3 $root/flows/lanemeasure.py burst --zeros $burst(zeros) --preamble $burst(preamble) \
        --prbs $burst(prbs) --tail $burst(tail)]
    set bits [split $bits \n]
    if {[llength $bits] % 8 != 0} {
        fail "the burst of [llength $bits] bits is no whole number of bytes"
    }

    # transmitter clocks: serialiser clock edges at 1 ns + n UI, the forwarded clock at the arrival phase
    lassign [burst_times] start release first_load

    # bytes change half a byte away from each load
    set bytes [expr {[llength $bits] / 8}]
    set sources {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set values {}
        for {set word 0} {$word < $bytes} {incr word} {
            lappend values [lindex $bits [expr {8 * $word + 7 - $bit}]]
        }
        set values [linsert $values 0 [lindex $values 0]]
        lappend sources [data_source bbyte$bit byte_source$bit $values [expr {$first_load - 4 * $ui}] [expr {8 * $ui}] $supply(tx)]
        lappend sources "rbyte$bit byte_source$bit byte$bit 1k"
    }

    # aggressors: their own PRBS7 seeds, offset from the victim
    foreach name {a b} seed {0x35 0x5A} offset {0.37 0.71} {
        set pattern {}
        set state $seed
        for {set n 0} {$n < [llength $bits] + 40} {incr n} {
            set new [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
            set state [expr {(($state << 1) | $new) & 0x7F}]
            lappend pattern $new
        }
        lappend sources [data_source bagg_$name agg_source_$name $pattern [expr {$start + $offset * $ui}] $ui $supply(tx)]
        lappend sources "ragg_${name}_source agg_source_$name agg_${name}_tx 50"
        lappend sources "ragg_${name}_end agg_${name}_rx agg_mid 50"
    }

    # offset code from the logic, through the code sources
    foreach level $levels n {0 1 2 3 4 5} {
        lappend sources "vofs$n ofs_source$n 0 [expr {$level * $supply(rx)}]"
        lappend sources "rofs$n ofs_source$n ofs$n 1k"
    }

    # wake: the front end is enabled on the wake word clock, where the static 0 starts. Park and the
    # detector reset are released two word clocks later, and the preamble follows two more.
    set wake $first_load
    set unpark [expr {$wake + 2 * $word_clock}]
    set stop [expr {$first_load + ([llength $bits] + 10) * $ui}]
    if {$stop_ui > 0} {
        set stop [expr {$stop_ui * $ui}]
    }

    # vref's filter starts near the clock pad's mean, so it has settled before the preamble
    set midpoint [format %.4f [expr {0.97 * ($supply(tx) + $supply(rx)) / 4}]]
    set deck "* flodly lane at [need_env SIGNOFF_CORNER]
[includes $channel]

* supplies
vtx vdd_tx 0 $supply(tx)
vtxclk vdd_txclk 0 $supply(tx)
vrx vdd_rx 0 $supply(rx)
vrxclk vdd_rxclk 0 $supply(rx)
vagg agg_mid 0 [expr {$supply(rx) / 2}]

* transmitter clocks and control
[clock_source bclock clock_source $supply(tx) $start]
rclock clock_source clk_tx 50
[clock_source bforward forward_source $supply(tx) [expr {$start + $phase * $ui}]]
rforward forward_source clk_fwd 50
vtx_reset tx_reset_source 0 pwl(0 $supply(tx) [spice_time $release] $supply(tx) [spice_time [expr {$release + $edge}]] 0)
rtx_reset tx_reset_source tx_rst 1k
vtx_enable tx_enable_source 0 $supply(tx)
rtx_enable tx_enable_source tx_en 1k
vclock_enable clock_enable_source 0 $supply(tx)
rclock_enable clock_enable_source clk_en 1k
[join $sources \n]

* receiver control, held by the logic in the product
vrx_reset rx_reset_source 0 pwl(0 $supply(rx) 10n $supply(rx) [spice_time [expr {10e-9 + $edge}]] 0)
rrx_reset rx_reset_source rx_rst 1k
vrx_enable rx_enable_source 0 pwl(0 0 [spice_time $wake] 0 [spice_time [expr {$wake + $edge}]] $supply(rx))
rrx_enable rx_enable_source rx_en 1k
vpark park_source 0 pwl(0 $supply(rx) [spice_time $unpark] $supply(rx) [spice_time [expr {$unpark + $edge}]] 0)
rpark park_source park 1k
vcal cal_source 0 0
rcal cal_source cal_en 1k
* no side judgement in this bench, so the side comparator stays unclocked
vside_en side_en 0 0

xtx byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_tx clk_fwd tx_rst tx_en clk_en pad_tx clk_pad_tx tx_byte tx_word vdd_tx vdd_txclk 0 tx_lane
xchannel pad_tx pad_rx agg_a_tx agg_a_rx agg_b_tx agg_b_rx clk_pad_tx clk_pad_rx 0 channel
xrx pad_rx clk_pad_rx rx_rst park park 0 rx_en rx_en cal_en ofs0 ofs1 ofs2 ofs3 ofs4 ofs5 rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 rx_clk_byte rx_clk_word side_en lock_side mdll_lock vdd_rx vdd_rxclk 0 rx_lane

.ic v(xrx.vpark)=$vpark v(xrx.vctl)=$vpark
* the master starts in a locked master's state, as in bench mdll_repark, so that no start-up kick
* leaves vpark settling when the preamble comes
.ic v(xrx.xmaster.a)=0 v(xrx.xmaster.b)=0 v(xrx.xmaster.arm)=0 v(xrx.xmaster.up)=0 v(xrx.xmaster.dn)=0 v(xrx.xmaster.stuck)=0
.ic v(xrx.vref)=$midpoint v(xrx.xvref.filter)=$midpoint
.option $lane_options

* only what the measurement reads
.save v(xrx.out) v(xrx.outb) v(xrx.clk) v(xrx.clk_b) v(clk_pad_tx) v(xrx.vctl) v(xrx.vpark) v(pad_rx) v(xrx.vref) v(xrx.sliced)
.save v(rx_byte0) v(rx_byte1) v(rx_byte2) v(rx_byte3) v(rx_byte4) v(rx_byte5) v(rx_byte6) v(rx_byte7) v(rx_clk_byte)
.save v(vdd_tx) v(vdd_txclk) v(vdd_rx) v(vdd_rxclk) vtx#branch vtxclk#branch vrx#branch vrxclk#branch

.control
set wr_singlescale
set wr_vecnames
tran $lane_step_limit [spice_time $stop]
let out = v(xrx.out)
let outb = v(xrx.outb)
let clk = v(xrx.clk)
let clk_b = v(xrx.clk_b)
let clk_pad = v(clk_pad_tx)
let vctl = v(xrx.vctl)
let vpark = v(xrx.vpark)
let pad = v(pad_rx)
let vref = v(xrx.vref)
let sliced = v(xrx.sliced)
wrdata waves.txt out outb clk clk_b clk_pad vctl vpark pad vref sliced
let byte0 = v(rx_byte0)
let byte1 = v(rx_byte1)
let byte2 = v(rx_byte2)
let byte3 = v(rx_byte3)
let byte4 = v(rx_byte4)
let byte5 = v(rx_byte5)
let byte6 = v(rx_byte6)
let byte7 = v(rx_byte7)
let clk_byte = v(rx_clk_byte)
wrdata bytes.txt byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_byte
let v_tx = v(vdd_tx)
let i_tx = i(vtx)
let v_txclk = v(vdd_txclk)
let i_txclk = i(vtxclk)
let v_rx = v(vdd_rx)
let i_rx = i(vrx)
let v_rxclk = v(vdd_rxclk)
let i_rxclk = i(vrxclk)
wrdata supplies.txt v_tx i_tx v_txclk i_txclk v_rx i_rx v_rxclk i_rxclk
rusage all
.endc
.end
"
    write_file $folder/lane.sp $deck
    set seconds [run_ngspice $folder/lane.sp $folder/lane.log]
    return [list $seconds [expr {$stop / $ui}]]
}

set bench [lindex $argv 0]
if {$bench ni {model lane}} {
    fail "usage: tclsh flows/lane.tcl model|lane"
}
set folder [need_env SIGNOFF_DIR]
set vdd [need_env SIGNOFF_VDD]
file mkdir $folder

# block measurements at the corner, the model built from them, and the logic closed around it
if {[catch {exec python3 $root/flows/model_bench.py --folder $folder/model 2>@1} model_figures]} {
    fail "the model step failed: $model_figures"
}
puts $model_figures
if {$bench eq "model"} {
    exit 0
}
write_file $folder/model_figures.txt $model_figures
if {[catch {exec python3 $root/flows/lanemeasure.py code --model $folder/model_figures.txt 2>@1} code]} {
    fail "no offset code from the model step: $code"
}
set levels [lrange $code 1 end]

lassign [master_step $folder [setting LANE_VDD_RX $vdd]] vpark master_delay master_lock

# the arrival phase that the model finds worst, or LANE_ARRIVAL: a short run to the preamble's middle
# at a first forwarded clock phase gives the arrival there, and the clock is moved by the difference
set wanted_arrival [setting LANE_ARRIVAL ""]
if {$wanted_arrival eq ""} {
    set target [list --model $folder/model_figures.txt]
} else {
    set target [list --arrival $wanted_arrival]
}
set first_phase 0.3
file mkdir $folder/arrival
lane_step $folder/arrival $vdd $vpark $levels $first_phase \
    [expr {[lindex [burst_times] 2] / $ui + $burst(zeros) + 36}]
set first_arrival [arrival_step $folder/arrival [setting LANE_VDD_RX $vdd]]

# without LANE_ARRIVAL the lane runs wrap_past UI (or LANE_PAST_WRAP) above the transistors' wrap, where
# it locks at the window's top; the replays start from the model's worst arrival
set wrap_past 0.02
set preamble_start [expr {[lindex [burst_times] 2] + ($burst(zeros) - 2) * $ui}]
if {[catch {exec python3 $root/flows/lanemeasure.py edges --waves $folder/arrival/waves.txt \
        --vdd [setting LANE_VDD_RX $vdd] --start $preamble_start --stop 1 2>@1} edge_text]} {
    fail "no line input edges from the arrival run: $edge_text"
}
set edges {}
foreach line [split [string trim $edge_text] \n] {
    lappend edges [split $line]
}
if {[catch {exec python3 $root/flows/lanemeasure.py levels --waves $folder/arrival/waves.txt \
        --vdd [setting LANE_VDD_RX $vdd] --start $preamble_start vctl vpark 2>@1} level_text]
        || ![regexp {vctl = (\S+)} $level_text -> vctl_start] || ![regexp {vpark = (\S+)} $level_text -> vpark_start]} {
    fail "no vctl or vpark at the arrival run's first preamble edge: $level_text"
}
if {![regexp {(?m)^relock_worst_arrival_ui = (\S+)} $model_figures -> model_arrival]} {
    fail "the model step printed no relock_worst_arrival_ui"
}
lassign [wrap_search $folder/wrap [setting LANE_VDD_RX $vdd] [list $vctl_start $vpark_start] $edges $first_arrival \
    $model_arrival] wrap wrap_width wrap_runs
set past_wrap [setting LANE_PAST_WRAP $wrap_past]
if {$wanted_arrival eq ""} {
    set wanted_wrap [expr {$wrap + $past_wrap}]
    set target [list --arrival [expr {$wanted_wrap - floor($wanted_wrap)}]]
}
if {[catch {exec python3 $root/flows/lanemeasure.py phase {*}$target \
        --measured-phase $first_phase --measured-arrival $first_arrival 2>@1} phase]} {
    fail "no forwarded clock phase for the wanted arrival: $phase"
}

# vctl at a lane run's first preamble edge and at the first line input edge after a time
proc vctl_at {folder vdd start} {
    global root
    if {[catch {exec python3 $root/flows/lanemeasure.py levels --waves $folder/waves.txt --vdd $vdd --start $start \
            vctl 2>@1} text] || ![regexp {vctl = (\S+)} $text -> value]} {
        fail "no vctl from $folder/waves.txt after $start s: $text"
    }
    return $value
}

# The replays' wrap can lie a few hundredths of a UI from the lane's own. Above the wrap, short lane
# runs to 16 UI past the preamble confirm that the lane leaves park for the long side, and the arrival
# moves up 0.02 UI at a time, up to three runs, until it does.
set checks 0
set long_side -1
if {$wanted_arrival eq "" && $past_wrap > 0} {
    set check_ui [expr {[lindex [burst_times] 2] / $ui + $burst(zeros) + 52}]
    while {$checks < 3} {
        set check $folder/check[incr checks]
        file mkdir $check
        lane_step $check $vdd $vpark $levels $phase $check_ui
        set before [vctl_at $check [setting LANE_VDD_RX $vdd] $preamble_start]
        set after [vctl_at $check [setting LANE_VDD_RX $vdd] [expr {($check_ui - 4) * $ui}]]
        set long_side [expr {$after < $before}]
        if {$long_side} {
            break
        }
        if {$checks < 3} {
            set wanted_wrap [expr {$wanted_wrap + 0.02}]
            set past_wrap [expr {$past_wrap + 0.02}]
            set moved [expr {$wanted_wrap - floor($wanted_wrap)}]
            if {[catch {exec python3 $root/flows/lanemeasure.py phase --arrival $moved \
                    --measured-phase $first_phase --measured-arrival $first_arrival 2>@1} phase]} {
                fail "no forwarded clock phase for the wanted arrival: $phase"
            }
        }
    }
}

lassign [lane_step $folder $vdd $vpark $levels $phase] seconds simulated_ui
set arrival [arrival_step $folder [setting LANE_VDD_RX $vdd]]

# the model's preamble end at the arrival that the lane measured
if {[catch {exec python3 $root/flows/model_predict.py --params $folder/model/params.json --arrival $arrival \
        > $folder/predicted.txt 2> $folder/predicted.log}]} {
    fail "the model's prediction at arrival $arrival failed: [read_file $folder/predicted.log]"
}

# lanemeasure exits 3 where the run does not give some figures (a closed eye, no lock). The others stand,
# and the missing ones are named in the bench's log, so only their rows fail as unmeasured.
set status [catch {exec python3 $root/flows/lanemeasure.py lane --waves $folder/waves.txt --bytes $folder/bytes.txt \
        --supplies $folder/supplies.txt --model $folder/model_figures.txt --predicted $folder/predicted.txt \
        --params $folder/model/params.json \
        --vdd [setting LANE_VDD_RX $vdd] --zeros $burst(zeros) --preamble $burst(preamble) --prbs $burst(prbs) \
        --tail $burst(tail) > $folder/lane_figures.txt 2> $folder/lanemeasure.log} message options]
set notes [read_file $folder/lanemeasure.log]
if {$status} {
    set child [dict get $options -errorcode]
    if {[lindex $child 0] ne "CHILDSTATUS" || [lindex $child 2] != 3} {
        fail "the lane figures could not be taken: $notes$message"
    }
    puts -nonewline stderr $notes
}
puts -nonewline [read_file $folder/lane_figures.txt]
if {$wanted_arrival ne ""} {
    puts "wanted_arrival_ui = $wanted_arrival"
}
puts "transistor_wrap_ui = [format %.4f $wrap]"
puts "long_side_checks = $checks"
if {$long_side >= 0} {
    puts "long_side_confirmed = $long_side"
}
puts "transistor_wrap_bracket_ui = [format %.4f $wrap_width]"
puts "wrap_replays = $wrap_runs"
puts "arrival_past_wrap_ui = [format %.4f [expr {fmod($arrival - $wrap + 1.5, 1.0) - 0.5}]]"
puts "arrival_ui = [format %.4f $arrival]"
puts "forwarded_phase_ui = [format %.4f $phase]"
puts "vpark_v = $vpark"
puts "master_delay_ui = [format %.4f $master_delay]"
puts "master_lock_flag = [expr {round($master_lock)}]"
puts "cpu_seconds_per_bit = [format %.4g [expr {$seconds / $simulated_ui}]]"
