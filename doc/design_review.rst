Design review
=============

The lane plan was reviewed before design work against concrete failing cases, and fixed. The table keeps
each finding, the fix now in the design, and the run or test that covers it. "Not yet covered" names
the part of the design that will cover it. The second table holds the cases of a later read of the plan
and the specification.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The detector acted on rising edges only. A pull-up 15 % weak moves the data midpoint 34 mV, so
       falling edges sit about 67 ps off the Clk falling edge while the rising mean is nulled.
     - blocker
     - Two detectors (pd_rise on data and middle, pd_fall on datab and middleb) drive one pump (cp).
       tx_drv matches pull-up and pull-down within 5 %.
     - Lane bench at every corner: phase_rising_ps and phase_falling_ps printed apart, first and last 64
       bits too (45.1 and 108.6 ps at tt). The lane run with the pull-up 15 % weak is not yet covered.
   * - DR-2
     - clk_b as an inverted copy of clk puts one inverter delay (50 to 75 ps) between the detector's
       reference and the sampler's clock.
     - blocker
     - clk and clk_b leave one complementary stage in clk_dist. The line's out, outb, data and middle
       leave matched buffers.
     - Lane bench at tt: clk_b_skew_ps (clk_b rising at the detectors against Clk falling at the
       sampler). bench/rxfront.sp: clk_skew_ps at each corner.
   * - DR-3
     - A flop in the forwarded clock path can only toggle, so the trace carried an 800 MHz clock.
     - blocker
     - clk_drv passes the clock's own edges through a stage matched to the serialiser's output path.
     - Lane bench at tt: clk_pad_period_ps at the transmitter's clock pad. bench/tx.sp: clk_pad_period_ps.
   * - DR-4
     - The receiver's dividers start at any of 16 phases, and a 1010 preamble carries only parity, so
       framing was fixed only modulo two bits.
     - blocker
     - tx_ser makes clk_word. A framing word follows the training preamble, and align searches all 16
       positions at cold training, then slips by parity and lock_side.
     - Logic bench (tests/logic/test_lane.py): divider_phase_00 to divider_phase_15 compare every word
       sent with every word received and cross the wrap both ways, and drift_up and drift_down move 0.2 UI
       a burst.
   * - DR-5
     - A fixed park voltage gives 1.45 UI at ss and 0.67 UI at ff, moving the detector's window.
     - major
     - master_dll locks a replica line to 1 UI and gives vpark to every lane.
     - bench/master_dll.sp at each corner: mdll_delay_ui and vpark_v. The lane bench starts each lane's
       vctl on the master's vpark. The model bench's relock_ui from 64 start phases (Middle on a clk_b
       edge among them) at each corner, and the dline bench's dhalf_park_ui.
   * - DR-6
     - A starved stage's gain changes 7 to 13 times over the lock span, so a fixed pump current leaves
       the loop gain window.
     - major
     - dl_bias sinks the pump current from icp in proportion to the stage current, so g goes as
       D^(1/alpha).
     - bench/dline.sp: kdl and the gain at 0.5, 1 and 1.5 UI at each corner. The model bench's
       loop_gain_short and loop_gain_long, with the row loop_gain (at most 0.5). The delay wander on PRBS15
       is not covered.
   * - DR-7
     - A detector cycle cut by sleep pumps at park release.
     - major
     - pd has a reset that clears iEdge, up and dn, held with park.
     - bench/pdstep.sp: cut_cycle_step_mv, reset and park released 1 UI and 8 UI before data rises.
   * - DR-8
     - 127 PRBS bits right after the preamble measure acquisition, not lock.
     - major
     - The lane runs 255 PRBS7 bits. The phase error is taken over the last 127 after 128 of settling.
     - Lane bench at tt: phase_error_ps, with phase_error_first64_ps and phase_error_last64_ps beside it.
   * - DR-9
     - One res_high_po unit an arm gives a 10.4 mV sigma midpoint that calibration never sees.
     - major
     - rx_term arms are four or more parallel units.
     - bench/offset.sp: midpoint_vref_mv for each of the 30 mismatch samples.
   * - DR-10
     - On the 0.33 Vpp clock each millivolt of threshold error moves the high time by 1.33 ps.
     - major
     - Driver match of 5 %, a clock amplifier sized for 3 mV sigma, and vref taken from the clock pad
       itself, so the clock is sliced at its own mean.
     - bench/rxfront.sp: clk_duty_error_ps at each corner. bench/offset.sp: the clock copy's duty error
       for each mismatch sample.
   * - DR-11
     - An eye compared on the full-swing sampler inputs agrees whatever the channel.
     - major
     - The model is linear up to the data amplifier's input, and pad_eye_agreement compares there.
     - tests/test_model_channel.py: test_scaled_loss_fails_pad_eye_agreement. The lane bench prints
       pad_eye_error_pct at each corner.
   * - DR-12
     - An offset DAC at the sampler's input moves no threshold at the pad.
     - major
     - The DAC is in rx_amp, where the data is sliced.
     - bench/rxfront.sp: dac_step_mv and the range at the pad. bench/offset.sp: trimmed_mv referred to
       the pad for each mismatch sample.

Review of the changed plan
--------------------------

The first transistor lane measured a locked phase 77 ps late in common with its polarities 64 ps apart,
a line that lost a single-UI pulse past about 1.5 UI of delay, and about 10 CPU seconds a simulated UI.
The changed plan was reviewed against these figures.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - Judged over the pump's whole reach with the pulse kept, the first-cut line gave at most 1.04 to
       1.13 UI of range, and a floor on the delay could not give both the range and the kept pulse.
     - blocker
     - Eight starved stages a chain, and a floor device driven by vpark, so the longest reachable delay
       is a fixed multiple of the park delay at every corner and stays inside the pulse limit.
     - bench/dline.sp over every control voltage that the pump reaches (its limits found with up and
       down held on): range_ui, pulse_width_ui, reach_low_ui and reach_high_ui at each corner. The
       window's short end (0.4 UI) is still out of reach, which the relock row shows at ss.
   * - DR-14
     - With every item at its allowance the polarity split came to about 60 ps, and the loop bench's
       static offset to 35 ps.
     - major
     - The budget is rebuilt, and the line's rise-fall difference and rx_amp's duty error are own rows.
       rx_amp's lvt pair keeps its tail a current source, the sampler's input buffers keep its kickback
       off the line, and clk_b's driver is stronger.
     - Rows static_offset (bench loop), line_rise_fall (bench dline), amp_duty (bench rxfront), and
       phase_error in the lane, at each corner.
   * - DR-15
     - rx_amp's bias took about 26 UI to give a first edge at ss, so a preamble 25 UI after enable lost
       its first edges.
     - major
     - Four word clocks of static 0 before each preamble, the front end enabled at the wake word clock,
       park and the detector reset released two word clocks later. rx_amp's bias was made faster.
     - bench/rxfront.sp: amp_startup_ns. The logic bench checks the wake timing in every burst, and the
       lane bench drives it. bench/loop_wake.sp at the two extreme transmitter latencies.
   * - DR-16
     - The simulation budget rested on savings that were not there.
     - major
     - 20 ps step limit with reltol 2e-3 chosen from two whole lanes at tt that agree within 2.4 ps,
       breakpoint-free sources, .save of the measured vectors only, a master step cut into 50 ns pieces
       until it settles, five divider flops in the deserialiser instead of twelve.
     - The lane bench's cpu_seconds_per_bit at each corner, and the whole CI's CPU time (datasheet).
   * - DR-17
     - A model lane seeded to 2 sigma made the logic pick a code that left the nominal transistor lane
       4.6 mV off.
     - minor
     - The model lane that feeds the transistor run carries the offset measured on the nominal transistor
       front end at that corner, and the seeded offsets go to the other 15 lanes.
     - The lane bench prints offset_code beside frontend_offset_mv at each corner.
   * - DR-18
     - The detector's window around park ran from 0.49 to about 1.5 UI of delay (park at 1 UI, middle
       tap five stages before the output), while the line reached no shorter than 0.66, 0.85 and
       0.55 UI. At ss 12 of the model's 64 start phases ended above 0.15 UI (relock 0.326 UI).
     - blocker
     - Park at 1.5 UI (the master DLL locks its replica there), the middle tap three stages before the
       output, and a floor device on vpark sized as a share of the park current that falls from cold
       to hot (nfet_01v8_lvt), so the window (about 1.0 to 2.0 UI) lies inside the reach with 0.16 UI
       or more to spare at each end at all seven corners (notes/dline.md).
     - Own rows line_reach_short and line_reach_long (bench dline, at least 0.1 UI): 0.373 / 0.194 /
       0.460 and 0.209 / 0.198 / 0.168 UI at tt / ss / ff, and at least 0.13 UI at ss_hot, ff_cold,
       sf_hot and fs_hot. relock (model) 0.005 / 0.010 / 0.006 UI. The lane runs at the model's worst
       arrival phase at each corner.
   * - DR-19
     - The master DLL's replica saw clk gated high for half a UI every 2 UI, which the starved stages
       swallow once vpark is about 80 mV below lock, so the master stayed out of lock until mdll_rst.
       It locked 0.055 to 0.13 UI short and had no lock flag.
     - blocker
     - A one-UI pulse every four UI on the replica, the detector armed at the launch so it has no
       wrap in the reach, a no-edge sample that re-triggers the detector's reset and kicks vpark up,
       launch and reference through matched gates and loads, and a lock flag (four updates in a window
       around 1.5 UI) read in STATUS bit 3 through two flops (notes/master_dll.md).
     - Own rows of bench mdll: mdll_park (at most 0.03 UI), mdll_starts (4, from both ends and from
       the lock point plus and minus 0.3 V), mdll_lock_flag, mdll_window_short and mdll_window_long.
       The logic bench's master_lock_flag case. The lane prints master_delay_ui and master_lock_flag;
       behind clk_dist the master settles about 0.03 UI short (signoff/pending, mdll_lane_clocks).
   * - DR-20
     - Park connected each lane's vctl (345 fF) to vpark, so 16 lanes put 8.4 pF against the master's
       0.4 pF and pulled vpark to their mean vctl at a burst's end.
     - major
     - A unity-gain follower in each lane's cp drives vctl to vpark during park, so vpark carries gates
       only. It stays biased outside park, because tails that switched on at park drew the input
       devices' channel charge from vpark in every lane at once (a 50 to 70 mV dip).
     - Own row repark_error (bench mdll_repark, the master with 15 lanes' pumps and line biases at both
       ends of their range, parked at once on the sequencer's shortest sleep): vpark within 5 mV of
       its settled value at the next release.
   * - DR-21
     - The coincidence row passes only because each detector's decision point lies outside the
       specification's 20 ps window; around that point the step misses by far.
     - major
     - Not fixed here: the detector's own redesign.
     - pd_decision stands in signoff/pending with its figures.
   * - DR-22
     - pdstep made middleb and datab with B-source inverters and took an ideal 30 uA pump current; the
       loop and wake benches drove vpark from an ideal source.
     - major
     - pdstep splits middle and data as the line's input does and drives the detector through the
       line's output buffer, with the pump current from dl_bias; loop and wake take vpark from the
       master DLL in the deck.
     - The benches themselves: pd_coincidence, static_offset and the wake rows measured again.
   * - DR-23
     - The model's 16-lane check and the logic bench locked without the preamble's edge offsets that
       relock includes, and lanes_locked (13, 0, 16) gated nothing.
     - major
     - One lock (LaneModel.lock through PortModel.lane) serves relock, the 16 lanes, the eye and the
       logic bench.
     - Own rows lanes_locked (16) and lanes_same_word_phase (1) at every corner, and
       tests/test_model_loop.py.

Specification review
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - Counting every matching PRBS bit passes a lane stuck at 1, since 255 PRBS7 bits hold at least 128
       ones.
     - blocker
     - errorfree_bits counts consecutive correct bits from the first bit after the preamble to the first
       error, at one latency. A bit missing from the received stream is an error.
     - tests/test_lanemeasure.py: stuck receivers at 0 and 1 give runs under 8 bits.
   * - SR-2
     - With a 22 ps split between polarities near the detector's wrap, pd_rise and pd_fall can push in
       turn and hold the loop 0.5 UI from lock.
     - major
     - pd_hold holds pd_fall in reset until pd_rise has made four updates after the detector reset
       falls.
     - bench/loop.sp: the hold case (Middle on a clk_b edge with the split of a 12 mV offset) and
       hold_updates. tests/test_model_loop.py: test_hold_lets_the_rising_polarity_choose. The model's
       relock_ui includes pd_hold.
   * - SR-3
     - Wake is not tied to the preamble. A late release leaves too few updates, an early one lets the
       detectors pump on crosstalk with the pad at vref.
     - major
     - A static 0 of at least two word clocks precedes each preamble, and the receiver releases reset
       and park inside it. The lane bench sends 32 UI of 0 and releases park 24 UI into them.
     - The sequencer (rtl/sequencer.sv) sends four word clocks of static 0, enables the front end at the
       wake word clock and releases park and the detector reset two word clocks later. The logic bench
       checks this timing in every burst, and the lane bench drives enable, park and reset the same way.
   * - SR-4
     - Dies at opposite supply limits put the data 45 mV off a vref taken from the receiver's supply.
     - major
     - vref_gen low-pass filters the clock pad, whose driver and termination match the lane's, so vref
       follows the midpoint that the two dies really give.
     - make lane-split (transmitter at 1.89 V, receiver at 1.71 V): 255 of 255 bits error-free, and the
       worse polarity moved from 108.6 ps to 117.8 ps against the same lane at 1.8 V.
   * - SR-5
     - With 31 bits of history, a slip of +1 from position 15 (or -1 from 0) has no window, and the words
       move by a word clock.
     - major
     - rx_gear keeps 33 bits, cold training picks among the middle 16 of 18 positions, and a slip beyond
       them is flagged.
     - Logic bench: divider_phase_00 to divider_phase_15 cross both wraps with the word latency checked,
       and slip_beyond_range flags positions 18 and -1.

Review of the operating point at 1.5 UI
---------------------------------------

The move of park to 1.5 UI, the master DLL and the park follower were reviewed once against the
specification and the changed notes (dline, master_dll, model, loop, pdstep, lane) alone, before the
lane and loop runs of commit edd2556. The table keeps the faults that review showed and what became of
each. OR-8 was found later, in the offset search, and OR-9 at the crossed corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - OR-1
     - The detector decides with Middle 53 to 88 ps before clk_b on the line's buffered middle edge, so
       the window's effective top lies that much above park less Dhalf plus 1 UI; with it the long
       end keeps only 0.06 UI at ss.
     - blocker
     - Fixed by the lag. The model bench measures each detector's decision lead and its Middle pin's
       lag at the corner and lifts each polarity's window by both; the line's middle buffers, sized
       for the pin's load, cut the lift from 79 to 138 ps to 51 to 86 ps (notes/window.md,
       notes/attempts/window_1.md). The decision lead itself (37 to 59 ps) is not moved.
     - Own rows window_margin_short and window_margin_long (model, at least 0.1 UI), met at tt, ss
       and ff (0.163, 0.104 and 0.127 UI at the top) in the CI run on commit 39136bc (DR-30).
   * - OR-2
     - The master's notes quoted vpark near 1.03 V at tt, which on the new line parks the lanes below
       1 UI.
     - blocker
     - The figure was of the earlier line. On the new line the lane's master step settles at 0.816,
       0.896 and 0.733 V, within 7 mV of the dline bench's search, with the replica at 1.468 to
       1.484 UI.
     - The lane bench's vpark_v and master_delay_ui at every corner.
   * - OR-3
     - Every step inside the ±20 ps coincidence window is a clean step, so pd_coincidence does not
       test the half-resolved region, where the step misses by 39 to 167 %.
     - major
     - Not fixed here (DR-21).
     - pd_decision in signoff/pending.
   * - OR-4
     - The lock flag's early sample accepts a replica delay from about 1.2 UI, so the flag rises with
       the master up to 0.2 UI short of lock on the way in.
     - major
     - Both limits are sampled on one clock from the reference edge, about 0.06 UI either side of it.
     - Own rows mdll_window_short and mdll_window_long (at most 0.1 UI).
   * - OR-5
     - The model's worst arrival ignores the detector's decision offset and the master's park error,
       so the lane's phase need not be the circuit's worst.
     - major
     - The model's loop carries each detector's decision lead, Middle pin lag and re-arm limit from
       the model bench's own detector runs, and the line's delay to its floor on monotone cubics; the
       worst arrival moved from about 0.89 to 0.66 to 0.77 UI. The master's park error is not carried.
     - The lane bench's preamble_end and preamble_end_model rows; make arrival-sweep (outside CI)
       against relock_worst_arrival_ui.
   * - OR-6
     - The loop gain at ff_cold reaches 0.537 over the window, above the model's 0.5.
     - minor
     - None yet; a pump at two fifths of icp was proposed.
     - signoff/pending, crossed_corners.
   * - OR-7
     - A start-up runt that the replica swallows, and the no-edge kick, both pull vpark up at the start
       of a deck.
     - minor
     - The master in the tree keeps the weaker kick (0.84 um by 1 um); the lane, loop and wake decks
       start it near lock.
     - The loop and wake benches' vpark_excursion_mv and vpark_drift_mv.
   * - OR-8
     - The offset search ended a major carry below the better code (a 32-unit sign source) or kept the
       latch's last state.
     - major
     - Fifteen four-unit segments; calibration switches the latch off.
     - offset_trimmed, offset_carry; search in one transient.
   * - OR-9
     - At the master's park, line range 1.198 UI at ss_hot and PRBS7 pulse 0.798 UI at ff_cold.
     - major
     - Open: three dl_bias sizings met both but broke other rows.
     - Line rows in flows/crossed.toml, outside CI; pending.

Review of the lane at park 1.5 UI, as one of sixteen
----------------------------------------------------

The lane at park 1.5 UI was read again with its netlists, benches and measured figures, and transistor
lanes were run at arrivals that CI does not run. DR-24 to DR-26 concern the lane as one of sixteen,
DR-27 the cost of CI, and DR-29 and DR-30 the detector's window. DR-28 is not in this table yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-24
     - tx_lane gave clk_drv the transmitter's enable, which is low in power-up, calibration and sleep, so
       the sampler, the deserialiser's dividers and the master DLL lost their clock there, and on a wake
       park was released about 15 ns after the clock returned while the master needs 25 to 125 ns to lock.
     - blocker
     - clk_drv has an enable of its own (clk_en, a port of tx_lane), high from power-up until the port is
       off, and tx_en gates the serialiser and the data driver alone. The sequencer holds the park and
       detector reset release until the master's lock flag, synchronised to the word clock by two flops,
       is high, with a time-out.
     - Bench wake: the sequencer's shortest sleep from a burst's end with the clock and the master running,
       tx_en low for a word clock, and the release held for the synchronised flag, at tt, ss and ff (own
       rows wake_master_park, wake_master_shift, wake_master_lock, wake_polarity and wake_crossings,
       notes/loop.md). wake_master_park is open on the bench's clocks (signoff/pending). The logic
       bench's cases clock_enable, lock_late_cold, lock_late_wake, lock_timeout_wake and
       lock_timeout_cold hold the clock enable through calibration, sleep and wake, the release for a
       late flag, and the time-out with its sticky flag (ERRORS bit 7, notes/logic.md).
   * - DR-25
     - clk_dist modelled each of the other 15 lanes as 24 um of gate on clk, while a lane puts its
       deserialiser's clocked flops and the sampler there. With the missing gate added at ss, clk peaked
       at 1.17 V of 1.71 V and clk_b_skew_ps moved from -1.1 to 47.4 ps.
     - blocker
     - A lane's clock pins are a cell of their own (lane_clock_load: the sampler core's clocked devices
       and the 13 deserialiser flops on clk, both detectors' first clock inverters on clk_b). clk_dist
       carries 15 of them and, with clk and clk_b swapped, 16 as its dummy, so both outputs see the same
       load, and its output stage is 2.25 times and its second stage 3 times what it was
       (notes/clk_dist.md).
     - Bench clkdist, own rows clk_levels (2.03, 2.43 and 1.56 % at tt, ss and ff) and clk_b_skew (4.95,
       5.24 and 2.13 ps), runs on commit 5245b91; the loop's static_offset 11.5, 14.0 and 12.7 ps (runs on
       commit 5a7d283); the lane at its window top on commit 4bc8bb8, 255 of 255 bits error-free at
       tt, ss and ff, phase_error 59.8, 42.6 and 51.6 ps (open), and one cycle slip at ff, where clk
       falls 12 ps later with the 16-lane load and the lane reaches the line's floor (signoff/pending,
       cycle_slips).
   * - DR-26
     - Each lane's side comparator, a StrongARM latch, compared vctl with vpark on every clk_word edge.
       Sixteen lanes whose dividers share a reset kicked vpark by about 21 mV every 5 ns, 0.16 UI of
       replica delay and outside the master's lock window.
     - major
     - The comparator (side_comparator) takes the lane's own park follower output park_out through a
       100 kohm, 320 fF filter as its reference, and its clock is clk_word through a latch clock gate
       (clock_gate) on the logic's side_en, which is high for one word clock a burst (notes/park.md,
       notes/logic.md).
     - Bench mdll_repark with the master and 16 lanes' followers, floor devices, gates and comparators
       through a park, a release and a burst: own rows side_vpark_ripple, side_vpark_step,
       side_decisions and side_lock_flag at tt, ss and ff (vpark steps 0.23 to 0.26 mV at a comparator
       edge, runs on commit c1f9341; 21.0 mV in the arrangement it replaces). The logic bench's case
       side_window checks that the comparator is clocked once a burst, after the preamble. No lane run
       clocks the comparator, because the lane bench judges no side.
   * - DR-27
     - CI took 63.3 minutes and 412 CPU minutes on 8 cores on commit 0da3555, and 43.2 minutes and 255
       CPU minutes on 8 quiet cores on commit 4d89635, where held to two cores it was still in its
       specification check at 122 minutes, past CI's 120, so no submission would land on such a machine.
     - major
     - The master-carrying benches run at tolerances set against converged runs of their own decks,
       the loop and wake decks drive their clocks and data from B sources, and the master starts in a
       locked master's state (notes/ci_cost.md). The clean-clone run of commit 50ba855 took 212 CPU
       minutes and 36.3 minutes on 8 cores, over the budget, and 181 CPU minutes and 92.4 minutes held to two cores. The loop
       bench, whose master DLL carries two thirds of its device load, sets both.
     - The cost table of every bench, corner and fault in doc/datasheet.md (Simulation cost), with the
       whole CI's CPU and wall time on 8 and on two cores.
   * - DR-29
     - The detector's re-arm (339.6 ps of Dhalf at ss against 364 ps at the top of the lock range) and
       its decision (43 to 77 % off a clean step near its decision point) were called out of reach after
       three attempts at sizes, before the architecture moved. The regenerative sample of the fifth
       attempt resolved within 3.1, 13.1 and 1.9 ps and was dropped for where it decided and for its
       re-arm.
     - major
     - Not fixed here. Two detectors a polarity on alternate Middle edges give each 4 UI less Dhalf to
       re-arm; the analysis of the decision's place against the window is in notes/window.md.
     - rearm and pd_decision on signoff/pending. static_offset is met since the loop bench starts its
       master in a locked master's state, which does not change the re-arming. The model skips a
       Middle edge after each update made above the re-arm limit that it measures at the corner.
   * - DR-30
     - The lane runs only at the model's worst arrival (0.88 to 0.90 UI), where it passes. At other
       arrivals the line pinned at its floor and phase_error read 81.6 and 57.7 ps at ss and 58.3 ps at
       tt. The transistors ended the preamble 67, 35 and 21 ps from their settled phase (ss, tt, ff)
       where the model predicted 7, 3.5 and 3.6 ps, because the model's detector wrapped at coincidence
       and never skipped a Middle edge.
     - blocker
     - The model carries the detector's lead, its Middle pin lag and its re-arm limit, so each
       polarity's window is lifted by 79 to 138 ps, its worst arrival moves, and its preamble-end error
       rises to 15, 21 and 38 ps (ff, tt, ss). The lane measures its preamble-end error and prints the
       model's at the arrival it measured, and the lane measurement gives its figures for a lane with
       errors. The line's middle buffers, sized for the detector's Middle pin, lower the window by 24
       to 53 ps, so the lane at the model's worst arrival meets phase_error at tt, ss and ff (44.6,
       48.7 and 47.7 ps, CI run on commit 39136bc). preamble_end_model still misses at tt and ff.
     - Own rows window_margin_short, window_margin_long, preamble_end (at most 0.15 UI) and
       preamble_end_model (within 0.03 UI); make arrival-sweep, recorded in doc/datasheet.md.

Review of the window's top
--------------------------

The lane with the line's middle buffers sized for the detector's pin was read again with the figures of
a clean CI run, decks of the extracted detector, pump and bias with vctl held, and transistor lanes at
arrivals and on a channel that CI does not run. The findings are DR-31 to DR-35.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - bench dline and the model's line sweep time edges 4 UI apart, so the line's reach at its long end
       is that of isolated edges. The lane carries 1010 and PRBS7, whose edges come sooner at long delay
       (about 2.06 against 2.15 UI at tt with vctl at 0.38 V), and a lane at tt locked at the floor with
       phase_error 51.7 ps. The window's top, recomputed with the lane's own edges, lies 0.24 UI (tt) and
       0.15 UI (ss) short of the 0.1 UI of margin asked, where the per-edge gain is 0.048 and 0.039.
     - blocker
     - Partly fixed. The line's delay, Dhalf and gain are measured with isolated edges, 1010 and PRBS7
       runs, the reach ends take the worst (the 1010 at every corner), and the model's window margins and
       loop gains are taken over the lock delays that its lane reaches from every start phase. The
       preamble's first edges after the static 0 lie up to 0.16 UI late (rising) or early (falling), and
       pd_rise decides alone on them, so the window that the lane meets lies about 0.1 UI above the
       static one. With pd_fall leading it lay 0.21 UI lower and the top met the phase error at every
       corner, but the loop bench's static offset at ss rose to 43.9 ps through the detector's re-arming,
       so pd_rise still leads (notes/window.md, notes/attempts/window_3.md).
     - line_reach_long and line_reach_short (met), window_margin_long and loop_gain_min (open in
       signoff/pending), and the lane at its own wrap (DR-32).
   * - DR-32
     - The lane bench ran the model's worst arrival, which at ss locked on the short side, and the
       arrival sweep stepped 0.1 UI, so the band just past the transistors' wrap, where lanes locked at
       the window's top and read 51.7 ps (tt) and 58.2 ps (ss), went unrun.
     - blocker
     - The lane bench finds the wrap on transistors: replays of its own short run's line input edges on
       the lane's loop, moved in time and bisected to 0.015 UI, starting from the lane's own vctl and
       vpark, short lane runs confirm the long side 0.02 UI above it (moving 0.02 UI at a time, since the
       replays' wrap lay 0.02 to 0.06 UI below the lane's at tt and ff), and the lane runs there. make
       arrival-fine steps 0.02 UI from 0.1 UI below to 0.2 UI above the wrap at tt, ss and ff outside CI
       (six of its points run), and make channel-margin runs the lane on channels of 6.0, 6.6 and 7.2 dB
       (not run).
     - phase_error (open: 56.4 ps at ss, 55.4 ps at tt in an earlier run), bit_errors, cycle_slips and
       loop_settled at the lane's own worst arrival at tt, ss and ff; the fine sweep's points in
       doc/datasheet.md.
   * - DR-33
     - phase_error at tt read 36.1 ps while vctl was still falling; at ff the rising edges moved by 47 ps
       from the first to the last 64 PRBS bits.
     - major
     - The lane prints vctl over the first and the last 64 compared bits and the line's delay at each
       from the model bench's line table of the same run (loop_movement_ps). The edges' own offsets are
       printed too (offset_change_rising_ps, offset_change_falling_ps) but carry the pattern-dependent
       jitter of the channel and of the line near its floor, up to about 20 ps between the two halves of
       a PRBS7 period with vctl steady.
     - Own row loop_settled (at most 10 ps) at tt, ss and ff.
   * - DR-34
     - Below about 0.55 V the pump's dump node falls 100 to 170 mV under vctl, past its nmos follower's
       input range, so each change-over shares charge with vctl: -3.4 fC a cycle at 0.50 V at ss with the
       pump at its null, and the null moves from -8 ps to +35 ps at tt.
     - major
     - The dump follower's input range reaches the pump's lowest vctl, a pump bench holds vctl over
       the lock range and prints the null against it, and the model takes the pump's step and offset as
       a table against vctl.
     - Own row pump_null (at most 10 ps over the lock range) at tt, ss and ff, open at 10.3, 13.7 and
       18.2 ps after three recorded attempts (32.9, 446.4 and 50.6 ps before): the steering switches'
       timing over vctl leaves 6 to 12 ps even with an ideal follower (notes/cp.md).
   * - DR-35
     - The logic bench ran on nominal parameters with the detector's lead and Middle lag from before the
       middle buffers were sized (55 and 40 ps, against 40 and 21 ps measured at tt), on which bursts
       drifting 0.22 UI or more stepped over the short side and lost their words.
     - minor
     - The logic bench closes its loops around tests/logic/params_tt.json, the model bench's tt
       parameters, generated with the run named, and its drift cases and the model's 16-lane check run
       at 0.2 and 0.24 UI a burst in both directions.
     - logic_failures and logic_cases, and lanes_locked and lanes_same_word_phase on the worst of the
       four drifts at tt, ss and ff.
