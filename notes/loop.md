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

bench/loop.sp holds clk_dist, the line, pd_hold, both detectors, the pump and the sampler, connected as in rx_lane, with the deserialiser's clock and data gates as loads. The clock comes from two complementary sources through 50 ohm and an inverter each, and the data from a 50 ohm source through two CMOS inverters, whose rising and falling delays agree within 1.5 ps (tt) and 1 ps (ss). vpark comes from the master DLL in the deck (see Park from the master DLL). The deck first lets the master settle with the loop parked, and starts every case from that vpark with park and the detector reset released 2.5 UI before the preamble. It then measures the line's delay at park and finds the arrival phase that puts middle on a clk_b rising edge, which is the detector's wrap. Each case is 4 UI of static 0, the 32-UI 1010 preamble and 48 bits of PRBS7.

| Figure | Meaning |
|---|---|
| static_offset_ps | the worse polarity's mean offset of the data transitions at out and outb (the crossing of out and outb) from the nearest Clk falling edge, over the last 18 PRBS transitions, as a magnitude, the worst of the eight arrival phases |
| phase_end_N_ps | the mean offset of the last four preamble transitions for arrival phase N, placed (N + 0.5)/8 UI after the wrap |
| hold_phase_end_ps | the same for the case with middle on a clk_b edge and rising edges 10.9 ps early and falling edges 10.9 ps late, the split of a 12 mV threshold offset at 1.1 mV/ps |
| hold_updates | pd_rise's updates that start before pd_fall leaves reset in that case |
| static_rising_ps, static_falling_ps | the mean offsets of each polarity over the eight phases |

The cases run with a 20 ps step limit and `.option method=gear chgtol=1e-16 reltol=2e-3 trtol=14` (notes/ci_cost.md gives the comparison behind the charge and truncation tolerances), and every case stops half a UI after the latest point that its last transition can reach from park, so the hold case, which reads only the preamble's end and pd_hold, stops after the preamble. On case 0 at tt (bisection, wrap and case, schematic) the 20 ps limit with reltol 2e-3 took 179 CPU seconds against 265 at a 10 ps limit with the default reltol, and it moved the preamble end from -36.4 to -37.0 ps and the PRBS means from -8.6 and -11.2 ps to -9.4 and -12.0 ps (rising, falling). Earlier, a 5 ps limit had given the same 1 UI control voltage (0.9586 V), a wrap 0.19 ps earlier, and figures within 0.45 ps of the 10 ps run. A corner with the eight-stage line cost about 28 CPU minutes at 10 ps. bench/loop_wake.sp adds rx_term and rx_amp fed at the pad, enables them at the wake word clock, releases park and the detector reset 20 ns later and starts the preamble after 64 UI of static 0, with a transmitter latency of 0 and 15 UI. It runs at a 10 ps limit: at 20 ps, on the pump with the pmos pair beside the dump follower, wake_settled read 10.3 ps at ss against 8.8 ps at 10 ps and 8.9 ps at 5 ps (the same deck, clean-clone run of commit 976aa47).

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

static_offset_ps is 86.0 at tt, 196.1 at ss and 33.2 at ff (case 7). The tables above come from runs at a 10 ps step limit. At the 20 ps limit with reltol 2e-3 that the bench now uses, the same benches gave 86.9, 197.9 and 36.7 ps, with every case within 4 ps of its 10 ps figure, hold_updates 4 and polarity_errors 0 at every corner. The 1 UI control voltage is 0.959 V at tt, 1.080 V at ss and 0.860 V at ff. polarity_errors is 0 at every corner. hold_updates is 4 and pd_fall's reset is low at the end of the hold case. clk_b against the Clk falling edge is -4.9 ps (tt), +4.1 ps (ss) and -8.1 ps (ff) in every case, out against data stays under 0.02 ps, and the detector's chain figure moves by under 3.2 ps over the whole vctl span at every corner, so the detector and sampler paths do not depend on vctl.

Inside the line's reach the lock offset no longer climbs at tt and ff: cases 0 to 5 at tt (vctl 0.83 to 1.09 V) lie between -11.2 and +2.3 ps, and cases 0 to 6 at ff (0.74 to 1.11 V) between -12.0 and +1.9 ps. Case 7 at ff locks 33.2 ps late at 1.30 V, and the line's reach at ff has not been measured with this line. Cases 6 and 7 at tt, and 5 to 7 at ss, ask for a delay shorter than the line can give (see Line too slow for the short lock points), and the rest of the phase error stays on the data. At ss the cases inside the reach still spread from -23.5 ps (case 1) to +29.7 ps (case 4), about +12 ps of it from the detector's clock chain and +4 ps from clk_b. Case 2 at ss ends the preamble 92 ps early and locks within the PRBS.

## Case 1 at ss drifted in the PRBS
With the line's middle buffers sized for the detector's Middle pin (notes/attempts/window_1.md), the loop bench of the CI run on commit 39136bc read static_offset 51.4 ps at ss. Case 1 (arrival 0.51 UI) ended its preamble 0.7 ps from the clock and then drifted over the PRBS to -46.3 ps (rising) and -51.4 ps (falling), with vctl at 0.807 V against park's 0.912 V. Its chain_ps read 200.4 ps, where every other case at every corner reads -1.6 to -10.5 ps, so at least one of its nine PRBS rising edges found the rising detector's data_d or clk_d edge on another cycle. The other seven cases at ss lie within 16.0 ps, and tt (11.2 ps) and ff (19.4 ps) meet the row. A copy of the bench's deck at ss that runs case 1 alone and writes its waves (build folder of that CI run, one thread) reproduced it: master settled at vpark 0.928 V (0.911 V in the CI run, which this copy did not reproduce to the letter), case 1 at -51.9 / -56.7 ps, chain_ps 200.5 ps. In its waves pd_rise's up_r pulses come every 4 UI through the preamble, that is on every second rising Middle edge, each 230 to 236 ps wide, as the re-arm limit predicts at this Dhalf (pd:spec:rearm). At the preamble's end one up_r pulse came 3 UI after the one before (21.858 ns), lasted 851 ps, so its reset waited for the next clk_b edge, and vctl rose 34 mV over it; the phase then stepped from +6 to -84 ps into the PRBS. A second kick of about 54 mV around 40 to 42 ns did not come from up_r (pd_fall's outputs were not written). The drift is therefore the detector taking a Middle edge part-way through its re-arming and resetting one clk_b edge late, not a slow loop. The stronger middle buffer moved the Middle edge at the pin 28 to 30 ps earlier at ss, which moved where in the skip pattern that race falls; the cure is the re-arming itself (pd:spec:rearm), not the buffer.

Since the loop bench starts its master in a locked master's state, with no start-up kick on vpark at the start of each case (notes/ci_cost.md), case 1 at ss reads 9.9 / 4.8 ps and static_offset is 11.9, 16.4 and 19.0 ps at tt, ss and ff (signoff sim of each corner on the tree of that change, trtol=14). That removes what set this case off, not the re-arming, which is the same detector at the same Dhalf, so another arrival can still meet the race.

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

The step was set by chgtol=1e-16, not by the limit, and the master carries two thirds of the device load. The CI cost work cut the bench to about 0.55 of its time with trtol=14, B-source clocks and data, and the master's start state (notes/ci_cost.md).

## End-of-run vctl lost in the loop bench
The first run with a per-case stop time read vctl at a stop time made after the first tran, which that tran's plot hid, so the measure failed and the per-case vctl came out empty. The stop time is now made with the other accumulators.

## Wake case

bench/loop_wake.sp puts rx_term and rx_amp in front of the loop bench's circuit and feeds the pad from a 50 ohm source. Each case runs the sequencer's shortest sleep from the end of a burst and then a wake on the sequencer's timing, at a transmitter latency of 0 and of 15 UI (the two extreme divider phases). The forwarded clock and the master DLL run throughout, since the clock driver keeps its own enable (clk_en) through sleep, and the bench's clock sources stand for clk_drv with clk_en high. The master's park voltage and the wrap are found as in the loop bench, with the lane parked and its front end on. The data then arrive 0.75 UI after the wrap, a quarter UI on the short-delay side of the lock point at park, at 0.9 Vpp with 40 ps edges and without a channel. The deck runs with a 10 ps step limit and `.option method=gear reltol=2e-3` (notes/ci_cost.md), and writes its waveforms only when the ngspice variable wake_waves is set (build/scratch/wake/wake.toml sets it through [spice] init).

The sequencer's timing is taken from rtl/sequencer.sv and rtl/tx_gear.sv on the 10 ns word clock. A sleep request in BURST gives one word clock of SLEEP when the wake request comes on the next word clock, which is the shortest sleep. Park and the detector reset rise on the first word clock of the sleep, rx_en is low for that one word clock, and park falls two word clocks after the wake, once the count has reached two. tx_gear holds tx_en low for exactly one word clock, and the half word before it is static 0. The bench drives static 0 from the case's start, so at latency 15 UI the last 7 UI of payload that would still arrive after park rises are zeros, which the front end, off by then, does not see. The release waits for the master's lock flag. Two tspc_dff flops on an ideal word clock (word_clock) synchronise master_lock, and a third, standing for the sequencer's park flop, takes the NAND of the count-two window and the synchronised flag, so park falls on the first word clock after the wake's second at which the flag sampled two word clocks earlier was high. Park and pdrst are driven from that flop through 150 ohm. The bench has no time-out. Without the flag the lane stays parked and its phase figures read 1000.

| Time in a case | Event |
|---|---|
| 0 to 3 ns | the burst's end: front end and line on, park low, detectors in reset, pad driven to static 0, vctl at one end of the locked range |
| 3 ns, the sleep's word clock | park rises, front end and line off, and at latency 0 tx_en falls |
| wake + latency - 10 ns | tx_en falls, so the pad is undriven |
| 13 ns, the wake's word clock | front end and line on |
| wake + latency | tx_en rises and 64 UI of static 0 begin |
| 33 ns, or a later word clock | park and the detector reset fall, if the synchronised flag is high |
| wake + latency + 64 UI | the 32-UI preamble |

The driver is the pattern through 50 ohm scaled by tx_en, so a low tx_en leaves the pad to rx_term alone. vctl starts 0.2 V above vpark at latency 0 and 0.14 V below it at latency 15 UI, the ends of the locked range that bench mdll_repark uses, so the park follower's slew is covered in both directions over the three word clocks of park. The detectors start in reset, so the operating point makes no update. The master starts in a locked master's state, its counter, detector and lock flag's flops included, since it has run locked through the burst. The sleep adds exactly its one word clock of simulated time to each case.

| Figure | Meaning |
|---|---|
| wake_phase_end_0ui_ps, wake_phase_end_15ui_ps | mean offset of the last four preamble transitions at out and outb from the nearest Clk falling edge, 1000 when a crossing is missing |
| wake_phase_end_worst_ps | the larger magnitude of the two, 1000 on a missing crossing or a polarity error |
| missing_crossings | preamble crossings of out and outb not found after the release, both latencies |
| polarity_errors | crossings 29 to 32 whose direction is wrong, as a lost or extra edge would make them, both latencies |
| wake_hold_updates_0ui, wake_hold_updates_15ui | pd_rise's updates that start before pd_fall leaves reset |
| wake_first_edges_0ui_ps, wake_first_edges_15ui_ps | the largest difference of rx_amp's delay on preamble edges 1 to 4 from its delay on edges 29 to 32, 1000 when an amplifier edge is missing |
| wake_release_late_0ui_ns, wake_release_late_15ui_ns | park's fall after the sequencer's own release time (two word clocks after the wake), about 10 ns for each word clock that the flag held it back, and the run's end when park never falls |
| wake_master_park_0ui_ui, wake_master_park_15ui_ui | the largest distance of the master's replica delay (start to data) from 1.5 UI over the four updates launched in the word clock before the release, 1 UI when there is no release or a data edge is missing |
| wake_master_park_before_0ui_ui, wake_master_park_before_15ui_ui | the same distance at the case's first update, launched before the sleep |
| wake_master_shift_0ui_ui, wake_master_shift_15ui_ui | the move of the master's mean delay over those four updates from the first update |
| wake_master_lock_0ui, wake_master_lock_15ui | 1 when master_lock is high at the release |
| wake_vctl_release_0ui_mv, wake_vctl_release_15ui_mv | vctl's distance from vpark at the release |
| wake_master_park_worst_ui, wake_master_shift_worst_ui, wake_master_lock | the worse of the two latencies (the flag 1 only when both are 1) |

### Results with the sleep

Schematic blocks with the extracted detector, `signoff sim signoff/lane.toml wake --corner C` on commit bc42dff. The runs before the sleep are of commit f15d7a2, the deck before it. Offsets in ps are positive when the data transitions come after the Clk falling edge.

| Figure | tt | ss | ff |
|---|---|---|---|
| vpark_v (V), master_pieces | 0.826, 3 | 0.911, 4 | 0.743, 3 |
| park_delay_ui (amplifier output to data) | 1.419 | 1.407 | 1.425 |
| wake_release_late_ns, 0 and 15 UI | 0.08, 0.08 | 0.10, 0.10 | 0.07, 0.07 |
| wake_master_park_before_ui, first update | 0.076 | 0.087 | 0.067 |
| wake_master_park_ui, 0 and 15 UI (row wake_master_park: at most 0.03) | 0.059, 0.061 | 0.084, 0.085 | 0.042, 0.043 |
| wake_master_shift_ui, 0 and 15 UI (row wake_master_shift: at most 0.03) | 0.018, 0.015 | 0.004, 0.003 | 0.026, 0.024 |
| wake_master_lock (row: 1) | 1 | 1 | 1 |
| wake_vctl_release_mv, 0 and 15 UI | 3.4, 3.8 | 56.5, 11.5 | 1.9, 10.0 |
| wake_phase_end_ps, 0 and 15 UI | 3.84, 1.55 | 9.84, 15.33 | -7.49, -9.25 |
| wake_phase_end_worst_ps (row wake_relock: at most 93.75) | 3.84 | 15.33 | 9.25 |
| wake_first_edges_ps, 0 and 15 UI (row wake_settled: at most 10 at 0 UI) | 3.86, 4.27 | 8.84, 8.91 | 5.73, 6.15 |
| wake_hold_updates, 0 and 15 UI (row wake_hold: exactly 4 at 15 UI) | 4, 4 | 4, 4 | 4, 4 |
| missing_crossings, polarity_errors (rows wake_crossings, wake_polarity: 0) | 0, 0 | 0, 0 | 0, 0 |
| vpark_drift_mv, vpark_excursion_mv | 1.03, 3.51 | 0.69, 2.22 | 1.77, 4.00 |
| before the sleep: wake_relock, wake_settled (ps), wake_hold | 6.69, 3.97, 4 | 16.06, 8.86, 4 | 5.79, 5.91, 4 |
| CPU minutes, the deck before the sleep and this one side by side | 3.38, 3.74 | 3.85, 4.54 | 3.40, 3.89 |

The three rows that the deck had are met at every corner, within 3.5 ps of the deck without the sleep, and the wake after the sleep locks as the wake from park did. Every new row but wake_master_park is met. The master's lock flag stays high through the sleep, and the release comes on the sequencer's own word clock at every corner (0.07 to 0.10 ns is the park flop's delay).

wake_master_park misses because of where the master settles on this bench's clocks, not because of the sleep. Before the sleep the master's replica already sits 0.076 UI (tt), 0.087 UI (ss) and 0.067 UI (ff) short of 1.5 UI. In a scratch copy at tt its reference edge came 1.449 UI after its launch, because clk_dist here is driven by the stand-in inverters and carries the deserialiser's 20 flop clock inputs on clk, so the launch on clk lags the reference on clk_b. Bench mdll on equal clocks reads 0.0004 to 0.016 UI. The sleep moves the master by 0.003 to 0.026 UI, towards 1.5 UI at both ends of vctl, so the park follower's slew does not set it. In a scratch copy at tt (latency 0) vpark rose by 1.7 mV within 1 ns of the sleep's word clock, where park rises and the line turns off, and fell by 1.3 mV within 0.6 ns of the wake's, where only the line turns on, with the master partly correcting in between. That points to dl_bias, whose floor device has its gate on vpark, and it was not separated further. Sixteen lanes that sleep together would put sixteen times that charge on vpark. bench mdll_repark parks fifteen lanes at once and holds its own row on it.

From the top of the locked range the park follower brings vctl to within 3.4 mV (tt) and 1.9 mV (ff) of vpark by the release, but at ss it leaves 56 mV after 30 ns, and 11 mV from the bottom. The loop then starts its preamble that far from park, which costs nothing at this arrival (wake_relock 9.8 ps at latency 0). Other arrivals were not run after a sleep.

The sleep adds its one word clock to each case, 20 ns of the deck's 224 ns of simulated time at tt, and 10 to 18 % of its CPU time (12.2 against 10.6 CPU minutes over the three corners), because the cases run at a 10 ps step limit and the master's settling at 20 ps. The side-by-side runs shared the machine with other simulations, so the minutes compare only with each other.

Two scratch copies of the tt case at latency 0 (commit 4eee0b3, whose tt figures this deck repeats) checked the release logic. With the synchroniser's input held low until 20 ns, park fell at 43 ns (wake_release_late 10.08 ns) and the phase and first-edge figures moved by 0.5 ps or less. With it held low throughout, park never fell, and the deck printed wake_master_lock 0, wake_master_park 1 UI, 32 missing crossings, no hold updates and wake_phase_end 1000, with no failed measure.

| Failure | Cause | Fix |
|---|---|---|
| wake_master_park reads 0.043 to 0.085 UI against 0.03 | the master settles 0.067 to 0.087 UI short of 1.5 UI on this bench's clocks before any sleep | not fixed, on signoff/pending, with wake_master_shift as the sleep's own share |
| at ss the master's lock flag fell 3 ns into every case, so the release came one word clock late (43 ns, commit 4eee0b3) | the master's counter and no-edge flops started with q set but not their internal qb, so at ss stuck and the counter flipped at the start, and a spurious reference clocked the flag's window flop before any replica edge | their qb nodes are set as well, and the flag stays high. bench/loop.sp and flows/lane.tcl start their masters with the same q-only lines and were not checked |
| at ss vctl is still 56 mV from vpark at the release after a sleep from the top of the locked range | the park follower's slew at ss cold | not fixed, the relock row is met |
| a scratch copy of the deck lost the master's first update, whose no-edge reset lifted vpark by 190 mV and cleared the flag until 30 ns | the copy ran without the ngspice start-up file that signoff writes (ngbehavior=hsa among others) | scratch copies run with SPICE_USERINIT_DIR set to a signoff run's spice folder, and then give the signoff figures |

### Results before the sleep

Schematic, the deck before the sleep was added, as it then stood in signoff/lane.toml as bench `wake` (run from a scratch configuration of the same corners, `signoff sim ... wake --corner C`), with rx_term's ESD diodes at rs_int = 0. CPU time is for the whole run on a shared machine with six to eight other simulations running.

| Figure | tt | ss | ff |
|---|---|---|---|
| vpark_v (V) | 0.954 | 1.080 | 0.860 |
| wake_phase_end_0ui_ps | -0.57 | 56.70 | -3.53 |
| wake_phase_end_15ui_ps | -0.57 | 56.70 | -3.55 |
| wake_phase_end_worst_ps | 0.57 | 56.70 | 3.55 |
| missing_crossings | 0 | 0 | 0 |
| polarity_errors | 0 | 0 | 0 |
| wake_hold_updates (0, 15 UI) | 4, 4 | 4, 4 | 4, 4 |
| wake_first_edges_ps (0, 15 UI) | 3.89, 4.26 | 8.91, 8.91 | 5.81, 6.05 |
| rising, falling offsets at the preamble's end (ps) | 34.7, -35.8 | 113.1, 0.3 | 17.4, -24.5 |
| vctl at the release, at the end (V) | 0.947, 1.103 | 1.068, 1.210 | 0.860, 1.006 |
| CPU minutes | 9.5 | 9.3 | 9.8 |

The two latencies give the same figures within 0.02 ps, because the loop sits idle on the static 0: vctl moves by under 0.5 mV between the release and the preamble, and no amplifier edge comes before the preamble. pd_fall leaves reset 0.43 ns (tt), 0.53 ns (ss) and 0.36 ns (ff) after pd_rise's fourth update starts, and before its fifth. The amplifier's first edges come within 9 ps of its settled delay at every corner. At tt and ff the preamble ends within 4 ps of the Clk falling edge, next to the loop bench's cases 5 and 6 (0.1 and 23.4 ps at tt, -2.8 and -0.9 ps at ff). At ss this arrival asks for about 0.75 UI, below the line's shortest delay there (0.84 UI), and vctl was still climbing at 1.21 V when the preamble ended. The 56.7 ps are the line's reach (see Line too slow for the short lock points) and sit next to the loop bench's case 5 at ss (59.1 ps).

A scratch copy with the data 0.25 UI after the wrap (schematic, present rx_term), a quarter UI on the long-delay side and inside the line's reach at every corner (build/scratch/wake/loop_wake_early.sp), ended the preamble at -22.9 ps (tt), 8.9 ps (ss) and -18.3 ps (ff) at both latencies, with four hold updates and no missing crossing or polarity error.

rx_amp's rising delay is 67 ps (tt), 106 ps (ss) and 39 ps (ff) longer than its falling delay on this deck's pad, so the rising transitions end the preamble late and the falling ones early. The line adds 3 to 7 ps. The front-end bench drives 0.45 Vpp with 410 ps edges and reads 0.7 to 1.7 ps there. On a scratch deck of rx_term and rx_amp alone with a light load (tt, before the ESD change), the split was 33 ps at 0.9 Vpp and 13 ps at 0.45 Vpp, and the first stage's tail node fell to about 6 mV while the pad was low. The wake figures average two rising and two falling transitions, so the split does not reach them, but it is well over the front end's 30 ps share wherever the pad swings this far. It is not fixed.

The line's out and outb both stay high for 4 to 7 ns after enable while its bias comes up. At ff with the 15 UI latency the amplifier's output goes high on the undriven pad, which sits a few millivolts above vref, and falls when the static 0 arrives. Both end before the release, so pd_hold never sees them.

At tt (schematic), a 10 ps step limit with 20 ps in the bisection (loop.sp's earlier setting) moved wake_phase_end from -0.57 to 0.05 ps and vpark_v by one bisection step (0.9539 to 0.9586 V), and kept the other figures within 0.6 ps. It wrote 13 % fewer time points but saved no measurable time (8.7 and 10.0 CPU minutes in two runs, against 9.5 at 5 ps), because chgtol=1e-16 rather than the limit set the step. With the default chgtol the limit sets it; the deck ran at 20 ps with reltol 2e-3 after the CI cost work (notes/ci_cost.md) and at 10 ps since the first-edge figure at ss read 1.5 ps high there.

| Failure | Cause | Fix |
|---|---|---|
| the deck never started | its clock sources used a start parameter that the deck did not define, and the cases woke at 2 ns, which is not a whole number of UI after the clock's start, so the wrap found by the bisection would not have held | start is 0.5 ns and the cases wake at 3 ns |
| a lost preamble crossing would have voided the run instead of printing a failing figure | the check for it relied on a failed cross= measure keeping its old value, and signoff voids a run on any failed measure that other lines use | the crossings of out and outb after the release, and of the amplifier's output after the preamble's start, are counted on the vectors first, the measures run only when all 32 are there, and a figure that cannot be measured prints 1000 |
| pd_hold's release and the front end's settling could not be read | neither up_r, dn_r, pdrst_f nor en was saved | they are saved, and wake_hold_updates and wake_first_edges are printed |

The first runs at each corner, made before rx_term's ESD diodes were changed to rs_int = 0, gave the same figures within 0.08 ps (wake_phase_end_worst_ps 0.49 at tt, 56.66 at ss and 3.50 at ff) and took 14.6 to 14.9 CPU minutes a corner.

## Park from the master DLL

The loop and wake benches take vpark from master_dll, connected as in rx_lane: clocked by clk and clk_b from clk_dist, with its reset held low through 1 kohm and its lock output unloaded. No bench source drives vpark. Each deck first runs the master with the loop parked in pieces of 20 ns (`.ic v(vpark)`), the first from vdd and each later one from the last one's final vpark, until a piece ends (the mean of vpark over its last 5 ns) within 2 mV of the vpark it started from. When two pieces in a row move vpark the same way by a shrinking amount, the next one starts at the limit of that geometric series. If twelve pieces do not settle it, every phase figure prints 1000. Every case then starts from that vpark with the master running, as the lane deck starts from its master-alone run. The master's own lock from reset is bench mdll's.

The arrival phases follow the park point. The wrap is measured at the master's vpark, and the eight phases sit (N + 0.5)/8 UI after it, so their lock points cover park plus and minus half a UI whatever delay the master locks to. The stop times follow the line's delay at park (from in to data, measured in the wrap run): the cases stop 85 UI plus that delay after the start, the hold case 37 UI plus that delay, and the wake cases 97 UI plus that delay and the latency after the wake. A park at 1.5 UI therefore adds half a UI to each case.

| Figure | Meaning |
|---|---|
| vpark_v | the master's settled park voltage |
| master_pieces | pieces of 20 ns run before it settled |
| park_delay_ui | the line's delay from in (loop) or the amplifier's output (wake) to data at park |
| vpark_drift_mv | the largest change of vpark from the settled value at the end of a case |
| vpark_excursion_mv | the largest change of vpark from the settled value anywhere in a case |

### Results with the master

Schematic line, pump and master, extracted detector, with the master DLL as it stands and a lock port added unconnected. `signoff sim signoff/lane.toml loop --corner C` and `... wake --corner C`. CPU minutes are for the whole run with up to seven other simulations on the machine. At tt both benches ran before the settling rule above, with the first piece from vdd/2 and two windows of one piece compared. They settled at 0.978 V (loop) and 0.977 V (wake) in two pieces.

Loop bench, offsets in ps, positive when the data transitions come after the Clk falling edge:

| Figure | tt | ss | ff |
|---|---|---|---|
| vpark_v (V) | 0.978 | 1.115 | 0.870 |
| master_pieces | 2 | 6 | 3 |
| park_delay_ui | 0.958 | 0.971 | 0.901 |
| static_offset_ps (row: at most 20) | 18.6 (case 7) | 99.8 (case 6) | 27.8 (case 7) |
| static_rising_ps, static_falling_ps | -8.4, -11.1 | 23.7, 18.2 | -4.5, -7.9 |
| phase_end_worst_ps | 36.4 | 95.2 | 55.4 |
| hold_updates | 4 | 4 | 4 |
| polarity_errors | 0 | 0 | 0 |
| vpark_drift_mv | 1.2 | 1.1 | 18.8 |
| vpark_excursion_mv | not printed | 14.7 | 365 |
| CPU minutes | 22.5 | 21.0 | 20.7 |

| Case | tt: end; rising, falling; vctl | ss: end; rising, falling; vctl | ff: end; rising, falling; vctl |
|---|---|---|---|
| 0 | -0.9; -16.2, -18.4; 0.819 V | 17.7; 5.8, 1.3; 0.874 V | -55.4; -13.3, -17.9; 0.743 V |
| 1 | -36.4; -14.6, -17.0; 0.852 V | 8.7; 7.2, 3.6; 0.907 V | -6.4; -12.8, -16.7; 0.775 V |
| 2 | -27.8; -12.9, -15.2; 0.888 V | 1.7; 9.7, 5.5; 0.948 V | 11.1; -11.5, -14.5; 0.810 V |
| 3 | -17.1; -11.0, -13.2; 0.933 V | 0.5; 12.6, 8.0; 1.000 V | 22.5; -9.8, -12.5; 0.851 V |
| 4 | -8.8; -7.7, -10.4; 0.992 V | 11.7; 18.0, 12.4; 1.079 V | 14.0; -7.9, -10.6; 0.904 V |
| 5 | -4.3; -2.8, -5.5; 1.086 V | 33.8; 32.0, 22.3; 1.445 V | -1.2; -6.3, -8.9; 0.984 V |
| 6 | 12.0; 13.9, 9.7; 1.262 V | 95.2; 99.8, 91.7; 1.478 V | -5.7; -2.4, -5.3; 1.125 V |
| 7 | 9.2; -16.0, -18.6; 0.791 V | 19.6; 4.5, 0.7; 0.840 V | 25.8; 27.8, 23.5; 1.365 V |
| hold | -0.8; 0.812 V | 19.8; 0.849 V | -30.0; 0.673 V |

The present master parks the line short of 1 UI (0.90 to 0.97 UI), so the window of lock points and the short-end misses stay where the bisection for 1 UI put them. static_offset_ps meets its row at tt and misses it at ss and ff, where the worst phase asks for a delay shorter than the line gives (vctl at 1.45 to 1.48 V at ss, 1.37 V at ff), as described under Line too slow for the short lock points. At tt and ss case 7 now locks on the long side of park (vctl 0.79 and 0.84 V), next to case 0, where the earlier runs recorded above locked it at the short end. At ff the preamble's end spreads from -55 to +26 ps, because vpark's start-up excursion reaches 365 mV there (see the failures below).

Wake bench:

| Figure | tt | ss | ff |
|---|---|---|---|
| vpark_v (V) | 0.977 | 1.114 | 0.874 |
| master_pieces | 2 | 6 | 3 |
| park_delay_ui (amplifier output to data) | 0.956 | 0.967 | 0.968 |
| wake_phase_end_0ui_ps, wake_phase_end_15ui_ps | -6.28, -6.27 | 40.30, 40.33 | -7.33, -7.41 |
| wake_phase_end_worst_ps (row: at most 93.75) | 6.28 | 40.33 | 7.41 |
| wake_first_edges_ps, 0 and 15 UI (row: at most 10 at 0 UI) | 3.81, 4.20 | 9.01, 9.01 | 5.92, 6.30 |
| wake_hold_updates, 0 and 15 UI (row: exactly 4 at 15 UI) | 4, 4 | 4, 4 | 4, 4 |
| rising, falling at the preamble's end, 0 UI (ps) | 29.1, -41.7 | 97.1, -16.5 | 13.6, -28.3 |
| missing_crossings, polarity_errors | 0, 0 | 0, 0 | 0, 0 |
| vpark_drift_mv | 1.6 | 2.1 | 8.5 |
| vpark_excursion_mv | not printed | 19.2 | 18.4 |
| CPU minutes | 11.4 | 13.1 | 11.3 |

The three wake rows are met at every corner. At ss the preamble ends 40 ps late, against 56.7 ps in the earlier run with the bisection's park (1.080 V for 1 UI). The master parks the line at 1.114 V (0.97 UI). The release at 23 ns comes after the master's start-up excursion, so the wake cases see at most 19 mV of it.

The master costs about 250 kit devices on top of the loop's 380, and its settling costs two to six pieces of 20 ns against the eight bisection runs of 4.5 ns that it replaces. The loop bench took 20.7 to 22.5 CPU minutes a corner against about 16 before (13.4 to 21.1 at the crossed corners), and the wake bench 11.3 to 13.1 against 9.3 to 9.8. Over three corners that adds about 25 CPU minutes to CI, most of it the master's devices in every case.

### Failures met

| Failure | Cause | Fix |
|---|---|---|
| the first loop run would have been voided | the stop time followed the park delay and fell between picoseconds, and a find of vctl at the stop time failed as out of the interval | stop times are whole picoseconds and end values are read 2 ps before the stop |
| from vdd/2 at ss the master never moved (0.855 V, replica at 2.56 UI), and the settling test passed on the idle vpark | the present master does not pull a replica that long back, which was not examined further (DR-19's edge stream is meant for swallowed edges) | the first piece starts at vdd, where the master starts from reset |
| at ff eight pieces did not settle, although every piece ended at 0.8698 V within 0.1 mV | every run opens with a runt start pulse from the master's gating (its divider starts from the operating point), the replica swallows it, and the detector holds up for about 1.3 ns, which lifts vpark by up to 250 mV for 12 ns in a piece and by 365 mV in a loop case | the settling test compares a piece's end with its start, and vpark_excursion_mv prints the excursion in every case |
| at ss the pieces from vdd ended at 1.419, 1.289, 1.210, 1.160 and 1.133 V, too slow to settle in eight | the master closes only about 40 % of its error in 20 ns at ss, and the parked lane's vctl capacitor hangs on vpark through the park switch | the next piece starts at the geometric limit of two shrinking moves, and up to twelve pieces run |

The excursion also opens every case, so at ff vpark is far from park during the first half of the preamble. The lane was released at 1.4 ns and its vctl is on the loop by then, but dl_bias's floor sees vpark, so the preamble's end and the hold case carry some of it, while the PRBS means come after vpark has returned. The same runt opens every run of the lane deck, which starts the master from an operating point in the same way. It is not fixed.

## Re-arming at the 1.5 UI park

Each detector sees a Middle edge every 2 UI at the soonest (the preamble), and it must be armed again between two of them. The data edge comes Dhalf after Middle, up or dn rises one detector latency after the later of data and clk_b, the reset takes both low, and rmid must then charge through the precharge stack (rst, up or dn, Middle) before the next Middle edge. With park at 1.5 UI, Dhalf in the loop bench runs from 205 ps (case 4) to 364 ps (case 7) at ss, where it was about 0.37 UI (230 ps) with park at 1 UI. At ss, -40 C, a data edge took 735 ps to bring both outputs low again: 265 ps in the four input inverters, 195 ps to the output and 232 ps in the reset path. That left about 300 ps for the precharge, and rmid reached only 0.6 to 0.9 V (vdd 1.71 V) on every second Middle edge of the preamble. A half-charged rmid lets iedge fall slowly and the detector arms nanoseconds late. In the PRBS it then fired up on a clk_b edge and held it until the next data edge, up to 3 ns of one-sided pump current, which moved vctl by 180 mV and the data by up to 300 ps (loop bench cases 4 to 6 at ss, static_offset 135.1 ps, read from scratch runs of single cases with the detector's inner nodes saved).

bench/pd_rearm.sp (bench rearm of signoff/pd.toml) drives the drawn detector with Middle every 2 UI, data Dhalf later through the line's buffer sizes and clk_b with data, as in lock. It prints rearm_dhalf_ps, the largest Dhalf at which rmid stands at 90 % of vdd just before Middle edges 3 to 5, between 25 ps steps from 150 ps. The row asks for 375 ps (0.6 UI), above the 364 ps of case 7.

Precharge and output sizes tried on a scratch form of the same bench (middle and data through 2/1 um inverters, stronger than the line's, so the margins read high), ss:

| Change against the first cut | rmid at 300 ps / 350 ps of Dhalf (fraction of vdd) | reset_ps | up delay in pd_reset (ps) |
|---|---|---|---|
| first cut (stack 3 um, output pmos 1.5 um) | 0.53 / 0.38 | 232.9 | 529 |
| stack 6 um | 0.87 / 0.45 | | |
| stack 6 um, output pmos 3 um | 1.00 / 0.92 | 244.1 | 575 |
| stack 6 um but Middle's device 3 um, output pmos 3 um | 0.92 / 0.79 | | |
| stack 8 um, Middle's 6 um, output pmos 4 um, reset nmos 8 um | 1.00 / 0.95 | 235.7 | 605 |
| stack 8 um, Middle's 3 um, output pmos 4 um, reset nmos 8 um | 0.93 / 0.81 | 224.9 | 506 |
| stack 8 um, Middle's 4 um, output pmos 4 um, reset nmos 8 um (kept) | 0.98 / 0.89 | 226.5 | 520 |

Middle's own precharge device sets the decision point as well: its gate hangs on the line's small middle buffer, so at 6 um the arming slowed and pd_reset's up delay (clk_b 100 ps after Middle) rose from 529 to 605 ps, and at 8 um up never fired there. At 4 um the delay stays at 520 ps. A keeper latch on rmid (minimum inverter and keepers) was also tried and slowed the precharge (0.79 of vdd at 250 ps), so it was dropped.

With the kept sizes, the bench reads rearm_dhalf_ps 339.6 at ss and 500 (every step) at tt and ff, against 152 at ss for the first cut. pdstep moved its decision points by 9 ps further before coincidence (-65.5 and -62.5 ps at tt, -58.5 and -81.5 at ss, -54.5 and -49.5 at ff), pd_coincidence stays at 1.2, 0.5 and 1.2 %, and reset_path at ss reads 226.5 ps. In a single-case scratch run at ss, case 4 now re-arms on every Middle edge and its PRBS offsets stay within +1 to +11 ps, where it had moved to -131 ps. Case 7 still misses every second Middle edge, cleanly (rmid under 0.35 V), so it locks with half the updates and has not settled when the preamble ends. The whole loop bench on these sizes, with out and data matched as below, reads static_offset 13.0, 17.6 and 25.3 ps at tt, ss and ff, and 11.9, 20.5 and 24.7 ps in the CI run on commit 96915f9 with the mended master DLL (notes/attempts/static_offset_5.md).

A detector variant whose rmid precharge opens on an inverter of iedge instead of on up and dn, two reset stages sooner, with lvt devices in the loops of rup and rdn, read rearm_dhalf_ps 405.6 ps at ss and reset_path 224.9 ps there. The loop bench at ss on it (`signoff sim signoff/lane.toml loop --corner ss`, extracted) read static_offset 119.9 ps: cases 0 to 6 locked within 1 to 14 ps and pd_hold counted its four updates, but case 7, the longest lock point, ended the preamble at -50 ps with vctl at 0.736 V and PRBS offsets of -110 and -120 ps, with the detector's data_d 482 ps ahead of clk_d instead of about 10, so it had taken a clk_b edge one UI away. Which change does it was not separated, and the variant is not in the tree.

The loop bench at ss with the schematic detector (a copy of signoff/lane.toml without pd's layout, on the sources of commit 4fb6d9b, so with the earlier clk_dist) reads static_offset 20.68 ps for the detector in the tree, 20.70 ps for the whole variant and 20.06 ps with only its lvt devices, and case 7 locks within 7.1 ps on both polarities in all three. The variant's case 7 failure therefore comes from its extracted layout (the new precharge column and its wiring), not from its schematic; the run with the earlier precharge alone did not finish before this was written.

## Data led by out with the drawn detector

The loop bench's out_minus_data read -7 to -9 ps at every corner once the detector was the extracted one, where the schematic had given under 0.02 ps. The detector's data pin carries 0.49 fF of wiring to the rails and 0.34 fF over its first inverter's output, which the sampler's copy of that inverter does not see. The same load as a wire estimate on the sampler's inputs matched the two, but the model bench's sampler step then failed at ss (falling data 42 ps before the clk edge was not taken), and without the coupling part it widened the sampler's polarity split at ss from 23 to 31 ps. The line's data and datab inverters are now 1.3 times the width of out's instead, which brought out less data to +0.9 ps at tt (case 4, scratch run) and left the sampler alone.

## pdstep worse at tt with the pump at half of icp
With the pump at half of icp, bench pdstep gives step_error_pct = 27.3 % at tt and 4.85 % at ss (first cut 25.2 % and 1.43 %), with clean steps of 12.3 mV up and -15.0 mV down at coincidence at tt. The bench's stand-in for dl_bias still sinks 30 uA from icp, so the pump there now runs at 15 uA, while in the loop it carries about 50 uA at park (tt). The switch charge, which does not scale with the current, probably weighs twice as much against the step there. The stand-in has since been replaced by dl_bias at park (notes/pdstep.md).

## Crossed corners

Benches pdstep, mdll and loop, schematic, run once outside CI with `signoff sim flows/crossed.toml BENCH --corner C`.

### Detector and pump step

Bench pdstep. The decision point is the Middle offset from the clk_b edge at which the test step turns from an up step to a down step. It lies between two sweep points 1 ps apart and is given as their mean. Both polarities turned at the same point wherever the sweep found it. A run took 6.1 to 6.7 CPU minutes.

| Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Row |
|---|---|---|---|---|---|---|---|
| step_error_pct | 39.4 | 36.1 | 20.9 | 26.9 | 5.54 | 20.8 | at most 10 |
| decision point (ps) | -12.5 | -17.5 | -19.5 | -18.5 | before -20 | -13.5 | |
| clean up and down steps at coincidence (mV) | 10.98, -11.61 | 13.90, -17.17 | 13.41, -16.21 | 10.97, -13.46 | 13.44, -13.84 | 10.88, -13.02 | |
| last up step before the decision (mV) | 6.56 | 8.37 | 9.90 | 7.54 | | 8.21 | |
| cut_cycle_step_mv | 0.09 | 0.10 | 1.29 | 0.18 | 0.22 | 0.74 | |

step_error_pct misses its row at five of the six crossings. In each of them the worst point is the last up step before the decision, which comes out 20 to 39 % short of the clean up step, as described under Late up pulses near the decision point. At ss_rc_low every step of the sweep is a down step, so the decision lies before -20 ps and the sweep never reaches the late up pulses. Its 5.54 % is then the down steps against the clean down step and says nothing about the decision region. At ff_cold the decision point sits 0.5 ps inside the sweep's end. tt_rc_high is close to tt (26.9 against 27.3 %), and the stand-in for dl_bias in this bench still sinks a fixed 30 uA (see pdstep worse at tt with the pump at half of icp), so these figures are not taken at the loop's own pump current. Not fixed.

### Master DLL

Bench mdll, 400 ns from minimum delay. The bench prints lock_time_ns = 1e6 when the replica does not settle within 0.05 UI of 1 UI. The settling time below is read from the bench's own edge measures in its log, as the time after which the replica's delay stays within 0.01 UI of its final value, the bench's own rule for lock_time_ns. A run took 6.6 to 7.4 CPU minutes.

| Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| mdll_delay_ui | 0.942 | 0.936 | 0.944 | 0.924 | 0.932 | 0.951 |
| lock_time_ns (bench) | 1e6 | 1e6 | 1e6 | 1e6 | 1e6 | 311 |
| settling time (ns, from the log) | 305 | 311 | 197 | 353 | 339 | 311 |
| vpark_v | 1.134 | 0.902 | 0.926 | 0.978 | 1.115 | 0.872 |

The replica settles 0.049 to 0.077 UI short of 1 UI at every crossing. Only ff_rc_high (0.951 UI) comes within the bench's 0.05 UI, so the bench reports no lock at the other five. This is the master loop's static offset (see Master DLL locked short of 1 UI), which the lane runs show as 0.05 to 0.06 UI at tt, ss and ff. It is largest at tt_rc_high (0.924 UI) and ss_rc_low (0.932 UI). Every replica still settled within the 400 ns run, and none stalled. Not fixed.

### Loop bench

Bench loop, with minutes = 60 in flows/crossed.toml. The deck ran as it stands in the tree, with a 20 ps step limit and reltol 2e-3 (see Loop bench), while the tt, ss and ff figures above came from a 10 ps limit. A corner took 13.4 to 21.1 CPU minutes. Offsets are in ps, positive when the data transitions come after the Clk falling edge. Each cell gives the preamble end, then the rising and falling PRBS means, then vctl at the end of the case.

| Case | ss_hot | ff_hot_low | ff_cold |
|---|---|---|---|
| 0 | -52.1; -4.9, -11.6; 0.798 V | -39.7; -10.8, -15.0; 0.752 V | 13.2; 1.0, 1.1; 0.826 V |
| 1 | -47.9; -4.4, -11.2; 0.851 V | -28.7; -10.0, -13.6; 0.786 V | 4.3; 0.1, 0.8; 0.849 V |
| 2 | -8.2; 4.6, -3.0; 0.914 V | -17.9; -9.3, -13.2; 0.825 V | 1.3; -0.8, 0.1; 0.881 V |
| 3 | 7.2; 8.5, 0.2; 0.996 V | -9.9; -8.3, -12.1; 0.872 V | -0.8; -1.6, -0.3; 0.913 V |
| 4 | 21.6; 25.0, 16.2; 1.115 V | -6.1; -5.8, -10.0; 0.935 V | -1.5; -1.4, -0.5; 0.952 V |
| 5 | 70.9; 75.2, 65.9; 1.219 V | -1.9; 0.6, -3.2; 1.028 V | -1.0; -1.7, -0.7; 1.009 V |
| 6 | 136.3; 141.4, 132.0; 1.295 V | 22.2; 24.7, 20.1; 1.162 V | 2.5; 1.6, 2.3; 1.096 V |
| 7 | 209.3; 214.2, 204.9; 1.360 V | 79.3; 81.7, 76.5; 1.264 V | 14.4; 14.2, 13.9; 1.268 V |
| hold | -52.1; 0.776 V | -35.4; 0.747 V | 28.2; 0.833 V |

| Case | tt_rc_high | ss_rc_low | ff_rc_high |
|---|---|---|---|
| 0 | -35.0; -10.2, -12.6; 0.829 V | 28.1; 14.7, 11.1; 0.895 V | -37.0; -8.1, -11.5; 0.743 V |
| 1 | -24.5; -9.8, -11.7; 0.860 V | 23.1; 16.5, 12.7; 0.928 V | -26.1; -6.9, -9.8; 0.774 V |
| 2 | -14.1; -8.8, -10.9; 0.897 V | 24.3; 17.8, 13.8; 0.968 V | -14.7; -6.2, -9.0; 0.811 V |
| 3 | -7.0; -6.8, -9.2; 0.941 V | 16.7; 22.5, 17.6; 1.020 V | -7.2; -5.7, -8.4; 0.853 V |
| 4 | -5.1; -3.7, -6.7; 1.002 V | 25.8; 29.9, 24.7; 1.097 V | -3.4; -4.1, -7.2; 0.906 V |
| 5 | -0.8; 2.0, -1.2; 1.096 V | 57.6; 60.0, 53.8; 1.224 V | -6.8; -2.9, -5.8; 0.986 V |
| 6 | 25.0; 25.2, 20.8; 1.252 V | 120.2; 123.6, 116.7; 1.317 V | -0.2; 2.3, -0.8; 1.122 V |
| 7 | 85.5; 86.9, 82.5; 1.369 V | 192.6; 196.3, 188.9; 1.387 V | 35.8; 36.6, 32.5; 1.312 V |
| hold | 0.5; 0.831 V | 29.7; 0.878 V | -40.4; 0.738 V |

| Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Row |
|---|---|---|---|---|---|---|---|
| static_offset_ps | 214.2 | 81.7 | 14.2 | 86.9 | 196.3 | 36.6 | at most 20 |
| static_rising_ps | 57.4 | 7.9 | 1.4 | 9.4 | 60.2 | 0.6 | |
| static_falling_ps | 49.2 | 3.7 | 2.1 | 6.4 | 54.9 | -2.5 | |
| phase_end_worst_ps | 209.3 | 79.3 | 14.4 | 85.5 | 192.6 | 37.0 | |
| vpark_v (1 UI control voltage) | 1.095 | 0.888 | 0.921 | 0.959 | 1.080 | 0.865 | |
| hold_updates | 4 | 4 | 4 | 4 | 4 | 4 | 4 |
| polarity_errors | 0 | 0 | 0 | 0 | 0 | 0 | |
| clk_b_skew_ps | -9.1 to -9.0 | -8.1 to -7.9 | 1.8 to 1.9 | -4.8 to -4.7 | 4.1 to 4.2 | -8.1 to -7.9 | |

static_offset_ps misses its row at every crossing but ff_cold. The worst case is case 7 everywhere, and the large offsets sit at the late arrival phases, which ask for a delay shorter than the line's short end (bench dline: 0.879 UI at ss_hot, 0.849 at ss_rc_low, 0.635 at ff_hot_low, 0.657 at tt_rc_high, 0.550 at ff_rc_high). ff_cold is the one corner whose line reaches 0.500 UI, and there every phase locks within 15 ps. The cause is the one given under Line too slow for the short lock points, and it is not fixed.

The phases inside the reach stay within -15.0 to 2.3 ps at ff_hot_low, tt_rc_high and ff_rc_high (cases 0 to 5, and case 6 at ff_rc_high). At ss_hot the early phases end the preamble about 50 ps early (cases 0 and 1) and the PRBS means reach 25.0 ps at case 4. At ss_rc_low cases 0 to 4 lock 11 to 30 ps late, as ss does. tt_rc_high and ss_rc_low repeat the tt and ss figures within 1 ps on static_offset_ps. hold_updates is 4 and pd_fall's reset is low at the end of the hold case at every crossing, and no run stalled.
