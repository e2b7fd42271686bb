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
figures below come from the lane bench of the clean-clone run of commit 976aa47 (the same bench as
`make lane CORNER=C`), which measures the blocks, builds the model, trains the offset code with the logic
around the model, finds the transistors' own wrap by replays of the lane's line input on its loop, and
simulates the whole transistor lane 0.02 UI above it, where it locks at the window's top. Each lane run
compares 255 PRBS7 bits, which proves no low error rate. The routed logic's rows come from the flow
bench of the same run.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| errorfree_bits, PRBS7 after the preamble (bits) | 255 of 255 | 255 of 255 | 255 of 255 | at least 127 |
| bit_errors, cycle_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 (own rows) |
| phase_error_ps, worse polarity, last 127 bits | 2.7 (short side) | 56.4 | 10.2 (short side) | at most 50 (open) |
| phase_error_ps at the window's top, other runs | 55.4, 49.7 | | | at most 50 (open) |
| loop_movement_ps over the compared bits | 1.6 | 0.3 | 4.1 | at most 10 (own row) |
| preamble_end_error_ui, transistors and model at the same arrival | 0.037, 0.002 | 0.086, 0.030 | 0.122, 0.003 | at most 0.15; within 0.03 (open) |
| replays' wrap and lane arrival (UI after clk_b) | 0.741, 0.760 | 0.814, 0.834 | 0.790, 0.812 | |
| sampling_margin_ps, last 127 bits | 239 | 117 | 229 | |
| energy_pj_per_bit, transmitter, receiver and 1/16 of the clock path | 21.0 | 17.0 | 25.7 | at most 36 at tt |
| eye height at the sampler's inputs and at the amplifier's input, model against lane (%) | 0.03, 0.81 | 0.11, 2.62 | 0.05, 1.04 | within 20 % |
| master DLL in the lane's clocks: replica delay (UI), lock flag | 1.490, 1 | 1.500, 1 | 1.493, 1 | 1.5 UI |
| relock_ui (model, 64 start phases) | 0.015 | 0.052 | 0.024 | at most 0.15 |
| window margins on the line's worst-pattern reach, low and high (model, UI) | 0.492, 0.053 | 0.349, 0.069 | 0.584, 0.024 | at least 0.1 each (own rows, high open) |
| loop gain over the lock range, smallest and largest (model) | 0.114, 0.362 | 0.079, 0.279 | 0.077, 0.463 | 0.08 to 0.5 (own rows, smallest open at ss, ff) |
| pump null's spread over vctl 0.36 to 1.1 V (ps) | 10.3 | 13.7 | 18.2 | at most 10 (own row, open) |
| lanes_locked, lanes_same_word_phase (model, 16 lanes, drifts of 0.2 and 0.24 UI each way) | 16, 1 | 16, 1 | 16, 1 | 16, 1 (own rows) |
| training_word_clocks (logic around the model) | 180 | 180 | 180 | at most 2048 |
| routed logic: setup and hold slack at the slow and fast corners, 5 % derate (ns) | 0.094, 0.107 | | | at least 0 |
| routed logic: violations left after detailed routing | 0 | | | 0 |
| eye_width_ui at an estimated 1e-12 (model, 2 ps rms random jitter) | 0.78 | 0.78 | 0.78 | at least 0.45 (stretch) |

The lane sends 64 UI of static 0, the 32-UI 1010 preamble and 255 PRBS7 bits, with both aggressors
driven by their own PRBS7, and drives the receiver's enable, park and detector reset with the
sequencer's wake timing. The line parks at 1.5 UI, where the master DLL holds its replica, and its
middle tap lies three stages before the output. The line's reach is measured on isolated edges, the
preamble's 1010 and a PRBS7 period, and the 1010 sets its long end at every corner (notes/dline.md). The
preamble's first rising edges after the static 0 come up to 0.16 UI late while the channel settles, and
pd_rise decides alone on them, so the window that the lane meets lies about 0.1 UI above the static one,
and the lane locks at the line's floor just above its wrap: the specification's phase error misses there
at tt (55.4 ps) and ss (56.4 ps), and the model's window margin and smallest loop gain at its top miss
too (notes/window.md). With pd_fall leading the window lies 0.21 UI lower and the top meets the phase
error at every corner, but the loop bench's static offset at ss then rises to 43.9 ps through the
detector's re-arming (notes/attempts/window_3.md), so the tree keeps pd_rise leading. The pump's dump
follower now has a pmos pair beside its nmos pair, which holds its null within 10 to 18 ps down to the
line's floor (DR-34, notes/cp.md). These rows, the detector's step near its own decision point and the
detector's re-arming at ss stand in signoff/pending with their figures.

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
| clk_dist | leaf | clk and clk_b from one complementary stage, with 15 other lanes' clock pins and a matched dummy |
| lane_clock_load | leaf | one lane's gates on clk and clk_b (sampler core, deserialiser flops, detectors' clock inputs), held in clk_dist |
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
shortest bench at the crossed corners (outside CI), `make offset-long` the offset search on 200
fixed-seed mismatch samples at tt (outside CI), `make lane-split` the lane with the transmitter at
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
