# Clock distribution design notes

clk_dist turns the clock amplifier's complementary pair (clk_p, clk_n) into clk for the sampler, the deserialiser and the master DLL, and clk_b for both phase detectors and the master DLL. The line pulls the data onto clk's falling edges while the detectors time the data against clk_b's rising edge, so any difference between the two at vdd/2 appears one for one in the loop's static offset.

## Design

Each output has its own chain of three inverters, from clk_n for clk and from clk_p for clk_b. The first two stages are cross-coupled pairs, and the output stage is not. Each output drives the clock pins of all 16 lanes. The cell holds 15 of them as lane_clock_load (m = 15), because the 16th lane's own blocks sit in the bench or in rx_lane beside it, and holds the dummy as lane_clock_load on the swapped outputs for all 16 lanes (m = 16). clk therefore carries 16 lanes' clk pins and 16 lanes' clk_b pins, and clk_b the same, with the same gates and the same drain swings on both. The 200 fF spine estimate stays on each output.

clk_b rises through an nmos in the input driver, then a pmos, an nmos and a pmos in clk_dist. clk falls through a pmos, an nmos, a pmos and an nmos. Whatever the sizes, the two paths have their pmos and nmos edges in opposite order, so the skew only stays put over the corners when each path holds the same pmos delay and the same nmos delay. The pmos slows by about 30 % at ss against tt and the nmos by 3 to 12 %, so a path that holds more pmos delay than the other moves the skew by about a third of the difference at ss.

The output stage is 2.25 times the first cut (m = 18) and the second stage three times (m = 6), so the second stage keeps a fanout of about 5 into the output stage. The first stage keeps its first-cut size, and its fanout into the second stage rose from about 2 to about 5. Its edges then carry the pmos and nmos delay that balances the second stage of the other path. A smaller first stage (0.7 times, 5.6 and 2.8 um) left the paths' pmos delays apart by 15 to 40 ps, and the skew moved by up to 9 ps between tt and ss (Design failures).

xa2_p sets clk's falling edge against clk_b's rising edge, and xb2_p sets clk_b's falling edge against clk's rising edge. At ss, 1 um less of xb2_p (6 to 5 um a finger) moved clk_b_fall_skew_ps by +15 ps and clk_b_skew_ps by -3.5 ps. xb3_p stays 1.5 times xa3_p, so clk_b rises in about 69 ps at tt, as before.

| Port | Direction | Function |
|---|---|---|
| clk_p, clk_n | input | complementary clock from the clock amplifier |
| clk | output | sampler, deserialiser, master DLL, 15 other lanes, dummy |
| clk_b | output | both phase detectors, master DLL, 15 other lanes, dummy |

## Lane clock load

spice/lane_clock_load.sp holds the gates that one lane hangs on clk and clk_b, with the real device sizes. On clk these are the sampler core's tail and four precharge devices and the clocked devices of the deserialiser's 13 flops on clk (8 shift, 4 byte ring, 1 word). The 8 capture flops are on clk_byte, and the lock-side comparator is clocked by clk_word from the word divider, so neither is on clk. On clk_b these are both detectors' first clock inverters, with the second and third inverters as their load and the extracted detector's capacitances on clk_b, clk_d1 and clk_d2.

Miller capacitance depends on what each drain does, so the devices keep their drains where the lane's drains are. In the sampler one half of the core discharges at every clk rising edge, so the discharging half keeps its tail, input device, latch device and the gates on setb, and the precharged half sits on vdd. In the flops, PRBS data and the dividers leave about half the 13 flops with n1 high, which discharge n2, b2 and b3 at every rising edge, and half holding. Each group is 6.5 flops (m = 6.5).

The load was checked against one lane's own blocks (the sampler on a PRBS7 pattern from the line's side, the deserialiser behind it and both extracted detectors) on the same driver, an inverter of 8/4 um for clk and 6/2 um for clk_b from 60 ps input edges, with 12.5 fF of wire each, in a scratch deck at each corner with signoff's start-up file. With one lane on it the 8/4 um driver gives clk a rise time of 98 ps at tt, about what clk_dist gives the whole load. The figures are the mean of 8 cycles, lane_clock_load less the lane's blocks.

| Corner | clk rising delay (ps) | clk rise time (ps) | clk falling delay (ps) | clk fall time (ps) | clk_b delays and edges (ps) |
|---|---|---|---|---|---|
| tt | -0.61 | -3.66 | -0.04 | +0.28 | within 0.03 |
| ss | -0.61 | -3.91 | +0.15 | +0.34 | within 0.04 |
| ff | -0.95 | -3.41 | +0.13 | -0.30 | within 0.03 |

Bare gates of the same widths with drain and source on their rails (the form of the first cut's stand-ins) read +2.7 to +6.0 ps on clk's rising delay, -4.8 to -6.4 ps on its rise time and -1.1 to -1.7 ps on clk_b's delays over the three corners, because they miss the drains that swing against clk and the detectors' Miller coupling to clk_d1.

## Testbench

bench/clk_dist.sp (bench clkdist) drives one clk_dist from the loop bench's stand-in inverters and a second one from the lane's own clock front end (rx_term, vref_gen and the clock copy of rx_amp, with 0.33 Vpp of 1.6 GHz sine at the pad from a 50 ohm source, as in bench rxfront). Each copy carries this lane's loads: the master DLL held in reset (its flops are still clocked), both detectors held in reset, the sampler, and the deserialiser's 13 flop clock inputs on clk as bare gates, since one lane of 16 moves the edges by well under a picosecond. The figures come from 8 cycles from 6 ns on, at a 2 ps step limit.

| Figure | Meaning |
|---|---|
| clk_b_skew_ps | clk_b rising less clk falling, stand-in drive, mean |
| clk_b_fall_skew_ps | clk_b falling less clk rising, stand-in drive, mean |
| front_clk_b_skew_ps, front_clk_b_fall_skew_ps | the same from the front end |
| clk_b_skew_worst_ps | the largest magnitude of either pair in any cycle, from either drive (row clk_b_skew, at most 10 ps) |
| clk_high_v, clk_low_v, clk_b_high_v, clk_b_low_v | the lowest peak and the highest trough over the cycles, stand-in drive, and front_ the same from the front end |
| clk_level_error_pct | the largest distance of any of those levels from its rail, in % of vdd (row clk_levels, at most 5 %) |
| clk_rise_time_ps and the other three | 20 to 80 % edges, stand-in drive |

A lost edge prints 9999 for the skews. The bench took 1.9, 1.7 and 1.8 CPU minutes at tt, ss and ff (/usr/bin/time of `signoff sim`, two runs side by side on 8 cores).

## Results

From `signoff sim signoff/lane.toml clkdist --corner C` on the tree of commit 5245b91 (schematic, extracted detector).

| Corner | clk_b_skew_ps | clk_b_fall_skew_ps | front_clk_b_skew_ps | front_clk_b_fall_skew_ps | clk_b_skew_worst_ps | clk_level_error_pct |
|---|---|---|---|---|---|---|
| tt | -4.94 | 0.81 | -4.21 | -0.85 | 4.95 | 2.03 |
| ss | -3.95 | -0.82 | 0.33 | -5.21 | 5.24 | 2.43 |
| ff | -2.05 | -0.79 | -2.11 | -1.36 | 2.13 | 1.56 |

The level error is the outputs' overshoot above vdd at every corner (clk_b peaks 36, 42 and 29 mV above vdd at tt, ss and ff). The front end's clk peaks 25 mV below vdd at ss. Edges at tt are 95, 65, 69 and 65 ps (clk rising, clk falling, clk_b rising, clk_b falling) and 114, 66, 80 and 66 ps at ss. The crossed corners and the skewed corners (sf_hot, fs_hot) were not run on this clk_dist.

## Loop

`signoff sim signoff/lane.toml loop --corner C` on the tree of commit 5a7d283 (schematic, extracted detector, every other block as in the tree) meets static_offset at every corner, against 11.9, 16.4 and 19.0 ps in the CI run on commit 50ba855 with the first cut's load. The loop bench's own clk_b_skew_ps (clk_b rising less clk falling, stand-in drive) reads -4.4 to -4.6 ps at tt, -3.5 to -3.6 ps at ss and -1.9 to -2.0 ps at ff over the eight cases. Every case has no polarity error and hold_updates reads 4. The runs took 9.5, 11.0 and 10.6 CPU minutes at tt, ss and ff (two side by side on 8 cores).

| Corner | static_offset_ps (case, polarity) | static_rising_ps | static_falling_ps | phase_end_worst_ps | hold_phase_end_ps | vpark_v | park_delay_ui |
|---|---|---|---|---|---|---|---|
| tt | 11.49 (0, falling) | -1.76 | -6.18 | 26.06 | 26.61 | 0.821 | 1.458 |
| ss | 14.02 (6, rising) | 8.60 | 4.32 | 28.66 | -8.89 | 0.910 | 1.416 |
| ff | 12.72 (0, falling) | 3.91 | -3.66 | 31.21 | 23.83 | 0.738 | 1.452 |

The lane bench was not run on this clk_dist, nor were bench wake, the model bench and the five-corner sweep.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| clk_b_skew_ps from -16.4 ps (fs_hot) to +4.8 ps (ss) in bench loop | clk_b's path held about 42 ps more pmos delay than clk's, and the pmos and nmos move apart over the corners | stages sized for equal pmos and nmos delay in both paths (Design) |
| the cross-coupled output stage (two inverters of a quarter of the drivers) spread the skew over 21 ps on its own | it fought clk_b's rising pmos with an nmos and clk's falling nmos with a pmos, so each edge rested on an opposite p/n ratio | output stage without cross-coupling |
| stronger cross-coupling at the output (m = 4) | spread rose to 27 ps | output cross-coupling removed |
| output nmos doubled (64 um) to sharpen clk's falling edge | the output stage's own p/n ratio then set the skew, with a 43 ps spread | output nmos kept at half the pmos |
| the other 15 lanes stood as 24 um of bare gate each on clk, while a lane hangs about 63 um there (13 flops and the sampler core), and the benches counted 20 flops on clk where 13 sit | the stand-ins counted neither the deserialiser nor the sampler in full, so clk carried about 1 pF less than the lanes put on it and the stages were sized for that | lane_clock_load, 15 of them in clk_dist and a swapped copy for 16 lanes as the dummy; stages resized |
| first stage at 0.7 times (5.6 and 2.8 um) with the resized stages | its fanout of about 7 left clk_b's path with about 25 ps more pmos delay on the rising pair and about 40 ps less on the falling pair than clk's, so clk_b_skew_worst_ps read 5.1 ps at tt and 13.95 ps at ss (front_clk_b_fall_skew_ps -13.9; bench clkdist on the tree of commit f15d7a2 with these sizes, not committed) | first stage back at 8 and 4 um, and xb2_p at 5.8 um |
| output pmos of clk at 10 um a finger to speed clk's rising edge (scratch deck) | it loaded a2, whose slower rise moved clk_b_skew_ps by -9 ps at tt, as widening xa3_p had done in the first cut | kept at 8 um |
| scratch decks run with plain ngspice gave edges up to 40 % faster than signoff's runs and sizes that pointed the wrong way | signoff runs ngspice with the kit's HSPICE compatibility (set ngbehavior=hsa in its .spiceinit), which a plain run leaves out | scratch decks run with the same .spiceinit through SPICE_USERINIT_DIR |
| bench rxfront with lane_clock_load for its own lane beside clk_dist stopped at once (ngspice exit -11, tt) | signoff writes a cell that a deck holds both itself and through another cell twice into the deck's cells, and ngspice ignores the second definition and then fails | rxfront keeps its bare-gate clock loads, and the lane and model benches list clk_dist without lane_clock_load, whose schematic signoff already writes into clk_dist's; only clk_dist holds lane_clock_load |
| clk falls 12 ps later at ff with the 16-lane load (6.357 against 6.344 ns, bench clkdist), and the lane at its window top at ff then reached the line's floor with one cycle slip (lane run on commit 4bc8bb8) | the second stage now drives three times the gate, so stage one and two carry more of the insertion delay | a first stage 1.5 and 2 times as wide (scratch copies, bench clkdist at tt, ss and ff) moved clk's fall by 3 ps or less and raised clk_b_skew to 11.2 and 15.7 ps at ss, so neither was kept; the slip stands on signoff/pending with the window's top (notes/lane.md) |
