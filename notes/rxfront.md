# Receiver front end design notes

The front end contains the termination (rx_term), the reference (vref_gen), the slicing amplifier (rx_amp, one data copy and one clock copy) and the clock distribution (clk_dist). The testbench bench/rxfront.sp measures all four at one corner.

## Design

rx_term has four 372 ohm res_high_po units (5.73 um by 5.28 um) in each arm, so the heads are 16 % of the unit and the midpoint sigma from the kit's mismatch terms is about 1.6 mV. Each arm is switched at its rail end by a 7 ohm switch, so the switch drain capacitance sits behind the resistors.

vref_gen is a two-section RC filter of the clock pad (21 kohm and 0.29 pF, then 5 kohm and 5 pF). It carries no dc current, so vref is the mean of the clock pad. The second capacitor is large because the two amplifiers' input pairs kick charge into vref on every edge.

rx_amp is an lvt nfet pair (16 um by 0.35 um) with 1.2 kohm loads, a resistor-loaded gain stage, and a symmetric converter whose two pair currents each pull one output up and, through a second mirror, the other output down. Weak cross-coupled inverters join the two output paths; each has its own supply switches, which the cal input opens while the offset is calibrated, so a search trial's decision does not depend on the output state that the trial before left. The pad drives the tail node through a 300 fF MIM capacitor, which supplies the charge that the tail capacitance takes as it follows the single-ended input. The converter's pull-down mirrors are 15 % wider than their diodes, so an output falls through two mirrors as fast as it rises through one. The bias is 80 uA from a res_high_po resistor into 32 diode units, which charges the mirror gates within the settling time that the wake sequence allows. The offset DAC steers 64 current units of 2.1 uA between the two first-stage loads. Every unit always flows into one load, so the load current does not change with the code. A positive code raises the pad threshold. The two low bits are binary sources of one and two units, and the rest are fifteen segments of four units, which a static decoder in rx_amp turns on in thermometer order from the code's four top bits. Each instance line is one draw of the kit's mismatch, so at every carry one four-unit source trades against three units, and no carry swaps a large source for the sum of the small ones.

| Code | Units to the vref-side load | Units to the input-side load |
|---|---|---|
| 0 | 32 | 32 |
| +31 | 63 | 1 |
| -32 | 0 | 64 |

clk_dist is three inverter stages for each output, the first two cross-coupled in pairs (notes/clk_dist.md). The other 15 lanes are modelled as 24 um of gate on clk and 4 um on clk_b a lane, and clk_b carries a further 20 um a lane of dummy gates, so both outputs see the same load.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| first rx_amp was 390 ps slow with its output high time 54 ps long | an lvt pair of 16 um2 and 2 kohm loads put about 80 fF on each first-stage output, and a 5-transistor converter only pulled its output down to the pair's source node (about 1.1 V) | regular nfet pair of 4.8 um2, 1.2 kohm loads, symmetric converter with full-swing outputs |
| rx_amp did not toggle at ss | the resistor-fed bias gives 0.6 times the tt current at ss, so the gain stage swung 0.3 V and the converter pair never steered fully | gain stage load 3.2 kohm |
| rx_amp latched at ss after the output cross-coupling was made as strong as the driver | the converter output at ss only reaches 0.6 V to 1.6 V and cannot overturn a strong latch | cross-coupling kept at 0.42 um and 0.84 um |
| first-stage rising and falling crossings differed by 11 ps at tt and 21 ps at ss with no dc offset | the single-ended input moves the tail node at half its swing, and the tail capacitance current adds to the pair current on one edge and subtracts on the other | 100 fF MIM capacitor from the input to the tail, which halves it |
| DAC step at the major carry (-1 to 0) was 1.9 mV against 3.5 mV for 0 to +1 | one switch served all 32 units of the sign bit, so those units ran at a lower drain voltage | one switch a unit |
| DAC step 3.4 mV | unit current 2.5 uA against a first-stage gm of about 1.5 mS | 1.8 uA units |
| vref ripple 3.2 mV with a 1.25 pF second capacitor | kickback of the two input pairs, not the clock feedthrough (the filter attenuates that by more than 80 dB) | 5 pF, 5 kohm second section |
| first testbench ran for more than 25 minutes, and at ss the sign-off run timed out at 30 minutes | 1 ps and then 2 ps maximum step over nine rx_amp copies | 5 ps step, 12 ns run, DAC ramp over 8 ns, five codes (0, +1, -1, +31, -32) |
| rx_amp's out fell 22 ps (tt) to 48 ps (ss) later than it rose after the regular pair was replaced, and the first stage still split 8 to 17 ps | with the pad low the regular pair took its whole current at a gate-source voltage that left the tail device 40 mV of drain voltage, so the tail was in triode and the first stage's current changed with the input | lvt pair of 5.6 um2, which keeps the tail above 0.2 V at ss |
| widening only the out side's pull-down mirror brought out within 7 ps at every corner, but the clock copy's duty error rose from 1 ps to 32 ps (tt) and 54 ps (ss) | the clock copy drives clk_dist from both outputs, and the one-sided mirror skewed outb the other way | both pull-down mirrors 15 % wide and the tail capacitor 300 fF, which brings out and outb within 6 ps of each other at every corner on the 1010 scratch deck |
| first rx_amp start-up copy in the testbench was still 52 ps late 26 UI after enable at ss | 40 uA of bias charging about 200 um2 of mirror gate | 80 uA bias into 32 diode units |
| the testbench at 36 ns took more than 18 CPU minutes at tt and stalled at ss | the ESD diodes in rx_term took about 9 Newton iterations a time point under trapezoidal integration, against 2.5 without them | `.option method=gear`, which took a termination and amplifier deck from 19 s to 7 s at a 2 ps step |
| an offset bench search trial with the clock source stopped took 264 s against 20 s with it running | the clock copy sat at its own threshold with vref on the clock pad, and its chatter forced short steps | the clock runs during the search as it does in the lane |
| the first offset bench run started all 30 mismatch samples on every core | `signoff sim` runs the samples of a row with samples = 30 unless told otherwise | single runs use `--samples 0`, sample runs `-j 1` |
| the offset search ended up to 22 codes away from the ramp's threshold, trimmed offsets reached 34 mV, and three of 30 offset samples stalled | the kit diodes' default series resistance (rs_int) comes to about 1e-11 ohm at area 50, and the rounding error across it drove 10 to 20 uA of current that does not exist into the pad, which became 24 mV between pad and vref across the calibration switch on sample 1 | rs_int=0 on both ESD diodes (see the third attempt below) |
| the offset search ended one major carry below the better code: 14.4 mV on sample 8 of the 30, and 8 of 400 samples over 12 mV (worst 18.2 mV), once the search ran in one transient with the amplifier keeping its state | a binary sign source of 32 units, one mismatch draw, against the 31 units of the five lower bits made the major carry's step 0.3 mV on average with a sigma of 8.4 mV (-26 to +37 mV over 400 samples); a search that drops the sign bit ends on code -1 whatever the step | fifteen four-unit segments in thermometer order and two binary bits: the carry's sigma is 1.5 mV over the 30 samples |
| the search's trials kept the output of the trial before whenever their threshold lay within a few millivolts of vref | the cross-coupled output inverters give 4.4 to 8.7 mV of static hysteresis at the pad (30 samples, 40 ns ramps), and the pad sits on vref during calibration; the earlier bench started every trial from a new operating point, so it never saw this | the latch inverters have supply switches that cal opens during calibration; the residual hysteresis on a 40 ns ramp is 2.3 mV at tt, most of it the ramp's own delay |
| seven segments of eight units and three binary bits left the major carry's sigma at 3.2 mV over the 30 samples (largest 10.5 mV) | at each carry an eight-unit source, one draw, traded against seven units | four-unit segments, sigma 1.5 mV (largest 5.7 mV) |
| the first latch switch was one header and one footer shared by both latch inverters, and the latch-off threshold sat 24 mV off | the shared nodes joined qa and qb through two latch devices in series | one header and one footer an inverter |
| the first one-transient offset bench raised en at its start and counted 3 to 15 ones in its first trial on several samples | switching the bias on pulled the open pad 118 mV down through the tail capacitor and vref 30 mV down through the calibration switch, and both were still settling 20 ns later, where the chip waits 128 word clocks | the transient starts from an operating point with the amplifier enabled and the latch set to park's state by .ic |
| a .nodeset on the latch left sample 8 in the high state | ngspice's gmin stepping lost the nodeset | .ic, which holds the nodes through the operating point and releases them at the start |
| the ESD diodes' perimeter was not applied | the kit's diode subcircuits take perim, and pj was ignored without a warning | perim=30 |

## Results

Figures from bench/rxfront.sp through `signoff sim signoff/lane.toml rxfront`, schematic, with the ESD diodes' rs_int at zero. The 36 ns transient takes about 2.5 CPU minutes a corner. The transmitter source runs from 1.8 V at every corner. amp_duty_error_ps is the difference between the falling and rising delays of the data copy, each taken from the pad's crossing of vref, so the reference's own error is kept out of it. amp_startup_ns is the time from enable to the first output edge after which every edge stays within 10 ps of its settled delay.

| Figure | tt | ss | ff |
|---|---|---|---|
| term_ohm | 49.9 | 55.1 | 45.0 |
| term_mid_v | 0.899 | 0.848 | 0.955 |
| vref_error_mv | 0.54 | 0.46 | 0.61 |
| vref_ripple_mv | 2.20 | 2.07 | 2.30 |
| amp_delay_ps | 337 | 408 | 291 |
| amp_duty_error_ps | 2.25 | 3.35 | 0.30 |
| amp_startup_ns | 11.4 | 14.0 | 10.1 |
| clk_skew_ps | 3.0 | 1.3 | 0.8 |
| clk_duty_error_ps | 7.2 | 21.0 | 9.4 |
| dac_step_mv (larger of the mean step and the steps either side of 0) | 2.19 | 1.77 | 2.71 |
| dac_range_pos_mv | 67.4 | 54.2 | 83.5 |
| dac_range_neg_mv | 70.7 | 57.4 | 87.2 |

The table comes from `signoff sim signoff/lane.toml rxfront --corner tt,ss,ff` on the segmented DAC with the switched latch. The latch's supply switches moved amp_duty_error_ps from 0.67 to 2.25 ps at tt (the same bench on the circuit before them), and the clock copy's figures by 0.3 ps or less.

## Polarity split of the front end

A scratch transient (not kept as a bench) drove tx_drv from PRBS7 through a CMOS buffer, ran spice/channel.sp with both aggressors driven by shifted PRBS7 sources, terminated the pad in rx_term and sliced it in rx_amp against vref_gen on the clock trace, which was driven by clk_drv. Each figure below is the mean falling delay less the mean rising delay over the last 127 bits, from the buffer's output edge, schematic.

| Point | tt | ss | ff |
|---|---|---|---|
| tx pad against vdd/2 (driver) | -3.2 ps | -4.3 ps | 4.0 ps |
| rx pad against its own mean (driver and channel) | -17.3 ps | -15.8 ps | -10.9 ps |
| rx pad against vref | -6.3 ps | -3.4 ps | 11.3 ps |
| rx_amp output (whole front end) | -17.8 ps | -21.3 ps | 13.1 ps |

The pad's own mean sits 3.5 mV above the midpoint because PRBS7 has one more one than zero, which accounts for about 6 ps of the pad's split. The clock pad's mean sat 12 to 15 mV below the data pad's mean at every corner, because the clock pad's high time at the transmitter is 306 ps against 312.5 ps (tt), and vref follows that mean. Moving the threshold changes the split by about 0.8 ps a millivolt. vref had not settled over the 120 ns runs: it was 2 mV above the clock pad's mean at tt and ss and 13.6 mV below it at ff, where it started from an initial condition of vdd/2 less 15 mV. With vref on the clock pad's mean the whole split comes to about -16 ps at tt and about 2 ps at ff. The amplifier's share on these pad waveforms was -11.6 ps (tt), -17.8 ps (ss) and 1.8 ps (ff), larger than on the testbench's 1010 because the channel's edges are slower and vary with the pattern.

## Offset testbench

bench/offset.sp contains rx_term, vref_gen on a clock pad driven through 50 ohm, both rx_amp copies, dline at a fixed control voltage and the sampler with a flop as its load. It runs the offset_cal search as the chip runs it, in one transient: the pad sits on vref through the calibration switch with the termination off and cal high, the output latch starts in the state that park leaves (out low, set by .ic and released at the start), and each of the six trials applies its code to the running circuit, so the amplifier keeps its state from trial to trial. A trial counts the sampler's decisions on 16 clk rising edges after three clock periods of settling and keeps its bit when 9 or more are ones. The chip's two word clocks of settling and its skipped word are not simulated. The thresholds at the search's code, at code 0 and at code -1 are then taken with the termination on and cal low, each from a ramp that runs up and back down through 50 ohm, as the mean of the two pad voltages at which the data copy's output crosses vdd/2. The termination's own midpoint is the pad voltage at which the pad equals its source, because no current then flows in the source resistor. A sample takes about 45 CPU seconds at tt, and the deck echoes each trial's code and count of ones.

| Figure | Meaning |
|---|---|
| offset_code | code that the search ends on |
| cal_failed | 1 when the search ends at either end of the range |
| trimmed_mv | magnitude of the threshold at offset_code against the termination midpoint |
| untrimmed_mv | the same at code 0, signed |
| carry_step_mv | threshold at code 0 less that at code -1, the major carry's step (row offset_carry) |
| midpoint_vref_mv | termination midpoint less vref |
| clock_duty_error_ps | clock copy's output high time against half the period |

The figures of the 30-sample and longer runs are under Offset results below.

## Offset results

Bench offset, schematic, at tt, from `signoff sim signoff/lane.toml offset --corner tt --samples 30` (the fixed seeds of the sign-off run) and a `--samples 400` run stopped after its first 200 samples (the samples of `make offset-long`, whose first 30 are the same), on the segmented DAC with the latch switched off during calibration. A whole `--samples 400` run of the circuit before (binary DAC, latch on during the search), with the same bench, is beside it, over its first 200 samples and over all 400.

| Figure | 30 samples | 200 samples | before, 200 samples | before, 400 samples |
|---|---|---|---|---|
| trimmed_mv, worst sample | 4.74 (sample 11) | 10.12 (sample 31) | 17.08 (sample 179) | 18.18 (sample 226) |
| samples over 12 mV (offset_trimmed) | 0 | 0 | 2 | 8 |
| untrimmed_mv, sigma | 11.35 | 8.99 | 9.79 | 9.90 |
| carry_step_mv, mean and sigma | 2.29, 1.51 | 2.22, 1.26 | 1.78, 9.77 | 1.79, 9.79 |
| carry_step_mv, range | -1.71 to 5.72 | -1.71 to 5.73 | -26.24 to 37.06 | -26.24 to 37.06 |
| samples with a carry over 6 mV either way (offset_carry) | 0 | 0 | 109 | 213 |
| samples with a carry over 24 mV either way | 0 | 0 | 4 | 8 |
| codes picked | -16 to +8 | -16 to +10 | -17 to +12 | -17 to +12 |
| midpoint_vref_mv, range | -4.27 to +1.33 | -6.28 to +4.00 | -5.87 to +2.73 | -6.05 to +2.81 |
| search ending at either end of the range | 0 | 0 | 0 | 0 |

The worst of the 200, sample 31, sums its parts: the termination midpoint lies 4.0 mV above vref, and the search ends on code 1 because code 2 read low, so its threshold with the latch off lies 3.9 to 6.1 mV above the one with the latch on; the 1.3 mV of the nominal circuit (Open problems) spreads that far under mismatch. The untrimmed sigma of the 30 samples differs from the 200's because the new DAC's instance lines take the seeded draws in another order.

The nominal run (`--samples 0`) ends on code -1 with trimmed_mv 0.70, untrimmed_mv 1.36, carry_step_mv 2.06, midpoint_vref_mv -1.10 and clock_duty_error_ps 5.9. Every trial of it counts 0 or 16 ones.

The 30 samples one by one:

| Sample | offset_code | trimmed_mv | untrimmed_mv | carry_step_mv | midpoint_vref_mv | clock_duty_error_ps |
|---|---|---|---|---|---|---|
| 1 | -8 | 2.22 | 11.20 | 1.39 | -2.35 | 33.4 |
| 2 | -1 | 4.25 | -1.30 | 2.95 | 1.28 | 64.6 |
| 3 | 2 | 2.91 | -1.79 | 0.25 | -3.67 | 34.6 |
| 4 | -4 | 3.38 | 3.63 | 0.76 | -0.95 | 22.6 |
| 5 | 1 | 2.38 | -4.66 | 1.80 | -1.85 | 11.6 |
| 6 | 4 | 1.84 | -8.76 | 3.17 | -1.01 | 20.0 |
| 7 | -5 | 1.05 | 12.19 | 2.94 | -3.75 | 94.3 |
| 8 | 0 | 0.96 | 0.96 | 2.18 | -3.57 | 26.3 |
| 9 | -3 | 2.15 | 4.76 | 2.63 | 0.97 | 9.6 |
| 10 | 0 | 2.89 | 2.89 | -1.71 | -4.17 | 48.2 |
| 11 | -2 | 4.74 | 0.58 | 3.63 | -0.45 | 8.8 |
| 12 | 8 | 1.43 | -16.05 | 3.50 | -2.62 | 52.8 |
| 13 | -1 | 2.61 | -0.85 | 1.75 | 1.18 | 54.8 |
| 14 | -16 | 1.61 | 34.44 | 2.48 | -3.02 | 40.9 |
| 15 | 3 | 1.04 | -7.74 | 1.41 | -0.66 | 74.9 |
| 16 | 8 | 3.91 | -24.82 | 1.40 | 1.33 | 19.2 |
| 17 | -4 | 2.19 | 5.73 | 1.10 | -1.15 | 10.1 |
| 18 | 3 | 2.56 | -2.88 | 2.15 | -0.26 | 44.6 |
| 19 | 1 | 0.71 | -1.93 | -0.29 | -1.85 | 54.8 |
| 20 | -2 | 4.54 | 3.36 | 5.72 | 0.29 | 15.4 |
| 21 | -7 | 2.17 | 17.36 | 5.08 | 0.74 | 6.9 |
| 22 | 6 | 1.73 | -11.08 | 1.76 | -2.10 | 9.9 |
| 23 | -2 | 1.59 | 4.92 | 4.40 | -1.72 | 10.1 |
| 24 | 6 | 0.29 | -13.16 | 2.05 | -0.84 | 49.1 |
| 25 | -4 | 3.32 | 13.01 | 2.84 | -4.27 | 19.0 |
| 26 | 6 | 1.27 | -10.97 | 3.77 | -0.17 | 21.3 |
| 27 | -2 | 2.31 | 1.27 | 1.66 | -0.71 | 33.8 |
| 28 | -1 | 2.40 | 5.14 | 2.75 | -3.02 | 64.0 |
| 29 | -4 | 1.96 | 5.62 | 2.54 | 0.82 | 31.6 |
| 30 | -6 | 1.22 | 14.41 | 2.72 | -1.57 | 57.3 |

With the latch off, 3 of the 180 trials of the 30 samples counted neither 0 nor 16 ones (1, 2 and 15): their thresholds lie within the pad's ripple of about 0.5 mV either way from the clock, and the vote of 9 decides them.

## Crossed corners

Bench rxfront, schematic. The ss_hot column is the earlier run from build/scratch/frontend/crossed.toml, and the other five were run once outside CI with `signoff sim flows/crossed.toml rxfront --corner C`. The transmitter source runs from 1.8 V at every corner, as at tt, ss and ff. Figures that the ss_hot run did not record are left empty.

| Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Row or target |
|---|---|---|---|---|---|---|---|
| amp_duty_error_ps | 12.6 | 2.34 | 5.59 | 2.82 | 7.71 | 1.34 | at most 15 (own row) |
| amp_delay_ps | 426 | 319.1 | 268.0 | 362.6 | 356.8 | 334.6 | |
| amp_startup_ns | 14.0 | 11.37 | 8.82 | 12.66 | 11.41 | 12.64 | |
| clk_duty_error_ps | 24.0 | 16.49 | 22.44 | 23.30 | 33.75 | 19.01 | 0.05 UI (31.25 ps) in the budget |
| clk_skew_ps | 6.1 | 2.13 | 7.21 | 0.92 | 9.33 | 2.99 | |
| dac_step_mv | 2.36 | 2.55 | 2.08 | 2.10 | 1.95 | 2.45 | under 3 |
| dac_range_pos_mv, dac_range_neg_mv | 72.1, 76.9 | 78.5, 82.4 | 64.1, 66.9 | 64.5, 67.7 | 60.1, 62.9 | 75.3, 78.8 | at least 60 each way |
| vref_ripple_mv | 2.1 | 2.25 | 2.25 | 2.22 | 1.94 | 2.37 | under 1 |
| vref_error_mv | | 0.58 | 0.61 | 0.48 | 0.55 | 0.44 | within 2 |
| term_ohm | | 45.4 | 41.3 | 55.9 | 42.4 | 59.0 | 50 |
| term_mid_v | | 0.864 | 0.933 | 0.901 | 0.846 | 0.955 | |
| CPU minutes | | 2.0 (29.6, time-out, before) | 2.4 (25.1, stopped, before) | 15.7 | 2.9 | 5.7 | |

amp_duty_error_ps meets its row at every crossing. The first runs at ff_hot_low and ff_cold gave no figure: signoff's 30 minute time-out ended the first after 29.6 CPU minutes, and the second was stopped by hand at 25.1 CPU minutes, both inside the 36 ns transient. They ran with the kit's default series resistance (rs_int) in both ESD diodes. With rs_int at zero (see Design failures) both crossings were rerun and finished in 2.0 and 2.4 CPU minutes, and their columns above come from those reruns. The other four columns come from runs with the default rs_int.

Against the block targets of the architecture, vref ripple stays above 1 mV at every crossing (1.94 to 2.37 mV), as at tt, ss and ff. The clock duty error at ss_rc_low (33.75 ps) is over the 0.05 UI budget line, as it is at ss. The DAC range meets 60 mV at every crossing, with ss_rc_low at 60.1 mV. term_ohm follows the resistor corner, from 42.4 ohm with low resistors to 59.0 ohm with high ones.

## Open problems

At full swing the data amplifier splits its edges far more than on the front-end bench. The wake deck drives the pad through 50 ohm from a 0 to 1.8 V square with 40 ps edges and no channel, which gives 0.9 Vpp at the pad, and there the rising delay is 67 ps (tt), 106 ps (ss) and 39 ps (ff) longer than the falling one. A scratch deck of rx_term and rx_amp alone at tt gave 33 ps at 0.9 Vpp and 13 ps at 0.45 Vpp, with the first stage's tail node falling to about 6 mV while the pad is low. The front-end bench (0.45 Vpp, slow edges) reads 0.7 to 1.7 ps and the lane's pad eye is about 350 mV, so the lane does not reach this region, but a shorter channel would. It is not fixed.

clk_duty_error_ps is 21.0 ps at ss (47.7 ps in an earlier run of this bench, before the later clk_dist changes). With ideal complementary square waves at its inputs, clk_dist alone gives clk a high time of 293.6 ps at tt and 274.7 ps at ss, and the first rx_amp's own skew between out and outb had hidden this. On the 1.6 GHz clock sine the clock copy's out is high for 296 ps (tt) and 288 ps (ss).

The DAC range at ss is 54 mV and 57 mV against the 60 mV needed, while the step at ff is 2.71 mV. The step follows the pair's overdrive, which the resistor-fed bias lets rise from ss to ff, and only a bias that holds the overdrive constant leaves room for both.

vref ripple is 2.1 mV at ss, above the 1 mV target, since the lvt pair kicks more charge into vref.

With its latch off the data amplifier's threshold lies 1.3 mV above its threshold with the latch on (tt, nominal, 40 ns ramps: centre +1.24 mV against -0.03 mV), because out then follows pa alone and the converter's pull-down mirrors are 15 % wider than their diodes. Calibration trims the latch-off threshold, so each lane keeps about that much besides the search's residual. Under mismatch it spreads to several millivolts (3.9 to 6.1 mV on sample 31 of the 200-sample run, Offset results), and it is the largest part of the worst trimmed offset there besides the termination midpoint. It is left.

The kit scales a transistor's mismatch by its subcircuit parameter mult and not by the instance multiplier m, so an instance with m=32 is drawn with the mismatch of one unit. Adding mult=4 to the data amplifier's m=4 input device halved its delvto on sample 1 (-1.70 mV to -0.85 mV). Every multiplied device in the project is thus simulated with about sqrt(m) times its mismatch, which overstates the untrimmed sigma and the carry step, and probably the spread of the clock copy's duty error. The netlists have not been changed, because the convention covers every block.

Under mismatch the clock copy's duty error in the offset bench ranges from 0.2 ps to 90 ps (samples 13 and 14), against 5.9 ps on the nominal run.

## Calibration switch of about 100 ohm, not kept

A 10 um and 20 um calibration switch (about 100 ohm) was tried against the kick of the amplifier's
input pair on the open pad. In the 30-sample offset run with it, seven of the first eight samples
trimmed to 0.6 to 5.9 mV and one to 14.0 mV (code -1 on a -0.3 mV untrimmed offset), but two samples
(3 and 11) had not left their first transient after 15 and 25 CPU minutes, and the rxfront bench at tt
had not finished its 36 ns transient after 20 CPU minutes, against about 8 minutes with the 2 um and
4 um switch. The wider switch was taken out again, and why it stalls the transient is not found. The
offset bench runs with a 10 minute time-out a sample in the sign-off configuration, so a stalled sample
fails the row instead of holding the run. The spurious diode current found in the third attempt explains
the better trim, since the wider switch turned the same current into a voltage about 24 times smaller.
The wider switch has not been tried again with the corrected diodes.

## Trimmed offset, third attempt

The search trials of the offset bench held the pad of sample 1 24 mV above vref, and vref 255 mV above the clock pad, although the termination was off and nothing else loads the pad. The device currents at the pad did not add up. The calibration switch carried 9.7 uA from pad to vref, while the termination, the amplifier's input and the ESD diodes reported less than 2 nA together. A 0 V source in series with the ESD diodes brought the operating point back to pad equal to vref, so the current came from the diodes' internal node. The kit's diode subcircuits place a series resistance of rs_int divided by the area in each junction, about 1e-11 ohm at area 50, and the rounding error across so large a conductance is of the order of microamps. A lone pw2nd diode at 0.6 V forward returned 0 A, against 6.2 uA with rs_int=0. The spurious current differed from sample to sample and from trial to trial, so the search trimmed every sample against a different false reference. This accounts for the codes far from the ramp's threshold, for the trials that gave 2 to 11 ones of 16, and for the better trim of the 100 ohm switch.

With rs_int=0 the two causes suspected before are small. During the search trials of samples 1, 3, 11, 22 and 28 the pad stays within 0.02 mV of vref on average, with a ripple of 0.54 mV either way between them, and every trial gives 0 or 16 ones. The ramp's bias was measured on sample 1 at code 0. At a quarter of the ramp rate the mean of the two crossings moved from 12.4 mV to 11.8 mV, and with the clock stopped it moved from 12.3 mV to 11.3 mV at a sixteenth and 11.2 mV at a sixty-fourth of the rate. The ramp's mean thus lies within about 1 mV of the middle of the amplifier's hysteresis window (see Open problems), and the bench was left as it is.

The fix is rs_int=0 on both ESD diodes in spice/rx_term.sp, with perim=30 in place of pj=30, which the kit's subcircuits ignore. The diodes carry no current in normal operation, and the perimeter adds about 3 fF at the pad (both diodes at 0.9 V reverse). An offset sample now takes 40 to 66 CPU seconds and none stalls. The rxfront bench takes about 2.5 CPU minutes a corner against about 8, and its figures moved by at most 0.6 ohm (term_ohm at ss) and 0.2 ps (amp_duty_error_ps). Its amp_duty_error_ps is 0.7 ps (tt), 1.6 ps (ss) and 1.1 ps (ff).

That 30-sample run read 9.19 mV at worst, but it started every search trial from a new operating point and so never saw the output latch's hysteresis; the faithful search and the DAC that replaced the binary sign source are in Design failures and Offset results.
