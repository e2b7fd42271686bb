# window_margin_long, attempt 2: more delay in the clk_d and data_d paths

The detector arms on Middle through iedge and rup and decides when clk_d rises, four small inverters
after clk_b. Middle must therefore come ahead of clk_b by the arming time less the four inverters. In
bench pdstep on the extracted detector (working copy of main at 0b315a2) that is 62.5 to 65.5 ps at tt
and 49.5 to 54.5 ps at ff, and at ss it lies beyond the bench's reach (see Baseline). The detector's
window in the lane is lifted by as much. This attempt added matched delay to the clk_d and data_d
paths to move the decision point towards coincidence. Both paths change together, so the static offset
should not move, but the loop bench was not run on either variant.

Runs are on the schematic, working copy of main at 0b315a2 with the variant's spice/pd.sp, unless
marked extracted. Extracted runs use the layout that `make layout` builds from layout/pd.tcl,
unchanged, with the variant's sizes. `signoff run signoff/pd.toml --only drc,lvs` passes on variant
2's layout, and its area stays at 594.8 um2. Decision points are given as rise / fall (pd_rise /
pd_fall), in ps of Middle against clk_b at the pins, negative with Middle ahead. CPU minutes are the
user time of a whole run, with other simulations on the machine.

## Where the arming time goes

A scratch copy of bench/pd_decide.sp with pdstep's input drivers (150 ohm sources, the line's split
and output buffers on middle and middleb, clk_b from 150 ohm, two detectors on clk_b) times the paths
with Middle 300 ps ahead and then bisects the clk_b time at which up still fires on its own edge.

| Path (ps) | tt | ss | ff |
|---|---|---|---|
| middle to iedge falling | 49.2 | 60.5 | 42.2 |
| iedge to rup rising through 50 % | 95.7 | 132.6 | 74.6 |
| clk_b to clk_d rising | 125.4 | 159.2 | 105.6 |
| rup when clk_d rises at the decision point (V) | 1.37 | 1.33 | 1.46 |
| decision point at the pins | -61.5 | -91.5 | -47.9 |
| decision point at the pins, extracted | -60.2 | -91.9 | -47.9 |

rup must be at about 77 % of vdd when clk_d rises, because M1 and its enable pull a lower rup back
faster than xup_nclk and xup_nr pull iup down. pdstep puts the decision 2 to 10 ps further ahead than
the scratch bench at tt and ff and 8 to 29 ps at ss, since it counts a late up step as a down step
once the step lies nearer the clean down step.

The gap to coincidence is the difference of two long delays. It grows 1.49 times from tt to ss and
shrinks to 0.78 times at ff. Every matched delay tried scaled by 1.22 to 1.41 at ss and 0.76 to 0.91 at
ff, and the changes to the arming path by 0.81 to 1.42 at ss and 0.79 to 1.06 at ff, so no change
brings all three corners to the same point.

## The coincidence window

The steps that stray from the clean up step lie on the up side of the decision point (Middle earlier),
and at ss also within 0.5 ps after it. More than 10 % off the clean step they span 6.5 to 7.5 ps at
tt, 4.5 ps at ff and 11.5 to 14.5 ps at ss (schematic, variant 1). step_error_pct (pd_coincidence, at
most 10 %) therefore stays met only while both decision points lie below about -21 ps, and it fails
once they enter the ±20 ps window, as variant 1 showed at tt and ff. ff limits the shift, because
pd_fall's decision there must stay below -21 ps. That allows about 28 ps of shift at ff, and so about
33 ps at tt and 44 ps at ss.

## Baseline

pdstep at ss cannot place the decision point, on the schematic or extracted. pd_rise's and pd_fall's
clean up references, with Middle 100 ps ahead, already lie on the late side of the decision point
there, so up does not fire on its own edge in those slots. On the schematic both references are down
steps (-33.9 and -33.0 mV at -63 ps). Extracted, the up reference reads about -36 mV, and from -100 to
-95 ps the down reference reads +17.6 mV and the test steps +231 and +89 mV. The printed decision
points (-42.5 / 32.5 ps on the schematic, -61.5 / -82.5 ps extracted) come from classing the test
steps between two wrong references. The scratch bench gives -91.5 ps at the pins (extracted -91.9),
so the decision point lies about 100 ps or more ahead of clk_b at ss.

| Figure | tt | ss | ff |
|---|---|---|---|
| rise_decision_ps / fall_decision_ps | -69.5 / -66.5 | not found (see above) | -55.5 / -50.5 |
| the same, extracted | -65.5 / -62.5 | not found (see above) | -54.5 / -49.5 |
| step_error_pct (extracted) | 0.80 (1.39) | 0.40 (0.81) | 1.77 (1.35) |
| decision_step_error_pct (extracted) | 46.15 (76.68) | not valid | 31.32 (42.65) |
| pdstep CPU minutes (extracted) | 19.6 (17.0) | 21.2 (20.1) | 16.3 (16.9) |
| rearm_dhalf_ps (signoff/pd.toml rearm) | 500 | 500 (extracted 339.6) | 500 |
| reset_ps (signoff/pd.toml reset) | 146.5 | 183.1 (extracted 226.5) | 125.7 |

rearm passes every step up to 500 ps on the schematic at every corner. A scratch copy of
bench/pd_rearm.sp swept to 600 ps reads 564.3 ps at ss, and that copy compares the variants' cycles
below. A rearm run takes 0.6 to 0.8 CPU minutes a corner and a reset run 3 s.

## Variant 1: six inverters

Two more inverters of 1 / 0.5 um were placed before the 2 / 1 um last stage of both chains, which
lengthens clk_b to clk_d from 125.4 / 159.2 / 105.6 ps to 179.6 / 231.6 / 149.9 ps (tt / ss / ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| rise_decision_ps / fall_decision_ps | -15.5 / -12.5 | -30.5 / -28.5 | -11.5 / -6.5 |
| step_error_pct | 33.43 | 1.83 | 20.61 |
| decision_step_error_pct | 33.43 | 70.08 | 20.61 |
| pdstep CPU minutes | 9.5 | 12.8 | 9.2 |
| rearm_dhalf_ps at ss (swept to 600 ps) | | 493.3 (493.3) | |
| reset_ps at ss | | 183.4 | |

The decision points come within 20 ps at tt and ff and within 31 ps at ss, but the strayed steps then
fall inside the window and pd_coincidence fails at tt and ff. The cycle at ss grows by 71 ps.

## Variant 2: a stronger last stage

The last stage of both chains went from 2 / 1 um to 6.5 / 3.25 um, with the first three stages
unchanged, so the third stage drives six times its own gate and clk_d rises sharply. A weaker last
stage (1 / 0.5 um) had moved the decision 4 to 8 ps away from coincidence although clk_d's 50 % point
came later, and a 4 / 2 um last stage gave the steepest ratio of ss shift to ff shift (1.78) of all
the matched delays tried. The width was chosen on the scratch bench for a shift of 28 ps at ff.

| Figure | tt | ss | ff |
|---|---|---|---|
| rise_decision_ps / fall_decision_ps | -37.5 / -34.5 | -62.5 / -60.5 | -28.5 / -23.5 |
| the same, extracted | -38.5 / -35.5 | -79.5 / -77.5 | -30.5 / -25.5 |
| step_error_pct (extracted) | 1.02 (1.64) | 1.45 (2.28) | 1.89 (1.52) |
| decision_step_error_pct (extracted) | 39.76 (57.72) | 86.33 (121.58) | 27.86 (44.66) |
| pdstep CPU minutes (extracted) | 15.2 (15.2) | 20.2 (24.1) | 13.4 (12.5) |
| decision point at the pins, scratch bench (extracted) | -28.3 (-28.9) | -47.5 (-50.5) | -20.0 (-21.9) |
| rearm_dhalf_ps at ss (swept to 600 ps) | | 500 (537.6), extracted 320.3 | |
| reset_ps at ss | | 183.0, extracted 227.3 | |

The decision points move 24 to 32 ps at tt and ff, on the schematic and extracted, and pd_coincidence
and reset_path stay met. At ss the scratch bench moves by 44 ps on the schematic and 41 ps extracted.
pdstep finds the decision at ss now, but extracted its clean up reference (13 to 15 mV, against 20 to
22 mV on the schematic) lies within the late steps of the decision point, so the extracted ss figure
is approximate and lies 27 to 29 ps ahead of the scratch bench's. The rearm cycle at ss grows by 27 ps
on the schematic and takes 19.3 ps off the extracted rearm_dhalf_ps.

## Changes screened on the scratch bench

Decision point at the pins on the schematic, shift against the baseline (tt / ss / ff, ps), and the ss
and ff shifts as multiples of the tt shift.

| Change | Decision point | Shift | ss, ff ratio |
|---|---|---|---|
| baseline | -61.5 / -91.5 / -47.9 | | |
| two 1 / 0.5 um inverters added (variant 1) | -7.4 / -20.1 / -3.7 | 54.1 / 71.4 / 44.2 | 1.32, 0.82 |
| two 2 / 1 um inverters added | -9.4 / -25.4 / -3.5 | 52.1 / 66.1 / 44.4 | 1.27, 0.85 |
| six stages tapered 1, 2, 2, 2, 2, 4 um pmos | -7.4 / -25.3 / -0.8 | 54.1 / 66.2 / 47.1 | 1.22, 0.87 |
| variant 1 with an hvt pmos in the fourth stage | 2.1 / -2.1 / 5.8 | 63.6 / 89.4 / 53.7 | 1.41, 0.84 |
| variant 1 with two series pmos in the fourth stage | 39.1 / 43.8 / 32.1 | 100.6 / 135.3 / 80.0 | 1.34, 0.80 |
| last stage 1 / 0.5 um | -67.0 / -99.4 / -51.5 | -5.5 / -7.9 / -3.6 | 1.44, 0.65 |
| last stage 4 / 2 um | -46.8 / -71.7 / -36.8 | 14.7 / 19.8 / 11.1 | 1.35, 0.76 |
| last stage 6 / 3 um | -31.9 / -52.3 / -23.6 | 29.6 / 39.2 / 24.3 | 1.32, 0.82 |
| last stage 6.5 / 3.25 um (variant 2) | -28.3 / -47.5 / -20.0 | 33.2 / 44.0 / 27.9 | 1.33, 0.84 |
| last stage 7 / 3.5 um | -24.5 / -42.7 / -16.4 | 37.0 / 48.8 / 31.5 | 1.32, 0.85 |
| last stage 8 / 4 um | -17.0 / -33.1 / -9.6 | 44.5 / 58.4 / 38.3 | 1.31, 0.86 |
| last stage 6 / 3 um with an hvt pmos | -24.6 / -41.4 / -14.4 | 36.9 / 50.1 / 33.5 | 1.36, 0.91 |
| xup_pedge, xup_pclk and their down twins 5 um | -32.1 / -49.7 / -19.9 | 29.4 / 41.8 / 28.0 | 1.42, 0.95 |
| M1 and M3 0.5 um | -47.9 / -74.0 / -35.9 | 13.6 / 17.5 / 12.0 | 1.29, 0.88 |
| xup_nr and xdn_nr lvt | -54.8 / -82.3 / -42.4 | 6.7 / 9.2 / 5.5 | 1.37, 0.82 |
| xedge_nmid lvt | -48.8 / -77.9 / -34.5 | 12.7 / 13.6 / 13.4 | 1.07, 1.06 |
| xedge_p 5 um | -57.6 / -86.9 / -44.8 | 3.9 / 4.6 / 3.1 | 1.18, 0.79 |
| xedge_p 5 um, xedge_nmid and xedge_nr 4.5 um | -49.2 / -81.5 / -35.2 | 12.3 / 10.0 / 12.7 | 0.81, 1.03 |

The changes to iedge's pull-down gained as much at ff as at ss. At ss the slow Middle edge from the
line's small buffer probably sets much of that stage's delay, and wider devices on Middle load it
further. This was not examined further.

## Result

No variant brings both decision points within about 20 ps of coincidence at all three corners with
pd_coincidence met. Variant 1 reaches 6.5 to 30.5 ps but fails pd_coincidence at tt and ff. Variant 2
keeps pd_coincidence and reset_path and gains 24 to 44 ps, which leaves the decision 23.5 to 38.5 ps
ahead at tt and ff and 47.5 to 79.5 ps ahead at ss, depending on the bench. It costs 19.3 ps of
extracted rearm_dhalf_ps at ss, where the row already reads 339.6 ps against 375. Neither variant is
in the tree. Bringing ss to the other corners needs an arming path that scales across corners like
the input inverters, and a longer input delay needs a shorter reset and precharge to pay for it.

| Device (variant 2) | Before (w, um) | After (w, um) |
|---|---|---|
| xclkd4_p, xdatd4_p | 2 | 6.5 |
| xclkd4_n, xdatd4_n | 1 | 3.25 |

Junction areas and perimeters follow the widths (ad and as 1.885, pd and ps 13.58 for the pmos,
0.9425 and 7.08 for the nmos).
