# Receiver front end design notes

The front end contains the termination (rx_term), the reference (vref_gen), the slicing amplifier (rx_amp, one data copy and one clock copy) and the clock distribution (clk_dist). The testbench bench/rxfront.sp measures all four at one corner.

## Design

rx_term has four 372 ohm res_high_po units (5.73 um by 5.28 um) in each arm, so the heads are 16 % of the unit and the midpoint sigma from the kit's mismatch terms is about 1.6 mV. Each arm is switched at its rail end by a 7 ohm switch, so the switch drain capacitance sits behind the resistors.

vref_gen is a two-section RC filter of the clock pad (21 kohm and 0.29 pF, then 5 kohm and 5 pF). It carries no dc current, so vref is the mean of the clock pad. The second capacitor is large because the two amplifiers' input pairs kick charge into vref on every edge.

rx_amp is an lvt nfet pair (16 um by 0.35 um) with 1.2 kohm loads, a resistor-loaded gain stage, and a symmetric converter whose two pair currents each pull one output up and, through a second mirror, the other output down. Weak cross-coupled inverters join the two output paths. The pad drives the tail node through a 300 fF MIM capacitor, which supplies the charge that the tail capacitance takes as it follows the single-ended input. The converter's pull-down mirrors are 15 % wider than their diodes, so an output falls through two mirrors as fast as it rises through one. The bias is 80 uA from a res_high_po resistor into 32 diode units, which charges the mirror gates within the settling time that the wake sequence allows. The offset DAC steers 64 current units of 2.1 uA between the two first-stage loads. Every unit always flows into one load, so the load current does not change with the code. A positive code raises the pad threshold.

| Code | Units to the vref-side load | Units to the input-side load |
|---|---|---|
| 0 | 32 | 32 |
| +31 | 63 | 1 |
| -32 | 0 | 64 |

clk_dist is three stages of cross-coupled inverter pairs. The other 15 lanes are modelled as 24 um of gate on clk and 4 um on clk_b a lane, and clk_b carries a further 20 um a lane of dummy gates, so both outputs see the same load.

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

## Results

Figures from bench/rxfront.sp through `signoff sim signoff/lane.toml rxfront`, schematic. The transmitter source runs from 1.8 V at every corner. amp_duty_error_ps is the difference between the falling and rising delays of the data copy, each taken from the pad's crossing of vref, so the reference's own error is kept out of it. amp_startup_ns is the time from enable to the first output edge after which every edge stays within 10 ps of its settled delay.

| Figure | tt | ss | ff |
|---|---|---|---|
| term_ohm | 49.7 | 54.5 | 45.3 |
| term_mid_v | 0.899 | 0.848 | 0.956 |
| vref_error_mv | 0.50 | 0.46 | 0.60 |
| vref_ripple_mv | 2.19 | 2.06 | 2.30 |
| amp_delay_ps | 339 | 409 | 293 |
| amp_duty_error_ps | 0.7 | 1.7 | 0.9 |
| amp_startup_ns | 11.4 | 14.0 | 10.1 |
| clk_skew_ps | 0.9 | 10.0 | 2.6 |
| clk_duty_error_ps | 21.6 | 47.4 | 13.2 |
| dac_step_mv (larger of the mean step and the steps either side of 0) | 2.19 | 1.77 | 2.71 |
| dac_range_pos_mv | 67.4 | 54.3 | 83.5 |
| dac_range_neg_mv | 70.7 | 57.4 | 87.2 |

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

bench/offset.sp contains rx_term, vref_gen on a clock pad driven through 50 ohm, both rx_amp copies, dline at a fixed control voltage and the sampler with a flop as its load. It runs the offset_cal search in the control section: for each of the six trials it sets the code, holds the pad on vref through the calibration switch with the termination off, and counts the sampler's decisions on 16 clk rising edges, keeping the bit when 9 or more are ones. The code is applied before each trial's operating point, so the amplifier starts settled and the two word clocks of settling are not simulated. The threshold is then taken with the termination on, from a ramp that runs up and back down through 50 ohm, as the mean of the two pad voltages at which the data copy's output crosses vdd/2. The termination's own midpoint is the pad voltage at which the pad equals its source, because no current then flows in the source resistor. A sample takes about 2 CPU minutes.

| Figure | Meaning |
|---|---|
| offset_code | code that the search ends on |
| cal_failed | 1 when the search ends at either end of the range |
| trimmed_mv | magnitude of the threshold at offset_code against the termination midpoint |
| untrimmed_mv | the same at code 0, signed |
| midpoint_vref_mv | termination midpoint less vref |
| clock_duty_error_ps | clock copy's output high time against half the period |

The nominal run at tt (`--samples 0`) ended on code -3 with trimmed_mv 4.76, untrimmed_mv 1.61, midpoint_vref_mv -1.35 and clock_duty_error_ps 6.5. The 30-sample run has not been completed.

## Crossed corners

build/scratch/frontend/crossed.toml (outside CI) runs bench/rxfront.sp at the crossed corners. Only slow transistors hot (ss, 1.71 V, 105 C, high resistors and capacitors) has been run: amp_duty_error_ps 12.6, amp_delay_ps 426, amp_startup_ns 14.0, clk_duty_error_ps 24.0, clk_skew_ps 6.1, dac_step_mv 2.36, dac_range_pos_mv 72.1, dac_range_neg_mv 76.9, vref_ripple_mv 2.1, schematic. Fast transistors cold (ff, 1.89 V, -40 C) was stopped after 21 CPU minutes without a result, about twice the time of the other corners. Fast transistors hot at 1.71 V and the corners with resistors and capacitors opposite to the transistors are not recorded yet.

## Open problems

clk_duty_error_ps is 47 ps at ss. With ideal complementary square waves at its inputs, clk_dist alone gives clk a high time of 293.6 ps at tt and 274.7 ps at ss, and the first rx_amp's own skew between out and outb had hidden this. On the 1.6 GHz clock sine the clock copy's out is high for 296 ps (tt) and 288 ps (ss).

The DAC range at ss is 54 mV and 57 mV against the 60 mV needed, while the step at ff is 2.71 mV. The step follows the pair's overdrive, which the resistor-fed bias lets rise from ss to ff, and only a bias that holds the overdrive constant leaves room for both.

vref ripple is 2.1 mV at ss, above the 1 mV target, since the lvt pair kicks more charge into vref.

The offset search disagrees with the ramp threshold. On the first mismatch samples it ended on codes that left 18 mV and 28 mV at the pad (calibration switch of 2 um and 4 um), and 5.9 mV on a sample whose untrimmed threshold was 12.4 mV. Trials near the threshold gave 2 to 11 ones of 16, so the decision with the pad held on vref is not steady, and the search's threshold differs from the ramp's by up to about 20 mV on some samples. A DC sweep of the nominal amplifier into the line shows no hysteresis and a threshold 1.9 mV below vref. A 100 ohm calibration switch (10 um and 20 um) changed the decisions but did not remove the chatter, and it was not kept. Two causes are still to be told apart: vref ripple from the clock copy's kickback that reaches the pad and vref differently, and rise and fall delays near threshold that differ with mismatch, which biases the mean of the ramp's two crossings at this ramp rate (0.057 mV/ps at the pad).

## Calibration switch of about 100 ohm, not kept

A 10 um and 20 um calibration switch (about 100 ohm) was tried against the kick of the amplifier's
input pair on the open pad. In the 30-sample offset run with it, seven of the first eight samples
trimmed to 0.6 to 5.9 mV and one to 14.0 mV (code -1 on a -0.3 mV untrimmed offset), but two samples
(3 and 11) had not left their first transient after 15 and 25 CPU minutes, and the rxfront bench at tt
had not finished its 36 ns transient after 20 CPU minutes, against about 8 minutes with the 2 um and
4 um switch. The wider switch was taken out again, and why it stalls the transient is not found. The
offset bench runs with a 10 minute time-out a sample in the sign-off configuration, so a stalled sample
fails the row instead of holding the run.
