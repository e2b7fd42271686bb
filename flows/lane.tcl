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
set burst(zeros) 32
set burst(preamble) 32
set burst(prbs) 255
set burst(tail) 17

proc spice_time {seconds} {
    return [format %.6e $seconds]
}

# piecewise-linear source for a bit sequence, one value every step, edges centred on the change times
proc pwl {values first_change step high} {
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
    return "pwl([join $points { }])"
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
    foreach pattern {{(?m)^\s*Error} {Timestep too small} {simulation\(s\) aborted} {(?m)^Warning: .*IC on non-existent node}} {
        if {[regexp $pattern $text line]} {
            fail "ngspice reported '[string trim $line]' in $log"
        }
    }
    if {![regexp {Total analysis time \(seconds\) = (\S+)} $text -> seconds]} {
        fail "ngspice ran no analysis in $deck"
    }
    return $seconds
}

proc includes {} {
    global root
    set lines [list ".include [need_env SIGNOFF_HEADER]" ".include [need_env SIGNOFF_NETLIST]"]
    foreach parent {tx_ser clk_drv dline deser master_dll channel tx_lane rx_lane} {
        lappend lines ".include $root/spice/$parent.sp"
    }
    return [join $lines \n]
}

# block step: the master DLL alone, for the corner's park voltage. It starts near the delay line's 1 UI
# control voltage of the corner, since the master is locked long before any burst and only its settled
# vpark matters here. Its lock from minimum delay is bench/master_dll.sp's.
array set warm_start {tt 0.86 ss 0.95 ff 0.77}

proc master_step {folder vdd} {
    global ui edge warm_start
    set corner [need_env SIGNOFF_CORNER]
    set start [expr {[info exists warm_start($corner)] ? $warm_start($corner) : 0.47 * $vdd}]
    set half [expr {$ui / 2}]
    set deck "* master dll lock at [need_env SIGNOFF_CORNER]
[includes]
vsupply vdd 0 $vdd
vclock source 0 pulse(0 $vdd 100p $edge $edge [spice_time [expr {$half - $edge}]] [spice_time $ui])
rclock source clk_in 50
xbuffer_n clk_in clock_n vdd 0 bench_inverter
xbuffer_p clock_n clock_p vdd 0 bench_inverter
xdist clock_p clock_n clk clk_b vdd 0 clk_dist
vreset rst_source 0 0
rreset rst_source rst 1k
xmaster clk clk_b rst vpark vdd 0 master_dll
.ic v(vpark)=$start
.option klu

.subckt bench_inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends

.control
tran 5p 200n
meas tran vpark_final avg v(vpark) from=180n to=200n
meas tran vpark_early avg v(vpark) from=150n to=170n
echo vpark_final = \$&vpark_final
echo vpark_early = \$&vpark_early
rusage all
.endc
.end
"
    write_file $folder/master.sp $deck
    run_ngspice $folder/master.sp $folder/master.log
    set text [read_file $folder/master.log]
    if {![regexp {(?m)^vpark_final = (\S+)} $text -> final] || ![regexp {(?m)^vpark_early = (\S+)} $text -> early]} {
        fail "the master DLL run printed no park voltage"
    }
    if {abs($final - $early) > 0.005} {
        fail "the master DLL has not settled: vpark moved [format %.3f [expr {$final - $early}]] V in 30 ns"
    }
    return $final
}

# lane step: the whole transistor lane with the bench around it
proc lane_step {folder vdd vpark} {
    global ui edge burst root
    set supply(tx) [setting LANE_VDD_TX $vdd]
    set supply(rx) [setting LANE_VDD_RX $vdd]
    set phase [setting LANE_PHASE_UI 0.3]
    set half [expr {$ui / 2}]

    set bits [exec python3 $root/flows/lanemeasure.py burst --zeros $burst(zeros) --preamble $burst(preamble) \
        --prbs $burst(prbs) --tail $burst(tail)]
    set bits [split $bits \n]
    if {[llength $bits] % 8 != 0} {
        fail "the burst of [llength $bits] bits is no whole number of bytes"
    }

    # transmitter clocks: serialiser clock edges at 1 ns + n UI, the forwarded clock at the arrival phase
    set start 1e-9
    set clock_delay [expr {$start - $edge / 2}]
    set forward_delay [expr {$clock_delay + $phase * $ui}]
    # the serialiser needs four clocks in reset, and loads on the first rising edge after rst falls
    set release [expr {$start + 6 * $ui + $half}]
    set first_load [expr {$release + $half}]

    # bytes change half a byte away from each load
    set bytes [expr {[llength $bits] / 8}]
    set sources {}
    for {set bit 0} {$bit < 8} {incr bit} {
        set values {}
        for {set word 0} {$word < $bytes} {incr word} {
            lappend values [lindex $bits [expr {8 * $word + 7 - $bit}]]
        }
        set values [linsert $values 0 [lindex $values 0]]
        lappend sources "vbyte$bit byte_source$bit 0 [pwl $values [expr {$first_load - 4 * $ui}] [expr {8 * $ui}] $supply(tx)]"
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
        lappend sources "vagg_$name agg_source_$name 0 [pwl $pattern [expr {$start + $offset * $ui}] $ui $supply(tx)]"
        lappend sources "ragg_${name}_source agg_source_$name agg_${name}_tx 50"
        lappend sources "ragg_${name}_end agg_${name}_rx agg_mid 50"
    }

    set stop [expr {$first_load + ([llength $bits] + 10) * $ui}]
    set wake [expr {$first_load + ($burst(zeros) / 2 + 8) * $ui}]

    # vref's filter starts near the clock pad's mean, so it has settled before the preamble
    set midpoint [format %.4f [expr {0.97 * ($supply(tx) + $supply(rx)) / 4}]]
    set deck "* flodly lane at [need_env SIGNOFF_CORNER]
[includes]

* supplies
vtx vdd_tx 0 $supply(tx)
vtxclk vdd_txclk 0 $supply(tx)
vrx vdd_rx 0 $supply(rx)
vrxclk vdd_rxclk 0 $supply(rx)
vagg agg_mid 0 [expr {$supply(rx) / 2}]

* transmitter clocks and control
vclock clock_source 0 pulse(0 $supply(tx) [spice_time $clock_delay] $edge $edge [spice_time [expr {$half - $edge}]] [spice_time $ui])
rclock clock_source clk_tx 50
vforward forward_source 0 pulse(0 $supply(tx) [spice_time $forward_delay] $edge $edge [spice_time [expr {$half - $edge}]] [spice_time $ui])
rforward forward_source clk_fwd 50
vtx_reset tx_reset_source 0 pwl(0 $supply(tx) [spice_time $release] $supply(tx) [spice_time [expr {$release + $edge}]] 0)
rtx_reset tx_reset_source tx_rst 1k
vtx_enable tx_enable_source 0 $supply(tx)
rtx_enable tx_enable_source tx_en 1k
[join $sources \n]

* receiver control, held by the logic in the product
vrx_reset rx_reset_source 0 pwl(0 $supply(rx) 10n $supply(rx) [spice_time [expr {10e-9 + $edge}]] 0)
rrx_reset rx_reset_source rx_rst 1k
vwake wake_source 0 pwl(0 $supply(rx) [spice_time $wake] $supply(rx) [spice_time [expr {$wake + $edge}]] 0)
rwake wake_source park 1k
vrx_enable rx_enable_source 0 $supply(rx)
rrx_enable rx_enable_source rx_en 1k
vcal cal_source 0 0
rcal cal_source cal_en 1k
vcode code_source 0 0
rcode code_source code 1k

xtx byte0 byte1 byte2 byte3 byte4 byte5 byte6 byte7 clk_tx clk_fwd tx_rst tx_en pad_tx clk_pad_tx tx_byte tx_word vdd_tx vdd_txclk 0 tx_lane
xchannel pad_tx pad_rx agg_a_tx agg_a_rx agg_b_tx agg_b_rx clk_pad_tx clk_pad_rx 0 channel
xrx pad_rx clk_pad_rx rx_rst park park 0 rx_en rx_en cal_en code code code code code code rx_byte0 rx_byte1 rx_byte2 rx_byte3 rx_byte4 rx_byte5 rx_byte6 rx_byte7 rx_clk_byte rx_clk_word lock_side vdd_rx vdd_rxclk 0 rx_lane

.ic v(xrx.vpark)=$vpark v(xrx.vctl)=$vpark
.ic v(xrx.vref)=$midpoint v(xrx.xvref.filter)=$midpoint
.option klu

.control
set wr_singlescale
set wr_vecnames
tran 5p [spice_time $stop]
let out = v(xrx.out)
let outb = v(xrx.outb)
let clk = v(xrx.clk)
let clk_b = v(xrx.clk_b)
let clk_pad = v(clk_pad_tx)
let vctl = v(xrx.vctl)
wrdata waves.txt out outb clk clk_b clk_pad vctl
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

set vpark [master_step $folder [setting LANE_VDD_RX $vdd]]
lassign [lane_step $folder $vdd $vpark] seconds simulated_ui

if {[catch {exec python3 $root/flows/lanemeasure.py lane --waves $folder/waves.txt --bytes $folder/bytes.txt \
        --supplies $folder/supplies.txt --vdd [setting LANE_VDD_RX $vdd] --zeros $burst(zeros) --preamble $burst(preamble) \
        --prbs $burst(prbs) --tail $burst(tail) 2>@1} figures]} {
    fail "the lane figures could not be taken: $figures"
}
puts $figures
puts "vpark_v = $vpark"
puts "cpu_seconds_per_bit = [format %.4g [expr {$seconds / $simulated_ui}]]"
puts "offset_code = 0"
