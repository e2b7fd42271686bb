# Model notes

## Build at a corner

`flows/model_bench.py` (benches `model` and `lane`, through `flows/lane.tcl`) simulates five short decks from
`flows/model_decks/` against the corner's header and cells, one ngspice run at a time, turns their waveforms
into the parameters of `model/params.py`, writes them to `params.json`, runs the model and then the logic's
cold training around it (`flows/logic_bench.py`). The whole bench takes about 2.5 CPU minutes at tt.

| Deck | Blocks | Parameters |
|---|---|---|
| pad | CMOS buffer, tx_drv, channel (quiet aggressors on 50 ohm), rx_term, two more rx_term for its resistance and midpoint | the pad's single-UI pulse from a settled low level, the driver's Thevenin resistance from the pulse's area, the termination's resistance and midpoint; the scikit-rf pulse fitted to it (edge and launch) as a check |
| amp | three rx_amp at codes 0, +31 and -32 on one slow up and down ramp, one rx_amp on 1010 at 800 MHz | threshold at each code against the midpoint of an open rx_term, DAC step and range, delay and the rise-fall split |
| noise | rx_amp at its threshold | input-referred noise, the first stage's output noise divided by its gain (`.noise` without KLU) |
| line | dline with its driver and loads, vctl stepped over 25 values from 0.15 to 0.95 vdd | delay, middle-to-data (Dhalf), rise-fall difference, out edge, and the current that icp sinks, against vctl |
| pump | pd (rising) and cp with dl_bias at park, eleven detector cycles from -150 to +150 ps | pump step against the measured data-to-clk_b time: its slope gives C from the line's Icp, its zero the detector's offset |
| sampler | sampler fed with complementary CMOS data, each offset from -60 to +120 ps met by both polarities | decision point of each polarity, resolve time, aperture |

The decks write their waveforms with wrdata and every figure is taken in `model/blocks.py`, which raises
on a missing edge, column or number. The script fails on a non-zero ngspice exit, on `Error`, `Timestep
too small`, an aborted run, a missing vector or a missing output file.

vpark is taken as the control voltage that gives the line 1 UI, which is the master DLL's target. The
master itself is not simulated here.

## Model

The pad is linear: the measured pulse (or, without one, the scikit-rf pulse with the fitted driver)
superposed over the bit pattern, plus both aggressors' far-end crosstalk from scikit-rf with the lane
bench's own aggressor seeds (0x35, 0x5A) and offsets (0.37, 0.71 UI). A channel scaled from the
generator's design passes the measured pulse through the ratio of the scaled to the nominal transfer.

The amplifier and line are a timed limiter: a pad crossing of the threshold becomes an edge at the
sampler's inputs after the amplifier's and the line's delays, with half the amplifier's and the line's
rise-fall split added to rising and taken from falling edges.

The loop steps edge by edge. For each edge the detector sees the data edge against the first clk_b edge
after Middle, wrapped into [Dhalf - 1 UI, Dhalf), and the pump moves vctl by Icp(vctl) times the error
over C. pd_fall is ignored until pd_rise has made four updates. The line's delay, Dhalf and Icp are
interpolated in the measured table, and vctl is held inside it. The first preamble edges carry the
ISI of the static zeros in front of them, taken from the pad model.

| Figure | Definition |
|---|---|
| relock_ui | the worst remaining error, of the mean of both polarities, after the 32-UI preamble from 64 start phases spaced 1/64 UI, the first with Middle on a clk_b edge at park |
| loop_gain_short, loop_gain_long | g = Icp Kdl / C at the line delays 0.5 UI either side of park (the detector's window), inside the measured reach |
| eye_width_ui | the span of sampling instants whose estimated error ratio is at most 1e-12, less the sampler's aperture |
| eye_rj_ps, eye_noise_mv | the random jitter (rms, data against clock) and the input-referred noise (rms) that the estimate assumes |
| model_eye_height_mv | `model.eye.eye_height` on out - outb of the limiter, over the last 127 of the lane's 255 PRBS7 bits, at the Clk rising edges |
| model_pad_eye_mv | the same on the pad about its midpoint, at the Clk rising edges referred back to the pad |
| lanes_same_word_phase | 1 when all 16 lanes lock within 0.15 UI and keep their words on one word clock over 12 bursts whose arrival drifts by 0.2 UI a burst, with align's slips by parity and lock side |

The timing estimate takes every data edge of 1016 PRBS7 bits with both aggressors at the sampler, through
the locked loop so that its wander is included, and with the threshold half a DAC step off (the worst
trimmed residue). Each edge is widened by a Gaussian of the assumed random jitter and of the noise over
the pad's mean slope at the crossing, and the error ratio counts a transition density of one half.
Lane 0 of the 16 carries the front end's measured offset, the others offsets of 2.7 mV sigma and skews of
10 ps sigma from seeds 1001 to 1015.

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
