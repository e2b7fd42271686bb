# Clock distribution design notes

clk_dist turns the clock amplifier's complementary pair (clk_p, clk_n) into clk for the sampler, the deserialiser and the master DLL, and clk_b for both phase detectors and the master DLL. The line pulls the data onto clk's falling edges while the detectors time the data against clk_b's rising edge, so any difference between the two at vdd/2 appears one for one in the loop's static offset.

## Design

Each output has its own chain of three inverters, from clk_n for clk and from clk_p for clk_b. The first two stages are cross-coupled pairs, and the output stage is not. The other 15 lanes and the dummy gates on clk_b are unchanged.

clk_b rises through an nmos in the input driver, then a pmos, an nmos and a pmos in clk_dist. clk falls through a pmos, an nmos, a pmos and an nmos. Whatever the sizes, the two paths have their pmos and nmos edges in opposite order, so the skew only stays put over the corners when each path holds the same pmos delay and the same nmos delay. With the first cut's sizes clk_b's path held about 42 ps more pmos delay and 46 ps less nmos delay than clk's, since its first and output stages (pmos edges) were slow and its second stage fast. The pmos slows by about 30 % at ss and the nmos by about 30 % at fs_hot against tt, which moved the skew by +9.5 and -11.7 ps.

The chains are now sized for that balance. The first stage has a fanout of about 2 and the second about 10, so the second stage carries about as much delay as the first and output stages together. The two second-stage devices that time the edges of interest (xa2_p for clk falling, xb2_n for clk_b rising) then set the offset at tt, about 8 ps per um of xa2_p. xb3_p is 1.5 times xa3_p, which keeps clk_b's rising edge at about 70 ps as before, and xb2_p scales with it.

| Port | Direction | Function |
|---|---|---|
| clk_p, clk_n | input | complementary clock from the clock amplifier |
| clk | output | sampler, deserialiser, master DLL, 15 lanes |
| clk_b | output | both phase detectors, master DLL, 15 lanes and dummies |

## Testbench

bench/clk_dist.sp (bench clkdist) drives one clk_dist from the loop bench's stand-in inverters and a second one from the lane's own clock front end (rx_term, vref_gen and the clock copy of rx_amp, with 0.33 Vpp of 1.6 GHz sine at the pad from a 50 ohm source, as in bench rxfront). Each copy carries the lane's loads: the master DLL held in reset (its flops are still clocked), both detectors held in reset, the sampler, and the deserialiser's 20 flop clock inputs. The figures are the mean over 8 cycles from 6 ns on, at a 2 ps step limit.

| Figure | Meaning |
|---|---|
| clk_b_skew_ps | clk_b rising less clk falling, stand-in drive |
| clk_b_fall_skew_ps | clk_b falling less clk rising, stand-in drive |
| front_clk_b_skew_ps, front_clk_b_fall_skew_ps | the same from the front end |
| clk_rise_time_ps and the other three | 20 to 80 % edges, stand-in drive |

The bench takes about 4 CPU minutes a corner, and a lost edge prints 9999.

## Results

From `signoff sim signoff/lane.toml clkdist --corner C` (tt, ss, ff), `signoff sim flows/sweep.toml clkdist --corner C` (sf_hot, fs_hot) and `signoff sim flows/crossed.toml clkdist --corner C` (the six crossings), schematic, extracted detector. The first cut's stand-in figures come from a scratch deck with the same loads, which gave -4.79 ps at tt against -4.82 from bench clkdist and -4.7 from bench loop.

| Corner | clk_b_skew_ps, first cut | clk_b_skew_ps | front_clk_b_skew_ps | clk_b_fall_skew_ps | front_clk_b_fall_skew_ps |
|---|---|---|---|---|---|
| tt | -4.79 | -2.64 | -1.51 | -5.98 | -7.82 |
| ss | 4.72 | -1.09 | 5.35 | -5.34 | -9.85 |
| ff | -8.23 | -1.25 | -1.15 | -7.72 | -8.42 |
| sf_hot | -2.97 | 0.39 | 3.59 | -8.32 | -10.89 |
| fs_hot | -16.53 | 0.70 | -1.38 | -7.04 | -5.49 |
| ss_hot | -9.10 | 5.86 | 4.76 | -10.90 | -10.44 |
| ff_hot_low | -8.23 | -0.48 | 0.37 | -7.92 | -9.22 |
| ff_cold | 1.69 | 0.90 | 2.93 | -10.37 | -12.89 |
| tt_rc_high | -4.87 | -2.73 | -1.65 | -6.09 | -8.01 |
| ss_rc_low | 4.61 | -1.19 | 3.53 | -5.43 | -10.47 |
| ff_rc_high | -8.29 | -1.34 | -1.47 | -7.82 | -8.70 |

The first cut's front end figure at tt was -4.60 ps. Edges at tt are 104, 75, 71 and 71 ps (clk rising, clk falling, clk_b rising, clk_b falling) against 105, 71, 70 and 70 ps before.

clk_b_skew_ps is within 2 ps at 8 of the 11 corners and misses at tt (-2.64), tt_rc_high (-2.73) and ss_hot (+5.86). front_clk_b_skew_ps is within 2 ps at 6 of them and misses at ss, sf_hot, ss_hot, ff_cold and ss_rc_low. The front end adds its own skew between clk_p and clk_n to these figures, +6.4 ps at ss, +3.2 ps at sf_hot and +4.7 ps at ss_rc_low over the stand-in drive, and clk_dist passes it on, because the first stage's cross-coupling is only a quarter of its drive. Doubling that cross-coupling (4/2 um) moved the stand-in figures by +1.5 to +3.7 ps and did not narrow them. At ss_hot the stand-in figure sits 8.5 ps above tt, where the first cut sat 4.3 ps below, and none of four variants tried on the scratch deck (first-stage cross-coupling at twice and four times its width, second-stage cross-coupling at half and twice) brought ss_hot within 6 ps of tt.

## Other lanes' load

The file models each of the other 15 lanes as 24 um of gate on clk. The deserialiser's 20 flop clock inputs (1.75 and 2.04 um each, as the loop bench loads them) and the sampler come to about 90 um a lane, so the other lanes' load on clk may be about 1 pF short, which would slow clk against clk_b. It was not changed here.

## Loop

`signoff sim flows/sweep.toml loop --corner fs_hot` on this clk_dist (schematic, extracted detector, every other block as in the tree) gives static_offset_ps = 15.75 (case 7 rising) against 25.1 ps with the first cut, and clk_b_skew_ps between 0.71 and 0.83 ps in every case against -16.4 ps. The master settled in 6 pieces at vpark 0.830 V, park at 1.415 UI, with no polarity error. The loop at ff was not run.

| Case | preamble_end_ps | rising_ps | falling_ps | clk_b_skew_ps |
|---|---|---|---|---|
| 0 | 10.06 | 10.08 | -6.62 | 0.71 |
| 1 | 39.25 | 1.96 | -10.79 | 0.81 |
| 2 | 3.86 | 2.28 | -8.72 | 0.83 |
| 3 | -3.51 | 4.78 | -5.77 | 0.81 |
| 4 | 2.67 | 6.75 | -3.74 | 0.76 |
| 5 | 10.02 | 8.86 | -1.64 | 0.80 |
| 6 | 10.76 | 11.57 | 1.57 | 0.72 |
| 7 | 6.04 | 15.75 | 5.56 | 0.77 |

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| clk_b_skew_ps from -16.4 ps (fs_hot) to +4.8 ps (ss) in bench loop | clk_b's path held about 42 ps more pmos delay than clk's, and the pmos and nmos move apart over the corners | stages sized for equal pmos and nmos delay in both paths (Design) |
| the cross-coupled output stage (two inverters of a quarter of the drivers) spread the skew over 21 ps on its own | it fought clk_b's rising pmos with an nmos and clk's falling nmos with a pmos, so each edge rested on an opposite p/n ratio | output stage without cross-coupling, which kept a spread of 3 ps over tt, ss and fs_hot with the first cut's other sizes |
| a larger first stage (8/4 um) and a smaller second stage (m = 2) alone | cut the spread from 21 to 13.6 ps but left the cross-coupled output stage's share | as above |
| stronger cross-coupling at the output (m = 4) | spread rose to 27 ps | output cross-coupling removed |
| output nmos doubled (64 um) to sharpen clk's falling edge | the output stage's own p/n ratio then set the skew, with a 43 ps spread | output nmos kept at 32 um |
| widening only xa3_p and xa3_n for clk's heavier lane load | a2 got slower and the skew moved the wrong way (-16 to -24 ps) | second stage sized instead |
| the balanced chains still miss 2 ps at tt, tt_rc_high and ss_hot (stand-in) and at five corners from the front end | ss_hot moves 8.5 ps from tt by a cause not yet found, and the front end's own clk_p to clk_n skew passes through | open |
