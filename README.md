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
figures below come from the lane bench of the CI run on commit f6ed8e5 (the same bench as `make lane
CORNER=C`), which measures the blocks, builds the model, trains the offset code with
the logic around the model, and then simulates the whole transistor lane with that code at the arrival
phase that the model of the same run finds worst. Each lane run compares 255 PRBS7 bits, which proves
no low error rate. The routed logic's rows come from the flow bench of the same run.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| errorfree_bits, PRBS7 after the preamble (bits) | 255 of 255 | 255 of 255 | 255 of 255 | at least 127 |
| bit_errors, cycle_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 (own rows) |
| phase_error_ps, worse polarity, last 127 bits | 78.4 | 30.8 | 12.6 | at most 50 (open at tt) |
| rising and falling mean offsets from the locked Clk falling edge (ps) | -73.4, -78.4 | 30.8, -3.6 | -6.5, 12.6 | |
| preamble_end_error_ui, transistors and model at the same arrival | 0.076, 0.034 | 0.036, 0.059 | 0.099, 0.003 | at most 0.15; within 0.03 (open at tt and ff) |
| arrival at the line input, model's worst and lane (UI after clk_b) | 0.744, 0.742 | 0.663, 0.659 | 0.770, 0.766 | |
| sampling_margin_ps, last 127 bits | 85 | 231 | 224 | |
| energy_pj_per_bit, transmitter, receiver and 1/16 of the clock path | 20.6 | 17.2 | 25.5 | at most 36 at tt |
| eye height at the sampler's inputs, lane and model (mV) | 3528, 3600 | 3418, 3420 | 3778, 3780 | within 20 % |
| eye height at the amplifier's input, lane and model (mV) | 362.9, 344.7 | 348.5, 358.8 | 325.6, 324.3 | within 20 % |
| offset code from the logic, front-end offset (mV) | -1, -0.00 | 0, -0.52 | -1, 0.44 | |
| master DLL in the lane's clocks: replica delay (UI), lock flag | 1.487, 1 | 1.496, 1 | 1.486, 1 | 1.5 UI |
| relock_ui (model, 64 start phases) | 0.031 | 0.111 | 0.037 | at most 0.15 |
| detectors' window margins against the line's reach, low and high (model, UI) | 0.489, 0.079 | 0.376, -0.005 | 0.552, 0.063 | at least 0.1 each (own rows, high end open) |
| lanes_locked, lanes_same_word_phase (model, 16 lanes) | 16, 1 | 16, 0 | 16, 1 | 16, 1 (own rows, open at ss) |
| training_word_clocks (logic around the model) | 180 | 180 | 180 | at most 2048 |
| routed logic: setup and hold slack at the slow and fast corners, 5 % derate (ns) | 0.094, 0.107 | | | at least 0 |
| routed logic: violations left after detailed routing | 0 | | | 0 |
| eye_width_ui at an estimated 1e-12 (model, 2 ps rms random jitter) | 0.79 | 0.79 | 0.78 | at least 0.45 (stretch) |
| CPU time of the lane (cpu_seconds_per_bit) | 3.43 | 3.27 | 3.35 | at most 4 (benchmark) |

The lane sends 64 UI of static 0, the 32-UI 1010 preamble and 255 PRBS7 bits, with both aggressors
driven by their own PRBS7, and drives the receiver's enable, park and detector reset with the
sequencer's wake timing. The line parks at 1.5 UI, where the master DLL holds its replica, and its
middle tap lies three stages before the output, so the window around park at coincidence (about 1.0
to 2.0 UI) lies inside the line's reach with 0.17 UI or more to spare at each end at tt, ss and ff
(notes/dline.md). The detectors decide 45 to 83 ps before coincidence and see Middle 30 to 56 ps late
at their pins, which lifts the window they really give by 79 to 138 ps, so its top reaches the line's
floor at ss and lies within 0.08 UI of it at tt and ff (notes/window.md). The model carries this, and at
its worst tt arrival the transistor lane locks near the floor and misses the phase error row. The loop bench's
static_offset_ps (11.3, 26.5 and 18.5 ps) misses its row at ss, in the case at the longest lock point,
and the detector's step near its own decision point misses its row. Both stand in signoff/pending as
out of reach after their recorded attempts, with the detector's re-arming at the longest Dhalf at ss
(rearm) and the other open items.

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
45 minutes with three jobs at once).
`flows/plot_model.py --params build/.../params.json` draws the model's eye and bathtub from a model
bench's parameters.

## Tools and packages

ngspice 45, Icarus Verilog 13, Yosys (with read_slang), Magic, Netgen, KLayout, OpenROAD, the
OpenROAD flow scripts under `$FLOW_HOME` and the SKY130 PDK under `$PDK_ROOT` come with the machine.
`.ci/run` installs make, Tcl and the Python packages of `requirements.txt` (numpy, scikit-rf,
matplotlib, pytest, cocotb) in `build/venv`. The logic's bench runs cocotb on Icarus.
