# Model notes

## Build at a corner

`flows/model_bench.py` (benches `model` and `lane`, through `flows/lane.tcl`) simulates five short decks from
`flows/model_decks/` against the corner's header and cells, one ngspice run at a time, turns their waveforms
into the parameters of `model/params.py`, writes them to `params.json`, runs the model and then the logic's
cold training around it (`flows/logic_bench.py`). The whole bench takes about 4 CPU minutes at tt, of
which the three line sweeps take a little over 2.

| Deck | Blocks | Parameters |
|---|---|---|
| pad | CMOS buffer, tx_drv, channel (quiet aggressors on 50 ohm), rx_term, two more rx_term for its resistance and midpoint | the pad's single-UI pulse from a settled low level, the driver's Thevenin resistance from the pulse's area, the termination's resistance and midpoint; the scikit-rf pulse fitted to it (edge and launch) as a check |
| amp | three rx_amp at codes 0, +31 and -32 on one slow up and down ramp, one rx_amp on 1010 at 800 MHz | threshold at each code against the midpoint of an open rx_term, DAC step and range, delay and the rise-fall split |
| noise | rx_amp at its threshold | input-referred noise, the first stage's output noise divided by its gain (`.noise` without KLU) |
| line | dline with its driver and loads, vctl stepped over 25 values from 0.15 to 0.95 vdd, each held 8 ns before its pulse | delay, middle-to-data (Dhalf), rise-fall difference, out edge, and the current that icp sinks, against vctl |
| pump | pd (rising) and cp with dl_bias at park, eleven detector cycles from -150 to +150 ps | pump step against the measured data-to-clk_b time: its slope gives C from the line's Icp, its zero the detector's offset |
| sampler | sampler fed with complementary CMOS data, each offset from -60 to +120 ps met by both polarities | decision point of each polarity, resolve time, aperture |

The decks write their waveforms with wrdata and every figure is taken in `model/blocks.py`, which raises
on a missing edge, column or number. The script fails on a non-zero ngspice exit, on `Error`, `Timestep
too small`, an aborted run, a missing vector or a missing output file.

vpark is taken as the control voltage that gives the line 1.5 UI (`PARK_UI` in `model/params.py`), which
is the master DLL's target. It is found with vpark on the control itself, as in the master's replica,
first on the 25 coarse values and then on 9 values across the coarse step in which the delay falls
through park. The table is then swept again with vpark held there. The master itself is not simulated
here.

## Model

The pad is linear: the measured pulse (or, without one, the scikit-rf pulse with the fitted driver)
superposed over the bit pattern, plus both aggressors' far-end crosstalk from scikit-rf with the lane
bench's own aggressor seeds (0x35, 0x5A) and offsets (0.37, 0.71 UI). A channel scaled from the
generator's design passes the measured pulse through the ratio of the scaled to the nominal transfer.

The amplifier and line are a timed limiter: a pad crossing of the threshold becomes an edge at the
sampler's inputs after the amplifier's and the line's delays, with half the amplifier's and the line's
rise-fall split added to rising and taken from falling edges.

The loop steps edge by edge from park. For each edge the detector sees the data edge against the first
clk_b edge after Middle, wrapped into [Dhalf - 1 UI, Dhalf), and the pump moves vctl by Icp(vctl) times
the error over C. pd_fall is ignored until pd_rise has made four updates. The line's delay, Dhalf and
Icp are interpolated in the measured table, and vctl is held inside it. The arrival is the data edge at
the line's input against the clk_b rising edge, in UI from 0 to 1. With park delay P the lock points lie
in (P - Dhalf, P - Dhalf + 1], about 1.0 to 2.0 UI with P at 1.5 UI and Dhalf at 0.5 UI.

The first preamble edges carry the ISI of the static zeros in front of them, taken from the pad model
(the first rising edge comes about 0.13 UI late at nominal). `PortModel.lane` gives a `LaneModel` with
those edge offsets, and its `lock` is the one lock of the model: relock, the 16 lanes, the eye's locked
start and the logic bench (`tests/logic/lane_env.py`) all call it. Each lane adds its own skew to the
arrival. The late first edges move the detector's wrap, as the lock side shows it, about 0.16 UI before
`Loop.wrap_arrival` at nominal, so the logic bench finds the wrap by bisection on the lock side and
gives its arrivals from there.

| Figure | Definition |
|---|---|
| relock_ui | the worst remaining error, of the mean of both polarities, after the 32-UI preamble from 64 start phases spaced 1/64 UI, the first with Middle on a clk_b edge at park |
| relock_worst_arrival_ui | the start phase that leaves relock_ui, as the loop's arrival (the first of equal ones) |
| data_flight_ps, data_amp_delay_ps | the pad deck's source edge to the pad's midpoint crossing on the steady 1010, and rx_amp's delay from the pad to the line's input; with the serialiser's and the forwarded clock's delays, which the model does not hold, they map the arrival to a phase of the transmitter's clock |
| loop_gain_short, loop_gain_long | g = Icp Kdl / C at both ends of the detector's window, P - Dhalf and P - Dhalf + 1 with Dhalf at park, inside the measured reach |
| eye_width_ui | the span of sampling instants whose estimated error ratio is at most 1e-12, less the sampler's aperture |
| eye_rj_ps, eye_noise_mv | the random jitter (rms, data against clock) and the input-referred noise (rms) that the estimate assumes |
| model_eye_height_mv | `model.eye.eye_height` on out - outb of the limiter, over the last 127 of the lane's 255 PRBS7 bits, at the Clk rising edges |
| model_pad_eye_mv | the same on the pad about its midpoint, at the Clk rising edges referred back to the pad |
| lanes_locked | the lanes of 16 whose every burst locks within 0.15 UI, over 12 bursts whose arrival drifts by 0.2 UI a burst from 0.3 UI |
| lanes_same_word_phase | 1 when all 16 lanes lock within 0.15 UI and keep their words on one word clock over those bursts, with align's slips by parity and lock side |

The timing estimate takes every data edge of 1016 PRBS7 bits with both aggressors at the sampler, through
the locked loop so that its wander is included, and with the threshold half a DAC step off (the worst
trimmed residue). Each edge is widened by a Gaussian of the assumed random jitter and of the noise over
the pad's mean slope at the crossing, and the error ratio counts a transition density of one half.
Lane 0 of the 16 carries the front end's measured offset, the others offsets of 2.7 mV sigma and skews of
10 ps sigma from seeds 1001 to 1015.

## Park at 1.5 UI

The model parks the line at `PARK_UI` (1.5 UI) and takes the detector's window from the line's own
Dhalf at park. The nominal parameters park on their own table, whose Dhalf is a third of the delay
(0.5 UI at park, the middle tap three stages before the output). On main the model bench printed lanes_locked 13, 0 and 16 and lanes_same_word_phase 0,
0 and 1 (tt, ss, ff), with park at 1 UI and no row on either figure. Two causes lay behind this.

The 16-lane check called `Loop.lock` without the preamble's edge offsets that relock used. With the
offsets added and park left at 1 UI, the same tt tables give 16 lanes and word phase 1 (the three
lanes that failed, with skews of -16, -20 and -13 ps, had ended 0.17 to 0.19 UI off).

At ss the window around a 1 UI park ran from 0.49 to 1.49 UI, and the line reached no shorter than
0.863 UI. Twelve of the 64 start phases (arrivals 0.256 to 0.428 UI) ended on the line's short end
with up to 0.326 UI left, and every lane's drifting bursts pass 0.3 UI, so all 16 lanes ended 0.17 to
0.22 UI off, with the edge offsets or without them. Parked at 1.5 UI on the same ss table the window
runs from 0.70 to 1.70 UI (Dhalf is still 0.80 UI there, five stages of eight),
relock falls to 0.131 UI and all 16 lanes lock on one word phase.

Figures from `signoff sim signoff/lane.toml model --corner C` on the present circuits (schematic, park
at 1 UI in the circuit, the model's own park at 1.5 UI on the measured table):

| Figure | tt | ss | ff |
|---|---|---|---|
| vpark_v (line at 1.5 UI) | 0.854 | 0.940 | 0.768 |
| Dhalf at park (UI) | 0.834 | 0.803 | 0.859 |
| detector's window (UI of delay) | 0.683 to 1.683 | 0.699 to 1.699 | 0.657 to 1.657 |
| line reach (UI) | 0.668 to 3.596 | 0.866 to 3.717 | 0.559 to 3.136 |
| relock_ui | 0.0085 | 0.137 | 0.0017 |
| relock_worst_arrival_ui | 0.222 | 0.238 | 0.560 |
| lanes_locked | 16 | 16 | 16 |
| lanes_same_word_phase | 1 | 1 | 1 |
| loop_gain_short | 0.022 | 0.0038 | 0.138 |
| loop_gain_long | 0.375 | 0.331 | 0.506 |
| data_flight_ps, data_amp_delay_ps | 521.4, 334.6 | 597.2, 403.6 | 481.8, 288.8 |
| eye_width_ui | 0.784 | 0.782 | 0 |
| training_word_clocks | 180 | 180 | 180 |

These figures test the model's code and not the new line. The present line still takes its middle tap
after the third of eight stages, so Dhalf at a 1.5 UI park is 0.80 to 0.86 UI. The window's short end
then falls on the line's flat short end at tt and below it at ss, and loop_gain_short is taken there.
At ff the detector's wrap sits only 0.14 UI before an early edge, and the eye's loop slips by a whole
UI once the threshold is 1 mV off (dj 705 ps, eye width 0). loop_gain_long at ff (0.506) exceeds the
loop_gain limit of 0.5, since the pump is not yet scaled for the larger Kdl at 1.5 UI. The figures are
to be taken again on the new line.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| the amp deck took 700 s | vref_gen's 5 pF filter and a 1010 source over the whole run left Newton about 24 iterations a time point | vref from an open termination's midpoint (where vref_gen settles), the 1010 source only for 4 ns, gear integration; 50 s |
| the pad pulse sat on a falling baseline | the pad settles over several nanoseconds after a long run, and the pulse followed a step down | the pulse starts from the operating point and the swing is taken from the pulse's area |
| a copy of the driver held high stopped the pad deck | aggressor ports tied straight to a source, and the step limit of 5 ps | copy removed; the pad deck runs at a 2.5 ps limit, which also ran where 5 ps stopped at 6.9 ns |
| the pump errors came out 120 ps early | larger inverters in the clock's buffer than in data's | all three buffers equal; errors are taken at the detector's pins |
| the sampler's decision point looked non-monotonic | rising and falling data changes are decided about 20 ps apart | a decision point for each polarity, their split counted in the aperture |
| a 10 % slowdown of clk to q as the aperture gave 134 ps | the slowdown grows gradually over 100 ps for rising data | the aperture is the polarity split plus the changes that take 1.5 times the clean resolve time |
| the 16 lanes lost their word phase at tt with the contract's round(arrival + delay + 0.5) | in lock arrival plus delay sits just below a whole UI (the detector's offset is about -23 ps), so the rounding point of that expression lies on the lock point, and a residue of 0.04 UI either way flips the latency by one bit | `LaneModel.sample_index` uses floor(arrival + delay + 0.5), whose rounding point is half a UI from the lock |
| the 16-lane check lost lanes that relock locked (13 at tt) | `LaneModel.lock`, used by the 16 lanes and the logic bench, called `Loop.lock` without the preamble's edge offsets | `PortModel.lane` gives every user a `LaneModel` with the pad's edge offsets, and relock, the lanes, the eye and the logic bench all lock through it |
| no lane locked at ss | with park at 1 UI the window's short end (0.49 UI) lay below the line's shortest delay (0.863 UI) | park at 1.5 UI |
| with park at 1.5 UI the line sweep lost every point longer than 2.4 UI, the floor included | the pattern gave each edge 2.4 UI to reach the output | 4 UI each, so delays up to 4 UI are measured |
| the delay read 5 % long at tt 1 ns after a 60 mV step of vctl (890 against 837 ps at 0.87 V), and the first sweep at ss jumped from 1.29 UI to a lost point with no point near 1.5 UI | the line's bias settles over several ns, slowest towards long delays | the pulse starts 8 ns after each step (within 0.3 ps of the settled delay at tt and ss), and park is taken from a fine sweep across the coarse step that holds it |
| the logic bench's wrap search failed on the tt parameters | it bisected over a fixed 0.7 UI span, and with Dhalf at 0.83 UI the lock side turns back to short 0.17 UI after the wrap | the short-to-long jump is found on a grid over one UI and then bisected |

## Planted fault on the loop gain

With park at 1.5 UI the model's loop_gain_long is 0.196, 0.158 and 0.226 (tt, ss, ff), so the earlier
planted fault (the pump mirror typed with four fingers for two, which doubles the gain) no longer crosses
the row's 0.5 at any corner. The fault is now the loop capacitor typed with a side of 6.5 um for 13 um
(tests/faults/circuit_loop_cap.patch), which gives loop_gain_long 0.604 at tt and 0.715 at ff on a
patched copy (signoff sim, model bench).
