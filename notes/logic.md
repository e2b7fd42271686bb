# Logic design notes

## Design

The logic is one top, `lane_logic`, holding both halves of the lane. Words and control run on clk_word
(100 MHz) and the two gears on clk_byte (200 MHz). The clocks come from one divider and their rising
edges coincide, so the crossings between them are ordinary synchronous paths of 5 ns. Every flop has an
asynchronous active-low reset, and there is no initial block or latch in rtl/.

`tx_gear` marks the first byte of a word with a toggle flop from the word side, which the byte side sees
one byte clock after each word edge. `rx_gear` shifts two bytes a word clock into 33 bits of history, so
a 16-bit window fits at 18 positions. The window at position p is `history[32-p -: 16]`, so the position
rises by one when the data arrives one UI later. `align` searches positions 1 to 16 for the framing word
(F628) at cold training. In each warm burst it judges the last preamble word at the stored word latency,
takes the parity from its last byte, and slips by lock_side as in the table below.

| Parity of the last preamble byte | lock_side against the last burst | Action |
|---|---|---|
| unchanged (AA) | any | none |
| changed (55) | short side to long side | position + 1 |
| changed (55) | long side to short side | position - 1 |
| changed (55) | unchanged | alignment error, no slip |
| any, slip past position 0 or 17 | | alignment error, no slip |

`offset_cal` runs the search of the shared contract. A trial is held six word clocks: two to settle, one
for the word in flight through the deserialiser and the gear, one counted word, one in which its count
of ones is registered, and the vote. Thirty-six word clocks cover the six bits. The count is
registered because the count and the vote together took 13 ns at the slow corner. When the search ends at either end of the range the failure flag is set
and cold training goes on with the rail code, so that the lane still comes up and the flag tells the
host.

The sequencer starts every burst with four words of static 0 and two of preamble. The front end and
termination are enabled on the word clock that loads the first 0, and park and the detector reset are
released two word clocks later, once the master DLL is locked (see Clocks and the master's lock below).
A training burst then sends the framing word and a zero word before the
payload, and its search sets the position and the word latency. The search's match over the sixteen
positions is registered, so the position and the found flag come one word clock after the framing word
and the latency is counted from seven rather than six. A warm burst judges the preamble at that latency
and starts the PRBS checker on the next word. The checker's error count runs two word clocks behind the
words it checks (the mismatch, its count of ones and the sum each take a register), which the lock
detector and the bus see only as a later count.

## Clocks and the master's lock

| Port | Direction | Clock | Timing |
|---|---|---|---|
| clk_en | out | clk_word | forwarded clock driver's enable, a flop; rises on the word clock that enters power-up, one word clock before mdll_rst falls, and falls on the word clock that enters off |
| mdll_lock | in | async | master DLL's lock flag, through two flops on clk_word (STATUS bit 3 and the lock wait) |
| side_en | out | clk_word | side comparator's clock gate enable, a flop on the rising edge, high for one word clock a burst |

clk_en is high in every state but off: power-up, calibration, training, burst, sleep, wake and fail.
The sampler, the deserialiser's dividers and the master DLL run on the forwarded clock, so calibration
needs it for its samples and sleep for vpark and the dividers' word phase. Fail keeps it as well. The
receiving end's word clock and register bus run on that clock, so its error flags can be read only
while it runs, and the master and vpark are shared with the port's other lanes. Power-off is the only
way out of fail and stops the clock. tx_en gates the data driver alone and follows the open burst, a
byte clock behind through tx_gear.

The opening of every burst, training and warm, holds at its third word clock (count 2, the one whose
line controls release park) until the synchronised lock flag is high. The count stands still during the
wait, so the transmitter keeps sending static 0 and the release, the preamble and every later strobe
keep their places against each other. Park and pdrst fall three word-clock edges after the flag rises,
two in the synchroniser and one in their own flops. TIMEOUT_LOCK (0xE) bounds the wait: when it has
lasted that many word clocks the sequencer sets ERRORS bit 7 and leaves as the state's other time-outs
do, so a training burst fails and a wake returns to sleep. Its reset value of 64 word clocks is five
times the slowest start of bench mdll (125 ns). The wake's own time-out leaves the wait out, because the
count stands still. The flag is read only before the release, so a master that loses lock later in a
burst shows in STATUS alone.

Both halves of the lane share one sequencer in this block, so the wait holds the transmitter too. A
port whose two ends run their own copies must bring the receiving end's flag to the transmitting end, or
wake only once STATUS bit 3 reads 1, because a transmitter that does not wait sends its preamble into a
parked receiver.

## Side comparator

The side comparator is sampler_core on a clock that a latch-based gate makes from clk_word and side_en.
The gate's latch is transparent while clk_word is low, so it passes exactly the rising edge that ends a
word clock in which side_en is high. The comparator evaluates on that edge, precharges while the gated
clock is low, and its NAND latch holds the decision until its next gated edge. The logic takes
lock_side on the falling edge of clk_word after the gated edge, half a word clock after it, with a flop
enabled by side_en one word clock late.

| Burst | side_en high | Gated edge | lock_side taken | Used |
|---|---|---|---|---|
| warm | count = latency + 4 | the one that opens the judgement's word clock (count = latency + 5) | falling edge of that word clock | by the judgement at its end |
| training | the word clock after found (the seed's, the last of training) | the one that opens the first word clock of the burst state | falling edge of that word clock | long_ref, at its end |

No other edge is passed, so the comparator is clocked once a burst and never in power-up, calibration,
sleep or fail. A wake whose lock wait times out never reaches it. Training cannot know when its frame
will arrive, so it takes the side two word clocks after found and holds the old long_ref until then.
The warm burst's edge is the latest that the judgement can use. On the edge before it, the decision came
7 UI before to 8 UI after the preamble's last bit reached the deserialiser's output, depending on the
divider phase, and in the testbench the side was then noise at eight of the sixteen phases. On the
judgement's own edge it came at least 9 UI after it at every phase (`side_margin_ui`, the least of
each divider_phase case, 9 to 24 UI on commit 2fb735e).

## PRBS checker

The checker has two modes, selected by CONTROL bit 6 (check_reference).

| CONTROL bit 6 | Mode | Checker state at the first payload word | First payload word | A one-bit slip of the word boundary |
|---|---|---|---|---|
| 0 (reset) | self-seeding | loaded from that word | not counted | counted in the burst in which it happens, not from the next burst on |
| 1 | reference | the transmitter's start state (7FFF) | counted | counted on every word until the boundary is trained again |

The transmitter's generator restarts on the word clock that opens a burst (burst_start, which loads the
first 0) and advances only on payload words. The first payload word follows the framing word and its 0
in training and the preamble in a warm burst. The checker restarts to 7FFF on that same word clock and
holds until the seed strobe, which marks the first payload word's arrival at the latency that the
framing word set. From there both step once a word, so the checker compares every received word with
the word sent in its place. A self-seeding checker loads its state from the received word instead, and a
boundary one bit late still carries a valid PRBS, so after a slip it counts nothing once it reseeds. Only
align's alignment flag then shows the slip.

The bit is read only at the seed strobe, so a write in the middle of a burst takes effect from the next
one. Self-seeding stays the reset mode. With the reference mode set at reset, every other case of the
testbench passed as well and only the register case's reset value differed, so the bench gave no reason
to change the default. The reference mode is the one to use where a slipped word boundary must show in
PRBS_ERRORS.

## Flow threads

The flow (flows/logic_flow.mk, `python3 flows/logic_flow.py`) ran with one thread so that every run would place and route alike. Two runs with NUM_CORES = 3 on the RTL with the reference checker gave byte-identical reports at every stage (floorplan to finish, both route logs) and the same figures as the one-thread run of that RTL: setup slack 0.094369 ns, hold slack 0.107426 ns, 0 route violations. They took 547 and 522 s of wall time (1215 and 1146 CPU s) beside two other simulations, against 18 minutes for one thread in CI. The flow now runs with three threads.

On commit b459e7d, with the clock enable, the lock wait and the side comparator's gate, `signoff sim
signoff/lane.toml flow` gave setup slack 0.10972 ns, hold slack 0.12109 ns and 0 route violations, in
352 s of wall time and 793 CPU s. The PRBS checker's saturating sum is still the worst setup path at
the slow corner, where the flow's report after global routing read -0.18 ns, so that path has little
room left.

## Testbench

The testbench (`tests/logic`, run by `flows/logic_bench.py`) is cocotb 2.1 on Icarus 13. A small wrapper
makes both clocks in one process step, so a word-side flop never sees a byte-side flop's new value at a
shared edge. The testbench stands in for the lane's transistors as a bit stream. The receiver's divider
phase is a delay of 0 to 15 UI added to the line. Each burst locks the model's loop
(`LaneModel.lock`) at that burst's arrival phase, which gives the burst's latency and lock_side, and the
calibration reads `LaneModel.sample_at_vref` at the code that the logic drives. An undriven pad reads
the same chatter as a pad on vref.

The testbench also models the master DLL and the side comparator. The master sets its lock flag 13 word
clocks after clk_en is high and mdll_rst low (bench mdll's slowest start, 125 ns, rounded up), and
clears it when either drops, so a clock driver that stopped in sleep would hold every wake for the
master. A case can make it lose its flag and set it again later, or never (`LaneEnv.relock`). The
comparator decides only on the gated edges, with side_en latched while clk_word is low, and holds its
output between them. It reads the burst's side once the preamble's last bit has reached the
deserialiser's output, and a random bit before that or while parked, so a decision taken too early fails
a burst at random. `check_burst` wants exactly one gated edge in every burst it checks, after the
preamble, and a release 32 UI after the front end's enable, or 48 UI after the master's flag where that
comes later.

| Case | Checked |
|---|---|
| clock_enable | clk_en equals (state != off) at every word clock through training, two warm bursts, sleeps, a power-off, a power-up that times out to fail and a second power-off; tx_en low in power-up, calibration, sleep and fail |
| lock_late_cold | the flag 300 word clocks (3 us) after the clock's enable, TIMEOUT_LOCK 400: training waits with park and pdrst held, releases 48 UI after the flag and trains, TRAIN_TIME counts the wait |
| lock_late_wake | the flag lost asleep and set 200 word clocks (2 us) after it: the wake waits, releases 48 UI after the flag, every word arrives at the trained latency, no flag |
| lock_timeout_wake | no flag: the wake returns to sleep after 64 word clocks of waiting with ERRORS bit 7 alone, park held, static 0 sent and the comparator never clocked; the next wake with the master locked passes |
| lock_timeout_cold | no flag: training fails with ERRORS bit 7 alone after exactly 67 word clocks (two, then 65 waiting), clk_en still high |
| side_window | four bursts, one gated edge each, at found + 2 in training and on the judgement's word clock when warm, each after the preamble; side_en high for four word clocks in all |

The framing_slip cases plant a one-bit slip in the line after lock (`LaneEnv.plant_slip`). A few words
into a warm burst, once lock is held and the count is still 0, the receiver starts to sample one UI
later, in that burst and every later one, while lock_side stays as it was. The lane loses lock and times
out of that burst, and at the next preamble align sees the parity change without a change of side and
sets the alignment flag. The bench counts the wrong bits of every received word against the word sent in
its place. PRBS_ERRORS must equal that count in the burst with the slip in both modes, and in the next
burst in the reference mode. The self-seeding mode's count in the next burst is printed as it is.

| Figure | Case | Value | Row |
|---|---|---|---|
| slip_errors_reference | fewer of framing_slip_reference7 and framing_slip_reference15, burst after the slip | 128 | at least 1 |
| slip_errors_seeded | framing_slip_seeded, burst after the slip | 0 | none |
| slip_flagged | all three framing_slip cases | 1 | at least 1 |

The sampler edge is taken as floor(arrival + delay + 0.5) UI after launch, half a UI after the locked
transition. The shared contract writes round(arrival + delay + 0.5), whose rounding point lies on the
locked transition itself, so the sign of the loop's residual would pick the bit. The pump offsets of the
model bench runs at tt, ss and ff (-10.2, -8.9 and -3.7 ps) keep arrival + delay 0.018 to 0.025 UI
(tt), 0.015 to 0.063 UI (ss) and 0.007 to 0.015 UI (ff) short of the integer at all 64 start phases,
where the two forms give the same bit. The nominal parameters' pump offset (+14 ps) kept it 0.026 to
0.028 UI past the integer, where the two forms differ by exactly one bit. A lock that passes the integer
would move the contract's form by a bit with no change of lock_side.

## Parameters

The bench closes its loops around the model at parameters that the model bench measured. Without
`--params` it reads tests/logic/params_tt.json, which holds the params.json of a model bench run at tt
together with the command that generated the file and the run that measured it. `--params` takes any
corner's params.json, or another generated file. The model bench's own call (`--params`, `--offset-mv`
and `--folder`) still runs cold training alone at its corner's parameters. A missing or unreadable file,
or a generated one that names no generator or run, stops the bench before any simulation with a
non-zero exit.

The file is written by `python3 flows/logic_params.py PARAMS --run RUN`, where PARAMS is the
spec/model/tt/model/params.json left in the output folder of `signoff sim signoff/lane.toml model
--corner tt`. The generator takes only a tt file. The present file comes from that run on commit
68acb4b (schematic, extracted detector), with the detector deciding 39.8 and 40.2 ps before coincidence
and Middle 20.9 and 18.1 ps late at its pins.

A generated file was chosen over refreshing `Params.nominal()`. Every value in it comes from one run, so
the detector, the line table, the pump offset and the pad's pulse agree, whereas the nominal parameters
join a fitted line table to values copied at different times. The nominal parameters also hold the known
answers of the model's own tests, and other work on the model edits them. A generated file that no longer
matches `Params` (a field added or removed) fails to load with a message that names its generator, so it
cannot go stale that way unnoticed. It does go stale when the circuits change, like any copied figure,
and it must be regenerated whenever the model bench's tt figures move, the detector's above all.
`Params.nominal()` keeps its older detector figures (55 ps of decision lead and 40 ps of Middle lag a
polarity), and the logic bench no longer uses it.

## Drift

The drift cases train at one arrival and then wake the lane at arrivals that step across two of the
detector's wraps (the arrival at which the lock jumps from the short side of park to the long side,
found by `detector_wrap`). Every burst must give the words sent at the trained word latency, and align's
position must follow the latency with no error flag. drift_up and drift_down step 0.2 UI a burst from
0.34 UI below the wrap. The twelve steep cases step 0.24 UI a burst over seven bursts, rising
(drift_up_24_from_N) or falling (drift_down_24_to_N), with the lowest arrival N hundredths of a UI below
the wrap. N runs from 34 to 14 in steps of 4, so the last burst before the first wrap lies 0.10, 0.06,
0.02, 0.22, 0.18 and 0.14 UI below it.

Results of `python3 flows/logic_bench.py --params P --folder F` on the working tree of branch logic,
with P the nominal parameters or the params.json of the model bench at each corner on commit 68acb4b
(RTL around the model):

| Cases | nominal | tt | ss | ff |
|---|---|---|---|---|
| drift_up, drift_down (0.2 UI) | pass | pass | pass | pass |
| drift_up_24_from_34, 30, 26 and drift_down_24_to_34, 30, 26 | pass | pass | pass | pass |
| drift_up_24_from_22, 18, 14 and drift_down_24_to_22, 18, 14 | fail | pass | pass | pass |
| all 50 cases, failed checks | 6 cases, 56 checks | 0 | 0 | 0 |

On the nominal parameters lane 0 locks at 1.32 UI of delay just before the wrap, only 0.18 UI below
park, so the short side of park spans 0.18 UI of arrival and a step of 0.24 UI can pass over it, from a
lock on the long side to another on the long side. align sees the parity change without a change of
side, flags the alignment error and keeps the old boundary, and every word compared in that burst and
the later ones is wrong. On the tt, ss and ff runs' parameters the short side spans 0.34, 0.29 and
0.36 UI of arrival, wider than the step. The six cases are not listed as misses because the bench's
default tt parameters pass them. `tests/test_logic_bench.py` checks, from the model
alone, that the steep cases change parity without a change of side at the same three starts in each
direction when the tt detectors are made to decide 0.3 UI early, and never at the tt detectors.

The bench took 13.3 CPU seconds for its 50 cases, against 10.9 for the 38 before (one run each, with
other simulations on the machine). With the clock enable, the lock wait and the side comparator's gate
it ran 56 cases with 0 failed checks in 17.3 CPU seconds (`signoff sim signoff/lane.toml logic` on
commit 2fb735e, tt parameters, RTL around the model). On the nominal parameters the same commit failed
the same six drift cases with the same 56 checks as before, and the six new cases passed. The new cases
were not run at the ss and ff parameters.

## Failures met

| What failed | Cause | Fix |
|---|---|---|
| A one-bit slip of the word boundary counted no PRBS error from the next burst on | the checker seeded itself from the slipped words, which still carry a valid PRBS | CONTROL bit 6 selects a checker that restarts with the transmitter's generator and never reseeds |
| A warm burst after a one-bit-earlier lock failed its lock test | the preamble's last bit is followed by a payload bit, so the window reads 5554 or 5555 | lock_detect and align ignore bit 0 of the preamble word |
| Chatter on an undriven pad could slip the word boundary | a parity test on 7 bits of the last byte matches random bits 2 times in 128 | align acts only on a whole preamble word of alternating bits, and takes the parity from its last byte |
| The enable-to-release check saw no enable in training bursts | the front end is already on through calibration | the testbench times the burst's opening from term_en, which rises on the wake word clock in every burst |
| The training time register read one word clock less than the testbench | the register counted from the first power-up cycle, not from the edge that took the request | the register counts both edges, as the testbench does |
| A majority of 8 in place of 9 passed every case | with the model's 0.6 mV of noise against a 2.8 mV step, a vote of 8 or 9 rarely differs | the calibration_votes case feeds words of exactly 8 and 9 ones and checks every trial code of the search |
| The register case powered the lane up in the middle of the read-back | the pattern A5A5 sets the control register's power bit | the case masks it and writes the control register back to 0 |
| The routed logic missed setup by 7.6 ns at the slow corner | the PRBS checker windowed the word, compared it, counted its wrong bits and added them with saturation in one 10 ns word clock (18.3 ns at ss_n40C_1v60) | mismatch, count and sum each take a register, two word clocks of latency on the count |
| The offset search missed setup by 3.2 ns | the word's count of ones and the vote fed the next trial code in one word clock | the count is registered every word clock and the vote moved one phase later, six word clocks a bit |
| align missed setup by 2.4 ns | the framing search over sixteen positions, and the judgement through the word's select, reached position in one word clock | the framing match is registered, the judgement's select path has two cycles in the SDC (position never changes in successive word clocks) |
| align still missed by 0.67 ns after that | synthesis shared one adder for position + 1 and position - 1, with the slip flag on its carry in | both neighbours and both end tests are registered from position |
| The routed logic missed setup by 0.288 ns at the slow corner after STATUS took the master DLL's lock flag | placement moved with the new flops and exposed the sequencer's path from latency through 5 + latency and its compare into the burst count | the judge and seed counts are registered beside the latency when the frame is found, which reads the same in every word clock; setup slack 0.220 ns |
| Drift cases at 0.24 UI a burst lost the word boundary at three of six starts in each direction | the nominal parameters carried the detector's lead and Middle lag from before the middle buffers were sized for its pin, which lifted the window so that a step could wrap from long side to long side | the bench closes its loops around the parameters of the model bench at tt |
| A drift case stopped with an exception when a lane that had lost its boundary never opened its next burst | the case read the latency of a burst that was not there | the case stops at the first burst that does not open, which its check already counts |
| With the comparator clocked only on the edge before the judgement's word clock (the edge whose decision the retiming flop used to hand to the judgement), the side was noise at divider phases 6 to 13 and every drift case lost its boundary | that edge came up to 7 UI before the preamble's last bit reached the deserialiser's output | the gated edge opens the judgement's own word clock and lock_side is taken on its falling edge |
| The late-lock cases saw every word wrong | the testbench took the preamble to follow exactly four words of static 0 | the testbench counts the words of static 0 that the burst sent before its preamble |
