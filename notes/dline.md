# Delay line design notes

## Design

The line splits its input into a true chain, which starts through a pass gate, and a complement chain, which starts through an inverter. Each chain has eight current-starved inverters (dl_stage). out and data leave the end of the complement chain through equal small inverters, outb and datab the end of the true chain. middle is taken after the third stage of the true chain and middleb after the third stage of the complement chain, which gives both taps the polarity of their outputs, so Dhalf is five stages of eight. Eight stages make every edge cross four n-starved and four p-starved nodes, so a mismatch between the n and p sides of the bias does not split the rising and falling delays to first order.

dl_bias turns vctl into the stage current through one nmos into the p diode, which is mirrored to the n diode. Every starver is three fingers of its diode's width. The mirror into the n diode is 1.6 um against the 2 um diode (see Rise-fall difference at long delay). The third branch (icp) is two fingers of the n diode.

The floor is a small copy of the control device (0.6 um by 0.32 um against 2 um by 0.3 um) with its gate on vpark, the master DLL's park voltage shared by all lanes. The smallest stage current is then a fixed part of the park current at every corner, and the longest delay sits near a fixed multiple of the park delay (2.1 to 2.2 UI), below the delay at which a single-UI pulse is lost and more than 1.25 UI past the shortest delay. The pump reaches vctl from within a microvolt of vss to vdd (bench dline, Up or Down held for 150 ns), and the bench sweeps that whole span.

| Port | Direction | Use |
|---|---|---|
| in | input | data from rx_amp |
| vctl | input | control voltage from the pump |
| en | input | line enable |
| out, outb | output | sampler inputs |
| data, datab, middle, middleb | output | detector inputs |
| icp | output | pump current, two thirds of a stage's n-side current |
| vpark | input | park voltage from the master DLL, sets the floor |
| vdd, vss | supply | |

dl_bias has the ports vctl, en, vn, vp, icp, vpark, vdd and vss in that order. The master DLL ties its replica's vpark port to its own vpark net, so the replica sees vctl equal to vpark.

## Figures

Bench dline, schematic, 21 points over the pump's reach, 10 ps step limit. The bench first finds vpark by bisection on vctl = vpark with the park switch held (the point at which the line gives 1 UI, as the master DLL holds it) and then drives the line's vpark port from that value through 2 kohm for the sweep.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| range_ui | 1.583 | 1.294 | 1.558 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 |
| pulse_width_ui | 0.883 | 0.975 | 0.895 | at least 0.8 |
| rise_fall_ps | 5.34 | 6.19 | 8.40 | at most 12 |
| output_alignment_ps (out against outb, data) | 12.9 | 8.8 | 6.9 | |
| reach_low_ui | 0.656 | 0.849 | 0.550 | 0.4 or less |
| reach_high_ui | 2.239 | 2.143 | 2.108 | 1.6 or more |
| dhalf_park_ui | 0.514 | 0.492 | 0.530 | about 0.5 |
| vpark_v (search), vctl_1ui_v (sweep) | 0.957, 0.962 | 1.079, 1.085 | 0.862, 0.864 | |
| kdl_0p5ui_ns_per_v, g | out of reach | out of reach | out of reach | g 0.08 to 0.5 |
| kdl_1ui_ns_per_v, g | 1.466, 0.316 | 0.835, 0.202 | 1.288, 0.285 | g 0.08 to 0.5 |
| kdl_1p5ui_ns_per_v, g | 3.002, 0.394 | 2.464, 0.326 | 2.691, 0.407 | g 0.08 to 0.5 |

The range row is met at every corner, with the pulse kept over the whole reach. The long end covers the detector's window around park with 0.5 UI or more to spare. The short end misses it by 0.16 UI at tt, 0.35 UI at ss and 0.05 UI at ff, because eight stages at full current are slower than six. The loop gain falls towards zero on the flat ends of the delay curve (loop_gain_min about 0.009), as before.

The vpark search and the sweep use different pulses of the pattern (the first isolated pulse against the tail), so vctl_1ui_v reads 2 to 6 mV above the vpark that the search found.

## Master DLL with this line

bench/master_dll.sp, schematic, 400 ns from minimum delay, run from a scratch copy of master_dll whose replica has its vpark port on the master's own vpark net. The replica settles at 0.960 UI at tt (vpark 0.963 V, lock_time_ns 155), 1.025 UI at ss (1.052 V, 211 ns) and 0.960 UI at ff (0.868 V, 129 ns), so the floor on vpark does not stop the master from locking. The static offset of the master loop stays, and the line's vpark search in bench dline finds 0.957, 1.079 and 0.862 V.

## Crossed corners

Bench dline, schematic, on the present eight-stage line with the vpark floor, run once outside CI with `signoff sim flows/crossed.toml dline --corner C` and the same may_fail list as the sign-off configuration. They replace the figures of the six-stage line. A corner took 3.2 to 3.8 CPU minutes.

| Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Row |
|---|---|---|---|---|---|---|---|
| range_ui | 0.923 | 1.425 | 1.404 | 1.584 | 1.292 | 1.561 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pulse_width_ui | 0.991 | 0.937 | 0.549 | 0.882 | 0.977 | 0.893 | at least 0.8 |
| rise_fall_ps | 5.73 | 6.12 | 12.27 | 5.34 | 6.15 | 8.30 | at most 12 |
| output_alignment_ps | 12.3 | 10.5 | 20.2 | 13.0 | 8.8 | 6.7 | |
| reach_low_ui | 0.879 | 0.635 | 0.500 | 0.657 | 0.849 | 0.550 | 0.4 or less |
| reach_high_ui | 1.802 | 2.060 | 1.904 | 2.240 | 2.141 | 2.111 | 1.6 or more |
| delay at the floor (UI) | 1.802 | 2.060 | 2.405 | 2.240 | 2.141 | 2.111 | |
| dhalf_park_ui | 0.490 | 0.520 | 0.531 | 0.514 | 0.492 | 0.530 | about 0.5 |
| vpark_v (search), vctl_1ui_v (sweep) | 1.084, 1.088 | 0.886, 0.890 | 0.918, 0.924 | 0.957, 0.962 | 1.079, 1.085 | 0.862, 0.865 | |
| kdl_0p5ui_ns_per_v, g | out of reach | out of reach | out of reach | out of reach | out of reach | out of reach | g 0.08 to 0.5 |
| kdl_1ui_ns_per_v, g | 0.485, 0.129 | 1.243, 0.268 | 2.525, 0.571 | 1.468, 0.326 | 0.833, 0.207 | 1.291, 0.297 | g 0.08 to 0.5 |
| kdl_1p5ui_ns_per_v, g | 1.500, 0.200 | 2.487, 0.345 | 4.017, 0.628 | 3.004, 0.407 | 2.461, 0.334 | 2.696, 0.424 | g 0.08 to 0.5 |
| loop_gain_min, loop_gain_max | 0.010, 0.218 | 0.011, 0.341 | 0.007, 0.522 | 0.009, 0.388 | 0.009, 0.348 | 0.009, 0.420 | |

The delay at the floor is the first sweep point (vctl = 0), read from the bench's point lines.

Misses:

| Corner | Figure | Value | Row |
|---|---|---|---|
| ss_hot | range_ui | 0.923 | at least 1.25 |
| ff_cold | pulse_width_ui | 0.549 | at least 0.8 |
| ff_cold | rise_fall_ps | 12.27 | at most 12 |
| every crossing | reach_low_ui | 0.500 to 0.879 | 0.4 or less |
| ff_cold | g at 1 UI and 1.5 UI | 0.571, 0.628 | 0.08 to 0.5 |

The floor is a fixed part of the park current, but the delay it gives is not a fixed multiple of the park delay over temperature. It comes to 1.80 times the park delay at ss_hot, 2.06 and 2.11 at the two hot ff corners, 2.24 at tt_rc_high, and 2.14 and 2.40 at the two cold corners. At ss_hot the floor stops at 1.80 UI while the short end is the slowest of all (0.879 UI), so range_ui misses although the pulse is kept over the whole reach. At ff_cold the floor passes the pulse limit. An isolated one leaves the line 0.549 UI wide at the floor, and the rising and falling delays split by 12.3 ps there. The pulse is still kept to 1.904 UI, so range_ui (0.500 to 1.904 UI) meets its row at ff_cold. Neither miss is fixed.

The short end misses 0.4 UI at every crossing, as at tt, ss and ff. ff_cold comes closest (0.500 UI) and ss_hot is farthest (0.879 UI). The loop gain at ff_cold is above 0.5 at 1 UI and 1.5 UI, where Kdl is the largest of all corners (2.525 ns/V at 1 UI). ss_hot has the lowest gain at 1 UI (0.129).

The resistor and capacitor corner hardly moves the present line. tt_rc_high repeats the tt figures and ss_rc_low the ss figures (range_ui 1.584 against 1.583, 1.292 against 1.294), where the six-stage line's floor moved by about 0.3 UI with the resistor corner. No reversal was found at any crossing.

## Master DLL with the six-stage line

bench/master_dll.sp, schematic, 400 ns from minimum delay, on the six-stage line with the threshold-referenced floor. The replica settles at 0.948 UI at tt (vpark 0.843 V), 0.979 UI at ss (0.944 V, settled in 205 ns) and 0.945 UI at ff (0.745 V). The bench wants 1 UI within 0.05 UI, so tt and ff print lock_time_ns = 1e6. With the first-cut line the same bench settles at 0.908 UI at tt (vpark 0.868 V), so the short lock is the master loop's static offset and not the line's.

## Chain length against speed at ss

An eight-stage chain of starved inverters took 430 ps at ss with the starvers fully on, so the line could never reach 0.5 UI at the slow corner. The stage itself is about 40 to 50 ps at ss, -40 C, 1.71 V. The chain was cut to five stages, which gives 0.56 to 0.6 UI at ss at full vctl.

## Mirror ratio set by unequal widths

With a 2 um starver mirrored from a 0.5 um diode, the stage's n side carried 1.8 times its p side, and an isolated one shrank by 370 ps at 1.4 UI of delay. The narrow diode has a higher threshold than the wide starver, so the ratio was not 4:1. Every starver is now made of fingers of exactly the diode's width (nf).

## Splitter at the end of the chain

A pass-gate and inverter splitter with its own pre-inverter after the last stage added three gates, about 150 to 190 ps at ss, and loaded the last stage. The split was moved to the input and the line now has a true chain and a complement chain, so only one small inverter follows each chain node. The input split costs one gate (about 39 ps at ss).

## Top speed limited by the bias

At full vctl the bias-driven chain was 60% slower than with its starver gates tied to the rails, because narrow starvers needed a high gate drive. Wider starvers with more fingers (8 um p, 3 um n) brought it within 10%.

## Restoring inverter inside the stage

A restoring inverter after each starved inverter sharpened the edges, but every starved gate then switched the same way for a given input edge. The rise and fall mismatch added up over five stages and an isolated one came out 0.85 UI wide against 1.14 UI for an isolated zero at every vctl. The stage went back to a single starved inverter, so the stages alternate.

## Floor current does not track the corner

The first floor resistor from vp set the delay at vctl = 0. Its current is vp/R with vp = vdd - Vsg, and it came out five times larger at ff than at ss, so the longest delay at ss was several UI when ff reached only 2 UI. A resistor from vdd into an lvt diode, mirrored into vp, gave a floor current whose ratio to tt was 0.81 at ss and 1.22 at ff, but at equal current the ss stages are slower than the tt ones and the ff stages faster, so the line needed the opposite trend. A floor referred to an lvt threshold over a res_high_po resistor came next, with ratios to tt near 0.93 at ss and 0.99 at ff at the p diode. It still left the ff floor 0.23 UI shorter than the tt floor, and it was replaced by the vpark floor (see Range row, second attempt).

## Pulse loss at long delay

A single-UI pulse loses width once a stage's delay passes about 170 ps at every corner (width 0.8 UI at about 1.74 UI of delay with six stages at ff, 1.8 UI at tt, 2.0 UI at ss). A starved node takes about twice its stage delay to swing fully, so beyond that the node turns before it reaches the rail. Larger bias decoupling (1.8 pF) did not change it. The limit is a fixed time per stage, so a floor that tracks the corner without a time reference cannot hold the long end between 1.6 UI and the pulse limit at every corner. The fix that would is a floor referred to the master DLL's vpark, which needs a vpark port on dl_bias and dline.

## Range row, second attempt

The six-stage line with the threshold-referenced floor read range_ui 1.106 (tt), 1.289 (ss) and 0.960 (ff), with reach 0.512 to 1.618, 0.660 to 1.949 and 0.430 to 1.390 UI (bench dline, schematic). The range row asks for a longest delay between the shortest plus 1.25 UI and the pulse limit, which with six stages is 1.76 to 1.80 UI at tt, 1.91 to 2.0 UI at ss and 1.68 to 1.74 UI at ff. From the same sweeps, those windows need a floor current of 0.53, 0.46 and 0.60 of the park current, each within about 2 %. A floor that is a fixed part of the park current therefore cannot meet the row on six stages, because the fixed part of the line (split, buffers and the stages at full current) is a larger part of 1 UI at ss than at ff.

With eight stages the pulse limit moves out by two stage delays of about 170 ps and the shortest delay by two stage delays at full current, so the window for the longest delay widens to about 0.4 UI at each corner. A floor copied from the control device with its gate on vpark then meets the row at every corner (see Figures). The cost is the short end, which moves from 0.51 to 0.66 UI at tt and from 0.66 to 0.85 UI at ss.

Three failures were met on the way, all in bench dline, schematic, in scratch form:

- Rise-fall difference at long delay. With the n-side mirror at the diode's 2 um, rise_fall_ps reached 10.8 at ss and 11.6 at ff at the floor (rising outputs late). The mirror's drain sits at vn, far below the p diode's drain, so its channel-length modulation makes the n side stronger than the p side, and the slow p-side edges then cost the n-starved stages more than the reverse. At 1.8 um the figure fell to 10.0 at ff, and at 1.6 um to 8.4 at ff and 6.2 at ss, with tt at 5.3.
- Floor device in a poor model bin. A 0.5 um floor device at l = 0.3 um carried almost no current at ss (icp 0.13 uA at vctl = 0), the park search failed and the run was void, while the same device at ff behaved. The floor device stays at 0.6 um, inside one bin of the ss model, and its length sets the floor.
- Floor current against width. The floor current changed far less than the width (at ss, 46.0 uA of icp at 0.6 um against 48.0 uA at 0.66 um), most likely because each width lands in another model bin. The floor was trimmed by length (0.32 um) inside the 0.6 um bin.

The loop gain at 1 UI is 0.32, 0.20 and 0.29 (tt, ss, ff), against 0.30, 0.22 and 0.31 on the six-stage line. The short end can only return by a faster stage at full current, since fewer stages give back the pulse limit.

## Stage count against the two ends of the reach

| Stages | Short end tt, ss (UI) | Pulse kept to, tt, ss (UI) | Rise-fall |
|---|---|---|---|
| 3 | 0.32, 0.41 | 1.2, 1.3 | grows to 58 ps at 1.5 UI (tt), odd count |
| 4 | 0.40, 0.51 | 1.36, 1.49 | 8 to 15 ps |
| 5 (first cut) | 0.45, 0.58 | 1.49, 1.71 | odd count |
| 6 | 0.52, 0.66 | 1.8, 2.0 | 5 to 8 ps |

Schematic, bench dline in scratch form at tt and ss. The short end needs at most four stages at ss and the long end at least six, so no chain of this stage gives the whole window. Six stages were chosen first, and eight in the second attempt at the range row (above).

## Stages with their inner and outer devices swapped

Putting the input devices at the rails and the starvers at the output kept a single-UI pulse a little longer (0.85 UI at 1.77 UI of delay, four stages, tt), but the wide starver drains doubled the output capacitance, so the short end moved to about 0.75 UI, and the rising and falling delays split by 78 ps at tt because the stage then switches only near the end of its input's swing. Narrower inner devices (1 um p, 0.42 um n) moved the short end out by 10% and did not help the pulse.

## Loads in the testbench

The bench first loaded out and outb with a bare 2 um nmos gate while data saw an inverter, which showed out 10 to 48 ps late against data. The sampler now has input inverters that copy the detector's data inverter, so the bench loads out, outb, data and datab with that inverter and middle with the detector's arming and edge gates. out and data then match to the picosecond.

## Pass gate faster than the split inverter

With a 2 um pmos split inverter and a 1 um and 2 um pass gate, outb led out by 9 to 24 ps and the rising delay was 8 to 15 ps shorter than the falling one. The split pmos is 2.5 um and the pass gate 0.75 um and 1.5 um, which brought rise_fall_ps under 9 ps and out against outb under 11 ps at every corner.

## Bench voided by a failed measure

signoff voids a run when any measure finds nothing, and at long delay the isolated pulses vanish. The bench takes delays from a tail of 8 UI pulses that always arrive, finds the isolated pulses with td after the input edge, and scores a lost pulse as zero width. A delay longer than about 5 ns (8 UI) would still void the run, which the floor prevents.

## Measure results lost with their plot

The pump limits first came out empty because each meas result lives in its tran plot, which the next destroy removes. The bench copies them into vectors of the const plot before the plot is destroyed.

## Planted fault that voided the bench

The first planted fault on this line typed the vpark floor device as l=3.2 for l=0.32. The floor
current fell about tenfold, the line's delay at the low end of the sweep passed the whole run, and the
dline bench stopped on measures that found no edge, which is no catch. l=0.5 still voided the run at
ss. The isolated-pulse measures now start from zero and score a pulse whose edges never come as lost
(may_fail in the configuration), and the fault was moved to the n-side mirror width (w=3.2 for 1.6),
which the bench measures at every corner: line_rise_fall 19.7, 29.6 and 18.7 ps at tt, ss and ff.

## Input split taken out (short end, third attempt)

The input split costs one gate ahead of both chains. A scratch line without it, whose true chain took in and whose complement chain took a second input driven by an equal inverter from the complementary source (as the amplifier's sliced_b would drive it), ran on bench dline at ss (schematic, build/scratch/nosplit). The short end moved from 0.849 to 0.773 UI and the long end from 2.14 to 2.39 UI (range 1.619 UI, pulse 0.874 UI), but rise_fall_ps rose from 6.2 to 27.6 and out against outb from 8.8 to 20.2 ps, because the pass gate that matched the two chains' first edges was gone. It was not kept. Even with the split gone and the chains matched again, 0.77 UI is far from the 0.4 UI that the window around park needs at ss and from the 0.65 UI that would hold relock_ui to 0.15 UI there.

## Short end out of reach

The detector's window around park runs from about 0.5 to 1.5 UI of delay, so the reach must start at 0.4 UI. The fixed part of the line (split and output buffer) is about 0.18 UI at tt, and at ss a chain of the present stage at full current reaches 0.41 UI with three stages, 0.51 with four and 0.66 with six (table above). The long end needs at least six stages to keep a single-UI pulse to 1.6 UI, and eight to meet the range row with a floor that is a fixed part of the park current. No chain of this stage gives both ends at ss. Three attempts are recorded: the six-stage line (short end 0.66 UI at ss, range missed at tt and ff), the eight-stage line with the vpark floor (range met, short end 0.85 UI at ss), and the input split taken out (0.77 UI at ss, rise-fall difference lost). A line that covers the window at ss needs a different delay element or a coarse stage selection, which the architecture does not hold.
