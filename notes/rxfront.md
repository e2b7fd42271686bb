# Receiver front end design notes

The front end contains the termination (rx_term), the reference (vref_gen), the slicing amplifier (rx_amp, one data copy and one clock copy) and the clock distribution (clk_dist). The testbench bench/rxfront.sp measures all four at one corner.

## Design

rx_term has four 372 ohm res_high_po units (5.73 um by 5.28 um) in each arm, so the heads are 16 % of the unit and the midpoint sigma from the kit's mismatch terms is about 1.6 mV. Each arm is switched at its rail end by a 7 ohm switch, so the switch drain capacitance sits behind the resistors.

vref_gen is a two-section RC filter of the clock pad (21 kohm and 0.29 pF, then 5 kohm and 5 pF). It carries no dc current, so vref is the mean of the clock pad. The second capacitor is large because the two amplifiers' input pairs kick charge into vref on every edge.

rx_amp is a regular-threshold nfet pair (12 um by 0.4 um) with 1.2 kohm loads, a resistor-loaded gain stage, and a symmetric converter whose two pair currents each pull one output up and, through a second mirror, the other output down. Weak cross-coupled inverters join the two output paths. The offset DAC steers 64 current units of 1.8 uA between the two first-stage loads. Every unit always flows into one load, so the load current does not change with the code. A positive code raises the pad threshold.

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

## Results

Figures from bench/rxfront.sp through `signoff sim signoff/lane.toml rxfront`. The transmitter source runs from 1.8 V at every corner.

| Figure | tt | ss | ff |
|---|---|---|---|
| term_ohm | 49.9 | 55.1 | 45.0 |
| term_mid_v | 0.898 | 0.848 | 0.956 |
| vref_error_mv | 1.03 | 2.59 | 5.95 |
| vref_ripple_mv | 0.94 | 0.84 | 1.09 |
| amp_delay_ps | 336 | 406 | 290 |
| amp_duty_error_ps | 27.6 | 57.7 | 30.5 |
| clk_skew_ps | 15.8 | 31.5 | 9.5 |
| clk_duty_error_ps | 1.2 | 0.4 | 10.9 |
| dac_step_mv (larger of the mean step and the steps either side of 0) | 2.80 | 2.66 | 3.43 |
| dac_range_pos_mv | 80.6 | 66.1 | 102.2 |
| dac_range_neg_mv | 96.1 | 101.3 | 114.0 |

## Open problems

The rx_amp duty error is above 15 ps at every corner, and the clk_b to clk skew is above 10 ps at tt and ss. The sources are the rising and falling crossings of the single-ended first stage and the converter, whose pull-up goes through one mirror and pull-down through two. The clk output duty itself is within 11 ps because clk_dist's cross-coupled stages average the two paths, but the offset between the paths reaches clk_b.

The DAC step is 3.4 mV at ff, because the resistor-fed bias current rises 1.5 times from tt to ff and the unit current divided by the pair's gm follows it. A bias that holds the pair's overdrive constant would hold the step.

vref_error_mv at ss and ff is mostly the testbench's starting condition. The .ic sets vref to the mean of the source midpoint and vdd/2, but the termination's own midpoint sits 7 mV low at ss and 11 mV high at ff (the switch resistances track differently), and vref settles with a time constant of about 140 ns against a 12 ns run. The termination midpoint shift itself is common to the data and clock pads, so vref follows it.
