# Delay line design notes

## Design

The line splits its input into a true chain, which starts through a pass gate, and a complement chain, which starts through an inverter. Each chain has six current-starved inverters (dl_stage). out and data leave the end of the complement chain through equal small inverters, outb and datab the end of the true chain, and middle and middleb the second node of each chain, so Dhalf is four stages of the six. Six stages make every edge cross three n-starved and three p-starved nodes, so a mismatch between the n and p sides of the bias does not split the rising and falling delays.

dl_bias turns vctl into the stage current through one nmos into the p diode, which is mirrored 1:1 to the n diode. Every starver is three fingers of its diode's width. The third branch (icp) is two fingers of the n diode, so the pump current is two thirds of a stage's current and the loop gain g = Icp Kdl / C varies much less than Kdl.

A floor current is added to the p diode at every vctl. It is the gate-source voltage of a wide lvt sense device, run below threshold, divided by a res_high_po resistor (a threshold-referenced source). It rises at the slow, cold corner and falls at the fast, hot corner, which is the way the stages' delay at a given current moves, so the longest delay that the pump can reach stays near the delay at which a single-UI pulse is still kept. The pump reaches vctl from within a microvolt of vss to vdd (bench dline, Up or Down held for 150 ns), and the bench sweeps that whole span.

## Figures

Bench dline, schematic, 21 points over the pump's reach, 10 ps step limit.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| range_ui | 1.106 | 1.289 | 0.960 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 |
| pulse_width_ui | 0.930 | 0.875 | 0.964 | at least 0.8 |
| rise_fall_ps | 5.96 | 6.81 | 8.09 | at most 12 |
| output_alignment_ps (out against outb, data) | 6.3 | 10.7 | 7.2 | |
| reach_low_ui | 0.512 | 0.660 | 0.430 | 0.4 or less |
| reach_high_ui | 1.618 | 1.949 | 1.390 | 1.6 or more |
| dhalf_park_ui | 0.527 | 0.512 | 0.549 | about 0.5 |
| vctl_1ui_v | 0.836 | 0.945 | 0.729 | |
| kdl_0p5ui_ns_per_v, g | out of reach | out of reach | 0.266, 0.123 | g 0.08 to 0.5 |
| kdl_1ui_ns_per_v, g | 1.713, 0.295 | 1.286, 0.224 | 1.669, 0.314 | g 0.08 to 0.5 |
| kdl_1p5ui_ns_per_v, g | 1.276, 0.141 | 2.870, 0.308 | out of reach | g 0.08 to 0.5 |
| vctl_pump_low_v, vctl_pump_high_v | 0.0000002, 1.800 | 0.0000002, 1.710 | 0.0000005, 1.890 | |

The line does not cover the detector's window around park with 0.1 UI to spare at each end. The short end misses by 0.11 UI at tt and 0.26 UI at ss, and the long end by 0.21 UI at ff. The range row is met at ss only. The loop gain falls towards zero where the delay curve flattens, at the floor and at full vctl, so loop_gain_min over 0.5 to 1.5 UI is below 0.08 wherever that span reaches a flat end.

## Crossed corners

Bench dline, schematic, run once outside CI from build/scratch/dline/crossed.toml (vdd, temperature, and res and cap as named). ss_rc_low first printed one reversal, a 1 fs step on the flat floor, which the bench now ignores below 0.5 ps.

| Corner | range_ui | reversals | pulse_width_ui | rise_fall_ps | reach (UI) | dhalf_park_ui | g at 0.5, 1, 1.5 UI |
|---|---|---|---|---|---|---|---|
| ss, 1.71 V, 105 C, rc high | 1.165 | 0 | 0.868 | 6.93 | 0.688 to 1.853 | 0.508 | -, 0.207, 0.213 |
| ff, 1.71 V, 105 C, rc low | 1.011 | 0 | 0.957 | 6.44 | 0.494 to 1.505 | 0.536 | 0.013, 0.291, 0.015 |
| ff, 1.89 V, -40 C, rc low | 1.053 | 0 | 0.933 | 10.25 | 0.388 to 1.441 | 0.549 | 0.154, 0.397, - |
| tt, 1.8 V, 25 C, rc low | 0.936 | 0 | 0.976 | 5.44 | 0.512 to 1.447 | 0.527 | -, 0.244, - |
| tt, 1.8 V, 25 C, rc high | 1.263 | 0 | 0.845 | 6.52 | 0.512 to 1.775 | 0.527 | -, 0.316, 0.168 |
| ss, 1.71 V, -40 C, rc low | 0.922 | 1 (noise) | 0.984 | 5.05 | 0.660 to 1.582 | 0.512 | -, 0.293, 0.081 |
| ff, 1.89 V, 105 C, rc high | 1.247 | 0 | 0.862 | 11.04 | 0.430 to 1.677 | 0.549 | 0.126, 0.294, 0.197 |

The pulse is kept and rise_fall_ps holds at every crossed corner. The range row is missed at all but tt with high rc, and the floor moves with the resistor corner by about 0.3 UI either way.

## Master DLL with this line

bench/master_dll.sp, schematic, 400 ns from minimum delay. The replica settles at 0.948 UI at tt (vpark 0.843 V), 0.979 UI at ss (0.944 V, settled in 205 ns) and 0.945 UI at ff (0.745 V). The bench wants 1 UI within 0.05 UI, so tt and ff print lock_time_ns = 1e6. With the first-cut line the same bench settles at 0.908 UI at tt (vpark 0.868 V), so the short lock is the master loop's static offset and not the line's.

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

The first floor resistor from vp set the delay at vctl = 0. Its current is vp/R with vp = vdd - Vsg, and it came out five times larger at ff than at ss, so the longest delay at ss was several UI when ff reached only 2 UI. A resistor from vdd into an lvt diode, mirrored into vp, gave a floor current whose ratio to tt was 0.81 at ss and 1.22 at ff, but at equal current the ss stages are slower than the tt ones and the ff stages faster, so the line needed the opposite trend. The floor is now referred to an lvt threshold (see Design), with ratios to tt near 0.93 at ss and 0.99 at ff at the p diode. It still leaves the ff floor 0.23 UI shorter than the tt floor.

## Pulse loss at long delay

A single-UI pulse loses width once a stage's delay passes about 170 ps at every corner (width 0.8 UI at about 1.74 UI of delay with six stages at ff, 1.8 UI at tt, 2.0 UI at ss). A starved node takes about twice its stage delay to swing fully, so beyond that the node turns before it reaches the rail. Larger bias decoupling (1.8 pF) did not change it. The limit is a fixed time per stage, so a floor that tracks the corner without a time reference cannot hold the long end between 1.6 UI and the pulse limit at every corner. The fix that would is a floor referred to the master DLL's vpark, which needs a vpark port on dl_bias and dline.

## Stage count against the two ends of the reach

| Stages | Short end tt, ss (UI) | Pulse kept to, tt, ss (UI) | Rise-fall |
|---|---|---|---|
| 3 | 0.32, 0.41 | 1.2, 1.3 | grows to 58 ps at 1.5 UI (tt), odd count |
| 4 | 0.40, 0.51 | 1.36, 1.49 | 8 to 15 ps |
| 5 (first cut) | 0.45, 0.58 | 1.49, 1.71 | odd count |
| 6 | 0.52, 0.66 | 1.8, 2.0 | 5 to 8 ps |

Schematic, bench dline in scratch form at tt and ss. The short end needs at most four stages at ss and the long end at least six, so no chain of this stage gives the whole window. Six stages were chosen for the range row and Dhalf at park.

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
