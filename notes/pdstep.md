# Detector step bench

## Bench

bench/pdstep.sp drives pd_rise and pd_fall into one charge pump and reads the step of vctl for each detector cycle. The detector is the drawn cell, and signoff substitutes its extracted netlist. clk_b comes from a 40 ps pulse source through 150 ohm. Middle and data each come from a 150 ohm source and are split as at the line's input, a pass gate for the true signal and an inverter for the complement, with the line's sizes. Each of the four detector inputs is then driven by an inverter of the line's output buffer size (pfet 1 um, nfet 0.5 um, l 0.15 um). dl_bias sets the pump current with vpark on both its control and its park input, so the current is the park current of the line at that vpark. vpark is 0.9 V from a bench source through 1 kohm.

The split and the buffers delay middle and data by about 78 ps (tt) against clk_b. A first run with middle on the clock edge at the sources measures the delay at the pins, as the mean of middle and middleb over both edges against the clk_b rising edges, and every middle and data source time is then advanced by it. Offsets are therefore taken at the detector's pins. The sweep is unchanged: 1 ps steps from -20 to +20 ps, then outwards until 20 ps past each detector's own decision point, within 100 ps.

| Figure | Meaning |
|---|---|
| step_error_pct | worst test step within 20 ps of coincidence against the nearer clean step of its polarity |
| decision_step_error_pct | the same within 20 ps of each detector's own decision point |
| rise_decision_ps, fall_decision_ps | Middle offset at which the test step turns from up to down, between two sweep points |
| buffer_lead_ps | the delay by which the sources are advanced |
| middleb_minus_middle_ps | the complement's delay against the true signal, mean of both edges |

## Results

`signoff sim signoff/lane.toml pdstep --corner C`, extracted detector, schematic cp and dl_bias. Before is the deck with B-source complements and a fixed 30 uA sink on icp, run the same way. CPU minutes are for the whole run with up to seven other simulations on the machine.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| step_error_pct | 7.72 | 2.49 | 7.52 | 4.45 | 8.29 | 2.55 |
| decision_step_error_pct | 77.16 | 55.45 | 105.11 | 164.36 | 55.88 | 38.61 |
| rise_decision_ps | -21.5 | -56.5 | -33.5 | -87.5 | -20.5 | -45.5 |
| fall_decision_ps | -21.5 | -53.5 | -33.5 | -85.5 | -20.5 | -40.5 |
| clean up, down step at -20 ps (mV) | 13.4, -14.1 | 38.5, -40.8 | 11.5, -12.1 | 14.3, -22.8 | 14.9, -17.0 | 64.2, -70.5 |
| buffer_lead_ps | | 78.4 | | 99.0 | | 66.5 |
| middleb_minus_middle_ps | | -2.5 | | -2.5 | | -3.4 |
| coincidence_runs | 63 | 98 | 75 | 121 | 62 | 87 |
| CPU minutes | 6.4 | 10.5 | 6.4 | 15.6 | 5.4 | 8.2 |

With the line's buffers on its inputs, the detector decides with Middle 40 to 57 ps ahead of clk_b at tt and ff and 86 to 88 ps ahead at ss, where the bench's sharp 150 ohm edges gave 20.5 to 33.5 ps. The pins are compared at their 50 % points, and the buffered Middle edge is slower (87 ps from source to pin rising and 72 ps falling at tt), which probably delays the arming against that point. This was not examined further. Inside the coincidence window every step is therefore a clean down step, and step_error_pct says little about the decision region. The pump runs at about three times the old 30 uA at tt, and the steps near the decision point remain far from clean (Late up pulses near the decision point, in notes/loop.md). At ss the sweep's 100 ps limit leaves only 12.5 ps below the decision point, so decision_step_error_pct there covers part of its window. Following the decision point further out costs 87 to 121 runs a corner against 62 to 75 before. vpark is still a bench source here, so the pump current is the line's park current at 0.9 V and not at the master's park voltage of the corner.

## Regenerative decision

The late up pulses come from the loop of rup and iup. At the decision point rup is half charged when
clk_d rises, and the loop (M1 and M2, each behind an enable, on the gates of the 5 um rup-to-iup pmos
and the 2 um stack device) regenerates with a time constant of 25 to 37 ps in bench decide
(extracted). Up late by L is a step short by L against a clean step of about 250 ps, so 10 % allows
25 ps, and on a 1 ps grid the nearest point can lie well under 0.5 ps from the decision point. With a
time constant near 30 ps that asks for a sample that has resolved before the edge that times up, not
for a faster loop alone.

Three forms of a separate decision were tried on the schematic and then drawn
(notes/attempts/pd_decision_4.md to _6.md). A NAND mutual-exclusion element between iedge and clk_b
regenerated no faster (37 ps at tt), since both NAND outputs balance near 0.85 V, where its stacked
devices are barely on. A clocked latch that samples the armed state on the pin edge resolved within
3.1, 13.1 and 1.9 ps at 0.5 ps past the decision point in the extracted cell, but the armed state
reaches it 100 to 140 ps after Middle at ss, so its decision point moved to 93, 118 and 82 ps of Middle
ahead of clk_b, beyond the reset bench's 100 ps at ss and beyond pdstep's sweep, and six input
inverters cut rearm_dhalf_ps at ss to 161 ps. Taking the sample later, through two small inverters,
moved the decision point past coincidence and left too little time to resolve.

A variant with lvt devices in the loop and rmid's precharge opened by an inverter of iedge gave
decision_step_error_pct 75.6 / 48.6 / 31.9 % and met rearm (405.6 ps at ss), but the loop bench at ss
took a clk_b edge one UI away in case 7 (static_offset 119.9 ps), so it is not in the tree
(pd_decision_6.md). At ss the reference slot with Middle 100 ps ahead of clk_b does not fire up on its
own clock edge in either detector (clean up step about -30 mV at -20 ps), so both references of
pd_rise are down steps there and rise_decision_ps at ss means little; the ss figure rests on pd_fall.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| step_error_pct came out at 18.0 % at tt with dl_bias on vctl (2.5 % at park) | the pump current followed vctl, which walks by about 45 mV a slot, so each test step met reference steps taken at other currents | dl_bias takes vpark as its control voltage |
| the sweep's offsets would have moved with the buffers | the split and the buffers add about 78 ps to middle and data and none to clk_b | the sources are advanced by the delay measured at the pins |
