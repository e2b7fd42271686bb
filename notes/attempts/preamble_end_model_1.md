# preamble_end_model, attempt 1: the line's lag after a step of vctl, measured and carried by the model

dl_bias holds vn and vp on decoupling capacitors, so the line's delay follows vctl with a lag, and the
loop, which updates once a UI, sees that lag as latency. The transistor lane at tt 0.15 UI (arrival
sweep, circuits of commit 39136bc) shows what latency does: its errors (data edge at the line's output
against the Clk falling edge) went from -0.04 to +0.13 UI over four edges while vctl stood still at
0.68 V, and returned at about 0.02 UI every two edges, so the preamble ended 0.077 UI from the settled
phase where the model predicted 0.002.

## What was built and run

A working copy of main at 3d72c01 gave the model bench a run of its line deck with steps of vctl:
every third control of the table from the floor to 0.35 V above park, each stepped up by 30 mV and back,
with the preamble's 1010 pattern running through the line from 8 UI before the step to the end of the
step back, and delay = settled + change * exp(-t / lag) fitted to neighbouring pairs of edges. The
loop then moved the control that the line follows towards vctl by 1 - exp(-1 UI / lag) each edge.
Tests covered the fit (lags of 1.5 and 5 ns, steps both ways, a 12 ps rise-fall split, garbled edges)
and the loop (the second update sees the first only as far as the line has followed in 2 UI).

Scratch runs of that deck on each corner's cells and params from the arrival sweep (build/arrival):

| Level (V) | tt lag (ps) | Level (V) | ss lag (ps) | Level (V) | ff lag (ps) |
|---|---|---|---|---|---|
| 0.27, 0.45 | step under 20 ps | 0.26 to 0.60 | step under 20 ps | 0.28, 0.47 | step under 20 ps |
| 0.63 | 2745 | 0.77 | 2012 | 0.66 | 2305 |
| 0.81 | 1765 | 0.94 | 1517 | 0.85 | 1535 |
| 0.99 | 1305 | 1.11 | step under 20 ps | 1.04 | step under 20 ps |

Steps of 90 mV gave 1.1 to 2.9 ns, the same within 0.5 ns: the lag is 2 to 4.4 UI, and the slower
direction is always the step down (towards longer delay).

## Result

The model with the measured lag, at the 30 arrivals of the sweep with each lane's own params and
measured arrival, against the transistors' preamble_end_error_ui (the model recomputed by a scratch script;
the lanes' own printed differences put 14 arrivals above 0.03 UI, one of them at 0.0304, where the
recomputed as-built model puts 13):

| Model | rms difference (UI) | largest (UI) | arrivals more than 0.03 apart |
|---|---|---|---|
| as built (no lag) | 0.039 | 0.088 | 13 |
| measured lag | 0.039 | 0.088 | 13 |
| measured lag times 2 | 0.022 | 0.057 | 4 |
| measured lag times 3 | 0.021 | 0.042 | 6 |

The measured lag moves the model's prediction by 0.009 UI or less (tt 0.85: 0.006 to 0.013), except at
ss 0.85, where it falls from 0.031 to 0.002 UI, away from the transistors' 0.091. Only a
lag two to three times the measured one reproduces the transistors' overshoot (at tt 0.15 the model's
rising errors then peak at +0.10 to +0.145 UI, the transistors' at +0.15). A lag of the pump current
(icp hangs about 160 um2 of the pump's mirror gates on the line's output) of 3 to 8 UI in the model
changed nothing (13 to 12 arrivals apart). So the transistor loop's latency is not the line's bias alone,
and what else lengthens it was not found.

Not kept: the measured lag leaves the row where it was and adds about 3 CPU minutes a corner to CI. The
patch is not in the tree.
