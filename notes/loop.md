# Loop design notes

## Polarity hold

pd_hold keeps pd_fall in reset until pd_rise has made four updates after the detector reset is released, so that a burst that starts with Middle on a clk_b edge is steered by one polarity alone (SR-2). A detector cycle ends when up and dn are both high, so the NAND of up_r and dn_r, inverted, is the update strobe. It clocks a thermometer of four static flops whose first input is tied high. The thermometer saturates at all ones and the flops keep their state through a burst of any length. rst clears every flop, and rst_f is high while rst is high or the fourth flop is low.

| Port | Direction | Function |
|---|---|---|
| up_r, dn_r | in | pd_rise's outputs, one minimum NAND input each |
| rst | in | the detector reset, active high |
| rst_f | out | pd_fall's reset, high from rst until the fourth update of pd_rise |

Each flop is a transmission-gate master and slave with a NOR in each loop for the clear. The master follows d while the strobe is low, so the strobe only has to flip the slave.

## Loop bench

bench/loop.sp holds clk_dist, the line, pd_hold, both detectors, the pump and the sampler, connected as in rx_lane, with the deserialiser's clock and data gates as loads. The clock comes from two complementary sources through 50 ohm and an inverter each, and the data from a 50 ohm source through two CMOS inverters, whose rising and falling delays agree within 1.5 ps (tt) and 1 ps (ss). The deck first finds the control voltage at which the line takes 1 UI from in to data, by bisection with the loop parked, and starts every case there with park and the detector reset released 2.5 UI before the preamble. It then finds the arrival phase that puts middle on a clk_b rising edge, which is the detector's wrap. Each case is 4 UI of static 0, the 32-UI 1010 preamble and 48 bits of PRBS7.

| Figure | Meaning |
|---|---|
| static_offset_ps | the worse polarity's mean offset of the data transitions at out and outb (the crossing of out and outb) from the nearest Clk falling edge, over the last 18 PRBS transitions, as a magnitude, the worst of the eight arrival phases |
| phase_end_N_ps | the mean offset of the last four preamble transitions for arrival phase N, placed (N + 0.5)/8 UI after the wrap |
| hold_phase_end_ps | the same for the case with middle on a clk_b edge and rising edges 10.9 ps early and falling edges 10.9 ps late, the split of a 12 mV threshold offset at 1.1 mV/ps |
| hold_updates | pd_rise's updates that start before pd_fall leaves reset in that case |
| static_rising_ps, static_falling_ps | the mean offsets of each polarity over the eight phases |

The step limit is 5 ps with `.option method=gear chgtol=1e-16`. On the open-loop null deck (detectors and pump at a fixed line delay, tt) a 2 ps limit moved the pump's charge per UI by 0.015 mV, about 0.2 ps of phase, and the clk_b skew by 0.04 ps, at 0.45 of the 2 ps run's time. bench/loop_wake.sp adds rx_term and rx_amp fed at the pad, enables them at the wake word clock, releases park and the detector reset 20 ns later and starts the preamble after 64 UI of static 0, with a transmitter latency of 0 and 15 UI.

## Static offset

The first cut locked the sampler's inputs 77 ps late at tt in the lane, of which about 55 ps were the loop's. The loop bench and an open-loop null deck (detectors and pump against a line held at its 1 UI control voltage, the data swept across the Clk falling edge) give the parts below, all schematic.

| Part | First cut | Now | Change |
|---|---|---|---|
| sampler kickback, out against data | 29 ps late (tt, short decks) | under 0.02 ps, both edges (loop bench, tt and ss) | input buffers in sampler |
| clk_b rising against the Clk falling edge | 8.7 ps (tt), 23.6 ps (ss), null deck | -4.9, +4.1, -8.2 ps (tt, ss, ff), null deck | clk_b driver pmos m = 8 to 12 |
| detector clock chain against data chain, rising edges | -8.0 ps (tt), -17.7 ps (ss), null deck | -3.7 to -8.3 ps (tt), -9.9 to -12.8 ps (ss), loop bench | the sharper clk_b edge |
| pump, coincident 250 ps pulses alone | -0.99 mV a cycle (tt) | trimmed on the loop | up-switch turn-off pull-up 0.5 to 0.64 um long |
| pump, dump follower | dump 166 mV below vctl at 1 V (ss, DC) | 24 mV below (ss, DC) | lvt loads, wider pair |
| common lock offset, open-loop null deck, tt | +23 ps with the sampler fixed | -3.8 ps (m = 12, 0.55 um) | |

A negative chain figure means the clock chain is the slower one, which makes the loop lock data late. The null deck runs the two detectors and the pump against a line held at its 1 UI control voltage on a 1010 pattern, with the data swept across the Clk falling edge, and interpolates the phase at which vctl stops moving. It became unreliable once the pump current doubled, because vctl then moves far within one run.

### Loop bench results

Schematic, bench/loop.sp with the line then in the tree (six stages a chain, pump current two thirds of a stage's). ff was not run with this design. Offsets are in ps, positive when the data transitions come after the Clk falling edge.

| Case | Arrival (UI) tt | Preamble end tt | Rising, falling tt | vctl tt (V) | Arrival (UI) ss | Preamble end ss | Rising, falling ss | vctl ss (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.903 | -16.4 | -10.9, -16.0 | 0.721 | 0.942 | 30.9 | 14.3, 9.0 | 0.836 |
| 1 | 0.028 | -23.0 | -9.7, -13.6 | 0.760 | 0.067 | 24.7 | 16.7, 11.9 | 0.862 |
| 2 | 0.153 | -14.7 | -8.8, -12.2 | 0.795 | 0.192 | -143.2 | -34.2, -43.2 | 0.882 |
| 3 | 0.278 | -9.2 | -7.6, -10.6 | 0.832 | 0.317 | 16.5 | 24.0, 19.2 | 0.927 |
| 4 | 0.403 | -4.0 | -5.3, -8.2 | 0.876 | 0.442 | 29.8 | 33.5, 28.6 | 0.968 |
| 5 | 0.528 | 2.9 | -0.2, -3.3 | 0.932 | 0.567 | 49.2 | 52.9, 47.3 | 1.016 |
| 6 | 0.653 | 14.6 | 13.8, 10.1 | 1.008 | 0.692 | 85.4 | 89.3, 83.3 | 1.066 |
| 7 | 0.778 | 44.5 | 47.0, 42.7 | 1.107 | 0.817 | 133.3 | 137.2, 130.4 | 1.122 |
| hold | 0.841 | 7.6 | -22.7, -4.1 | 0.698 | 0.879 | 35.7 | 1.1, 18.5 | 0.823 |

static_offset_ps is 47.0 at tt and 137.2 at ss (case 7), and the phase left at the preamble's end is at worst 44.5 ps (tt) and 143.2 ps (ss). polarity_errors is 0 at both corners.

hold_updates is 4 at tt and ss, and pd_fall's reset is low at the end of the run. With middle on a clk_b edge and the 12 mV split, the preamble ends 7.6 ps (tt) and 35.7 ps (ss) from the Clk falling edge.

The lock offset still rises with the control voltage of the lock point, by about 280 ps/V at tt and 600 ps/V at ss above 0.93 V, so the phases that lock at a short delay miss the 20 ps row (above about 1 V at tt and 0.9 V at ss). The cause is not yet found. At ss the phase 0.19 UI from the wrap ends the preamble 143 ps early and is still moving after 48 PRBS bits, at vctl 0.88 V. Whether the line's floor bounds the delay there at ss has not been checked.

## pd reset path too slow
The first cut took 270 ps (tt) and 350 ps (ss) from the later of up and dn to both falling, because the iEdge pull-up was 1 um wide against four gates and the up-and-dn discharge of rmid was two 0.84 um devices in series. The pull-up was widened to 3 um and the series pair to 1.5 um.

## rUp precharge missed a clk_b edge at ss
With 1 um devices, rup charged through the iEdge and clk_b series pair at about 6 mV/ps at ss, so a clk_b edge 210 ps after middle found rup near 1 V and up never rose. Both series devices are now 2 um.

## No lvt pfet at minimum length
pfet_01v8_lvt has no model bin at l = 0.15 um (its minimum is 0.35 um), so ngspice stopped. Standard pfets are used in the detector.

## Coincident pulses moved vctl by -8 mV
With the idle pump currents dumped to the rails, the source and sink drains sat 0.25 to 0.4 V away from their steered voltage, and every event shared charge onto vctl. At about 0.1 mV/ps this was near 80 ps of static phase error. A dump node driven by a follower of vctl fixed the voltages, which left -7 mV. The rest came from a dead zone in each steering pair: the complementary gate drives crossed at mid-rail, where both switches of a pair are off (their thresholds carry body effect), so the source or sink drain collapsed and was recharged from vctl. Skewed final drivers now make the new path before breaking the old one. A coincident pair of 315 ps pulses now moves vctl by -0.01 mV (tt), 0.49 mV (ss) and -1.0 mV (ff) on the pump alone, and -0.7 mV with the detector at tt.

## Reference slots too close for the arming setup
In pdstep, the "middle after clk_b" reference put middle 150 ps after the clock edge and data as little as 120 ps after middle. Data arrived before rdn was precharged, the detector stayed armed, and up then pumped for a whole slot (175 mV). The references now sit 100 ps either side of the clock edge.

## Decision point one setup time before coincidence
The detector decided between its two outcomes with middle about 50 ps before clk_b (tt), the time iEdge and rup take to settle, so a sweep of +-20 ps about coincidence would not have reached the ambiguous region. clk_b and data now pass through four matched inverters inside pd, which moves the decision to between 0 and +10 ps at tt and keeps the up and dn delays equal.

## Replica line cannot reach 1 UI at ff
The delay line as first delivered has a maximum delay of about 600 ps at ff (vctl at 0.4 V), below 1 UI, so the master DLL cannot lock there and drives vpark to the bottom of its range. This is the line's range problem, not the loop's.

## Late up pulses near the decision point
Close to the middle and clk_b coincidence, rup is only part-charged when clk_d rises, and the up pulse starts late while iup and rup settle. At tt the up step fell from 28 mV to 20 mV over the last 4 ps before the decision, which is 28 to 33% against the clean step. The first feedback pair only pulled rup low. A pmos keeper gated by iup (fed through the iedge device, so it never fights a reset) now holds rup high once iup falls, and both feedback devices and the iup stage were widened. The late region narrowed but did not close: near the decision the error still passes 10%, and the best figure is given in the report.

## Charge-pump diode left dl_bias no headroom
With a standard 16/1 pfet as the icp diode, its 1 V threshold put icp at 0.55 V for 34 uA at tt (lower at ss and at the large currents of minimum delay), so the lvt sink in dl_bias neared triode. The diode, the mirror and the two up sources are now pfet_01v8_lvt (16/1), which keeps icp near 1.03 V at 42 uA (tt).

## Master DLL locked short of 1 UI
Fed with clk, the replica delivered a data edge every period, so the detector's reset and the rmid precharge overlapped the next middle edge, and the loop settled near 0.94 UI. A half-rate tspc_dff divider was tried next, with the detector clocked by its inverted output, but the divider's unequal rise and fall delays made the two edges 595 ps apart and the loop settled at 0.944 UI. The replica and the detector now get alternate clk edges through two matched clock-gating NAND gates, selected by a flop on clk_b. The replica input still rose 34 ps late under the line's input load, so both gate outputs were made stronger and the detector side carries an unbiased dl_stage as a matching load. The two edges are now 616 ps apart at tt.

## Master DLL acquisition is slow
All 16 parked lanes hang their loop capacitors on vpark (16 times 0.52 pF, about 8.4 pF), so the master's per-edge gain is about 0.03 with both pump pairs driven. From minimum delay the line also spends a long time where its delay hardly changes with vctl. Lock takes a few hundred nanoseconds, which is small against the training time.

## Testbench vectors lost between runs
The first pdstep cut-cycle section made its counters after a tran. ngspice keeps such vectors in that run's plot, so the next tran hid them and the run stopped with "no such variable". Every accumulator is now made at the top of the control block, before the first tran.

## Pump stretches its switch pulses unequally
The skewed final drivers that remove the dead zone keep the up switch on about 430 ps and the down switch about 340 ps for two coincident 252 ps detector pulses (tt). Coincident pulses still move vctl by only -0.68 mV (0.36 fC, about 12 ps of phase at 30 uA), but one-sided steps differ: 16.2 mV up against 20.1 mV down for equal 312 ps phase errors in pdstep at tt.

## Pump was down-heavy at lock
With two sharp coincident 250 ps pulses into the pump alone (40 uA, vctl at 0.85 V, tt), vctl fell 0.99 mV a cycle, and the lock moved about 15 ps late on the open-loop null deck. The pull-up that turns the up switch off (xupmain_r_p, xupmain_f_p, 0.42 um) was lengthened from 0.5 to 0.58 um, so the up switch stays on a little longer. A length of 0.62 um balanced the pump alone at tt (0.008 mV a cycle) but put the loop about 9 ps early, because the detector's pulses are not the bench's square pulses. The pump alone at 0.62 um still spread from +0.28 mV (ss) to -0.73 mV (ff), so the pump is trimmed on the loop, not on its own bench.

## clk_b rose late on its pmos
clk falls through an nmos and clk_b rises through a pmos, so the pmos's weakness at ss put the clk_b rising edge 8.7 ps (tt) and 23.6 ps (ss) after the Clk falling edge (null deck, schematic). The same slow edge (92 ps 20 to 80 % at tt, 119 ps at ss) slowed the first inverter of each detector's clock chain more than the data edge slowed the data chain. Stronger cross-coupling in the output stage made it worse (14 ps at tt, 32 ps at ss). The clk_b driver's pmos went from m = 8 to m = 12, which moves the skew to -4.9, +4.1 and -8.2 ps (tt, ss, ff) and sharpens the edge (68 ps at tt). m = 14 overshot to -7.3 and -10.2 ps at tt and ff.

## Calibration voided by a lost edge
The loop bench's first search for the 1 UI control voltage measured the data edge with `when`. At 0.6 V of vctl the line took more than the run's length, the measure found nothing and the bisection went the wrong way. It now reads data's level 1 UI after the input edge, which always exists.

## compose read a negative number as a subtraction
`compose shifts values 0 -20e-12 20e-12` made two values, 0 - 20e-12 and 20e-12, so two runs of the null deck used the same phase. Vectors with negative entries are now set element by element.

## Two sign-off runs of one bench collide
A second `signoff sim` of the same bench stopped because the first held its folder. Parallel corners each get their own --out folder.

## pd_hold released pd_fall at once
The first flops had their input transmission gates wired with the clock on a source terminal and the data on the gate, so the thermometer came out of reset holding ones and rst_f fell as soon as rst did (hold_updates 0 in the loop bench at tt and ss). The gates were rewired with the strobe on the gates.

## pd_hold missed short strobes at ss
With 100 ps of up and dn overlap on a bench of pd_hold alone, the ss thermometer lost two of its first four updates. The slave node flipped during the strobe, but the NOR's series pull-up raised q slowly, and once the strobe fell the slave's keeper pulled the slave back before q had turned. The strobe gates and the slave NOR were widened and the slave keeper made 1 um long. With a 150 ps overlap, shorter than the detector's reset path, pd_fall is now released just after the fourth update at ss.

## Lock offset grew with vctl
Once the line's pump current was doubled (two fingers of the starver's nmos in dl_bias), the loop bench's lock offset rose with the control voltage at which a phase locks: from -11 ps at 0.72 V to +61 ps at 1.07 V at tt, and from +13 ps at 0.84 V to +158 ps at 1.08 V at ss. Two fingers on every source and sink mirror of cp (m = 2, ratios unchanged) moved ss by only 5 ps. The cause was the dump follower. At twice its old current its standard-threshold pfet loads pulled follow_d down to about 0.14 V at ss, the input pair fell into triode, and dump stopped following vctl above about 0.85 V (166 mV low at vctl = 1 V, DC at ss). Each switch change-over then shared charge between vctl and a source or sink drain far from it. The loads are now lvt pfets 8/1 and the input pair lvt 8/0.5, which keeps dump within 18 to 31 mV of vctl from 0.8 to 1.1 V at ss and 8 to 21 mV at tt (DC, pump alone at 80 uA). The mirrors kept their second finger.
