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

The cases run with a 10 ps step limit and `.option method=gear chgtol=1e-16`, the bisection with a 20 ps limit, and the hold case stops 2 UI after the preamble, because it reads only the preamble's end and pd_hold. On case 0 at tt a 5 ps limit gave the same 1 UI control voltage (0.9586 V), a wrap 0.19 ps earlier, and a preamble end and PRBS means of both polarities within 0.45 ps of the 10 ps run. The limit bought no measurable time: case 0 took about 2.2 CPU minutes at 5 ps and a case about 2.5 at 10 ps, on a shared machine, and a corner with the eight-stage line costs about 28 CPU minutes (27 with the six-stage line at 5 ps). The step is then probably set by the simulator's error control around the edges, which has not been checked. bench/loop_wake.sp adds rx_term and rx_amp fed at the pad, enables them at the wake word clock, releases park and the detector reset 20 ns later and starts the preamble after 64 UI of static 0, with a transmitter latency of 0 and 15 UI. It keeps the 5 ps limit.

## Static offset

The first cut locked the sampler's inputs 77 ps late at tt in the lane, of which about 55 ps were the loop's. The loop bench and an open-loop null deck (detectors and pump against a line held at its 1 UI control voltage, the data swept across the Clk falling edge) give the parts below, all schematic.

| Part | First cut | Now | Change |
|---|---|---|---|
| sampler kickback, out against data | 29 ps late (tt, short decks) | under 0.02 ps, both edges (loop bench, tt and ss) | input buffers in sampler |
| clk_b rising against the Clk falling edge | 8.7 ps (tt), 23.6 ps (ss), null deck | -4.9, +4.1, -8.2 ps (tt, ss, ff), null deck | clk_b driver pmos m = 8 to 12 |
| detector clock chain against data chain, rising edges | -8.0 ps (tt), -17.7 ps (ss), null deck | -3.7 to -8.3 ps (tt), -9.9 to -12.8 ps (ss), loop bench | the sharper clk_b edge |
| pump, coincident 250 ps pulses alone | -0.99 mV a cycle (tt) | trimmed on the loop | up-switch turn-off pull-up 0.5 to 0.64 um long |
| pump, dump follower | dump 166 mV below vctl at 1 V (ss, DC) | 24 mV below (ss, DC) | lvt loads, wider pair |
| pump, up against down current at vctl 1.1 V, DC | -14.3 % (tt), -17.6 % (ss), -14.9 % (ff) | -6.0, -7.7, -5.4 % | pump at half of icp, loop cap 13 by 13 um |
| common lock offset, open-loop null deck, tt | +23 ps with the sampler fixed | -3.8 ps (m = 12, 0.55 um) | |

A negative chain figure means the clock chain is the slower one, which makes the loop lock data late. The null deck runs the two detectors and the pump against a line held at its 1 UI control voltage on a 1010 pattern, with the data swept across the Clk falling edge, and interpolates the phase at which vctl stops moving. It became unreliable once the pump current doubled, because vctl then moves far within one run.

### Loop bench results

Schematic, bench/loop.sp with the line now in the tree (eight stages a chain, vpark floor) and the pump at half of icp. Offsets are in ps, positive when the data transitions come after the Clk falling edge.

| Case | Arrival (UI) tt | Preamble end tt | Rising, falling tt | vctl tt (V) | Arrival (UI) ss | Preamble end ss | Rising, falling ss | vctl ss (V) |
|---|---|---|---|---|---|---|---|---|
| 0 | 0.872 | -36.4 | -8.6, -11.2 | 0.829 | 0.899 | 22.2 | 15.0, 11.1 | 0.895 |
| 1 | 0.997 | -24.9 | -8.1, -10.3 | 0.859 | 0.024 | -26.1 | -23.5, -21.4 | 0.927 |
| 2 | 0.122 | -15.1 | -7.4, -9.7 | 0.896 | 0.149 | -92.4 | 7.1, 4.9 | 0.968 |
| 3 | 0.247 | -7.6 | -6.2, -8.5 | 0.941 | 0.274 | 19.5 | 21.9, 17.1 | 1.019 |
| 4 | 0.372 | -3.8 | -3.5, -6.3 | 1.001 | 0.399 | 26.0 | 29.7, 24.3 | 1.096 |
| 5 | 0.497 | 0.1 | 2.3, -0.7 | 1.094 | 0.524 | 59.1 | 60.2, 53.6 | 1.222 |
| 6 | 0.622 | 23.4 | 24.6, 20.2 | 1.248 | 0.649 | 120.8 | 123.5, 116.7 | 1.317 |
| 7 | 0.747 | 84.2 | 86.0, 81.4 | 1.368 | 0.774 | 192.5 | 196.1, 188.7 | 1.388 |
| hold | 0.810 | -20.4 | | 0.828 | 0.836 | 27.0 | | 0.874 |

| Case | Arrival (UI) ff | Preamble end ff | Rising, falling ff | vctl ff (V) |
|---|---|---|---|---|
| 0 | 0.854 | -23.1 | -8.2, -12.0 | 0.743 |
| 1 | 0.979 | -13.6 | -6.8, -10.1 | 0.773 |
| 2 | 0.104 | -10.5 | -5.9, -8.9 | 0.811 |
| 3 | 0.229 | -6.9 | -5.3, -8.1 | 0.852 |
| 4 | 0.354 | -2.9 | -4.3, -7.1 | 0.904 |
| 5 | 0.479 | -2.8 | -3.0, -6.0 | 0.981 |
| 6 | 0.604 | -0.9 | 1.9, -1.4 | 1.112 |
| 7 | 0.729 | 31.1 | 33.2, 29.1 | 1.303 |
| hold | 0.792 | -30.2 | | 0.720 |

static_offset_ps is 86.0 at tt, 196.1 at ss and 33.2 at ff (case 7). The 1 UI control voltage is 0.959 V at tt, 1.080 V at ss and 0.860 V at ff. polarity_errors is 0 at every corner. hold_updates is 4 and pd_fall's reset is low at the end of the hold case. clk_b against the Clk falling edge is -4.9 ps (tt), +4.1 ps (ss) and -8.1 ps (ff) in every case, out against data stays under 0.02 ps, and the detector's chain figure moves by under 3.2 ps over the whole vctl span at every corner, so the detector and sampler paths do not depend on vctl.

Inside the line's reach the lock offset no longer climbs at tt and ff: cases 0 to 5 at tt (vctl 0.83 to 1.09 V) lie between -11.2 and +2.3 ps, and cases 0 to 6 at ff (0.74 to 1.11 V) between -12.0 and +1.9 ps. Case 7 at ff locks 33.2 ps late at 1.30 V, and the line's reach at ff has not been measured with this line. Cases 6 and 7 at tt, and 5 to 7 at ss, ask for a delay shorter than the line can give (see Line too slow for the short lock points), and the rest of the phase error stays on the data. At ss the cases inside the reach still spread from -23.5 ps (case 1) to +29.7 ps (case 4), about +12 ps of it from the detector's clock chain and +4 ps from clk_b. Case 2 at ss ends the preamble 92 ps early and locks within the PRBS.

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
Once the line's pump current was doubled (two fingers of the starver's nmos in dl_bias), the loop bench's lock offset rose with the control voltage at which a phase locks: from -11 ps at 0.72 V to +61 ps at 1.07 V at tt, and from +13 ps at 0.84 V to +158 ps at 1.08 V at ss. Two fingers on every source and sink mirror of cp (m = 2, ratios unchanged) moved ss by only 5 ps. The cause was the dump follower. At twice its old current its standard-threshold pfet loads pulled follow_d down to about 0.14 V at ss, the input pair fell into triode, and dump stopped following vctl above about 0.85 V (166 mV low at vctl = 1 V, DC at ss). Each switch change-over then shared charge between vctl and a source or sink drain far from it. The loads are now lvt pfets 8/1 and the input pair lvt 8/0.5, which keeps dump within 18 to 31 mV of vctl from 0.8 to 1.1 V at ss and 8 to 21 mV at tt (DC, pump alone at 80 uA). The mirrors kept their second finger. The lock offset still climbed with the new follower (47.0 ps at tt, 137.2 ps at ss, case 7), and the larger part of it is described under Up source out of saturation.

## Up source out of saturation
The second attempt at the static offset looked at the pump's currents. A DC sweep of cp with dl_bias (one switch held on, vctl forced, scratch deck, schematic) showed Iup falling behind Idn above about 1 V. At vctl = 1.1 V (tt) the up switch, a standard 2/0.15 pfet, dropped about 0.45 V at 146 uA, which left source_r within 0.25 V of vdd, and the lvt source fell into triode. The loop then settled where the up pulse is longer than the down pulse, with the data late. cp's own diode is now four fingers against the two of each source and of the n-side mirror, so the pump runs at half of icp and icp still follows the stage current. The loop cap went from 16 by 16 um to 13 by 13 um (about 345 fF) to hold the per-edge gain.

Up against down current, (Iup - Idn)/Idn in %, DC, dl_bias with its vpark floor at vpark = 0.8 V:

| vctl (V) | tt before | tt now | ss before | ss now | ff before | ff now |
|---|---|---|---|---|---|---|
| 0.7 | -4.3 | -5.6 | -9.0 | -11.1 | -2.0 | -2.8 |
| 0.9 | -4.4 | -5.1 | -6.4 | -7.6 | -3.6 | -3.6 |
| 1.0 | -6.7 | -5.1 | -8.5 | -6.9 | -7.2 | -4.2 |
| 1.1 | -14.3 | -6.0 | -17.6 | -7.7 | -14.9 | -5.4 |
| 1.2 | -25.8 | -9.1 | -29.6 | -11.2 | -24.9 | -8.6 |
| 1.3 | -37.3 | -16.1 | -40.3 | -18.2 | -35.1 | -15.3 |

At 1.1 V and tt the currents went from 124.9 and 145.8 uA to 73.2 and 77.9 uA. The same sweep with the earlier floor in dl_bias gave -22.3 % at 1.1 V (142.6 against 183.7 uA). The remaining 5 to 11 % is the difference in drain voltage between the diodes and the sources and sinks, and it barely moves between 0.8 and 1.1 V. Above 1.2 V the up switch still runs short of headroom at ss, and wider up and dump switches would be the next step, at the cost of the trimmed switch edges.

The per-edge gain from the loop bench's lock points (vctl against arrival phase near park, pump current from the DC sweep) is about 0.19 at tt and 0.13 at ss at 1 UI, and it falls towards zero where the line's delay curve flattens. notes/dline.md does not yet give Kdl for the eight-stage line, so g has to be checked again against the dline bench.

## Line too slow for the short lock points
With the pump fixed, the offset still climbs at the last phases, and there the line has run out of range. Its delay from in to data with vctl held (rising edges, scratch deck, schematic, vpark at the bench's 1 UI value) is:

| vctl (V) | 1.0 | 1.1 | 1.2 | 1.3 | 1.4 | 1.5 | 1.71 |
|---|---|---|---|---|---|---|---|
| tt (UI) | 0.899 | 0.779 | 0.715 | 0.682 | 0.666 | 0.657 | 0.647 |
| ss (UI) | 1.110 | 0.959 | 0.894 | 0.867 | 0.854 | 0.845 | 0.836 |

Case 7 asks for about 0.53 UI at both corners (its locked delay less its offset). Where the line cannot get that short, the loop keeps pumping into the flat end of the curve and the data stays late by the delay the line lacks: cases 6 and 7 at tt and 5 to 7 at ss. The eight-stage line's short end (0.65 UI at tt, 0.84 UI at ss) is longer than the six-stage line's (0.51 and 0.66 UI), and its 1 UI point moved up to 1.08 V at ss. These phases cannot meet the static_offset row until the line's short end reaches about 0.5 UI at every corner, which is the line's reach_low row.

## Loop bench cost not cut
A 10 ps step limit on the cases and 20 ps on the bisection left the figures within 0.45 ps of a 5 ps run but did not measurably shorten the run, and the eight-stage line added devices, so a corner still costs about 28 CPU minutes (tt, ss and ff alike) against the 10 minutes aimed for. Stopping the hold case after the preamble saved about half a case. The remaining levers are a shorter PRBS window or fewer simulated UI before the preamble, and neither has been tried.

## End-of-run vctl lost in the loop bench
The first run with a per-case stop time read vctl at a stop time made after the first tran, which that tran's plot hid, so the measure failed and the per-case vctl came out empty. The stop time is now made with the other accumulators.

## Wake bench could not start
bench/loop_wake.sp had never run: its clock sources used a start parameter that the deck did not define, and the cases woke at 2 ns, which is not a whole number of UI after the clock's start, so the wrap found by the bisection would not have held. start is now 0.5 ns and the cases wake at 3 ns.

## pdstep worse at tt with the pump at half of icp
With the pump at half of icp, bench pdstep gives step_error_pct = 27.3 % at tt and 4.85 % at ss (first cut 25.2 % and 1.43 %), with clean steps of 12.3 mV up and -15.0 mV down at coincidence at tt. The bench's stand-in for dl_bias still sinks 30 uA from icp, so the pump there now runs at 15 uA, while in the loop it carries about 50 uA at park (tt). The switch charge, which does not scale with the current, probably weighs twice as much against the step there. The stand-in should follow dl_bias's icp at park (about 100 uA at tt), which has not been tried yet.
