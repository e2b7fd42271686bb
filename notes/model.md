# Model notes

## Build at a corner

`flows/model_bench.py` (benches `model` and `lane`, through `flows/lane.tcl`) simulates the short decks of
`flows/model_decks/` against the corner's header and cells, one ngspice run at a time, turns their waveforms
into the parameters of `model/params.py`, writes them to `params.json`, runs the model and then the logic's
cold training around it (`flows/logic_bench.py`). The whole bench took 206 CPU seconds at tt on a shared
machine, of which the 1010 table sweep took 75 s of ngspice analysis time, the PRBS sweep 25 s and the
four detector runs 23 s.

| Deck | Blocks | Parameters |
|---|---|---|
| pad | CMOS buffer, tx_drv, channel (quiet aggressors on 50 ohm), rx_term, two more rx_term for its resistance and midpoint | the pad's single-UI pulse from a settled low level, the driver's Thevenin resistance from the pulse's area, the termination's resistance and midpoint; the scikit-rf pulse fitted to it (edge and launch) as a check |
| amp | three rx_amp at codes 0, +31 and -32 on one slow up and down ramp, one rx_amp on 1010 at 800 MHz | threshold at each code against the midpoint of an open rx_term, DAC step and range, delay and the rise-fall split |
| noise | rx_amp at its threshold | input-referred noise, the first stage's output noise divided by its gain (`.noise` without KLU) |
| line | dline with its driver and loads, vctl stepped over 25 values from 0.15 to 0.95 vdd, each held 8 ns before its pulse; in the table's sweep a single-UI pulse 1.5 ns after each step and the preamble's 1010 after the pulse, and a last sweep of two steps with the 1010 and a PRBS7 period behind it | delay, middle-to-data (Dhalf), rise-fall difference, out edge, and the current that icp sinks, against vctl, for isolated edges and the 1010; the PRBS's delay at both ends of the reach; the longest delay that keeps the single pulse |
| pump | pd_rise and pd_fall fed as in bench pump, cp and dl_bias at the bench's vpark, vctl held by a source at 0.36, 0.55, 0.75, 0.95 and 1.1 V, each with data 0 and 40 ps either side of clk_b, a warm cycle before each measured one, and a 20 mV ramp of the held source at the start | the charge into vctl over each measured cycle against the data-to-clk_b time at the pins: its slope at each point gives the pump current a detector update delivers per ps of error, its zero the pump's null; the ramp gives the capacitance on vctl |
| detector | pd_rise and pd_fall fed through the line's split and output buffers as in bench pdstep, and a copy of those with the line deck's loads; three decision runs and one re-arm run | each detector's decision point and its Middle pin's lag behind the line sweep's Middle, and its re-arm limit in the line sweep's Dhalf (see Detector lead and re-arming) |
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

The loop steps edge by edge from park. For each edge the detector sees the data edge against the clk_b
edge that it takes, wrapped into [Dh - 1 UI, Dh) with its own polarity's effective Dh (Detector lead and
re-arming) less the pump's null at vctl, and the pump moves vctl by its current at vctl times the error
over C. pd_fall is ignored until
pd_rise has made four updates, and a detector that updates while Dhalf exceeds its re-arm limit takes
no update on its next Middle edge. The line's delay and Dhalf are interpolated on monotone cubics
through the measured table, the pump's current and null linearly between its points and held at
its end values beyond them, and vctl is held inside the line's table. The arrival is the data
edge at the line's input against the clk_b rising edge, in UI from 0 to 1. With park delay P each
polarity's lock points lie in (P - Dh, P - Dh + 1], with Dh at park.

The first preamble edges carry the ISI of the static zeros in front of them, taken from the pad model
(the first rising edge comes about 0.13 UI late at nominal). `PortModel.lane` gives a `LaneModel` with
those edge offsets, and its `lock` is the one lock of the model: relock, the 16 lanes, the eye's locked
start and the logic bench (`tests/logic/lane_env.py`) all call it. Each lane adds its own skew to the
arrival. The late first edges move the detector's wrap, as the lock side shows it, about 0.16 UI before
`Loop.wrap_arrival` at nominal, so the logic bench finds the wrap by bisection on the lock side and
gives its arrivals from there.

| Figure | Definition |
|---|---|
| relock_ui | the worst remaining error, of the mean of both polarities, after the 32-UI preamble from 64 start phases spaced 1/64 UI, the first on the rising detector's wrap at park |
| relock_worst_arrival_ui | the start phase that leaves relock_ui, as the loop's arrival (the first of equal ones) |
| data_flight_ps, data_amp_delay_ps | the pad deck's source edge to the pad's midpoint crossing on the steady 1010, and rx_amp's delay from the pad to the line's input; with the serialiser's and the forwarded clock's delays, which the model does not hold, they map the arrival to a phase of the transmitter's clock |
| loop_gain_short, loop_gain_long | g = Icp Kdl / C at both ends of the detectors' outer window (the lowest low end and the highest high end of the two polarities' windows), inside the measured reach, with Kdl the slope of the interpolated delay |
| rise_decision_ps, fall_decision_ps | Middle at the detector's own pin (middle rising for pd_rise, middleb rising for pd_fall) against clk_b where the detector turns from that clk_b edge to the next, negative for Middle ahead |
| rise_middle_lag_ps, fall_middle_lag_ps | the detector's Middle pin edge behind the Middle edge of the line sweep's loads, at the decision point |
| rearm_dhalf_ps | the lower of the two detectors' re-arm limits: the largest Dhalf, as the line sweep times it, up to which every Middle edge 2 UI apart was taken, the top of the ramp when none was missed and 0 when the first was |
| loop_gain_min, loop_gain_max | the smallest and the largest g over the lock range, sampled at 201 delays across it |
| line_reach_short_ui, line_reach_long_ui | the line's shortest delay, and its longest delay whose single-UI pulse stays 0.8 UI wide, each the worse of the isolated edges, the 1010 and the PRBS (the largest shortest and the smallest longest) |
| line_reach_short_P_ui, line_reach_long_P_ui | the same for one pattern P (isolated, 1010, prbs) |
| line_park_1010_ui, line_dhalf_park_1010_ui | the 1010 table's delay and Dhalf at vpark |
| line_prbs_pulse_ui | the PRBS's narrowest single-UI pulse at out, at the longest delay that keeps the isolated pulse |
| window_low_margin_ui | the outer window's low end less line_reach_short_ui |
| window_high_margin_ui | line_reach_long_ui less the outer window's high end (as bench dline's reach_high_margin_ui) |
| model_preamble_end_rising_ui, model_preamble_end_falling_ui | at relock_worst_arrival_ui, the mean of that polarity's last two preamble errors less its settled error, the mean of its last two after 1024 more 1010 edges; signed |
| model_preamble_end_error_ui | the larger magnitude of the two |
| eye_width_ui | the span of sampling instants whose estimated error ratio is at most 1e-12, less the sampler's aperture |
| eye_rj_ps, eye_noise_mv | the random jitter (rms, data against clock) and the input-referred noise (rms) that the estimate assumes |
| model_eye_height_mv | `model.eye.eye_height` on out - outb of the limiter, over the last 127 of the lane's 255 PRBS7 bits, at the Clk rising edges |
| model_pad_eye_mv | the same on the pad about its midpoint, at the Clk rising edges referred back to the pad |
| lanes_locked | the lanes of 16 whose every burst locks within 0.15 UI, over 12 bursts whose arrival drifts from 0.3 UI by 0.2 UI a burst rising, 0.2 falling, 0.24 rising and 0.24 falling, the fewest of the four drifts |
| lanes_same_word_phase | 1 when all 16 lanes lock within 0.15 UI and keep their words on one word clock over those bursts at all four drifts, with align's slips by parity and lock side |
| lanes_kept_up_20, lanes_kept_down_20, lanes_kept_up_24, lanes_kept_down_24 | the lanes that lock and keep the word phase at each drift (no row) |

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

## Detector lead and re-arming

The detectors do not wrap at coincidence. A detector takes a clk_b edge for a Middle edge only when
Middle at its pin leads that edge by more than its decision point, so a clk_b edge that follows Middle by
less than that lead is passed over and the next one taken. The model's Middle is also not the detector's.
The line sweep loads middle with one small inverter, while the detector's Middle pin carries its 4 um
precharge and 3 um edge gates and their wiring, so the pin's edge comes 30 to 56 ps later than the
sweep's. A scratch run of the detector deck at ss with inverters in place of the detectors gave 68 ps
from the source to middle rising, against 124 ps into the extracted detector. Each polarity therefore
wraps at Dh = Dhalf - (lag - decision), with Dhalf at the line's present vctl, and its window
(P - Dh, P - Dh + 1] is lifted by lag - decision: 96 and 93 ps at tt, 138 and 136 ps at ss, 79 and 76 ps at ff
(rising, falling). The lag alone adds 0.05 to 0.09 UI to the decision points.

The detector deck drives both detectors as bench pdstep does: clk_b from a 40 ps source through 150 ohm,
Middle and data through the line's input split and output buffers, and the pump's switch gates as 4 fF
loads. A second copy of the split and buffers, fed by the same sources and loaded as in the line deck,
times the line sweep's Middle and data. Every offset is read from the waveforms, so the sources only
place the cycles.

- Decision. Rising and falling Middle edges come 1 UI apart in pairs 3 UI apart, each detector's Middle
  every 3 UI, with data half a UI after Middle. A cycle took its clk_b edge when up rose before dn. The
  first run places Middle on nine offsets 25 ps apart from -175 to +25 ps, through a guessed buffer
  delay of 110 ps, and the next two place four points across the bracket that the runs so far give,
  through the measured delays, which ends at about 1 ps. The decision point is the middle of that
  bracket, and the lag is the pin offset less the copy's offset there. Each run opens with one cycle of
  each polarity that is not read.
- Re-arming. Middle toggles every UI, so each detector sees its Middle edge every 2 UI as in the
  preamble, data follows Dhalf later and clk_b rises with data at the pins, as in lock. Dhalf, timed on
  the copy, starts at 300 ps for two edges of each polarity and then rises by 8 ps a Middle edge of each
  polarity to 500 ps. An edge was taken when up and dn both rose within a UI after the pin's data edge.
  The limit is the copy's Dhalf at the last edge taken before the first missed one, 0 when the first
  judged edge was missed and the top of the ramp (about 500 ps for pd_rise and 496 ps for pd_fall, the
  last edges of each) when none was. The limit is in the model's own Dhalf and counts edges actually
  missed, so it reads above bench rearm, whose 90 % of vdd on rmid is a margin and whose Dhalf is the
  sources'.

In the loop a detector that updates while Dhalf at the present vctl exceeds its limit takes no update on
its next Middle edge of that polarity, as the loop bench's case 7 at ss shows. In the PRBS of the eye's
estimate the edge is passed only when it comes 2 UI after the update.

### Floor

The table's sweep reaches the floor: its first point is the floor, and the later floor points within 0.5
ps of it are left out. A scratch run of the line deck in 15 mV steps from 0.40 to 0.85 V (schematic line,
the headers and cells of build/base_model_C, vpark held at those runs' value) was compared with their 60
mV table at tt and ss. Straight segments fell up to 8.3 ps (tt) and 8.6 ps (ss) short in the bend above
the floor, and monotone cubics through the same points stayed within 1.9 and 1.5 ps, so the table was not
made denser. The loop interpolates delay and Dhalf on those cubics, Kdl is their slope, and park is
solved on the same curve. The slope near the floor is now the local one and no longer a chord, so the
gain at the window's top is lower than before.

### Reach

The table's sweep also sends a single-UI high pulse 1.5 ns after each step of vctl, and
line_pulse_kept_ps is the longest delay of the sweep whose pulse stays 0.8 UI wide. Bench dline takes the
narrower of an isolated high and an isolated low pulse and sweeps the pump's whole reach, so the model's
margins match dline's in meaning but time the high pulse alone, and take the shortest delay at 0.95 vdd.
The pulse was kept at every point at tt, ss and ff (0.89 UI wide at the ff floor). Its bias disturbance
lengthens the floor's delay by 1.4, 0.9 and 2.5 ps at tt, ss and ff.

### Figures

`signoff sim signoff/lane.toml model --corner C`, extracted detector, schematic of every other block.
Before is the tree at 0b315a2 (build/base_model_C), after is the working tree. The preamble-end figures
before were computed with the model code of 0b315a2 on those runs' params.json, at their own worst
arrival and under the same definition.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| relock_ui | 0.0056 | 0.0313 | 0.0111 | 0.1107 | 0.0058 | 0.0374 |
| relock_worst_arrival_ui | 0.897 | 0.744 | 0.882 | 0.663 | 0.898 | 0.770 |
| lanes_locked | 16 | 16 | 16 | 16 | 16 | 16 |
| lanes_same_word_phase | 1 | 1 | 1 | 0 | 1 | 1 |
| loop_gain_short, loop_gain_long | 0.215, 0.191 | 0.259, 0.072 | 0.113, 0.153 | 0.194, 0 | 0.292, 0.219 | 0.353, 0.068 |
| rise_decision_ps, fall_decision_ps | | -54.6, -54.9 | | -82.7, -81.6 | | -45.4, -45.3 |
| rise_middle_lag_ps, fall_middle_lag_ps | | 40.9, 38.4 | | 55.6, 54.0 | | 33.9, 30.2 |
| rearm_dhalf_ps (rising, falling) | | 495.8 (499.8, 495.8, top) | | 415.9 (420.0, 415.9) | | 496.0 (499.8, 496.0, top) |
| outer window (UI) | 1.011 to 2.011 | 1.161 to 2.164 | 1.030 to 2.030 | 1.245 to 2.249 | 0.992 to 1.992 | 1.114 to 2.120 |
| line_pulse_kept_ps | | 1402.3 | | 1402.8 | | 1364.2 |
| window_low_margin_ui | 0.340 | 0.489 | 0.161 | 0.376 | 0.431 | 0.552 |
| window_high_margin_ui | 0.230 | 0.079 | 0.213 | -0.005 | 0.186 | 0.063 |
| model_preamble_end_error_ui | 0.0057 | 0.0333 | 0.0166 | 0.0606 | 0.0061 | 0.0239 |
| model_preamble_end_rising_ui | -0.0044 | -0.0332 | -0.0145 | -0.0540 | -0.0038 | -0.0225 |
| model_preamble_end_falling_ui | -0.0057 | -0.0333 | -0.0166 | -0.0606 | -0.0061 | -0.0239 |
| training_word_clocks | 180 | 180 | 180 | 180 | 180 | 180 |

The margins before are the window at coincidence against the table's reach. At ss the outer window's top
now stands 3 ps above the line's floor (window_high_margin_ui -0.005), so arrivals whose lock lies at the
top end on the floor with the loop's gain near zero and the detector skipping every second Middle edge
(11 of the preamble's edges at the worst arrival). relock_ui rises to 0.111 UI there, and loop_gain_long
reads 0, the gain at the floor where the window's top is held to the reach.

lanes_same_word_phase misses at ss. Park now stands 0.25 UI (ss) to 0.39 UI (ff) above the window's low
end, less the 0.08 UI by which the preamble's first edge comes late, and a burst whose arrival moves by
0.2 UI can go from a lock just above park to the window's top without passing the short side of park.
align's slip by parity and lock side then counts no slip for the new latency. At ss lane 6 (skew -20 ps)
goes from 1.506 UI to 2.199 UI between bursts 1 and 2, both on the long side. The nominal parameters
(tt's detector figures on the nominal table, whose first edge comes 0.13 UI late) lose the word phase on
lanes 9, 10 and 11 the same way, so the test of the 16 lanes' bookkeeping uses a window centred at
coincidence and a second test holds this case. The logic bench's own drift cases still pass on the
nominal parameters (failures 0 of 38), because their arrivals are spaced from the wrap that the lock side
shows.

CPU seconds a corner of the new runs, each deck rerun alone from its written deck under /usr/bin/time
while other simulations shared the machine: decide1, decide2, decide3 and rearm 13.7, 8.0, 8.5 and 28.1
at tt (58 in all), 11.7, 8.1, 7.4 and 23.5 at ss (51) and 12.4, 8.0, 7.8 and 27.8 at ff (56). The table's
sweep with the single pulse took 66.6 CPU seconds at tt, against 69.5 for the sweep of the run before,
within the machine's spread. The whole bench took 287, 294 and 316 CPU seconds at tt, ss and ff with up
to eight simulations on the machine, against 203, 196 and 198 for the runs before, which had it less
loaded.

`python3 flows/model_predict.py --params PARAMS.json --arrival A` prints the same preamble-end figures
and the lock's line delay (model_lock_delay_ui) for the nominal lane at one arrival, from the params.json
that the bench writes, for the lane bench to compare with its own.

### Failures met in the detector decks

The first decision runs at ss (scratch runs of the deck on the headers and cells of build/base_model_ss)
put the rising detector's flip at -85.0 ps, from a bracket whose upper point was the first cycle of its
run. A detector's first decision after power-up came 1 to 2 ps off the same offset later in a run (-87.4
ps taken late in one run and refused as the first cycle of another). Each run now opens with one cycle of
each polarity at -150 ps that is not read, and the decision read -82.1 and -82.3 ps with the two pair
spacings tried (pairs 4 UI apart with 2 UI between polarities, and 3 UI apart with 1 UI between).

With pairs 4 UI apart the three decision runs took 38 CPU seconds at ss. Pairs 3 UI apart took 28 s for
the same decision within 0.2 ps, and were kept.

The known-answer test of the decision passes found a bracket of 1.7 ps where 1 ps was set. The sources
were placed against the nominal clk_b edge while the offsets are read against the pin, 0.7 ps later, so
each pass's points fell 0.7 ps off the bracket. The placement now adds the measured clock lead. A repeat
of the three corners after this change moved the decision points by 0.2 to 1.3 ps, about the resolution.

A first re-arm run placed clk_b on data at the sources, which put it 68 ps ahead of data at the pins. The
sources are now placed from the decision runs' measured delays so that clk_b rises with data at the pins.

The single-UI pulse was first sent in all three line sweeps, where only the table's sweep needs it, so it
is now sent in that one alone. Placed 4 ns after the step it lengthened the floor's delay by 6.4 ps at
ff, since the line's bias recovers from it slowly, and at 1.5 ns by 2.5 ps (scratch runs of the table's
sweep at ff), while the pulse's width at the floor stayed 558 ps. It stays at 1.5 ns.

With the loop on monotone cubics and park still taken by straight interpolation, the nominal line parked
0.7 ps short of 1.5 UI. Park is now solved on the loop's own curve.

## Line table on the preamble's 1010

The loop runs on the line's delay, Dhalf and icp for the preamble's 1010: the table's sweep sends edges 14 to 17 of a 21-UI 1010 after each segment's isolated edges, and the table takes their delay and Dhalf. The loop locks on the preamble, so its lock point, Kdl and per-edge gain at the end of the preamble are the 1010's, and relock, the preamble end, the 16 lanes and the eye all start from that lock. Over the PRBS behind the preamble the loop keeps tracking and settles where the PRBS's mean delay puts it. That mean lies between the 1010 and the isolated edges, and at park within 0.007 UI of the 1010 (bench dline: 1.511 and 1.506 UI at tt), so the 1010 table places a lock in the PRBS at most that far off, towards less reach. The isolated table would overstate the reach at the long end by 0.05 to 0.07 UI at tt and ff.

The reach and the window margins take the worst pattern. A last sweep of two segments sends the 1010 and a PRBS7 period (the lane's seed) at the longest delay that keeps the single-UI pulse and at the top of the sweep, where every pattern's reach is read. line_reach_short_ui is the largest of the three shortest delays and line_reach_long_ui the smallest of the three longest kept ones, and window_low_margin_ui and window_high_margin_ui are taken against them. vpark is still found on the isolated edges, so the 1010 table gives 1.508 to 1.514 UI at vpark and the window lies that much higher. bench dline holds the patterns' figures at park and the PRBS's run groups (notes/dline.md, Reach on the lane's data). loop_gain_min is the smallest per-edge gain over the lock range, sampled at 201 delays as loop_gain_max is.

Figures from `signoff sim signoff/lane.toml model --corner C` (schematic line, extracted detector), before on commit 68acb4b (the isolated table) and now on the working tree of branch line. The before values of loop_gain_min come from the new code on the old runs' params.json.

| Figure | tt | ss | ff |
|---|---|---|---|
| line_reach_short_ui: isolated, 1010, PRBS | 0.6843, 0.6846, 0.6845 | 0.8856, 0.8861, 0.8859 | 0.5725, 0.5727, 0.5726 |
| line_reach_long_ui: isolated, 1010, PRBS | 2.258, 2.204, 2.223 | 2.254, 2.240, 2.244 | 2.200, 2.135, 2.156 |
| line_park_1010_ui, line_dhalf_park_1010_ui | 1.511, 0.508 | 1.508, 0.491 | 1.514, 0.525 |
| window_low_margin_ui, before and now | 0.407, 0.412 | 0.260, 0.264 | 0.492, 0.498 |
| window_high_margin_ui, before and now | 0.163, 0.104 | 0.104, 0.085 | 0.127, 0.057 |
| loop_gain_min, before and now | 0.126, 0.094 | 0.083, 0.072 | 0.128, 0.066 |
| loop_gain_max, before and now | 0.305, 0.306 | 0.237, 0.237 | 0.403, 0.402 |
| loop_gain_short, loop_gain_long, now | 0.244, 0.094 | 0.170, 0.072 | 0.329, 0.066 |
| relock_ui, before and now | 0.008, 0.019 | 0.049, 0.055 | 0.009, 0.033 |
| model_preamble_end_error_ui, before and now | 0.009, 0.021 | 0.063, 0.069 | 0.009, 0.029 |
| line_prbs_pulse_ui | 0.840 | 0.938 | 0.831 |
| lanes_locked, lanes_same_word_phase | 16, 1 | 16, 1 | 16, 1 |

The 1010 sets the long end at every corner. window_margin_long now misses at ss (0.085 UI) and ff (0.057 UI), and loop_gain_min misses at ss (0.072) and ff (0.066) against 0.08. Both come from the window's top: it lies 0.085 and 0.057 UI under the 1010's longest kept delay there, where the 1010's delay bends towards its floor, and the gain at the top is the smallest over the range at all three corners (loop_gain_long equals loop_gain_min). At tt both rows are met with 0.004 and 0.014 to spare. The scratch estimate in notes/attempts/preamble_end_model_2.md (0.11, 0.09 and 0.065 UI below the 1010 floor) agrees within 0.01 UI at all three.

Cost, CPU seconds of the whole model bench with the old and the new bench side by side on the shared machine: 129 and 206 at tt, 127 and 201 at ss, 134 and 198 at ff. The old table sweep took 31 s of ngspice analysis time at tt, the 1010 table sweep 75 s and the PRBS sweep 25 s, and the coarse and fine park sweeps are unchanged.

## Preamble end against the transistors

preamble_end_model (within 0.03 UI) misses at tt and ff in the CI run on commit 39136bc: at the model's
worst tt arrival (0.814 UI) the transistors end the preamble 0.080 UI from the phase they settle at and
the model 0.010 UI. At the arrival sweep's tt 0.85 UI lane (0.847 UI measured) they read 0.071 UI against
the model's 0.006. Both lanes lock near 2.13 UI, at the window's top, and the transistors' worse
polarity is still moving over the PRBS (79.8 ps over the first 64 bits, 32.8 over the last 64 at 0.814
UI), so their loop is slower there than the model's.

A scratch run of the model's loop on that lane's params.json (build/arrival/tt.0.85, the lane's own
edge offsets) with the pump current scaled down gives:

| Pump step scale | preamble end at 0.814 UI (UI) | lock delay (UI) | preamble end at 0.847 UI (UI) | lock delay (UI) |
|---|---|---|---|---|
| 1.0 (as built) | 0.010 | 2.147 | 0.007 | 2.117 |
| 0.5 | 0.051 | 2.112 | 0.041 | 2.087 |
| 0.3 | 0.048, locked on the short side | 1.191 | 0.095 | 2.040 |
| 0.2 | 0.091, locked on the short side | 1.231 | 0.162 | 1.978 |

The transistors' 0.071 to 0.080 UI at the window's top match a pump step about 0.35 to 0.5 of the
model's there. The model takes its pump step from one run at park (pump_cap_ff from the slope at
coincidence there) and scales it with the line's Icp(vctl); at the window's top vctl lies about 0.2 V
below park, where the pump's sink has less headroom (not measured) and the detector's steps near its own decision
point are partial (pd_decision). The next step is the pump step measured at both ends of the lock range
and carried by the model as a table against vctl, and then the comparison at the same two arrivals.

That check was run afterwards and clears the pump: the pump deck with vctl started at 0.67 V (the lock
point at tt 0.85 UI) gave 0.0742 mV/ps against the model's 0.0728 from Icp(vctl) and the park
calibration. A dense sweep of the line from 0.57 to 0.78 V at tt agreed with the model's interpolated
table within 4 ps. The same runs found the pump deck's errors 125 ps early (its cycles started 4.8 UI
in), so its fit rested on Dn steps alone; with the cycles on a clk_b edge the errors span -150 to +150 ps
and the step is linear and even on both sides (tt: 0.1054 mV/ps, detector offset -10.2 ps, against
0.1023 and -18.5 before). That is mended in the tree (PUMP_FIRST_EDGE_PS).

With all 30 arrivals of the sweep run, preamble_end_model misses at 14 of them, not only at the window's
top: at tt 0.15 UI (lock at 1.82 UI) the transistor loop overshot its lock point by 0.15 UI and returned
slowly, while vctl stood still, where the model's loop overshoots by less than 0.05 UI. Three attempts
are recorded in notes/attempts: the line's lag after a step of vctl, measured (1.3 to 2.7 ns) and carried
(preamble_end_model_1.md, no change; only two to three times that lag reproduces the transistors); the
line's delay under the preamble's 1010 pattern (preamble_end_model_2.md, no change to the row, but the
pattern's floor lies 0.015 to 0.07 UI under the table's); and the lane's own start and park
(preamble_end_model_3.md: the lane bench releases park during its master's start-up excursion, so vctl
enters the preamble -26 to +55 mV from park, and its master settles 7 mV above its settling deck's park).
None is kept. What lengthens the transistor loop's latency beyond the line's measured lag is not found.

## Drift of the 16 lanes

The 16-lane check runs at 0.2 and 0.24 UI a burst, rising and falling (`LANE_DRIFTS_UI`,
`PortModel.lane_check`). The plan asks for 0.25 UI, but bursts 0.25 UI apart revisit the same four
phases against the detector's wrap, so 0.24 UI stands for it. The rows keep their names and take the
worst drift, so lanes_locked and lanes_same_word_phase gate every drift at tt, ss and ff with no new
row. The count for each drift is printed beside them. model_details.json holds each drift's lanes under
up_20, down_20, up_24 and down_24.

A lane keeps its word phase at any drift smaller than the span of arrival over which its lock lies on
the short side of park, because a burst then locks on the short side next to every wrap (before it when
rising, after it when falling). For lane 0 that span is 0.34, 0.29 and 0.36 UI at tt, ss and ff and 0.18
UI on the nominal parameters, whose detector figures date from before the middle buffers were sized for
the detector's pin. A larger drift loses the phase only at the phases where no burst lands on the short
side next to a wrap, and the 12 bursts from 0.3 UI may not meet them. On the nominal parameters every
lane keeps its phase falling at 0.24 UI, while the logic bench's falling cases at 0.24 UI lose it at
three of six starts (notes/logic.md, Drift).

Figures from `signoff sim signoff/lane.toml model --corner C` on the working tree of branch logic (commit
68acb4b with the drifts added; schematic, extracted detector), and from `PortModel.lane_check` on the
nominal parameters:

| Figure | nominal | tt | ss | ff |
|---|---|---|---|---|
| lanes_locked | 16 | 16 | 16 | 16 |
| lanes_same_word_phase | 0 | 1 | 1 | 1 |
| lanes_kept_up_20, lanes_kept_down_20 | 13, 13 | 16, 16 | 16, 16 | 16, 16 |
| lanes_kept_up_24, lanes_kept_down_24 | 0, 16 | 16, 16 | 16, 16 | 16, 16 |

With the same code at 0.3 UI a burst, ss keeps 14 lanes in each direction, and tt and ff keep all 16.

The four drifts cost 0.64 CPU seconds a corner against 0.16 for the one drift before (the check alone,
best of three in one process). The whole bench took 135, 148 and 146 CPU seconds at tt, ss and ff after
the change, against 148 and 166 (two runs), 182 and 177 before, with other simulations on the machine.
The spread comes from the load, since the block runs are unchanged.

## Pump table against vctl

The pump deck once ran at park and gave one slope and one offset, and the loop scaled the slope with the
line's Icp(vctl). It now holds vctl at five points over the lock range, as bench pump does, so the model
carries the pump's own current and null against vctl (pump_vctl_v, pump_current_ua, pump_offset_ps) and the
capacitance on vctl from the ramp at the deck's start (pump_cap_ff). At tt (`signoff sim signoff/lane.toml
model --corner tt`, working tree of branch pump, with the pmos pair beside the dump follower):

| vctl (V) | 0.36 | 0.55 | 0.75 | 0.95 | 1.1 |
|---|---|---|---|---|---|
| pump current a detector update (uA) | 29.0 | 31.0 | 37.9 | 68.5 | 96.5 |
| null (ps) | -20.1 | -14.2 | -17.9 | -17.5 | -10.0 |

At ss the current reads 23.2, 24.5, 27.0, 47.9 and 71.8 uA and the null -18.6, -9.8, -20.4, -23.0 and
-11.7 ps, at ff 37.5, 41.2, 56.9, 93.3 and 122.2 uA and -19.9, -11.8, -10.4, -6.2 and -2.0 ps. pump_cap_ff
reads 384, 422 and 348 fF at tt, ss and ff. At ss and ff the bench met every model row, with
loop_gain_max 0.278 and 0.464 and relock_ui 0.045 and 0.005. The model's figures at tt against commit 68acb4b (the same bench on an export of
that commit):

| Figure | 68acb4b | branch pump |
|---|---|---|
| relock_ui, its worst arrival (UI) | 0.0083, 0.827 | 0.0050, 0.815 |
| loop_gain_short, loop_gain_long, loop_gain_max | 0.241, 0.126, 0.305 | 0.270, 0.154, 0.360 |
| model_preamble_end_error_ui | 0.0090 | 0.0049 |
| CPU seconds of the pump deck, of the whole bench | 17.2, 124 | 38.9, 161 |

The gains rise by 12 to 22 %, because the scaled park slope understated the pump's current away from park,
so the model's loop is faster than before against a transistor loop that was already slower than the
model's (Preamble end against the transistors). The CPU seconds come from a machine shared with other runs.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| the amp deck took 700 s | vref_gen's 5 pF filter and a 1010 source over the whole run left Newton about 24 iterations a time point | vref from an open termination's midpoint (where vref_gen settles), the 1010 source only for 4 ns, gear integration; 50 s |
| the pad pulse sat on a falling baseline | the pad settles over several nanoseconds after a long run, and the pulse followed a step down | the pulse starts from the operating point and the swing is taken from the pulse's area |
| a copy of the driver held high stopped the pad deck | aggressor ports tied straight to a source, and the step limit of 5 ps | copy removed; the pad deck runs at a 2.5 ps limit, which also ran where 5 ps stopped at 6.9 ns |
| the pump errors came out 120 ps early | larger inverters in the clock's buffer than in data's | all three buffers equal; errors are taken at the detector's pins |
| the pump errors came out 125 ps early again, from -275 to +25 ps, so the slope and offset came from Dn steps | the pump cycles started 3000 ps in, 4.8 UI, so each target edge lay 0.2 UI off a clk_b edge | the first cycle at 5 UI; errors from -150 to +150 ps |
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
patched copy (signoff sim, model bench). Since the capacitor went to 12.5 um a side the patch types
6.25 um, and the model now takes C from the ramp on vctl (about 140 of 380 fF left at tt), so the gain
should rise about 2.7 times; that patch has not been run.
