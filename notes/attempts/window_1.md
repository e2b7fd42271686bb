# window_margin_long, attempt 1: middle buffer sized for the detector's pin

The model bench lifts each polarity's window by the detector's decision lead plus its Middle pin's lag
(notes/window.md), 95, 138 and 79 ps at tt, ss and ff, so window_margin_long read 0.079, -0.005 and
0.063 UI. The line drives each detector's Middle pin (4 um precharge and 3 um edge gates and their
wiring) through the same 1 um by 0.5 um inverter that drives the sampler's 1.5 um input from out. The
slow edge at the pin is the lag, and it also slows the arming, which adds to the lead.

Change: middle and middleb inverters of 2 um by 1 um in spice/dline.sp, with the same sizes in the model
bench's detector deck (flows/model_decks/detector.sp, which copies the line's buffers) and in bench
pdstep's drivers. The tap node then carries 3 um of gate instead of 1.5 um.

Result (working copy of the tree before commit, schematic line, extracted detector):

| Figure | tt | ss | ff | Before (tt, ss, ff) |
|---|---|---|---|---|
| decision lead, pd_rise / pd_fall (ps, model bench) | 39.8 / 40.2 | 58.5 / 58.7 | 36.9 / 36.7 | 54.6 / 54.9, 82.7 / 81.6, 45.4 / 45.3 |
| Middle pin lag, pd_rise / pd_fall (ps, model bench) | 20.9 / 18.1 | 27.4 / 23.8 | 18.2 / 14.2 | 40.9 / 38.4, 55.6 / 54.0, 33.9 / 30.2 |
| window_margin_short (model, UI) | 0.407 | 0.260 | 0.492 | 0.489, 0.376, 0.552 |
| window_margin_long (model, UI) | 0.163 | 0.104 | 0.127 | 0.079, -0.005, 0.063 |
| relock_ui (model) | 0.009 | 0.052 | 0.009 | 0.031, 0.111, 0.037 |
| lanes_same_word_phase (model) | 1 | 1 | 1 | 1, 0, 1 |
| line_reach_short, line_reach_long (bench dline, UI) | | 0.126, 0.214 | | 0.355 / 0.209, 0.167 / 0.181, 0.445 / 0.185 |

Runs: `signoff sim signoff/lane.toml model --corner C` and `signoff sim signoff/lane.toml dline --corner
ss`. A second variant of 3 um by 1.5 um gave window_margin_short 0.214 and window_margin_long 0.139 UI
at ss (lead 50.7 / 50.5 ps, lag 18.6 / 15.3 ps); its dline bench was not run.

Both window rows are met at tt, ss and ff with the 2 um by 1 um buffer, and the model's word phase holds
at ss again. The price is line_reach_short at ss, 0.126 UI against 0.167, because bench dline times
Dhalf on its own light Middle load, where the stronger inverter is simply faster. At ss the window at
coincidence and the window as the detector decides it now leave 0.126 and 0.104 UI, so little is left
for the crossings (ss_hot's short end is about 0.03 UI slower than ss's).

The change moves the decision point towards coincidence, where the detector's step is not clean
(pd_decision, 43 to 77 % near its decision point), so pd_coincidence, the specification's row, could
have lost the margin that the decision point's place gave it. bench pdstep with its middle drivers at
the same 2 um by 1 um (`signoff sim signoff/lane.toml pdstep --corner C`, extracted detector) still
meets it:

| Figure (pdstep) | tt | ff | Before (tt, ff, CI run of commit 0da3555) |
|---|---|---|---|
| pd_coincidence (%) | 1.47 | 1.49 | 1.39, 1.35 |
| pd_decision (%) | 63.2 | 31.8 | 76.7, 42.6 |
| rise_decision_ps, fall_decision_ps | -45.5, -43.5 | -42.5, -37.5 | -65.5 / -62.5, -54.5 / -49.5 |

The transistor lane at tt at the arrival that this variant's model finds worst (0.814 UI) read
phase_error 44.6 ps (the tree reads 78.4 ps at its own model's worst, 0.744 UI), with the line locked
at 2.130 UI, sampling_margin_ps 95.6, preamble_end_error_ui 0.080 against the model's 0.010, and no bit
error or slip. The loop bench at tt and ff on the variant passed its 60-minute time-out on a machine
running about 13 simulations at once and gave no figure. pdstep at ss, the loop and wake benches, the
master DLL (whose replica carries the same buffers) and the lane at ss and ff were not run on it, so it
is not in the tree. It is the first step that the next attempt carries through every bench.

## Carried through every bench (kept)

The same sizes went into spice/dline.sp, the model bench's detector deck, bench pdstep's middle drivers
and bench pd_rearm's middle driver (the line's Middle buffer that the rearm bench copies), and the
whole of `.ci/run` ran on a clean clone of that commit (CI=true, empty HOME; three lanes of the arrival
sweep beside it at nice 19 for its first hour). Figures at tt, ss and ff:

| Figure | tt | ss | ff |
|---|---|---|---|
| line_reach_short, line_reach_long (UI, dline) | 0.320, 0.245 | 0.126, 0.214 | 0.417, 0.218 |
| window_margin_short, window_margin_long (UI, model) | 0.407, 0.163 | 0.260, 0.104 | 0.492, 0.127 |
| relock_ui, its worst arrival (UI, model) | 0.009, 0.813 | 0.052, 0.761 | 0.009, 0.834 |
| lanes_locked, lanes_same_word_phase (model) | 16, 1 | 16, 1 | 16, 1 |
| rearm_dhalf_ps (model; the line sweep's Dhalf) | 495.9 | 423.9 | 495.9 |
| pd_coincidence, pd_decision (%, pdstep) | 1.47, 63.2 | 2.28, 119.8 | 1.49, 31.8 |
| rise_decision_ps, fall_decision_ps (pdstep) | -45.5, -43.5 | -66.5, -65.5 | -42.5, -37.5 |
| rearm (ps of Dhalf, bench rearm, signoff/pd.toml) | | 345.5 | |
| lane at the model's worst arrival: phase_error_ps | 44.6 | 48.7 | 47.7 |
| rising and falling means, last 127 bits (ps) | -19.7, -44.6 | 48.7, 1.2 | -47.7, -36.6 |
| worse polarity, first and last 64 bits (ps) | 79.8, 32.8 | 68.6, 40.5 | 73.6, 64.4 |
| preamble_end_error_ui, the model's, difference | 0.080, 0.010, 0.070 | 0.039, 0.067, 0.028 | 0.054, 0.009, 0.044 |
| line_delay_ui, sampling_margin_ps | 2.130, 95.6 | 1.235, 216.9 | 2.098, 69.4 |
| static_offset_ps (loop, worse polarity of the worst case) | 11.2 (case 0) | 51.4 (case 1) | 19.4 (case 7) |
| wake_relock, wake_settled (ps, wake) | 5.1, 3.9 | 17.4, 9.0 | 6.1, 5.9 |
| mdll_park (UI), starts locked, window short and long (UI) | 0.010, 4, 0.053 / 0.054 | 0.016, 4, 0.073 / 0.070 | 0.006, 4, 0.048 / 0.046 |
| repark_error_mv | 2.9 | 2.6 | 2.0 |
The specification's phase error is met at the model's worst arrival at every corner, and both window
rows and the word phase at ss are met. The margins are thin: 2 ps at ss and ff. At ff the rising
edges moved from -10.6 ps over the first 64 bits to -64.4 ps over the last 64, so that lane had not
settled in 255 bits, and its line sits at 2.098 UI, 0.11 UI short of the floor, where its edges spread
most (DR-28). pd_decision at ss rose from 46.6 to 119.8 % because the decision point moved 16 ps
towards coincidence, where the step is a race rather than a latch (pd_decision stays out of reach).

At the crossings the stronger buffer leaves two misses, recorded under crossed_corners in signoff/pending
(doc/datasheet.md, Crossed corners): at ff_cold the window's top keeps 0.087 UI (model bench), because
the lift there is still 56 to 58 ps and the floor is lowest; at ss_hot bench dline's line_reach_short
reads 0.098 UI, because the buffer also speeds bench dline's lightly loaded Middle, which moves the
window at coincidence down. Neither was mended: a middle buffer between the two sizes trades one
against the other, and the lift that remains is the decision lead, which is the detector's.
