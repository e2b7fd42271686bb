# CI cost

The whole of `.ci/run` is budgeted at 180 CPU minutes, because a machine of two cores must finish it
inside CI's 120 minutes. The clean-clone run of commit 4d89635 took 43.2 minutes and 255 CPU minutes on
8 quiet cores, and on two cores it was still in its specification check at 122 minutes. The cost table
of each run is in doc/datasheet.md (Simulation cost). This note gives the measurements behind the cuts.

## Where the time goes

Device evaluation sets the cost, so it goes with the devices and the time points. The master DLL has
484 of the loop bench's 919 kit devices, and its flops switch on every clock edge. A 20 ns piece of the
loop deck at tt spent 39.3 s in the transient with the master and 12.1 s with vpark from a source
(the second run only to find the share), with 3362 and 2888 accepted time points. The loop, wake and
lane benches carry the master on the lane's clocks, as rx_lane does, and keep it.

The step limit did not set the step in the master-carrying decks. On the same piece a 40 ps limit
wrote the same points as 20 ps (3341 against 3362). `.option chgtol=1e-16` did: the default (1e-14)
wrote 1403 points and rejected one, against 3362 and 1028 rejected, in 0.46 of the time. The charge
tolerance is the floor of the truncation error test, and 1e-14 C is several times the charge of a
small node at 1.8 V, so at the default the small nodes of the pump and detector are hardly checked.

## Charge and truncation tolerances against a converged run

The hold case and cases 0 and 1 of the loop bench at tt, from one deck of the present form (master
start state, B-source clocks and data), with each setting. Each cell gives the rising and falling PRBS
means in ps. The runs shared the machine with up to eight others, so the CPU seconds compare only
roughly.

| .option (with method=gear reltol=2e-3) | CPU s | case 0 | case 1 | largest change from chgtol=1e-17 |
|---|---|---|---|---|
| chgtol=1e-17 | 711 | -5.08, -11.30 | -3.32, -7.70 | |
| chgtol=1e-16 | 494 | -5.12, -11.28 | -3.49, -7.93 | 0.23 |
| chgtol=1e-16 trtol=10 | 402 | -5.26, -11.25 | -3.84, -7.98 | 0.52 |
| chgtol=1e-16 trtol=14 | 336 | -5.59, -11.88 | -3.99, -8.37 | 0.67 |
| chgtol=3e-16 | 400 | -5.62, -11.75 | -4.06, -8.43 | 0.74 |
| chgtol=1e-15 | 322 | -6.47, -12.36 | -5.97, -9.80 | 2.65 |

The loop bench takes chgtol=1e-16 with trtol=14. Its figures move by 0.5 ps or less against the
earlier setting, inside the 0.8 ps that its 20 ps step limit moved them against 10 ps, while 1e-15
moves the PRBS means by up to 2.5 ps.

The master's own lock point converges the same way. Bench mdll_repark's settled vpark at tt read
0.82045, 0.81745, 0.81706 and 0.81685 V at chgtol 1e-14, 1e-15, 1e-16 and 1e-17, in 102, 127, 250 and
278 CPU s. Bench mdll and bench mdll_repark take 1e-15. At tt that moved mdll_park_error_ui by 0.0004 UI and
repark_error_mv by 0.12 mV from 1e-16, where the default moved the park error by 0.0017 UI. The lock
window figures moved by up to 0.0034 UI, because each is the delay at one update of a trajectory that
the tolerance shifts by an update.

The wake bench judges the amplifier's settling and the preamble's end at 93.75 ps. Its cases ran at a
5 ps limit with chgtol=1e-16. At the default chgtol, a 20 ps limit and reltol 2e-3 its figures at tt
moved by 0.3 ps or less on the deck of commit 4d89635 (wake_first_edges_0ui_ps 3.79 against 3.90,
wake_phase_end_worst_ps 5.08 against 5.07) in 0.28 of the CPU time.

## Breakpoints

The loop and wake decks drove the clocks from pulse sources and the data from a pwl source, and
ngspice cuts the step to a tenth after every corner of such a source. Both are now B sources of time
with the same trapezoids (the clock as a periodic trapezoid of `floor`, the data as `pwl(time, ...)`),
as the lane has done since its first cut. On the 20 ns piece at the default chgtol that wrote 1064
points against 1403.

## Master start state

Every piece and case of the loop and wake benches started the master from its operating point with
only vpark set, so its detector was armed with no start pulse behind it, the no-edge reset fired, and
vpark rose by up to 250 mV for about 12 ns at the start of every run. The counter's flops and the
detector now start in a locked master's state, as bench mdll_repark has done, and the first piece
starts at 0.81 V. The master settles in 3 pieces at tt and ff and 4 at ss, against 6.

## Cuts measured and not taken

| Bench | Change | Saving | Figures |
|---|---|---|---|
| pdstep | 10 ps step limit | 0.64 of the CPU time at tt | decision points unchanged, step_error_pct within 0.01, but decision_step_error_pct 67.3 against 63.2 at tt, 43.6 against 31.8 at ff |
| dline | 20 ps step limit | 0.54 | reach_low_margin_ui 0.309 against 0.320, range_ui 0.012 UI shorter |
| loop | chgtol=1e-15 | 0.65 | PRBS means up to 2.5 ps off (table above) |
| mdll | default chgtol | 0.58 of 1e-15 | mdll_park_error_ui 0.0113 against 0.0096 at tt |
| repark, loop | method=trap | repark 0.19 | repark found no settled master (its figures 1000) |
| lane-style klu | on clk_dist's deck | none | same figures |
| bypass=1 | on clk_dist's deck | 0.07 | skews moved by up to 1 ps |

## What is left

The clean-clone run of commit 50ba855 took 212 CPU minutes and 36.3 minutes on 8 cores (doc/datasheet.md,
Simulation cost), so 32 CPU minutes and 6 minutes of wall time are still to be found. The loop bench
(49 CPU minutes, 17.5 at ss alone) sets both. The candidates, none of them enough alone:

- The master DLL is two thirds of the loop deck's device load and runs through every case. Its 15 TSPC
  flops (the counter, the reference and launch flops, three spare loads on clk_b, the no-edge flop and
  the lock flag's six) are 165 of its 484 devices, clocked at the full or the divided rate. A master
  that gives the same vpark with fewer flops is a change to the block, with its own benches, not a
  bench setting.
- The model's block decks run nine times in CI (bench model, the lane's own model step and the
  loop_capacitor_side fault, at three corners each), 2.0 to 2.4 CPU minutes each, and have not been
  compared at looser tolerances.
- pdstep walks 1 ps steps from -20 ps to 20 ps past each decision point. At ss the 26 offsets between
  the coincidence window and the decision window only locate the decision point, which a bisection
  would find in about six runs (about 1.5 CPU minutes).
- The lane's arrival step (1.7 to 2.2 CPU minutes a corner) simulates to the preamble's middle to
  place the clock.

## The lane's charge tolerance

The lane runs at the default chgtol, and its step limit and reltol were chosen against a 10 ps run at
the same chgtol (notes/lane.md). On the loop bench the default moved the PRBS means by up to 4 ps from
1e-16. The lane's phase_error has not been compared at a tighter chgtol.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| wake_first_edges read 43 ps at tt on the first B-source deck | a B source's pwl extends its last segment past its last point, so the pad source fell on past the preamble's last edge, to -337 V at 70 ns | a last point at 1 s holds the level |
| a B source's delay written as `max(time-{expr},0)` came out 40 ps late | the parameter expression right after a minus sign inside the expression was substituted wrongly | the delay goes in as an argument of a .func |
