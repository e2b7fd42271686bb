# Loop design notes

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
