# Charge pump notes

## Design

spice/cp.sp holds two current-steering pumps, one for pd_rise and one for pd_fall. Each pump steers a pmos source and an nmos sink, both at half of icp, either onto vctl or onto a dump node, with skewed switch drivers that make the new path before they break the old one. The dump node is held at a copy of vctl by the dump follower, so the source and sink drains sit at the same voltage whether they are steered or not. A separate park follower drives vctl to vpark while parked. The loop filter is a mim capacitor on vctl.

The dump follower has two input pairs whose output currents add on dump:

| Stage | Devices | Range at ss, -40 C |
|---|---|---|
| nmos pair | lvt 8 um by 0.5 um, lvt pmos mirror 8 um by 1 um, tail of twice the pump current from nbias | vctl from about 0.6 V up |
| pmos pair | lvt 16 um by 1 um with the body on vdd, lvt nmos mirror 16 um by 1 um (output device 17 um), tail of twice the pump current from the icp diode | vctl up to about 0.8 V |

The pmos stage draws its tail only while its pair conducts, so above its range its current falls away. Its input gate adds about 30 to 50 fF to vctl, and the loop capacitor went from 13 um to 12.5 um a side to keep the capacitance on vctl where it was (below).

## Pump bench

bench/pump_null.sp (bench `pump`, row pump_null) drives both drawn detectors through the line's input split and output buffers, as bench pdstep does, into cp with dl_bias giving icp at the held vctl. Data rises on a clk_b rising edge and falls 2 UI later on another, so each 4 UI cycle carries one update of each detector, and Middle leads data by half a UI. vctl is held by a source at 0.36, 0.45, 0.55, 0.7, 0.9 and 1.1 V. At each point three runs put data 0 and 40 ps either side of the clk_b edge at the pins; after one warm cycle the held source's current is integrated over two cycles. The sources are moved once by the buffers' delay, measured in the first run, and every figure uses the errors measured at the pins.

| Figure | Meaning |
|---|---|
| null_ps_pN | phase error (data after clk_b at the pins) at which the net charge a cycle is zero, between the two errors that bracket it, else along the nearer pair |
| step_fc_per_ps_pN | charge a cycle per ps of error, from the runs 40 ps either side |
| vctl_v_pN | the held vctl of point N |
| pump_null_spread_ps | largest less smallest null over the points, the row's figure (at most 10 ps) |
| nulls_extrapolated | points whose charges did not bracket zero |

The points cover every corner's lock range. The lowest is where the line's delay comes within about 1 ps of its floor at ff (0.33 V, bench dline), below the 0.45 V at tt and 0.55 V at ss and near the 0.36 V at which transistor lanes have pinned their line (DR-30). The highest lies above the short end of the detectors' window at ss, 1.01 V with the decision offset and 1.09 V at coincidence (bench dline's sweep, the window of notes/window.md). vpark for dl_bias is the park voltage that bench dline finds at tt, ss and ff (0.815, 0.898 and 0.731 V), picked by the supply, because the master DLL does not fit in the bench's budget. A corner with another supply and temperature gets the value of the corner with its supply.

## Why the nmos follower ran out

The nmos pair's sources sit a gate-source voltage below vctl, and its tail needs about 0.15 V above vss. At ss cold the lvt pair needs about 0.5 V at twice the pump current, so below about 0.6 V the tail leaves saturation and the follower's current collapses. dump then floats where the idle source and sink currents balance against the follower's leftover current. A DC sweep of cp and dl_bias with vctl forced and the switches idle (scratch deck at the sign-off's compatibility setting, schematic) gives dump less vctl:

| vctl (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 |
|---|---|---|---|---|---|---|---|---|---|---|
| ss, nmos follower (mV) | -89.8 | -187.4 | -222.9 | -16.7 | -8.0 | -9.2 | -12.3 | -17.2 | -25.8 | -44.8 |
| tt, nmos follower (mV) | 5.7 | -42.8 | -4.7 | 0.2 | -1.5 | -4.5 | -8.3 | -13.5 | -21.9 | -38.7 |
| ff, nmos follower (mV) | 68.6 | 25.2 | 13.0 | 8.2 | 4.4 | 0.4 | -4.5 | -10.8 | -20.7 | -39.7 |
| ss, both pairs (mV) | 0.5 | -5.7 | -9.9 | -8.8 | -8.1 | -9.8 | -12.7 | -17.3 | -25.8 | -44.8 |
| tt, both pairs (mV) | 2.8 | -3.3 | -4.5 | -3.8 | -5.2 | -8.0 | -11.3 | -15.3 | -22.2 | -37.2 |
| ff, both pairs (mV) | 8.6 | 2.4 | 1.0 | -0.4 | -2.8 | -6.3 | -10.5 | -15.5 | -23.0 | -37.8 |

At each change-over a source or sink drain moves between the two voltages and shares its charge with vctl. The null moves by about 1.5 ps for every mV of dump offset at 0.36 V, where the pump current is smallest (scratch deck at ff, dump driven by an ideal copy of vctl with 4 mV added). The shift goes as the inverse of the step, which is three to four times larger at 1.1 V.

## Range and offset of the pmos pair

The pmos pair's sources sit a source-gate voltage above vctl. It stays saturated while its drain on the diode side, one nmos gate-source voltage above vss, lies below vctl plus its threshold. With lvt loads and the body on vdd that holds down to about 0.3 V at ff, the worst case, where the loads' gate-source voltage is highest against the pair's threshold. Its top is set by the tail, a pmos copy of the icp diode, which needs its own saturation voltage below vdd: at ss cold the pair carries about 0.6 V of source-gate voltage with its body effect, so it follows up to about 0.8 V, and the nmos pair takes over above 0.6 V.

The pair's offset is mostly systematic. At the low end dump lies below the diode side's drain, so the mirror's output device carries less than its diode, and the nmos pair, starved but still biased, pushes a fraction of a microampere into dump through its own mirror. With equal loads that left dump 5.5, 9.0 and 16.4 mV above vctl at 0.3 V (ss, tt, ff). The output device is 17 um against the diode's 16 um, which takes 5 to 8 mV off at 0.3 V and moves 0.6 V by about 4 mV the other way, where the nmos pair shares the work. Mismatch was not simulated (no samples were run).

Over the upper half of the range the offset falls to about -25 mV at 1.1 V, set by the nmos pair's finite transconductance against the idle imbalance of the sources and sinks: at 1.1 V and ss the two sinks carry 61 uA each against 57 uA in each source, and the follower supplies the difference. The null is less sensitive there, because the pump current is three to four times larger.

## Stability and cost

A 10 mV step on the held vctl (scratch deck, 2 ps steps) settles on dump with at most 4.9 % overshoot at 0.36, 0.6, 0.9 and 1.1 V at tt, ss and ff, against up to 7.4 % with the nmos follower alone, both at 1.1 V and ss. The pmos stage adds one tail of twice the pump current (about 37 uA at ss and 49 uA at ff at 0.36 V, falling away above the pair's range) and 129 um2 of gate. The capacitance on vctl, from a 20 mV ramp of the held source, is:

| vctl (V) | 0.36 | 0.6 | 0.9 | 1.1 |
|---|---|---|---|---|
| tt, nmos follower and 13 um capacitor (fF) | 373 | 376 | 366 | 366 |
| tt, both pairs and 12.5 um capacitor (fF) | 379 | 380 | 378 | 394 |
| ss, nmos follower and 13 um capacitor (fF) | 416 | 424 | 412 | 412 |
| ss, both pairs and 12.5 um capacitor (fF) | 418 | 427 | 425 | 417 |

## Null against vctl

`signoff sim signoff/lane.toml pump --corner C`, extracted detector, schematic cp and dl_bias. Before is cp of commit 68acb4b with the bench of the working tree of branch pump (an export of that commit with the bench added), after is the working tree of branch pump.

| vctl (V) | 0.36 | 0.45 | 0.55 | 0.7 | 0.9 | 1.1 | spread |
|---|---|---|---|---|---|---|---|
| tt null before (ps) | 14.9 | -5.0 | -17.3 | -17.2 | -18.1 | -10.2 | 32.9 |
| tt null after (ps) | -19.9 | -14.8 | -14.3 | -15.3 | -17.3 | -9.5 | 10.3 |
| ss null before (ps) | 278.6 | 422.0 | 23.2 | -17.1 | -24.5 | -10.8 | 446.4 |
| ss null after (ps) | -18.4 | -11.6 | -10.9 | -17.0 | -24.2 | -10.6 | 13.7 |
| ff null before (ps) | -53.5 | -27.6 | -17.6 | -9.3 | -6.4 | -2.9 | 50.6 |
| ff null after (ps) | -19.7 | -14.4 | -10.8 | -5.8 | -4.5 | -1.5 | 18.2 |
| tt step before (fC/ps) | 0.0338 | 0.0426 | 0.0576 | 0.0672 | 0.1176 | 0.1896 | |
| tt step after (fC/ps) | 0.0570 | 0.0587 | 0.0608 | 0.0676 | 0.1181 | 0.1924 | |
| ss step before (fC/ps) | 0.0216 | 0.0209 | 0.0399 | 0.0519 | 0.0811 | 0.1437 | |
| ss step after (fC/ps) | 0.0475 | 0.0488 | 0.0499 | 0.0521 | 0.0813 | 0.1442 | |
| ff step before (fC/ps) | 0.0521 | 0.0683 | 0.0796 | 0.1009 | 0.1686 | 0.2438 | |
| ff step after (fC/ps) | 0.0744 | 0.0777 | 0.0823 | 0.1018 | 0.1708 | 0.2507 | |

A corner took 52 to 62 CPU seconds, before and after, on a machine shared with other runs.

Before, the ss charges at 0.36 and 0.45 V did not bracket zero (-4.7 and -6.9 fC a cycle with data 40 ps late), so those nulls are extrapolated, and they were still drifting from cycle to cycle because dump had no follower. The step there was 0.022 and 0.021 fC/ps (0.034 at tt and 0.052 at ff at 0.36 V), half of what the pump delivers once dump follows.

## Line and loop with the new follower

bench dline (`signoff sim signoff/lane.toml dline --corner C`, working tree of branch pump) gives the same
pump limits as on commit 68acb4b: vctl_pump_high_v 1.80, 1.71 and 1.89 V and vctl_pump_low_v a few
microvolts at tt, ss and ff, and every line figure within 0.0002 UI of its value there.

The loop bench (`signoff sim signoff/lane.toml loop --corner C`, extracted detector):

| Figure | tt | ss | ff |
|---|---|---|---|
| static_offset_ps (main: 11.9, 16.4, 19.0) | 10.69 | 16.21 | 11.94 |
| static_rising_ps, static_falling_ps | -0.74, -5.05 | 9.72, 5.50 | 4.18, -3.12 |
| phase_end_worst_ps | 25.3 | 32.7 | 30.4 |
| phase_end_0_ps to phase_end_7_ps | 21.8, -23.7, -25.3, -11.0, 0.5, 8.3, 12.4, 15.9 | -2.8, 13.0, 32.0, 0.4, 5.7, 11.4, 13.6, -32.7 | 4.0, -30.4, -14.7, 7.6, 1.2, -2.9, 5.6, 17.0 |
| hold_updates, polarity_errors | 4, 0 | 4, 0 | 4, 0 |
| vpark_v, park_delay_ui | 0.824, 1.436 | 0.916, 1.381 | 0.741, 1.433 |
| CPU seconds | 657 | 654 | 598 |

The main figures are those of the CI run on commit 50ba855 (doc/datasheet.md).


The row still misses, by 0.3 ps at tt, 3.7 ps at ss and 8.2 ps at ff. The same bench with dump driven by an ideal copy of vctl (scratch copy of the deck at the sign-off's compatibility setting) bounds what any follower can give with this steering core (the bench's vpark then at 0.810, 0.893 and 0.726 V):

| Follower | tt | ss | ff |
|---|---|---|---|
| ideal, switches of the tree (spread, ps) | 6.3 | 11.8 | 7.9 |
| ideal, lvt nmos switches 1 um by 0.15 um (spread, ps) | | 8.1 | 10.9 |

At ss the null has a bump of about 12 ps between 0.55 and 0.9 V even with an ideal follower and with icp held constant, so it is a timing effect of the steering switches and not of the currents: the nmos switch's gate must rise past the sink drain's voltage plus a threshold with body effect, which at ss cold and vctl near 0.9 V lies near the top of its slow edge, so the down switch turns on later and off earlier. With an ideal follower at ss (scratch deck), the charge through the down switches over a cycle, against their DC current, falls by 9 % from 0.45 V to 0.9 V, while that of the up switches stays within 2 %. lvt down switches flatten the bump at ss but lift ff by 3 to 4 ps at the top, and 1.5 um standard down switches made ss worse (14.9 ps over five of the points, scratch deck). Meeting the row therefore needs the steering core's switch timing to hold over vctl as well as a follower whose offset stays within about 2 mV at the low end, which a single stage of this kind does not give (notes/attempts/pump_null_1.md to _3.md).
