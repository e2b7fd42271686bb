# Lane bench design notes

## Bench

`flows/lane.tcl` runs the model step first (`flows/model_bench.py`), takes the offset code that the
logic found on the model, locks the master DLL alone for the corner's vpark, and then simulates the
whole transistor lane with the channel and both aggressors. The burst is 64 UI of static 0, the 32-UI
1010 preamble, 255 PRBS7 bits and 25 bits that fill the last byte and cover the receiver's latency.

The receiver's control follows the sequencer's wake timing. The static 0 starts on the wake word clock,
where the bench enables the front end, the termination and the line (en and term_en). Park and the
detector reset are released two word clocks (32 UI) later, and the preamble follows two word clocks
after that. The deserialiser's reset falls at 10 ns, before the wake.

The forwarded clock's phase is set so that the preamble arrives at the line input 0.02 UI above the
transistors' own wrap, the arrival above which the loop leaves park for the long side and locks at the
window's top. The arrival is the data edge at the line input after the clk_b rising edge, in UI, as in
the model. A short run of the same deck to the middle of the preamble, at a first phase of 0.3 UI,
measures that arrival (the circular mean of eight edges of the line input after the first twelve UI of
the preamble), and the clock is then moved by the difference, a later clock giving an earlier arrival.
The whole run measures the arrival again the same way and prints it (arrival_ui) beside the phase it
used (forwarded_phase_ui) and its distance above the wrap (arrival_past_wrap_ui).

The wrap is found on transistors by replays. Each replay is the lane's loop alone (clk_dist, the line,
pd_hold, both detectors, the pump, the sampler and the deserialiser's clock gates, vpark held at the
master's settled value) driven at the line input by the edges of the short run's preamble, moved in time
by one shift, then by 16 more 1010 edges at the preamble's settled phase. A replay ends on the long side
when vctl ends below vpark. A first replay at the short run's own timing gives the clock path's offset
between the replay and the lane, every later replay checks that it ran within 0.01 UI of the arrival it
was set to, and the search brackets the wrap 0.12 UI either side of the model's worst arrival (widening
by 0.24 UI up to three times) and halves the bracket four times, to 0.015 UI, in seven to ten replays of
about 40 UI each (about 80 CPU seconds at tt). The replays carry what moves the wrap in the lane and not
in a static bench: the preamble's first edges after the static 0 come late (rising) and early (falling)
by up to 0.16 UI while the channel's baseline settles, and the leading detector decides alone on them.
The replays do not carry everything that the lane does (the clock amplifier's edges, the master's
vpark ripple, the amplifier's own output edges), and in the clean-clone run of commit 976aa47 the tt and
ff lanes 0.02 UI above the replays' wrap locked on the short side, so the replays' wrap lay 0.02 to
0.06 UI below the lane's there, while at ss the lane locked at the top. The bench therefore runs the
lane itself to 16 UI past the preamble at the chosen arrival and reads vctl at the preamble's first edge
and at the end of that short run; while vctl ends above its start (the short side), the arrival moves up
0.02 UI, up to three short runs, and the whole run takes the last arrival. A short run costs about a
third of the whole run. long_side_checks and long_side_confirmed print how many short runs it took and
whether the last one went to the long side.
LANE_PAST_WRAP moves the lane to another distance above the wrap (no short runs below it), and
LANE_ARRIVAL to a fixed arrival.

Three settings serve design runs: LANE_CHANNEL (another channel subcircuit), LANE_VDD_TX and LANE_VDD_RX,
which split the supplies, and LANE_ARRIVAL, which moves the arrival (see Arrival sweep).

After the whole run, `flows/model_predict.py` takes the model's parameters of the same run
(model/params.json) and the arrival that the run measured, and writes the model's preamble end at that
arrival to predicted.txt. The bench fails if it fails, and lanemeasure prints the model's figure beside
the transistors' own.

The offset code drives ofs0 to ofs5 through 1 kohm sources as six-bit two's complement, ofs5 being the
sign. The model step prints the code (offset_code) and the nominal front end's measured offset
(frontend_offset_mv), and the lane passes both through with its own figures.

## Figures

Every figure is taken by `flows/lanemeasure.py` from the saved waveforms (schematic). The compared bits
are the last 127 of the 255 PRBS7 bits, after 128 bits of settling.

| Figure | Definition |
|---|---|
| errorfree_bits | correct deserialised bits from the first PRBS7 bit to the first error, at the receiver's latency |
| bit_errors | wrong deserialised bits among the 255, at the receiver's latency, which is the one with the fewest |
| byte_latency_bits | that latency, from the sent bit to its place in the deserialised stream |
| phase_error_ps | the larger magnitude of the mean offsets of rising and of falling data edges at the sampler's inputs (out against outb) from their Clk falling edge, over the compared bits; also over the first and the last 64 bits |
| cycle_slips | data edges of the 255 PRBS bits that lie more than half a UI from their Clk falling edge, or that are missing |
| sampling_margin_ps | the smallest distance of a data edge at the sampler's inputs from a Clk rising edge, over the compared bits |
| eye_height_mv | smallest sampled out - outb among ones minus the largest among zeros, at the Clk rising edges that sample the compared bits |
| pad_eye_mv | the same for pad - vref at the data amplifier's input, at those instants moved back by pad_to_sampler_ps |
| eye_height_error_pct, pad_eye_error_pct | the model's eye height against the lane's, in percent of the lane's |
| preamble_end_rising_ui, preamble_end_falling_ui | the mean offset of the preamble's last two edges of one polarity at the sampler's inputs, less that polarity's mean over the compared bits (phase_rising_ps, phase_falling_ps), signed |
| preamble_end_error_ui | the larger magnitude of the two |
| model_preamble_end_error_ui | the model's preamble_end_error_ui at the arrival that the lane measured (predicted.txt) |
| preamble_end_model_difference_ui | preamble_end_error_ui less model_preamble_end_error_ui, as a magnitude |
| line_delay_ui | the delay from the line's input (sliced) to the sampler's inputs over the compared bits |
| loop_movement_rising_ps, loop_movement_falling_ps | the line's own delay, each edge from the line's input to the sampler's inputs, averaged by polarity over the last 64 compared bits less over the first 64, signed |
| loop_movement_ps | the larger magnitude of the two; the edges' offsets from Clk would also carry the channel's pattern-dependent jitter, which differs between the two halves of a PRBS7 period by up to about 20 ps at ss |
| offset_change_rising_ps, offset_change_falling_ps | the same halves of the edges' offsets from their Clk falling edge, which carry that jitter, no row |
| vctl_start_v, vctl_end_v | vctl averaged over the first and over the last 64 compared bits |
| transistor_wrap_ui, transistor_wrap_bracket_ui, wrap_replays | the replays' wrap, the width of its last bracket and the replays run |
| arrival_past_wrap_ui | arrival_ui less transistor_wrap_ui |
| long_side_checks, long_side_confirmed | short lane runs taken to confirm the long side, and 1 when the last one went there |
| wanted_arrival_ui | LANE_ARRIVAL, printed only where it is set |
| energy_pj_per_bit | the transmitter and receiver supplies and one sixteenth of each clock supply, over the compared bits |
| cpu_seconds_per_bit | ngspice's CPU time of the lane's transient divided by the simulated UI |

The receiver's latency is the one with the fewest errors over the 255 bits, never the one with the
longest run from the first bit, because a run of a few bits also lines up by chance. The sampler's own
decisions set the sampling instants of the compared bits in the same way, by the latency with the
fewest errors over those 127 bits.

The Clk falling edge of each data edge is fixed once, at the start of the compared bits. The falling
edge half a UI before the instant that samples the first boundary there, and its two neighbours, are
each tried as the lock, with the first 16 boundaries held against the falling edges the same whole
number of UI away as in the sent pattern. The one that finds the most data edges of their polarity
within half a UI is the lock, and it must find more than half of them. Every other edge, the
preamble's included, is then held against the falling edge counted from the lock. An edge that drifts
past half a UI therefore counts as a slip and keeps its large offset in the mean, which a nearest-edge
offset would fold back to a small one. A preamble edge is matched within a UI either way, because the
1010 pattern repeats every 2 UI. pad_to_sampler_ps and line_delay_ui are the lags at the peak of the
correlation of the signs of the two signals (pad - vref or sliced, and out - outb). Both eye heights use
`model/eye.py`, the model's own definition.

A lane that fails still prints its figures. Where the run does not give one (the eye is closed, so no
agreement can be taken, or no lock is found), lanemeasure prints the others, names each missing figure
and its reason on standard error, and exits 3. The bench then prints the figures it has and copies
the reasons to its log, so only the rows of the missing figures read as unmeasured. An input that
can't be read (a missing file or column, a field that is not a number, a time that does not rise)
exits 1 with no figures, and so does a missing or garbled figure in the model's files.

The case in tests/cases/lane_late_lock (synthetic, from its generator, not a simulation) is a loop that
ends the preamble 0.8 UI late and samples PRBS bits 6, 7 and 12 wrong. lanemeasure on the working tree
prints every figure of it (errorfree_bits 6, bit_errors 3, cycle_slips 3, phase_error_ps 25,
preamble_end_error_ui 0.82, line_delay_ui 1.499), where the measurement of commit 0b315a2 stopped with
"no data edge at the start of the settled window".

## Arrival sweep

`make arrival-sweep` runs the lane bench with LANE_ARRIVAL at each arrival of ARRIVALS (0.05 to 0.95 UI in
steps of 0.1) and each corner of SWEEP_CORNERS (tt, ss and ff, the corners of signoff/lane.toml), ARRIVAL_JOBS
runs at once (4), each in its own folder build/arrival/CORNER.ARRIVAL with its log beside it. The forwarded
clock is moved to give that arrival instead of the model's worst, as described under Bench. The target is
not part of CI. A lane run at tt took 15.8 minutes with the master step (Simulation cost), so the
default 30 runs take on the order of 10 CPU hours.

A run that signoff sim ends non-zero, because a row is missed or the bench stopped, is listed in
build/arrival/failed.txt and the sweep goes on. `flows/arrival_figures.py` then collects each run's
arrival_ui, phase_error_ps, preamble_end_error_ui, line_delay_ui, bit_errors, cycle_slips and the model's
relock_worst_arrival_ui, beside the corner and wanted_arrival_ui, from the bench's own output
(spec/lane/CORNER/command.log in the run's folder) into build/arrival/figures.txt, one row a run. It
fails and writes nothing if a run's output is missing or lacks one of them, and names each such log.
signoff sim itself is not read, because it shortens its summary line to 30 figures.

## Simulation cost

The lane's cost is set by device evaluation, not by the matrix. On the first 60 UI of the first cut at
a 5 ps step limit, 76 % of the transient time was spent loading devices, 10 % factoring and 3 %
solving. Turning off the body resistor networks of the PDK's MOS models (a scratch copy of the models,
only to find the cause) cut the circuit equations from 9227 to 5240 and left the time unchanged.

The measurements below come from ngspice's `rusage all` on the lane at tt, a 40-UI stretch of the
deck with the static 0 cut to 8 UI so that it reaches the preamble, with the master DLL's vpark given.
Each pair that shares a block snapshot is comparable. CPU time per Newton iteration moved between 7.6
and 9.4 ms from run to run on the shared machine, so time points and iterations are the steadier
measure.

| Run | Step limit | Options | Sources | s a UI | Time points | Mean step (ps) | Iterations a point | Rejected |
|---|---|---|---|---|---|---|---|---|
| first cut, 60 UI | 5 ps | klu | PWL and pulse | 13.15 | 10181 | 3.68 | 6.21 | 2.8 % |
| A | 20 ps | klu | PWL and pulse | 6.16 | 3508 | 7.13 | 5.58 | 8.8 % |
| A | 20 ps | klu | B-source clocks | 4.61 | 2492 | 10.03 | 5.93 | 14.6 % |
| A | 20 ps | klu method=gear | B-source clocks | 6.62 | 3706 | 6.75 | 5.80 | 20.1 % |
| A | 20 ps | klu | all B-source | 3.54 | 2131 | 11.73 | 5.82 | 19.2 % |
| A | 20 ps | klu, MOS body networks off | all B-source | 3.48 | 2071 | 12.07 | 5.94 | 18.5 % |
| B | 20 ps | klu | all B-source | 3.27 | 2173 | 11.50 | 6.04 | 19.6 % |
| B | 20 ps | klu, ESD diodes removed | all B-source | 2.29 | 2033 | 12.30 | 4.53 | 18.9 % |
| B | 20 ps | klu reltol=2e-3 | all B-source | 2.24 | 1528 | 16.36 | 6.03 | 8.2 % |

The step limit, the sources and reltol are the levers:

- A PWL or PULSE source sets a breakpoint at every corner, and ngspice cuts the step after a
  breakpoint to a tenth and restarts at first order. The two clock sources alone gave eight corners a
  UI. The bench now drives clocks, bytes and aggressors from B sources of time (a tanh of a sine for
  the clocks, `pwl(time, ...)` for the data) with the same edges, through the same resistors, and the
  time points fell by 39 %.
- The four ESD diodes of the two rx_term instances raise the Newton iterations by a third. Removing
  them (a scratch copy, only to find the cause) took the iterations from 6.04 to 4.53 a point. The
  PDK's diodes carry a series resistance of about a nanoohm. A likely cause, not yet checked, is that
  in transient the junction's charging current enters the diode's convergence test, so the pad nodes
  must settle far tighter than reltol of their voltage. The diodes stay in the deck.
- reltol=2e-3 loosens the local truncation error as well as Newton's test. The rejected steps fell
  from 20 % to 8 % and the time points by 30 %.
- method=gear took more time points and rejected more steps than the trapezoidal rule.

The master DLL's step runs in 50 ns pieces from a warm start, each piece starting at the vpark that
the last one ended on, until vpark moves under 2 mV between the averages over 25 to 35 ns and 40 to
50 ns. At tt one piece was enough (vpark 0.8443 V, 21.7 s of CPU), against 200 ns at 5 ps before.

The step limit and reltol were chosen by running the whole lane at tt twice on the same block snapshot,
with the same vpark (0.8443 V) and offset code 0 (schematic). The two runs agree on every figure within
2.4 ps and 1 mV, and the faster one is the bench's setting.

| Figure | 20 ps, reltol 2e-3 | 10 ps, reltol 1e-3 |
|---|---|---|
| errorfree_bits, bit_errors, cycle_slips | 255, 0, 0 | 255, 0, 0 |
| phase_error_ps (rising, falling) | 10.82 (10.82, -6.92) | 10.71 (10.71, -7.07) |
| phase_error_first64_ps, phase_error_last64_ps | 32.02, 2.78 | 32.34, 2.87 |
| sampling_margin_ps | 233.9 | 231.6 |
| eye_height_mv, pad_eye_mv | 3596.2, 345.1 | 3595.9, 344.3 |
| pad_to_sampler_ps | 1042 | 1040 |
| clk_b_skew_ps | -2.67 | -2.95 |
| energy_pj_per_bit | 20.568 | 20.569 |
| time points, mean step | 14077, 17.5 ps | 26305, 9.4 ps |
| iterations a point, rejected | 6.11, 6.8 % | 5.91, 2.1 % |
| cpu_seconds_per_bit | 2.32 | 4.29 |

The same settings carried a perturbed lane through without a 'Timestep too small': the forwarded clock
at 0.75 UI instead of 0.3 UI and a channel generated for 7.5 dB of loss at 800 MHz instead of 6 dB
(tt, schematic, same snapshot). It gave 255 error-free bits, no slip, phase_error_ps 36.2 (rising
29.6, falling 36.2), sampling_margin_ps 192.0, pad_eye_mv 233.2 and 2.85 CPU seconds a UI (14186 time
points, 6.29 iterations a point).

The 20 ps run simulated 394.6 UI in 909 s of transient CPU time, 15.8 minutes of wall time with the
master step, against about 10 CPU seconds a UI for the first cut.

## Open

The master step settles the new master (park at 1.5 UI) at vpark 0.816 V at tt with a replica delay of
1.469 UI (master_delay_ui, start to data) and its lock flag high. The lanes absorb the 0.03 UI by
which the master parks short.

The byte and aggressor sources of `data_source` in flows/lane.tcl end at the last change of each
sequence, and a B source's pwl extends its last segment past its last point (notes/ci_cost.md, Failures
met), so each of those sources keeps ramping in the direction of its last edge for the rest of the run.
The logic level stays right, but the gates that they drive see a voltage far outside the rails by the
end of the run. Whether that moves any compared bit has not been checked; a last point that holds the
level is the fix that the loop and wake decks took.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| No clock edge at the receiver and the sliced data stuck high in the first run | vref started from the operating point, where the clock pad sits at one level, and its filter (about 25 ns in the second section) had only reached 0.55 V by 45 ns | both filter nodes start near the clock pad's mean by an initial condition, and vref read 0.864 V against a clock pad mean of 0.871 V within 40 ns |
| Master DLL not settled at ff, vpark still moving 38 mV in the last 40 ns of 300 ns | a 0.3 ns reset that cleared the detector also closed the park switch and pulled vpark to vdd | reset held low, vpark started near the line's 1 UI control voltage, and the step now runs until vpark settles |
| Deserialiser latency came out negative | the receiver's dividers leave reset at 10 ns, after the first transmitted bits have reached the sampler | the comparison searches negative latencies too, and a bit outside the received stream counts as an error |
| Lane runs stopped by the bench's 40-minute limit, every figure lost | 9282 circuit equations, about 60 ms a time point and 5 ps steps | the limit was raised to 100 minutes, then the cost was cut as above |
| Serialiser reset too short | it needs four clk cycles in reset with clk running, and the first draft released rst after 2.5 | rst falls on the falling edge after the sixth cycle and the first byte loads on the next rising edge |
| Offsets from the nearest Clk falling edge hid a slip | an edge that drifts past half a UI is taken against the next falling edge and reads small | each edge is held against the falling edge that the loop locked to (Figures) |
| Operating point failed at ss with the master that parks at 1.5 UI, and ngspice fell back to a transient op, which drops every .ic: vref started at the clock pad's 1.26 V, vctl at 2.18 V, and the sliced data never switched | the new master's flops leave nodes that only gmin ties down at -40 C; the old master on the same deck converged, the old cp did not help | .option rshunt=1e12 (1 pA a volt, under a thousandth of the pump's charge a UI on vctl) lets gmin stepping converge with every .ic held, and run_ngspice now fails on a transient op |
| Timestep too small at 246.6 ns at ff (trouble reported at the offset code source vofs3), every figure lost | not found; it came with the new master and park follower | rerun with rshunt=1e12 (see Simulation cost for the run that carries the figures); method=gear also ran but cost about three times the CPU time |
| A transistor lane at tt on a lossier channel, with wrong first PRBS bits, printed no figure ("no data edge at the start of the settled window"), so its rows read as unmeasured | the sampler's latency was the one with the longest error-free run from the first PRBS bit, and with the first bits wrong a run of a few bits at another latency won by chance. The sampling instants then sat one or more UI off, and the lock needed a data edge within half a UI of that one place. The transistor run was not repeated, and the synthetic case tests/cases/lane_late_lock gives the same stop on commit 0b315a2, where a latency one bit off gave a 13-bit run with 69 errors, against 6 bits and 3 errors at the true one | the latency is the one with the fewest errors, and the lock is voted by the first 16 edges of the compared bits (Figures) |
| A lane with a closed eye printed no figure (the generator's slipping lane, on commit 0b315a2) | the eye agreement raised an error on a closed eye, and every figure went with it | a figure that the run does not give is named and left out, and the others are printed (exit 3) |
| The CI run of commit f6ed8e5 ended with pdstep at tt and ss past its 30-minute time-out, and a loop run of the middle-buffer attempt passed 60 minutes with no figure | up to 13 simulations shared the 8 cores, and this machine ran every bench 1.4 to 1.7 times slower than the run of commit 0da3555 even with fewer; pdstep alone at tt had used 17.8 CPU minutes unfinished against 10.5 before | time-outs raised where the bench's figure does not change with them (pdstep 45, loop 90, wake 60, mdll 60, mdll_repark 45 minutes); the CI budget itself is not mended here |

## The loop's movement failed on a lane at its floor
With the lane at the window's top at tt, vctl fell to 0.25 V, below the model bench's line table (0.27 V
and up), and lanemeasure stopped on it, so the lane gave no figure at all. The table now holds its end
delays beyond its sweep, where the line sits on its floor, and a failed table look-up leaves only the
movement figures out.

## Replays on the wrong start state
The first replays held vpark at the master's settled value and started vctl there. The lane's vctl
stands some millivolts off vpark at the preamble (the lane's master then started from the operating
point and was still settling, and vctl steps by about 8 mV every 8 UI before the preamble, not traced),
and the replays' wrap at ss lay 0.055 UI or more below the lane's. The lane's master now starts in a
locked master's state, the replays start from the lane's own vctl and vpark at its first preamble edge,
and short lane runs confirm the long side.


## The lane as one of sixteen at ff
The lane deck carries rx_lane, so it now holds the side comparator behind its clock gate, with side_en
low, and clk_dist with 16 lanes' clock pins. The vctl steps of about 8 mV every 8 UI before the preamble
were the side comparator's kick on every word clock (about 7 mV an evaluation on the lane's own vctl);
with the comparator unclocked they are gone. Lane runs on commit 4bc8bb8 (`signoff sim signoff/lane.toml
lane --corner C`, each at its confirmed window top) read 255 of 255 bits error-free at tt, ss and ff and
phase_error 59.8, 42.6 and 51.6 ps, with one cycle slip at ff.

| Figure | tt | ss | ff | ff, commit 7f7d35e |
|---|---|---|---|---|
| arrival, above the replays' wrap (UI) | | | 0.813, 0.023 | 0.810, 0.020 |
| line_delay_ui | | | 2.125 | 2.106 |
| vctl over the compared bits (V) | | | 0.267 to 0.247 | 0.256 to 0.228 |
| rising mean, first and last 64 bits (ps) | | | -12, -70 | -23, -77 |
| phase_error_ps | 59.8 | 42.6 | 51.6 | 58.4 |
| cycle_slips | 0 | 0 | 1 | 0 |
| preamble_end_error_ui | 0.107 | 0.088 | 0.054 | 0.256 |

Commit 7f7d35e has the side comparator unclocked but the former clk_dist. At ff both lanes sit on the
line's floor and are still moving: the window's top lies above the line's dense-data reach there
(window_margin_long 0.024 UI in the model), and with the 16-lane load clk falls 12 ps later at ff. The
slip is the second PRBS7 edge, 332 ps early. loop_movement_ps reads 0 on both, because it converts vctl
to delay through the line table, which holds the floor's delay below its sweep, while the edges
themselves move by 54 to 58 ps. That figure is blind on the floor, and the edges' own movement is the
measure that it needs.

## What loop_settled does not see
loop_movement_ps is the line table's delay at vctl over the compared bits' last 64 less that over their
first 64. On the floor the table holds one delay, so the figure reads near 0 while vctl still falls: in
the clean-clone run of commit 02ffa4e vctl fell from 0.356 to 0.286 V at tt, 0.603 to 0.558 V at ss and
0.267 to 0.247 V at ff over the compared bits, and loop_settled read 0.6, 0.6 and 0 ps. There the line
cannot lengthen, so the edges' settled place is the floor's and the phase error is the window's top
(signoff/pending). The edges' own means move by -32 and +28 ps (tt), -21 and +19 (ss) and -43 and +31
(ff) between the compared bits' halves, of which about -17 and +11 ps is the two halves' different
PRBS7 patterns (the short-side lanes of the run of commit 976aa47, whose vctl held within 2 mV). The
figure that the row describes is the edges' movement with the pattern taken out: each edge of the
first PRBS7 period against the same edge of the second, 127 bits later, averaged for each polarity.
That measurement is not built yet.
