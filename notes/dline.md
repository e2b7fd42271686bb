# Delay line design notes

## Operating point at 1.5 UI

The lane's line parks at 1.5 UI, the delay that the master DLL locks its replica to, and the middle tap is taken three stages before the output. This section gives the analysis on the figures of the line that parked at 1 UI with the tap after stage 3 (bench dline, schematic), before any size was changed.

### Window

The detector sees errors in [Dhalf - 1, Dhalf), so from park P the loop drives every arrival phase to a lock delay in (P - Dhalf, P - Dhalf + 1]. The line with park at 1 UI gave Dhalf 0.514, 0.492 and 0.530 UI over five stages (tt, ss, ff), which is 0.103, 0.098 and 0.106 UI a stage and leaves 0.18, 0.21 and 0.15 UI for the split and the buffers. With the tap after stage 5, Dhalf is three stages at the park current:

| | tt | ss | ff |
|---|---|---|---|
| Dhalf at park (UI) | 0.50 | 0.48 | 0.51 |
| window (UI) | 1.00 to 2.00 | 1.02 to 2.02 | 0.99 to 1.99 |
| shortest delay needed (UI) | 0.90 | 0.92 | 0.89 |
| longest delay needed, pulse kept (UI) | 2.10 | 2.12 | 2.09 |

### Reach

The tap moves no device that sets the short end, so the line still reaches 0.656, 0.849 and 0.550 UI, which leaves 0.35, 0.17 and 0.44 UI below the window. ss_hot, the slowest short end of the crossings (0.879 UI), keeps about 0.14 UI.

The long end must pass the window's top by 0.1 UI and stay under the pulse limit, where a stage's delay passes about 170 ps (see Pulse loss at long delay). The 1 UI line kept its single-UI pulse at 0.883 UI wide to 2.239 UI at tt, 0.975 UI to 2.143 UI at ss and 0.895 UI to 2.108 UI at ff, and lost it at ff_cold between 1.904 UI and its floor at 2.405 UI. The floor must therefore sit at about 2.15 to 2.3 UI at every corner.

### Floor

The floor device (gate on vpark) and xctl share their drain and source, so in the master's replica, where vctl equals vpark, their currents keep a fixed ratio r when they are copies of one device. With a stage delay of F + K/I the floor then lies at P + (P - F)/r. On the 1 UI line the sweep gives 1.496 UI at vctl 0.81 V and 2.239 UI at the floor, where a DC check of the kit devices at tt (drain at 0.9 V) gives 22.5 uA in xctl and 22.8 uA in the floor device at vpark. Halving the stage current from 1.5 UI therefore adds only 0.74 UI, so F is about 0.75 UI at tt and 0.9 to 1.0 UI at ss. That is far more than the 0.18 UI of the split and buffers, because a stage at these currents is far from 1/I. It follows that:

- r of 1.5 to 2 puts the floor at 1.85 to 2.0 UI, below the window's top at every corner, so a large fraction of the park current fails.
- A floor of 2.2 UI needs r = (1.5 - F)/0.7, about 1.06 at tt and 0.8 at ss, so the floor was made an exact copy of xctl (r = 1). The copy missed at ss_hot and ff_cold and was replaced by an lvt device whose r falls from cold to hot (see Floor at the hot and cold crossings).
- The floor moves by the change of F divided by r. The old floor device (0.6 um by 0.32 um) carried 0.31 of xctl's current at equal gate voltage, not its geometric 0.28, so it spread F's changes 3.2 times. The copy spreads them once, which on the crossed figures of the 1 UI line (floor 1.80 to 2.41 UI) leaves about 0.2 to 0.3 UI over the corners.

### Gain

Icp follows the stage current I and Kdl is dD/dI times xctl's transconductance, so the per-edge gain goes as (D - F) times that transconductance. At park xctl carries half of the stage current, as it did at 1.5 UI on the 1 UI line, and the copy at tt carries what the old floor did, so at tt the new line is nearly the old one with park moved. The old sweep gives a gain of 0.32 at 1 UI, 0.39 at 1.5 UI and about 0.17 near 2 UI, where the delay curve bends towards the floor. The pump keeps two thirds of a stage's n current.

vpark falls with the operating point, from 0.957, 1.079 and 0.862 V to about 0.81, 0.90 and 0.73 V (tt, ss, ff), which the pump's park follower and the master DLL must accept.

## Design

The line splits its input into a true chain, which starts through a pass gate, and a complement chain, which starts through an inverter. Each chain has eight current-starved inverters (dl_stage). out and data leave the end of the complement chain through equal small inverters, outb and datab the end of the true chain. middle is taken after the fifth stage of the true chain and middleb after the fifth stage of the complement chain, which gives both taps the polarity of their outputs, so Dhalf is three stages of eight. Eight stages make every edge cross four n-starved and four p-starved nodes, so a mismatch between the n and p sides of the bias does not split the rising and falling delays to first order.

dl_bias turns vctl into the stage current through one nmos (xctl, 2 um by 0.3 um) into the p diode, which is mirrored to the n diode. Every starver is three fingers of its diode's width. The mirror into the n diode is 1.6 um against the 2 um diode (see Rise-fall difference at long delay). The third branch (icp) is two fingers of the n diode.

The floor device (nfet_01v8_lvt, 1.4 um by 0.75 um) has its gate on vpark, the master DLL's park voltage shared by all lanes. In the master's replica vctl equals vpark, so the floor carries a fixed share of the park current at each corner, and the longest delay is the delay at that share. At park it carries 1.14 times xctl's current at tt, 0.89 times at ss_hot and 1.52 times at ff_cold, which puts the longest delay at 2.14 to 2.33 UI over the seven corners. The pump reaches vctl from within a few microvolts of vss to vdd (bench dline, Up or Down held for 150 ns), and the bench sweeps that whole span.

| Port | Direction | Use |
|---|---|---|
| in | input | data from rx_amp |
| vctl | input | control voltage from the pump |
| en | input | line enable |
| out, outb | output | sampler inputs |
| data, datab, middle, middleb | output | detector inputs |
| icp | output | pump current, two thirds of a stage's n-side current |
| vpark | input | park voltage from the master DLL, sets the floor |
| vdd, vss | supply | |

dl_bias has the ports vctl, en, vn, vp, icp, vpark, vdd and vss in that order. The master DLL ties its replica's vpark port to its own vpark net, so the replica sees vctl equal to vpark.

## Figures

Bench dline, schematic, 31 points over the pump's reach, 10 ps step limit. The bench finds vpark by bisection on vctl = vpark with the park switch held (the point at which the line gives 1.5 UI, as the master DLL holds it), measures the delay and Dhalf there (park_ui, dhalf_park_ui), and then drives the line's vpark port from that value through 2 kohm for the sweep. The window is taken from the bench's own park and Dhalf. tt, ss and ff come from `signoff sim signoff/lane.toml dline --corner C`, ss_hot and ff_cold from flows/crossed.toml, sf_hot and fs_hot from flows/sweep.toml. A corner took 3.4 to 4.3 CPU minutes.

| Figure | tt | ss | ff | ss_hot | ff_cold | sf_hot | fs_hot | Row |
|---|---|---|---|---|---|---|---|---|
| range_ui | 1.581 | 1.392 | 1.627 | 1.378 | 1.640 | 1.581 | 1.454 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pulse_width_ui | 0.888 | 0.961 | 0.866 | 0.930 | 0.831 | 0.849 | 0.906 | at least 0.8 |
| rise_fall_ps | 5.27 | 7.31 | 9.00 | 5.75 | 9.05 | 8.37 | 3.05 | at most 12 |
| output_alignment_ps | 12.8 | 8.8 | 7.3 | 12.2 | 16.8 | 7.5 | 20.3 | |
| reach_low_ui | 0.656 | 0.849 | 0.550 | 0.880 | 0.500 | 0.750 | 0.753 | |
| reach_high_ui | 2.238 | 2.241 | 2.177 | 2.258 | 2.140 | 2.332 | 2.207 | |
| delay at the floor (UI) | 2.238 | 2.241 | 2.177 | 2.258 | 2.140 | 2.332 | 2.207 | |
| park_ui | 1.500 | 1.500 | 1.500 | 1.500 | 1.499 | 1.500 | 1.500 | |
| dhalf_park_ui | 0.471 | 0.457 | 0.491 | 0.456 | 0.489 | 0.472 | 0.462 | about 0.5 |
| reach_low_margin_ui | 0.373 | 0.194 | 0.460 | 0.164 | 0.510 | 0.278 | 0.285 | at least 0.1 |
| reach_high_margin_ui | 0.209 | 0.198 | 0.168 | 0.213 | 0.130 | 0.304 | 0.169 | at least 0.1 |
| vpark_v (search), vctl_1p5ui_v (sweep) | 0.809, 0.810 | 0.890, 0.892 | 0.727, 0.727 | 0.829, 0.831 | 0.801, 0.801 | 0.757, 0.758 | 0.814, 0.815 | |
| loop_gain_min, loop_gain_max (window) | 0.205, 0.399 | 0.199, 0.365 | 0.192, 0.445 | 0.148, 0.285 | 0.325, 0.537 | 0.237, 0.314 | 0.250, 0.356 | 0.08 to 0.5 |
| kdl_1ui_ns_per_v, g | 1.593, 0.348 | 0.955, 0.234 | 1.719, 0.394 | 0.443, 0.118 | 2.047, 0.457 | 0.968, 0.208 | 0.944, 0.229 | g 0.08 to 0.5 |
| kdl_1p5ui_ns_per_v, g | 2.912, 0.399 | 2.799, 0.376 | 2.871, 0.448 | 2.158, 0.289 | 3.492, 0.535 | 2.442, 0.302 | 2.367, 0.345 | g 0.08 to 0.5 |
| kdl_2ui_ns_per_v, g | 2.023, 0.207 | 2.115, 0.202 | 1.563, 0.191 | 2.159, 0.203 | 2.560, 0.308 | 2.555, 0.229 | 2.175, 0.238 | g 0.08 to 0.5 |

The delay at the floor is the first sweep point (vctl = 0), read from the bench's point lines. loop_gain_min and loop_gain_max take the sweep steps whose mean delay lies in the window, so the steep steps near the window's top, where the curve bends towards the floor, may fall just outside it. The gain at 2 UI shows that end. At tt a step now lands there (0.205 against 0.324 with the copy of xctl), while the gain at 2 UI is unchanged (0.207 against 0.202).

Every corner meets every row of the line and both reach margins. The narrowest long-end margin is 0.130 UI at ff_cold and the narrowest pulse 0.831 UI, also at ff_cold. output_alignment_ps has no row. It reaches 20 ps at fs_hot (outb against out at the floor).

The one miss is the loop gain at ff_cold, 0.537 over the window and 0.535 at 1.5 UI, against the model's 0.5. It was 0.575 and 0.614 with the copy of xctl, and 0.571 and 0.628 on the 1 UI line.

## Reach on the lane's data

Near the floor a starved node does not reach its rail within a UI, so an edge's delay depends on the bits around it, and edges 8 UI apart overstate what the lane's data gets. Bench dline therefore times three patterns: the isolated edges it always had, the preamble's 1010 (edges 14 to 17 of a 21-UI stretch) and one period of PRBS7 with the lane's seed right behind that 1010. Both follow the isolated edges in the same run, from 23.75 ns. One PRBS7 period holds every 7-bit word but zero once, so its edges follow every run that the data has (rising edges after one to six zeros, falling edges after one to five or seven ones), each after every history it has. The PRBS's delay is the mean of its rising and its falling edges' means, which is where the loop settles while it tracks the PRBS, and its edges are also grouped by the run before them. Dhalf is taken the same way.

The PRBS runs where its figures are read: at park, at the top of the sweep and in a last run at the sweep point that keeps the single-UI pulse at the longest delay (the floor at tt, ss and ff). The 1010 runs with it there and at the sweep points from the end of the flat floor to the first point below the window. Every pattern's delay falls with vctl, so each pattern's shortest delay lies at the top and its longest kept one at that last point. reach_low_ui takes the largest of the three shortest delays and reach_high_ui the smallest of the three longest, the margins follow from them as before, and range_ui is their difference (range_isolated_ui is the old figure). A pattern that loses an edge where its reach is read scores 10 UI at the short end and 0 at the long end, so a margin fails. The 1010's loop gain over the window (loop_gain_min_1010, loop_gain_max_1010) joins neighbouring points that timed the 1010.

A scratch deck at tt settled these choices before the bench changed: the bench's own circuit with vctl held at 0.10, 0.39, 0.60, 0.815, 1.19 and 1.45 V, 16 UI of zeros, 32 UI of 1010 and two PRBS7 periods. At 0.10 and 0.39 V every pattern's figures agreed within 1 ps, as the isolated delay is flat there, and at 1.19 and 1.45 V the three patterns lay within 1 ps of each other. The second PRBS period repeated the first within 1 ps. The 1010 came within 1 ps of its settled delay after about 14 edges, and its last edge, with no edge 1 UI behind it, came 10 ps later than the settled ones at 0.39 V, so the timed edges have 1010 on both sides.

Figures from `signoff sim signoff/lane.toml dline --corner C` (schematic), before on commit 68acb4b and now on the working tree of branch line.

| Figure | tt | ss | ff |
|---|---|---|---|
| reach_low_ui: isolated, 1010, PRBS | 0.6904, 0.6908, 0.6906 | 0.8984, 0.8993, 0.8989 | 0.5767, 0.5770, 0.5769 |
| reach_high_ui: isolated, 1010, PRBS | 2.255, 2.201, 2.221 | 2.238, 2.227, 2.231 | 2.212, 2.144, 2.167 |
| reach_low_margin_ui, before and now | 0.320, 0.319 | 0.126, 0.125 | 0.417, 0.417 |
| reach_high_margin_ui, before and now | 0.245, 0.191 | 0.214, 0.202 | 0.218, 0.150 |
| range_ui, before and now | 1.565, 1.510 | 1.340, 1.327 | 1.635, 1.567 |
| park: isolated (park_ui), 1010, PRBS (UI) | 1.500, 1.511, 1.506 | 1.500, 1.508, 1.504 | 1.500, 1.514, 1.507 |
| Dhalf at park: isolated, 1010, PRBS (UI) | 0.490, 0.494, 0.492 | 0.476, 0.478, 0.477 | 0.506, 0.512, 0.509 |
| loop gain over the window, isolated (min, max) | 0.326, 0.399 | 0.223, 0.362 | 0.355, 0.448 |
| loop gain over the window, 1010 (min, max) | 0.322, 0.398 | 0.227, 0.364 | 0.167, 0.445 |
| PRBS at the long end: after one bit, after two (rising, falling, UI) | 2.169, 2.164; 2.273, 2.284 | 2.218, 2.204; 2.259, 2.251 | 2.116, 2.082; 2.244, 2.239 |
| PRBS at the long end: spread of the run groups (UI) | 0.120 | 0.055 | 0.162 |
| PRBS at park: spread of the run groups (UI) | 0.014 | 0.010 | 0.018 |
| pulse_width_prbs_ui (narrowest single-UI pulse of the PRBS at the long end) | 0.849 | 0.941 | 0.803 |
| rise_fall_ps (isolated), rise_fall_1010_ps, rise_fall_prbs_ps | 5.8, 4.8, 4.8 | 4.7, 7.8, 6.5 | 5.4, 23.5, 11.6 |

The 1010 sets the long end at every corner, 0.054, 0.012 and 0.068 UI under the isolated edges (tt, ss, ff), and the PRBS lies between the two. Every row is still met, and reach_high_margin_ui keeps 0.150 UI or more. At the short end the three patterns agree within 0.001 UI. In the PRBS at the long end the edges after a single bit come about 0.11 UI before those after two bits at tt and 0.13 to 0.16 UI at ff, so the line itself adds that much data-dependent jitter there, and the narrowest single-UI pulse at ff (0.803 UI) is as close to 0.8 UI as the isolated pulse is (pulse_width_ui 0.851). The 1010 also splits its rising and falling edges more than the isolated edges do at the floor, 23.5 ps at ff with the rising edges late. No row reads that figure; line_rise_fall allows 12 ps on the isolated edges.

Park and Dhalf at park stay on the isolated edges. On the 1010 the line at vpark is 0.008 to 0.014 UI longer and Dhalf 0.002 to 0.006 UI longer, so the window that the preamble sees lies 0.006 to 0.008 UI higher than the one the reach margins are taken against (tt 1.018 against 1.010 UI at its low end). The master's replica does not run on 1010: it gets a one-UI pulse every four UI and times the rising edge (spice/master_dll.sp), which follows three zeros after a single one. The PRBS's rising edges after three zeros read 1.504, 1.502 and 1.511 UI at park, so the master's own edges lie within 0.011 UI of the isolated ones that park is found on.

The 1010's gain over the window matches the isolated one at tt and ss. At ff its smallest step gain (0.167) is the step at the window's top, which now reaches into the bend towards the floor where the isolated sweep's top step did not. The model's loop_gain_min, taken on the 1010 table over the whole lock range, is the figure with a row (notes/model.md, Line table on the preamble's 1010).

Cost, CPU seconds of a corner with the old and the new bench run side by side on the shared machine (load 5 to 8 on 8 cores): tt 151 and 219, and 162 and 228 in a second pair; ss 152 and 214; ff 154 and 205. The runs of the final bench that gave the table took 197, 200 and 190 s.

## Floor at the hot and cold crossings

With a copy of xctl (r = 1) tt, ss and ff met every row, but the floor missed at two crossings:

| Corner | Figure | Copy of xctl | lvt floor | Row |
|---|---|---|---|---|
| ss_hot | range_ui | 1.215 | 1.378 | at least 1.25 |
| ss_hot | reach_high_margin_ui | 0.052 | 0.213 | at least 0.1 |
| ff_cold | pulse_width_ui | 0.621 | 0.831 | at least 0.8 |
| ff_cold | reach_high_margin_ui | -0.113 | 0.130 | at least 0.1 |
| ff_cold | loop_gain_max | 0.575 | 0.537 | at most 0.5 (model) |

With a stage delay of F + K/I and r = 1 the floor lies at 2P - F. The copy's floors give F = 0.75, 0.77 and 0.77 UI at tt, ss and ff, 0.80 at sf_hot and 0.84 at fs_hot, but 0.90 at ss_hot and 0.63 at ff_cold. At ff_cold the pulse limit is about 2.18 UI (0.784 UI wide at 2.206 UI, 0.831 at 2.140 UI). Both crossings are met only with r of at most about 0.93 at ss_hot and at least about 1.29 at ff_cold, at nearly the same vpark (0.823 and 0.817 V), so the floor device's current must fall against xctl's by about 40 % from cold to hot.

A DC check of the two devices at each corner's vpark and drain voltage shows why an lvt device does this. xctl's gate at vpark lies near its threshold, so its current rises steeply with temperature, while the lvt device at the same gate voltage sits near its zero-temperature-coefficient point:

| Process, vgs 0.82 V, vds 0.85 V | -40 C | 25 C | 105 C |
|---|---|---|---|
| ss, xctl (uA) | 13.2 | 19.2 | 24.8 |
| ss, lvt 2 um by 0.75 um (uA) | 29.1 | 29.6 | 29.8 |
| ff, xctl (uA) | 24.5 | 31.5 | 37.8 |
| ff, lvt 2 um by 0.75 um (uA) | 43.3 | 41.9 | 40.6 |

The ratio therefore falls from cold to hot mainly because xctl gains current, not because the lvt device loses it. The ratio also falls with gate voltage (ss at -40 C, 5.2 at 0.73 V and 1.4 at 0.90 V), which adds to the spread in the loop, because a larger floor share at park lowers vpark and so raises the share further.

The length sets how the ratio spreads over process. Relative to tt, at the copy's vpark values, the lvt device gave:

| lvt floor | ss | ff | ss_hot | ff_cold | sf_hot | fs_hot |
|---|---|---|---|---|---|---|
| 2 um by 0.3 um | 0.90 | 1.09 | 0.80 | 1.24 | 0.92 | 0.89 |
| 2 um by 0.75 um | 0.99 | 1.02 | 0.81 | 1.22 | 0.85 | 0.92 |
| 2 um by 3 um | 1.06 | 0.98 | 0.81 | 1.24 | 0.81 | 0.92 |

At 0.3 um the ss and ff floors part by about 0.2 in r, while at 0.75 um tt, ss and ff stay within 3 %, so 0.75 um was chosen (bin 0.5 to 1 um in length, 1 to 3 um in width, away from both edges). A width of 1.5 um gave a floor of 2.168 UI at tt (reach_high_margin_ui 0.139) and 2.076 UI at ff_cold (reach_high_margin_ui 0.066), because in the loop vpark fell by 10 and 21 mV and r at park rose to 1.26 and 1.69. The floor is 0.06 to 0.07 UI longer for every 0.1 um less width, and 1.4 um puts ff_cold in the middle of its 2.11 to 2.18 UI.

Against the copy, tt gives up 0.015 UI of range_ui and reach_high_margin_ui and ff gives up 0.052 UI of both (ff floor 2.177 against 2.230 UI), for 0.007 and 0.026 UI more pulse width. ss gains 0.014 UI of range for 0.002 UI of pulse width and 0.09 ps of rise_fall_ps. The ff floor stays 0.037 UI above the ff_cold floor, and ff_cold's pulse limit holds it under about 2.22 UI. A 3 um device keeps ff closer to tt (0.98 against 1.02 in the table above) but moves ss further from it (1.06 against 0.99) and sf_hot down (0.81 against 0.85), so it would shorten the ss floor and lengthen the sf_hot floor, already the longest (2.332 UI, pulse 0.849 UI). The spread over process also changes between width bins at one length (ff 0.96 at 4.25 um against 0.99 at 2 um, both 3 um long, at the new vpark values), so no mix of lengths was tried on the bench.

The ff_cold loop gain falls with the floor share, because Kdl rests on xctl's part of the park current alone, but not below 0.5. Icp is two of the n diode's 0.75 um fingers, and the next exact ratio below two thirds is one third, which would take the ss_hot gain at 1 UI to about 0.06. Fingers of 0.675 um gave 0.75 to 0.84 of the present icp, spread over the corners by the narrow-width threshold, so icp was left as it is.

## Floor at the master's park on the lane's clock

The master DLL on the lane's own clock path (clk_drv from a 50 % clock through 50 ohm, the channel's clock trace, rx_term, vref_gen, the clock rx_amp, clk_dist) was read settled 240 ns from the start at vpark 0.857 V at ss_hot and 0.809 V at ff_cold, on circuits the same as commit c4d161a's, where the line gives 1.5 UI on the bench's drive at 0.838 and 0.806 V. At the master's values the line gives 1.415 and 1.469 UI on the bench's drive, so the clock path moves the master's park short of 1.5 UI. A scratch deck of that path (the whole rx_lane, parked, data static) started with the master in a locked master's state held 0.850 V at ss_hot over 240 ns with the lock flag low, and moved from 0.81 to 0.818 V at ff_cold with the flag high. It was not traced further, and the bench keeps the earlier figures. The dline bench takes the master's delay as the corner parameter parkui (flows/crossed.toml) and finds vpark by the same bisection, which carries the master's park over a change of dl_bias at equal park current. The other crossings and the CI corners park at 1.5 UI.

pulse_width_ui now also takes the narrowest single-UI pulse of the PRBS7 at the long end (pulse_width_prbs_ui), which is narrower than the isolated pulses at every corner. flows/crossed.toml carries the specification's line rows (line_range, line_monotonic, line_pulse), so `make crossed` judges them at every crossing.

### Misses

`signoff sim flows/crossed.toml dline --corner C`, schematic, on the sources of commit c4d161a with the bench above (the datasheet's Delay line table holds every corner):

| Figure | ss_hot | ff_cold | Row |
|---|---|---|---|
| vpark_v (V), park_ui | 0.857, 1.415 | 0.809, 1.470 | |
| range_ui (1010), range_isolated_ui | **1.198**, 1.220 | 1.532, 1.608 | at least 1.25 |
| reach_low_ui, reach_high_ui on the 1010 (UI) | 0.924, 2.122 | 0.523, 2.055 | |
| pulse_width_ui (PRBS7), isolated pulse | 0.934, 0.953 | **0.798**, 0.840 | at least 0.8 |
| reversals | 0 | 0 | 0 |
| reach_low_margin_ui, reach_high_margin_ui | 0.042, 0.156 | 0.452, 0.080 | at least 0.1 at tt, ss and ff |
| rise_fall_ps | 5.17 | 17.23 | at most 12 at tt, ss and ff |
| loop gain over the window, smallest and largest | 0.092, 0.269 | 0.320, 0.534 | |

At ss_hot the higher vpark gives the floor device more current than at the line's own 1.5 UI point, and the floor on the 1010 (2.122 UI) lies 1.198 UI above the short end, which the slow, hot stages keep at 0.924 UI. With its own park the line read range_ui 1.352 UI there on commit b2edbb5, on that commit's bench. At ff_cold the floor (2.132 UI isolated) lies past the delay at which a single-UI pulse keeps 0.8 UI in the PRBS7. The falling outputs come 17 ps after the rising ones there, so the low pulse is the narrow one (0.840 against 0.891 UI isolated).

### What the floor must do

A DC run of dl_bias alone (a scratch deck, `signoff sim` at each corner) reproduces the bench's icp within 0.5 %: 49.3 uA at the floor and 72.8 uA at park at tt against 49.1 and about 73 uA in the bench. Since the master holds the park delay, a new bias keeps the park current, and the floor current that follows at the new vpark maps onto the bench's delay and pulse against icp at each corner. Read that way, the floor current had to change by:

- ss_hot: at least 3 % less (range 1.25 UI on the 1010).
- ff_cold: at least 0.3 % more (single-UI pulse of 0.8 UI in the PRBS7).
- ff: nothing. Its floor sets window_margin_long (0.017 UI at ff, pending) and its PRBS7 pulse (0.803 UI) meets line_pulse by 0.003 UI, so the floor may move neither way.
- tt: no more than about 2 % less (PRBS7 pulse 0.849 UI). ss: no more than 4 % more (range 1.327 UI).

The lvt floor device alone cannot do this. Its share falls from cold to hot against xctl, which also shortens the ff floor, and it rises from fast to slow. A current that follows the unstarved gates' speed, from a long nmos fully on beside it, falls from fast to slow and from high to low supply, so it lengthens the ss_hot floor against ff, but it separates ff_cold from ff by only 0.1 to 1.9 % and lengthens tt at the same time. Three sizings of that pair were run (notes/attempts/line_crossed_1.md to _3.md):

| Attempt | Floor device, xspeed | ss_hot range | ff_cold pulse | What broke |
|---|---|---|---|---|
| 1 | 1.1 by 0.75 um, 0.42 by 12 um | 1.307 | 0.836 | ff floor 0.033 UI shorter: model window_high_margin_ui 0.0174 to 0.0088 UI and loop_gain_min 0.077 to 0.039 at ff |
| 2 | 1.875 by 1.5 um, 0.42 by 14 um | 1.290 | 0.827 | vpark disturbance in bench mdll_repark 31 mV against 13 to 15: repark_error 5.77 mV and side_lock_flag 0 at tt and ff; the loop's case 1 at ss drifted, static_offset 96.0 ps |
| 3 | 1.3 by 1 um, 0.42 by 12 um | 1.332 | 0.824 | line_pulse 0.797 UI at ff_hot_low (0.840 before); the loop's case 1 at ss again drifted, its falling edges 44.8 ps off |

Every attempt met both misses, and attempt 2 moved the lane's phase_error to 40.1, 35.0 and 36.4 ps and met window_margin_long at ss and loop_gain_min at every corner (clean-clone CI run of commit e19f412). Attempt 1 worsened two pending rows' figures by far more than a tenth, and attempts 2 and 3 broke rows that hold now, so none is kept, and the floor is that of commit c4d161a.

Both misses come from above the floor. The ss_hot range is lost to the master's park 0.085 UI short of 1.5 UI on the lane's clock path (signoff/pending, mdll_lane_clocks and wake_master_park), and the ff_cold pulse to the line's own rise-fall split at the floor, which the mirror sets and which turns sign from hot to cold (see Rise-fall difference at long delay). The loop's case 1 at ss drifts whenever vpark at ss moves by a few millivolts, which is the detector's re-arming race (pd:spec:rearm, notes/loop.md), so any floor that moves the split of the park current at ss waits on the detector's re-arming.

## Park target read as a node voltage

The first bench with parkui set its target from a source on a node named parkdelay, the same name as the control section's target vector. In every tran plot after the first, parkdelay then read the node's 1.415 V as seconds, every trial counted as fast, and the search ran to its lower bound (park_ui 2.99 UI at ss_hot). The source now drives a node of its own name (parkuiref). The runs recorded here read park_ui 1.4150 and 1.4698 against parkui 1.415 and 1.469, read by hand from their logs. The bench itself does not yet flag a park_ui that misses parkui.

## Floor attempts at 1.5 UI

- Two copies of xctl (r = 2, w=2 l=0.3 m=2), bench dline at tt. The floor came to 1.876 UI, range_ui 1.219 and reach_high_margin_ui -0.153, as the analysis above predicts from F of about 0.75 UI. A large fraction of the park current fails.
- A two-finger floor (w=4 nf=2, 2 um fingers) was dropped before any bench run. A DC check at tt and ss gave 1.58 to 1.80 times the current of a single 2 um device over 0.7 to 0.9 V of gate, not 2, while w=2 nf=2 (1 um fingers) gave exactly twice w=1. A ratio is therefore set with m or with exact copies.
- The park search on the first isolated pulse converged to its lower bound (0.55 V) at tt. With the floor on vctl = vpark, the line below park lost the isolated pulse, the measure found no edge, and the search read that as fast. The search now times the tail pulses and reads the output levels first (see the bench).

## Rise-fall difference at long delay

With the n-side mirror at the diode's 2 um, rise_fall_ps reached 10.8 at ss and 11.6 at ff at the floor (rising outputs late). The mirror's drain sits at vn, far below the p diode's drain, so its channel-length modulation makes the n side stronger than the p side, and the slow p-side edges then cost the n-starved stages more than the reverse. At 1.8 um the figure fell to 10.0 at ff, and at 1.6 um to 8.4 at ff and 6.2 at ss. The mirror stays at 1.6 um. At ff_cold the sign turns (rising outputs early, -11.7 ps at the floor with a copy of xctl as the floor device, -9.0 ps with the lvt floor, whose floor is shorter).

## Floor device of the 1 UI line

The 1 UI line's floor was a small copy of xctl (0.6 um by 0.32 um) on vpark. A 0.5 um device at l = 0.3 um carried almost no current at ss, and the floor current changed far less than the width (46.0 uA of icp at 0.6 um against 48.0 uA at 0.66 um), because each width lands in another model bin, so the floor was trimmed by length. Its floor wandered from 1.80 to 2.40 times park over the crossed corners.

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

The first floor resistor from vp set the delay at vctl = 0. Its current is vp/R with vp = vdd - Vsg, and it came out five times larger at ff than at ss, so the longest delay at ss was several UI when ff reached only 2 UI. A resistor from vdd into an lvt diode, mirrored into vp, gave a floor current whose ratio to tt was 0.81 at ss and 1.22 at ff, but at equal current the ss stages are slower than the tt ones and the ff stages faster, so the line needed the opposite trend. A floor referred to an lvt threshold over a res_high_po resistor came next, with ratios to tt near 0.93 at ss and 0.99 at ff at the p diode. It still left the ff floor 0.23 UI shorter than the tt floor, and it was replaced by a floor on vpark.

## Pulse loss at long delay

A single-UI pulse loses width once a stage's delay passes about 170 ps at every corner (width 0.8 UI at about 1.74 UI of delay with six stages at ff, 1.8 UI at tt, 2.0 UI at ss). A starved node takes about twice its stage delay to swing fully, so beyond that the node turns before it reaches the rail. Larger bias decoupling (1.8 pF) did not change it. The limit is a fixed time per stage, so a floor that tracks the corner without a time reference cannot hold the long end under the pulse limit at every corner. The floor is therefore referred to the master DLL's vpark, which the master sets from a time.

## Stage count against the two ends of the reach

| Stages | Short end tt, ss (UI) | Pulse kept to, tt, ss (UI) | Rise-fall |
|---|---|---|---|
| 3 | 0.32, 0.41 | 1.2, 1.3 | grows to 58 ps at 1.5 UI (tt), odd count |
| 4 | 0.40, 0.51 | 1.36, 1.49 | 8 to 15 ps |
| 5 (first cut) | 0.45, 0.58 | 1.49, 1.71 | odd count |
| 6 | 0.52, 0.66 | 1.8, 2.0 | 5 to 8 ps |

Schematic, bench dline in scratch form at tt and ss. With park at 1 UI the short end needed at most four stages at ss and the long end at least six, so no chain of this stage gave the whole window. Six stages were chosen first and eight later, which keeps the pulse to about 2.2 UI and led to park at 1.5 UI.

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

## Planted fault that voided the bench

The first planted fault on this line typed the vpark floor device as l=3.2 for l=0.32. The floor current fell about tenfold, the line's delay at the low end of the sweep passed the whole run, and the dline bench stopped on measures that found no edge, which is no catch. The isolated-pulse measures now start from zero and score a pulse whose edges never come as lost (may_fail in the configuration), and the fault was moved to the n-side mirror width (w=3.2 for 1.6), which the bench measures at every corner. On the 1.5 UI line it gives rise_fall_ps 20.1 at tt (also range_ui 1.230 and pulse_width_ui 0.513), from a scratch copy with the patch applied.

## Input split taken out (short end, third attempt)

The input split costs one gate ahead of both chains. A scratch line without it, whose true chain took in and whose complement chain took a second input driven by an equal inverter from the complementary source (as the amplifier's sliced_b would drive it), ran on bench dline at ss (schematic, build/scratch/nosplit). The short end moved from 0.849 to 0.773 UI and the long end from 2.14 to 2.39 UI (range 1.619 UI, pulse 0.874 UI), but rise_fall_ps rose from 6.2 to 27.6 and out against outb from 8.8 to 20.2 ps, because the pass gate that matched the two chains' first edges was gone. It was not kept. Even with the split gone and the chains matched again, 0.77 UI was far from the 0.4 UI that the window around a 1 UI park needed at ss, which led to park at 1.5 UI.

## Data buffers wider than out's
The detector's drawn data input carries about 0.8 fF of wiring that the sampler's input copy does not, so with equal buffers out led data by 7 to 9 ps in the loop bench and the loop locked the sampler's data that much early. data and datab now leave through inverters of 1.3 um and 0.65 um against out's 1 um and 0.5 um (notes/loop.md, Data led by out with the drawn detector). pdstep's copies of the data buffers follow them.
