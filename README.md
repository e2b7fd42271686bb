# flodly

flodly is transmit-and-receive IP for one data bit of a 16-bit die-to-die port between chiplets on an
organic package, at 1.6 Gb/s NRZ with a full-rate 1.6 GHz forwarded clock, in SKY130 at 1.8 V. The
receiver delays the data, not the clock. A current-starved delay line pulls the data's transitions onto
the falling edges of the received clock, steered by two copies of a three-input burst-mode phase
detector (one for each edge polarity) and one charge pump, and a StrongARM sampler retimes the data on
the rising edges. The word clock therefore keeps one phase across bursts. A master DLL shared by the 16
lanes locks a replica line to 1.5 UI, and a follower in each lane parks its line there between bursts.

```
TX die                                           package                      RX die
byte[7:0] -> tx_ser (8:1, TSPC) -> tx_drv ====== data trace (A, B aggressors) ====> rx_term -> rx_amp (offset DAC) -> dline --out/outb--> sampler -> deser (1:8) -> byte[7:0]
clk 1.6 GHz --+-> clk_drv ====================== clock trace ===================> rx_term -> rx_amp -> clk_dist --clk-----------------^-----------^
              |                                                                      |                  |       clk_b -> pd_rise, pd_fall -> cp -> vctl -> dline
              +-> clk_byte, clk_word                                      vref_gen <-+                  +-> master_dll -> vpark (16 lanes)
```

## Results

Every transistor figure comes from hand-written SPICE with junction areas and estimated wire loads
(ngspice 45, the PDK's combined models), except the phase detector's, which is drawn (layout/pd.tcl,
signoff/pd.toml) and simulated from its extracted netlist wherever it is used. Model figures come
from the statistical model built at the same corner from the block runs of the same bench. The lane
figures below come from the lane bench of the CI run on commit 50ba855 (the same bench as `make lane
CORNER=C`), which measures the blocks, builds the model, trains the offset code with
the logic around the model, and then simulates the whole transistor lane with that code at the arrival
phase that the model of the same run finds worst. Each lane run compares 255 PRBS7 bits, which proves
no low error rate. The routed logic's rows come from the flow bench of the same run.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| errorfree_bits, PRBS7 after the preamble (bits) | 255 of 255 | 255 of 255 | 255 of 255 | at least 127 |
| bit_errors, cycle_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 (own rows) |
| phase_error_ps, worse polarity, last 127 bits | 36.1 | 48.3 | 33.7 | at most 50 |
| rising and falling mean offsets from the locked Clk falling edge (ps) | -12.1, -36.1 | 48.3, 1.7 | -33.7, -22.9 | |
| preamble_end_error_ui, transistors and model at the same arrival | 0.083, 0.009 | 0.044, 0.063 | 0.046, 0.010 | at most 0.15; within 0.03 (open at tt and ff) |
| arrival at the line input, model's worst and lane (UI after clk_b) | 0.827, 0.828 | 0.773, 0.774 | 0.860, 0.859 | |
| sampling_margin_ps, last 127 bits | 107 | 222 | 93 | |
| energy_pj_per_bit, transmitter, receiver and 1/16 of the clock path | 20.6 | 17.3 | 25.3 | at most 36 at tt |
| eye height at the sampler's inputs, lane and model (mV) | 3596, 3600 | 3419, 3420 | 3729, 3780 | within 20 % |
| eye height at the amplifier's input, lane and model (mV) | 349.3, 341.1 | 346.7, 355.8 | 324.1, 316.9 | within 20 % |
| offset code from the logic, front-end offset (mV) | -1, -0.00 | 0, -0.52 | -1, 0.44 | |
| master DLL in the lane's clocks: replica delay (UI), lock flag | 1.487, 1 | 1.499, 1 | 1.487, 1 | 1.5 UI |
| relock_ui (model, 64 start phases) | 0.008 | 0.049 | 0.009 | at most 0.15 |
| detectors' window margins against the line's reach, low and high (model, UI) | 0.407, 0.163 | 0.260, 0.104 | 0.492, 0.127 | at least 0.1 each (own rows) |
| lanes_locked, lanes_same_word_phase (model, 16 lanes) | 16, 1 | 16, 1 | 16, 1 | 16, 1 (own rows) |
| training_word_clocks (logic around the model) | 180 | 180 | 180 | at most 2048 |
| routed logic: setup and hold slack at the slow and fast corners, 5 % derate (ns) | 0.094, 0.107 | | | at least 0 |
| routed logic: violations left after detailed routing | 0 | | | 0 |
| eye_width_ui at an estimated 1e-12 (model, 2 ps rms random jitter) | 0.78 | 0.78 | 0.78 | at least 0.45 (stretch) |
| CPU time of the lane (cpu_seconds_per_bit) | 1.22 | 1.27 | 1.23 | at most 4 (benchmark) |

The lane sends 64 UI of static 0, the 32-UI 1010 preamble and 255 PRBS7 bits, with both aggressors
driven by their own PRBS7, and drives the receiver's enable, park and detector reset with the
sequencer's wake timing. The line parks at 1.5 UI, where the master DLL holds its replica, and its
middle tap lies three stages before the output, so the window around park at coincidence (about 1.0
to 2.0 UI) lies inside the line's reach with 0.17 UI or more to spare at each end at tt, ss and ff
(notes/dline.md). The detectors decide 37 to 59 ps before coincidence and see Middle 14 to 27 ps late
at their pins through the line's middle buffers, which are sized for the pins' load; that lifts the
window they really give by 51 to 86 ps, and its top keeps 0.10 UI or more below the line's floor at tt,
ss and ff (notes/window.md, notes/attempts/window_1.md). The model carries this, and at its worst
arrival at each corner the transistor lane meets the phase error row, with 1.7 to 16.3 ps to spare;
at tt and ff it locks near the line's floor, where its sampling margin is smallest, and at ff its rising
edges were still moving at the end of the PRBS. The loop bench's static_offset_ps (11.9, 16.4 and 19.0
ps) meets its row at every corner since the bench starts its master in a locked master's state
(notes/loop.md). The detector's step near its own decision point misses its row and stands in
signoff/pending as out of reach after its recorded attempts, with the detector's re-arming at the
longest Dhalf at ss (rearm) and the other open items. The whole of CI took 212 CPU minutes and 36 minutes
on 8 cores, over its budget of 180 CPU minutes and 30 minutes, and 92 minutes held to two cores
(doc/datasheet.md, Simulation cost).

![eye at the sampler's inputs at tt](doc/eye_sampler.png)

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`, with the reason for each size beside the
device. Leaf blocks are the sign-off cells. Parents (`tx_ser`, `clk_drv`, `dline`, `deser`,
`master_dll`, `tx_lane`, `rx_lane`) are included by the benches. `spice/channel.sp` is generated by
`tools/channel/gen_channel.py` and committed with it. The ports and first-cut figures of every block are
in [doc/datasheet.md](doc/datasheet.md), and the review of the plan in
[doc/design_review.rst](doc/design_review.rst). The logic is synthesisable SystemVerilog in `rtl/`
(top `lane_logic`), and the statistical model is the Python package `model/`.

| Block | Kind | Function |
|---|---|---|
| tspc_dff | leaf | true single-phase clock flop |
| tx_ser | parent | 8:1 load-and-shift register, dividers for clk_byte and clk_word |
| tx_drv | leaf | 50 ohm CMOS voltage-mode driver with high-impedance enable |
| clk_drv | parent | forwarded clock driver, the clock's own edges through a stage matched to the serialiser |
| channel | generated | RLGC package model: victim, two aggressors, clock trace, 200 fF pads |
| rx_term | leaf | res_high_po Thevenin termination, ESD diodes, calibration switch |
| vref_gen | leaf | vref as the low-pass filtered clock pad |
| rx_amp | leaf | amplifier against vref with a 6-bit signed offset DAC (tied off in the clock copy) |
| clk_dist | leaf | clk and clk_b from one complementary stage, with the load of 16 lanes |
| dl_stage, dl_bias, dline | leaf, leaf, parent | current-starved delay line, its bias and the pump current |
| pd | leaf | three-input burst-mode phase detector with reset |
| pd_hold | leaf | holds the falling-edge detector in reset until the rising one has made four updates |
| cp | leaf | two detectors into one pump on cap_mim_m3_1, park follower |
| sampler | leaf | input buffers, StrongARM latch and set-reset latch (the latch alone is the lock-side comparator) |
| deser | parent | 1:8 shift register, byte capture, dividers |
| master_dll | parent | replica line locked to 1.5 UI, the park voltage of every lane, lock flag |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the machine and is not part of
this repository. `signoff run signoff/lane.toml` judges every row of the specification at the tt, ss and
ff corners, and `signoff run signoff/pd.toml` judges the drawn phase detector (DRC, LVS, extraction and
its reset and re-arm rows). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item
stands in `signoff/pending`, the list of rows, cells and faults not yet met, each with its reason and
best figure. `signoff/lane.limits.toml` is an unchanged copy of the locked limits.

## Use

On a fresh machine, from the repository's root:

```
bash .ci/run            # installs, builds, tests and signs off, as CI does
```

The two commands of daily work, once `.ci/run` has installed the packages:

```
make lane               # the whole transistor lane at tt (CORNER=ss or ff for the others)
make test               # the tests of the project's own measurements and generators
```

`make benches` runs every block bench at every corner, `make model` the block measurements, model and
trained logic at one corner, `make logic` the logic's self-checking bench, `make crossed` each block's
shortest bench at the crossed corners (outside CI), `make lane-split` the lane with the transmitter at
1.89 V and the receiver at 1.71 V, and `make channel` regenerates the channel and its loss plot.
`make layout` draws the phase detector into build/layout (part of `make build`), and `make plot-layout`
redraws doc/pd_layout.png from it. `make flow` takes the logic through the stock OpenROAD flow into
build/flow and prints its slack and route figures, and `make sweep` runs the lane and every block bench
at the five corners of flows/sweep.toml into build/sweep (outside CI; the two skewed corners took
45 minutes with three jobs at once). `make arrival-sweep` runs the lane at every 0.1 UI of arrival
(`arrival-coarse`) and every 0.02 UI from 0.1 UI below to 0.2 UI above each corner's own wrap
(`arrival-fine`), and `make channel-margin` runs it at tt on channels of 6.0, 6.6 and 7.2 dB at 800 MHz,
written to build/channel by the channel generator's `--loss-db`, all outside CI.
`flows/plot_model.py --params build/.../params.json` draws the model's eye and bathtub from a model
bench's parameters.

## Tools and packages

ngspice 45, Icarus Verilog 13, Yosys (with read_slang), Magic, Netgen, KLayout, OpenROAD, the
OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT` come with the machine.
`.ci/run` installs make, Tcl and the Python packages of `requirements.txt` (numpy, scikit-rf,
matplotlib, pytest, cocotb) in `build/venv`. The logic's bench runs cocotb on Icarus.
