# Park reference and side comparison notes

## Design

Every lane judges the side of park with its own StrongARM latch (sampler_core), which compares the lane's vctl with a copy of vpark. The copy is the output of the lane's park follower in cp (park_out), which stays biased whether parked or not, and reaches the latch through a reference filter. The latch is clocked only while the logic judges the side, through a clock gate on clk_word. vpark itself carries no comparator gate, so the shared park voltage sees only the followers' input gates and the line biases' floor gates.

| Block | File | Ports |
|---|---|---|
| side_comparator | spice/side_comparator.sp | vctl park_out clk lock_side vdd vss |
| clock_gate | spice/clock_gate.sp | clk en gclk vdd vss |
| cp | spice/cp.sp | up_r dn_r up_f dn_f icp park vpark vctl park_out vdd vss |
| rx_lane | spice/rx_lane.sp | as before, with side_en between clk_word and lock_side |

### Reference filter

The latch kicks both of its inputs at every clock edge, by about 3.5 fC at tt: vctl moves by -9.3 mV as the clock rises and by +7.6 mV as it falls, which leaves -1.4 mV an evaluation. park_out alone carries some 40 fF, so the same kick moved it by 94 mV, and with 30 mV between the inputs the latch decided the wrong side (Design failures). The reference node therefore carries a mim capacitor of the loop capacitor's size (12.5 um a side), so both inputs move alike and the threshold stays within about 1.5 mV at tt.

The follower's input pair passes whatever moves park_out to its tail, and the tail reaches vpark through the other input's gate. A capacitor on park_out itself still passed 1.2 mV to vpark for 16 lanes kicking together. A 100 kohm high-resistance poly resistor (0.35 um by 100 um, in the kit's whole-width form, which a bench's m reaches) between park_out and the capacitor holds that to 0.23 mV. The filter settles in about 32 ns, well inside any park, and carries no DC current, so the reference is park_out's DC value, the follower's offset included (about 1.4 mV at ss in the deck below).

### Clock gate

clk_word reaches the latch as side_clk, the AND of clk_word and side_en latched while clk_word is low. side_en is the logic's registered window, a flop on clk_word that is high only while the side is judged, so it changes just after a rising edge while the latch is closed. The latch opens one inverter after clk_word falls, when the NAND's clock input is already low, so side_clk has neither a glitch nor an edge outside the window. The latch closes one inverter after clk_word rises, and the flop's delay covers that hold. A window of N word clocks gives N evaluations, each at the rising edge after the word clock in which side_en was high, so lock_side is ready for the flop that retimes it on the next edge. While side_clk is low the latch sits in precharge and holds its last decision.

### Kick on the lane's own vctl

A one-lane scratch deck (cp, dl_bias and side_comparator, vpark on 131 fF, a sixteenth of its load, so that one lane kicks as 16 do; tt, ss, ff; vctl held off vpark by the .ic) gives, for one evaluation:

| Case | Corner | vctl at the rise / fall (mV) | park_out (mV) | vpark, as 16 lanes (mV) | Decision at -10 / +10 / -30 mV |
|---|---|---|---|---|---|
| released | tt | -9.5 / +7.8 | -1.8 | -0.24 / +0.22 | right |
| released | ss | -7.4 / +6.3 | -1.3 | -0.21 / +0.20 | right |
| released | ff | -11.6 / +9.6 | -2.4 | -0.28 / +0.25 | right |
| parked | tt | -8.3 / +7.6 | -7.9 | -1.00 / +0.93 | not judged |
| parked | ss | -7.1 / +6.3 | -4.7 | -0.68 / +0.63 | not judged |
| parked | ff | -10.1 / +9.2 | -9.8 | -1.06 / +0.96 | not judged |

Released, park_out is cut off from vctl by the park switch, so a kick on park_out never reaches vctl, and vctl keeps what is left of the latch's own kick, -0.9 to -1.9 mV an evaluation, which the loop takes out. Parked, park_out and vctl are one node through the switch and the follower pulls both back. The logic never judges a parked lane, and a parked lane that were clocked would move vpark by about 1 mV.

## Port bench

Bench mdll_repark (bench/master_repark.sp, notes/master_dll.md, Re-park) carries the master DLL and 16 lanes in two groups with m, nine at the long end of the locked range and seven at the short end. Each lane is its cp, its dl_bias, its clock gate and its side comparator. The comparators and gates take a supply of their own, because a latch can sit at its balance point in the operating point and draw about 30 uA a lane, which spoilt the groups' 9 to 7 check of m. A pytest (tests/test_grouped_lanes.py) checks that every instance line of the five grouped subcircuits carries its m and names no fixed-width resistor.

The run follows the master's settling piece with one run of 140 ns. The lanes park at 70 ns, rx_en is low for one word clock, and park falls at 100 ns (the sequencer's shortest sleep). At 102 ns each group's pump takes a 0.6 ns pulse, the long group's sink and the short group's source, so that its vctl leaves vpark as a relock would. clk_word is a source of 10 ns period whose rising edges come 100 ps after every sixteenth clk rising edge, and side_en rises 100 ps after the edge at 111.1 ns and falls 100 ps after the edge at 131.1 ns, so side_clk pulses at 121.1 and 131.1 ns and the latches see four edges.

| Figure | Meaning |
|---|---|
| side_vpark_ripple_mv | vpark averaged over one update (2.5 ns), in 0.25 ns steps, highest less lowest from two updates before the first side_clk edge to the end |
| side_vpark_step_mv | largest change of vpark at a side_clk edge, averaged over one update after the edge (from 0.4 ns past it) against one update before it |
| side_decisions | groups whose lock_side reads its own side 1 ns before the end, 0 for the long group and 1 for the short |
| side_lock_flag | 1 when the master's flag is high at the release and stays high to the end |
| repark_lock_return_ns | time from the park until the flag is high for good (notes/master_dll.md) |

The averages leave out the master pump's own sawtooth of about 3 mV within each update. If side_clk stays low in the window or pulses before it, the ripple and step read 1000 and side_decisions 0. A master that has not settled before the park makes every figure read 1000 or 0.

### Figures

Schematic blocks with the extracted detector, `signoff sim signoff/lane.toml mdll_repark --corner C` on commit c1f9341.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| side_vpark_ripple_mv | 0.33 | 0.80 | 0.34 | at most 2 |
| side_vpark_step_mv | 0.23 | 0.26 | 0.24 | at most 2 |
| side_decisions | 2 | 2 | 2 | at least 2 |
| side_lock_flag | 1 | 1 | 1 | at least 1 |
| repark_error_mv | 2.31 | 2.59 | 1.78 | at most 5 |
| repark_vpark_v (V) | 0.8171 | 0.9001 | 0.7350 | |
| repark_disturbance_mv | 14.7 | 12.6 | 14.1 | |
| repark_recovery_ns | 18.75 | 9.75 | 18.25 | |
| repark_follow_mv | 0.9 | 59.3 | 4.8 | |
| repark_lock_return_ns | 20.5 | 0 | 20.5 | |
| CPU minutes | 3.7 | 3.4 | 3.9 | |

The steps agree with the one-lane deck's 0.24, 0.21 and 0.28 mV. A scratch copy of the ss deck with side_en held low, so that no comparator is clocked, reads a ripple of 0.70 mV and steps of 0.11 mV, so most of the ripple at ss is the master's own settling after the park, which the window still holds. The CPU minutes were read with /usr/bin/time beside two to eight other ngspice runs on the machine (load average between 4 and 5 on 8 cores), so a quiet machine will take less. The same bench on commit f15d7a2 (15 lanes, no comparator, park held 60 ns) read repark_error_mv 2.44, repark_disturbance_mv 14.8 and repark_recovery_ns 19.25 at tt. Run side by side at tt under the same load, it took 2.5 CPU minutes against 3.0 for this bench on commit c1f9341, which printed the same figures as above. The extra 10 ns of run and the four grouped blocks cost about 0.5 CPU minutes a corner, 1.5 in CI's three corners. Runs on commit 76c78e1, whose grouped filter kept one lane's resistor (Design failures), read steps of 0.05 to 0.14 mV and are not used.

### The arrangement it replaces

A scratch copy of the tt deck (the bench as on commit 76c78e1, the flag read from its waves) with each group's comparator on vpark (sampler_core with no filter) and clocked by clk_word on every word clock reads side_vpark_step_mv 21.0 and side_vpark_ripple_mv 21.7. vpark falls by about 21 mV at every rising clk_word edge and rises back at the falling one, every 5 ns. The master's flag is never high in the 140 ns run, the settle drift reads 10.7 mV, so the bench's own figures read 1000 in that form, and repark_error_mv reads 7.9 with the guard taken out.

### Flag at the park

The park itself takes the flag low for about 15 ns at tt and ff: vpark rises by up to 15 mV within 5 ns of the park, outside the flag's window of about 7 mV each side, and the flag returns after four updates back in the window, 20.5 ns after the park. At ss it stayed high on commit c1f9341 and fell for the same time on commit 76c78e1, so it lies near the window's edge there. That is before the release at 30 ns, so the sequencer, which holds the release for the flag, is not delayed at these corners. It comes from the followers at park and not from the comparators, and no row covers the flag while parked.

## Pump, line and sampler with the new ports

cp's new port and the m written on sampler_core's lines change no device, and the benches that carry those blocks alone read the same. Bench pump and bench dline at tt on commit 76c78e1 (`signoff sim signoff/lane.toml pump --corner tt`, and dline) printed every figure to the digit as on commit f15d7a2: pump_null_spread_ps 10.33 (nulls -19.87 to -9.54 ps over the six points, buffer_lead_ps 53.9) and, of the line's 41 figures, park_ui 1.5003, range_ui 1.510, pulse_width_ui 0.882, reach_low_margin_ui 0.319, reach_high_margin_ui 0.191, rise_fall_ps 5.83, loop_gain_min 0.326 and loop_gain_max 0.399. They took 1.1 and 3.9 CPU minutes. Bench sampler at tt on commit a8c7408 read resolve_time_ps 139.13, sampler_ok 1 and cmp_ok 1, as on commit f15d7a2, in 0.2 CPU minutes. The loop, wake, pdstep, mdll and lane benches were not rerun.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Latch on park_out decided vctl 30 mV below the reference as above it | the kick moved park_out, about 40 fF, by 94 mV at the rising clock edge, against 9.7 mV on vctl | a capacitor of the loop capacitor's size on the reference node |
| The capacitor on park_out passed 1.2 mV to vpark for 16 lanes at tt | the follower's input pair passes park_out's kick to its tail and through the other gate to vpark | 100 kohm between park_out and the capacitor, 0.23 mV |
| side_clk followed clk_word outside the window in the first scratch run | the latch's input pass devices were written with gate and source swapped | pass devices with clk_b and clk on their gates and en on their sources |
| A group of three lanes as one instance with m=3 moved vpark by 0.10 mV at a clock edge, against 0.24 mV for three instances (one-lane deck at tt) | the fixed-width resistor (res_high_po_0p35) passes no m to its inner line, so a group kept one lane's 100 kohm in front of m lanes' capacitors, and the bench's figures on commit 76c78e1 understated the kick | the whole-width form (res_high_po, w=0.35), with which m=3 and three instances agree within 0.003 mV; tests/test_grouped_lanes.py rejects the fixed-width forms in the grouped blocks |
| Groups' supply currents stood at 0.971 of 9 to 7 at the operating point | the short group's set-reset latch sat at its balance point in the operating point and drew about 30 uA a lane | comparators and gates on a supply of their own |
| Old arrangement: vpark stepped 21 mV every 5 ns and the flag never set | each of 16 latches on vpark kicked it together at every word clock edge | reference on park_out through the filter, clocked only in the judge window |

## What is left

The lane bench (flows/lane.tcl) ties side_en low, because it judges no side, so no transistor lane has run with side_clk pulsing. The logic's side_en is not yet in the RTL. The flag's fall at the park has no row. bench/sampler.sp still checks the core with vpark from a source as its reference, which the filter does not change.
