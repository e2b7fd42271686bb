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
(pd_decision, 43 to 77 % near its decision point), so pd_coincidence, the specification's row, may no
longer pass by the decision point lying outside its window. It was not carried into the tree, because
pdstep, the loop, wake, master DLL and lane benches had not been run on it at every corner when this was
written.
