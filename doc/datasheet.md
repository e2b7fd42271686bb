# flodly datasheet

flodly carries one data bit of a 16-bit die-to-die port at 1.6 Gb/s NRZ (UI 625 ps) with a full-rate
1.6 GHz forwarded clock, in SKY130 at 1.8 V. Transistor figures come from hand-written SPICE with junction areas
and estimated wire loads, simulated in ngspice 45 with the PDK's combined models, except for the phase
detector, which is drawn and simulated from its extracted netlist in every lane, loop, pdstep, wake and
master DLL figure. Model figures come from the
statistical model (`model/`), built at each corner from block runs of the same bench, and logic figures
from RTL simulation. The corners are tt (1.8 V, 25 C), ss (1.71 V, -40 C, high R and C) and ff (1.89 V,
105 C, low R and C).

## Lane

The lane bench (`flows/lane.tcl`, bench `lane`) first runs the model bench (`flows/model_bench.py`):
short ngspice runs of the blocks at the corner, the model built from them, and the logic's cold training
around the model, which gives the offset code. It then locks the master DLL alone for the corner's
vpark, simulates the whole transistor lane with the channel, both aggressors and that code, and compares
the deserialised bytes with those sent. The receiver's enable, park and detector reset follow the
sequencer's wake timing, and the forwarded clock is set so that the preamble reaches the line input
0.02 UI above the transistors' own wrap, where the lane leaves park for the long side and locks at the
window's top. A short run to the preamble's middle measures the arrival, replays of its line input
edges on the lane's loop alone (moved in time, from the lane's own vctl and vpark) bisect the wrap to
0.015 UI, and the clock is moved by the difference (notes/lane.md). The figures below come from the lane bench of the clean-clone run of commit 976aa47 (`.ci/run` with
`CI=true` and an empty HOME, three jobs of `make arrival-fine` beside it), with the extracted phase
detector and every other block from its schematic. In that run the tt and ff lanes, set 0.02 UI above
the replays' wrap, locked on the short side, so their wrap lay 0.02 to 0.06 UI below the lane's own;
the bench has since confirmed the long side with short lane runs (up to three, each 0.02 UI later) before
its whole run, and with them the tt and ff lanes of commit bd88ad8 locked at the top at 2.134 and 2.106 UI
and read 61.8 and 44.7 ps (two short runs each). Each run compares 255 PRBS7 bits, which proves no low error rate.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| errorfree_bits | 255 | 255 | 255 | at least 127 |
| bit_errors, cycle_slips | 0, 0 | 0, 0 | 0, 0 | 0, 0 (own rows) |
| replays' wrap, arrival, arrival above the wrap (UI after clk_b) | 0.741, 0.760, 0.019 | 0.814, 0.834, 0.020 | 0.790, 0.812, 0.022 | |
| side of the window, line_delay_ui | short, 1.218 | top, 2.085 | short, 1.162 | |
| phase_error_ps (last 127 bits) | 2.7 | 56.4 | 10.2 | at most 50 (open) |
| rising and falling means (ps) | 2.7, 0.5 | -1.8, -56.4 | 3.5, 10.2 | |
| loop_movement_ps, vctl over the first and the last 64 compared bits (V) | 1.6, 0.882 to 0.881 | 0.3, 0.537 to 0.456 | 4.1, 0.814 to 0.812 | at most 10 (own row) |
| offset_change_rising_ps, offset_change_falling_ps (no row) | -16.8, 11.3 | -22.5, 17.1 | -18.4, 14.6 | |
| preamble_end_error_ui | 0.037 | 0.086 | 0.122 | at most 0.15 (own row) |
| model_preamble_end_error_ui at the lane's arrival, difference (UI) | 0.002, 0.035 | 0.030, 0.055 | 0.003, 0.119 | within 0.03 (own row, open) |
| model's worst arrival (UI) | 0.808 | 0.747 | 0.843 | |
| sampling_margin_ps | 239 | 117 | 229 | |
| energy_pj_per_bit | 21.0 | 17.0 | 25.7 | at most 36 at tt |
| eye_height_mv, sampler inputs, and eye_height_error_pct | 3599, 0.03 | 3416, 0.11 | 3778, 0.05 | at most 20 |
| pad_eye_mv and pad_eye_error_pct | 347.2, 0.81 | 371.2, 2.62 | 323.4, 1.04 | at most 20 |
| offset_code, frontend_offset_mv | -1, -0.00 | 0, -0.52 | -1, 0.44 | |
| vpark_v, master_delay_ui, master_lock_flag | 0.817, 1.490, 1 | 0.898, 1.500, 1 | 0.736, 1.493, 1 | 1.5 UI |
| cpu_seconds_per_bit (three jobs beside the run) | 1.55 | 1.37 | 1.51 | at most 4 (benchmark) |

At ss the lane locked at the window's top with the line at 2.085 UI, near its floor on 1010 (2.23 UI),
and its falling edges sat 56.4 ps early: the specification's phase error misses there. vctl fell by 81 mV
over the compared bits while the line's delay moved by 0.3 ps, because the line sits on its floor, where
vctl no longer sets the delay. At tt the lane at 0.793 UI (0.019 UI above that run's replays' wrap of
0.774, lane run on commit d278ed2 of this work) locked at 2.131 UI and read 55.4 ps, and the fine sweep
(Arrival sweep) read 49.7 ps at 0.062 UI above the replays' wrap of commit 976aa47. The edges' offsets
change by 11 to 23 ps between the two halves of the compared PRBS7 period with vctl steady, from the
channel's and the line's pattern-dependent jitter, which is why loop_settled reads the line's delay at
vctl instead (notes/lane.md). The window's placement and the attempt with the falling-edge detector
leading are in notes/window.md and notes/attempts/window_3.md.

energy_pj_per_bit counts the transmitter and receiver whole and one sixteenth of the clock path, from the
four supplies over the last 127 bits. The phase error takes each data transition at the sampler's inputs
against the Clk falling edge that the loop locked to, so a transition that drifts past half a UI counts
as a cycle slip and never averages into a small mean. preamble_end_error_ui takes each polarity's last
two preamble edges against the mean that polarity settles at over the last 127 bits, counted from the
same locked Clk edge. The deck runs with reltol 2e-3, a 20 ps step limit and rshunt 1e12
(notes/lane.md).

![lane trace at tt](lane_tt_trace.png)

![eye at the sampler's inputs at tt](eye_sampler.png)

The trace and the eyes come from the tt lane run on commit edd2556, before the detector's re-arming and
the line's data buffers changed (`signoff sim`, extracted detector; `make plot-lane` after `make lane`),
and were not redrawn from the run of the table above. The model's eye and bathtub below come from that
earlier run's model step
(flows/plot_model.py on its params.json). The model's
eye at the sampler's inputs is its timed limiter, placed on the model's own sampling instants, and the
transistor eye is out - outb folded on the lane's Clk rising edges over the same 127 bits.

## Rows of the specification

Every row of signoff/lane.limits.toml and the project's own rows of signoff/lane.toml and signoff/pd.toml
at each corner, worst value where a row has several, from the clean-clone run of commit 976aa47
(extracted detector, every other block from its schematic), except the offset rows and amp_duty, which
come from `signoff sim` runs of benches offset (30 mismatch samples at tt) and rxfront on the tree that
segmented the offset DAC, line_pulse, which takes the PRBS7 pulse of the dline runs of the clean-clone
run of commit 3f71ae4, and wake_settled at ss, which comes from that run's deck at the
10 ps step limit that the bench now uses (10.32 ps at 20 ps). The lane rows (prbs to preamble_end_model)
come from lane runs on commit 4bc8bb8, the lane as one of sixteen (notes/lane.md). The rows of the clock enable, the lock wait,
clk_dist's 16-lane load and the side comparators come from `signoff sim` runs after those changes: bench
wake (wake rows) on commit 4bc8bb8, static_offset, clk_levels and clk_b_skew on commit 5a7d283, the side
rows and repark_error on commit c1f9341, the logic rows on commit 2fb735e and the flow rows on commit
b459e7d, whose logic is the same.
Rows that stand in signoff/pending are marked open.

| Row | tt | ss | ff | Limit | Unit | Status |
|---|---|---|---|---|---|---|
| prbs_typical | 255 | | | at least 127 | bits | met |
| prbs_corners (extracted detector) | 255 | 255 | 255 | at least 127 | bits | met |
| bit_errors, cycle_slips | 0, 0 | 0, 0 | 0, 1 | 0, 0 | | bit_errors met, cycle_slips open at ff (own rows) |
| phase_error (lane at its confirmed window top) | 59.8 | 42.6 | 51.6 | at most 50 | ps | open |
| loop_settled (blind on the line's floor, notes/lane.md) | 0.6 | 0.6 | 0.0 | at most 10 | ps | met (own row) |
| energy | 21.8 | | | at most 36 | pJ/bit | met |
| eye_agreement | 0.11 | 0.14 | 6.74 | at most 20 | % | met |
| pad_eye_agreement | 1.87 | 2.31 | 1.87 | at most 20 | % | met |
| line_range (worst pattern) | 1.510 | 1.327 | 1.567 | at least 1.25 | UI | met |
| line_monotonic | 0 | 0 | 0 | 0 | steps | met |
| line_pulse (isolated and PRBS7) | 0.849 | 0.941 | 0.803 | at least 0.8 | UI | met |
| line_rise_fall | 5.8 | 4.7 | 5.4 | at most 12 | ps | met |
| line_reach_short (worst pattern) | 0.319 | 0.125 | 0.417 | at least 0.1 | UI | met (own row) |
| line_reach_long (worst pattern) | 0.191 | 0.202 | 0.150 | at least 0.1 | UI | met (own row) |
| amp_duty | 2.25 | 3.35 | 0.30 | at most 15 | ps | met |
| offset_trimmed, 30 samples | 4.74 | | | at most 12 | mV | met |
| offset_untrimmed_sigma | 11.35 | | | none | mV | measured |
| offset_carry, 30 samples | -1.71 to 5.72 | | | within 6 either way | mV | met (own row) |
| pd_coincidence (extracted detector) | 4.92 | 3.49 | 3.87 | at most 10 | % | met |
| pd_decision (extracted detector) | 64.7 | 120.3 | 31.0 | at most 10 | % | open, out of reach (own row) |
| pump_null (bench pump) | 10.3 | 13.7 | 18.2 | at most 10 | ps | open (own row) |
| relock (model) | 0.015 | 0.052 | 0.024 | at most 0.15 | UI | met |
| window_margin_short (model, the lane's reached lock range) | 0.492 | 0.349 | 0.584 | at least 0.1 | UI | met (own row) |
| window_margin_long (model, the lane's reached lock range) | 0.053 | 0.069 | 0.024 | at least 0.1 | UI | open (own row) |
| loop_gain (model, largest over the lock range) | 0.362 | 0.279 | 0.463 | at most 0.5 | per edge | met (own row) |
| loop_gain_min (model, smallest over the lock range) | 0.114 | 0.079 | 0.077 | at least 0.08 | per edge | open at ss and ff (own row) |
| preamble_end (transistors) | 0.107 | 0.088 | 0.054 | at most 0.15 | UI | met (own row) |
| preamble_end_model, transistors against the model | 0.105 | 0.059 | 0.051 | at most 0.03 | UI | open (own row) |
| lanes_locked, lanes_same_word_phase (model, worst of four drifts) | 16, 1 | 16, 1 | 16, 1 | 16, 1 | | met (own rows) |
| static_offset | 11.5 | 14.0 | 12.7 | at most 20 | ps | met (own row) |
| clk_levels (clkdist, 16 lanes' clock pins) | 2.03 | 2.43 | 1.56 | at most 5 | % | met (own row) |
| clk_b_skew (clkdist, worst edge pair of both drives) | 4.95 | 5.24 | 2.13 | at most 10 | ps | met (own row) |
| training (model and logic) | 180 | 180 | 180 | at most 2048 | word clocks | met |
| eye_width (model estimate) | 0.78 | 0.78 | 0.78 | at least 0.45 | UI | met (stretch) |
| wake_relock | 3.1 | 14.0 | 10.4 | at most 93.75 | ps | met (own row) |
| wake_settled | 3.92 | 8.83 | 5.88 | at most 10 | ps | met (own row) |
| wake_hold | 4 | 4 | 4 | exactly 4 | updates | met (own row) |
| wake_master_park (the bench's clocks, after the shortest sleep) | 0.038 | 0.053 | 0.024 | at most 0.03 | UI | open at tt and ss (own row) |
| wake_master_shift (over the shortest sleep) | 0.011 | 0.010 | 0.022 | at most 0.03 | UI | met (own row) |
| wake_master_lock, wake_polarity, wake_crossings | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | 1, 0, 0 | | met (own rows) |
| mdll_park (bench clocks) | 0.0072 | 0.0160 | 0.0004 | at most 0.03 | UI | met (own row) |
| mdll_starts, mdll_lock_flag | 4, 1 | 4, 1 | 4, 1 | 4, 1 | | met (own rows) |
| mdll_window_short, mdll_window_long | 0.052, 0.053 | 0.068, 0.068 | 0.041, 0.033 | at most 0.1 | UI | met (own rows) |
| repark_error | 2.3 | 2.6 | 1.8 | at most 5 | mV | met (own row) |
| side_vpark_ripple, side_vpark_step (16 lanes' side comparators) | 0.33, 0.23 | 0.80, 0.26 | 0.34, 0.24 | at most 2, 2 | mV | met (own rows) |
| side_decisions, side_lock_flag | 2, 1 | 2, 1 | 2, 1 | at least 2, 1 | | met (own rows) |
| logic_failures, logic_cases, logic_reset_unknowns | 0, 56, 0 | | | 0, at least 8, 0 | | met |
| logic_slip_counted, logic_slip_flagged | 128, 1 | | | at least 1, at least 1 | bits, flag | met (own rows) |
| setup_slack, hold_slack (flow, slow and fast corners) | 0.110, 0.121 | | | at least 0 | ns | met |
| route_violations (flow) | 0 | | | 0 | violations | met |
| reset_path (signoff/pd.toml, extracted) | 181 | 227 | 154 | at most 250 | ps | met (own row) |
| rearm (signoff/pd.toml, extracted) | 500 | 345.5 | 500 | at least 375 | ps | open (own row) |

## Ports

Every block has vdd and vss as its last two ports. Enables, resets, park and cal_en are active high.

| Block | Ports before vdd and vss |
|---|---|
| tspc_dff | d clk q |
| tx_ser | byte0 to byte7, clk, rst, en, sout, clk_byte, clk_word |
| tx_drv | in en pad |
| clk_drv | clk en pad |
| channel | tx rx agg_a_tx agg_a_rx agg_b_tx agg_b_rx clk_tx clk_rx (vss last) |
| rx_term | pad vref term_en cal_en |
| vref_gen | clk_pad vref |
| rx_amp | in vref en cal ofs0 to ofs5 (two's complement, ofs5 the sign) out outb (cal high switches the output latch off while the offset is calibrated) |
| clk_dist | clk_p clk_n clk clk_b |
| dl_stage | in out vn vp |
| dl_bias | vctl en vn vp icp vpark (icp sinks the pump's current, vpark sets the floor) |
| dline | in vctl en out outb data datab middle middleb icp vpark |
| pd | clk_b data middle rst up dn |
| pd_hold | up_r dn_r rst rst_f (rst_f holds pd_fall) |
| cp | up_r dn_r up_f dn_f icp park vpark vctl park_out (park_out is the park follower's output, biased in and out of park) |
| sampler, sampler_core | inp inn clk q (sampler_core is the latch alone) |
| side_comparator | vctl park_out clk lock_side (sampler_core with park_out through a 100 kohm, 320 fF filter as its reference) |
| clock_gate | clk en gclk (clk while en, latched while clk is low, was high) |
| deser | din clk rst byte0 to byte7 clk_byte clk_word (byte7 the earliest bit) |
| master_dll | clk clk_b rst vpark lock |
| tx_lane | byte0 to byte7, clk, clk_fwd, rst, en (serialiser and data driver), clk_en (clock driver), pad, clk_pad, clk_byte, clk_word, then vdd, vdd_clk, vss |
| rx_lane | pad, clk_pad, rst, park, pdrst, mdll_rst, en, term_en, cal_en, ofs0 to ofs5, byte0 to byte7, clk_byte, clk_word, side_en, lock_side, mdll_lock, then vdd, vdd_clk, vss |

## Transmitter

Bench `tx` (bench/tx.sp), run by `signoff sim signoff/lane.toml tx --corner C`.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| tspc_dff as divide-by-2 at 1.6 GHz (tspc_toggle_ok) | 1 | 1 | 1 | toggles at ss |
| tspc_dff clk to q, rising and falling q (ps) | 89 / 92 | 113 / 111 | 75 / 80 | |
| tx_drv pull-up and pull-down at vdd/2 (ohm) | 49.7 / 49.8 | 54.8 / 53.3 | 45.1 / 46.5 | 50 |
| tx_drv pull-up against pull-down (drv_mismatch_pct) | 0.10 | 2.63 | 3.05 | under 5 |
| forwarded clock period at the pad (clk_pad_period_ps) | 625.0 | 625.0 | 625.0 | 625 |
| data to clock launch skew at the pads (launch_skew_ps) | 5.9 | 8.4 | 0.3 | |
| serial bits equal the bytes sent, 48 bits (tx_bits_ok) | 1 | 1 | 1 | 1 |
| supply current, serialiser, data driver, clock driver (mA) | 0.29, 5.91, 11.89 | 0.26, 5.22, 10.26 | 0.31, 6.79, 14.10 | |

The serialiser loads a byte on the first clk rising edge at least 150 ps after rst falls, and every
eighth edge after it. byte7 leaves first. rst must be held for four clk cycles with clk running, and the
byte inputs must be stable from 250 ps before to 50 ps after each load edge (an estimate from the flop's
setup, not a measured window). The driver's output stage is four matched segments of lvt devices behind
res_high_po resistors that carry about 70 % of the 50 ohm, which keeps the pull-up and pull-down matched
across corners. clk_drv copies the flop's output stage, with no flop in the clock path. clk_fwd must reach
the pin with a 50 % duty cycle, as in every bench here. vref follows the clock pad's mean, so a duty error
of clk_fwd moves the data threshold, and a clk_fwd above 50 %, as a kit clock buffer gives from a 50 %
pulse, was seen to cause bit errors at ss.

## Channel

`spice/channel.sp` and `doc/channel_loss.png` are generated by `tools/channel/gen_channel.py` (scikit-rf)
and committed with it. The trace is 15 mm, 24 RLGC sections with five skin and five dielectric branches
each, a victim with an aggressor on each side (k = 0.10, Cm = 0.07 C) and a separate clock trace, with
200 fF at every port. Figures from the scikit-rf cascade with 50 ohm ports, checked by
tests/test_channel.py against ngspice.

| Figure | Value |
|---|---|
| victim loss at 800 MHz and 1.6 GHz | 6.00 dB, 7.56 dB |
| clock trace loss at 800 MHz and 1.6 GHz | 5.99 dB, 7.52 dB |
| return loss at 800 MHz | 5.4 dB |
| time of flight | 96 ps |
| NEXT and FEXT from one aggressor at 800 MHz | -33.0 dB, -38.9 dB |
| ngspice pulse response against the FFT of S21 | 0.4 % of the peak |

![channel loss](channel_loss.png)

Note that 6 dB at 800 MHz in 15 mm needs about 100 ohm of series resistance at 800 MHz, so the line's
impedance there is 122 ohm and its return loss is poor. The clock loses 7.5 dB at 1.6 GHz, less than
the 8.5 to 11 dB of the budget.

## Receiver front end

Bench `rxfront` (bench/rxfront.sp), schematic, with the transmitter source at 1.8 V at every corner,
from `signoff sim signoff/lane.toml rxfront --corner tt,ss,ff` on the tree that segmented the offset DAC
and switched the output latch (the same bench on the tree before read amp_duty_error_ps 0.67 ps at tt).
amp_duty_error_ps is the falling delay less the rising delay of the data copy, each from the pad's
crossing of vref, so vref's own error is kept out of it.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| termination (term_ohm) | 49.9 | 55.1 | 45.0 | 50 |
| termination midpoint (term_mid_v) | 0.899 | 0.848 | 0.955 | vdd/2 |
| vref against the clock pad's mean (vref_error_mv) | 0.54 | 0.46 | 0.61 | 2 |
| vref ripple (vref_ripple_mv) | 2.20 | 2.07 | 2.30 | under 1 |
| rx_amp delay, data copy (amp_delay_ps) | 337 | 408 | 291 | |
| rx_amp duty error, data copy (amp_duty_error_ps) | 2.25 | 3.35 | 0.30 | at most 15 (own row) |
| rx_amp start-up after enable (amp_startup_ns) | 11.4 | 14.0 | 10.1 | under 20 |
| clk_b against the Clk falling edge, bench loads (clk_skew_ps) | 3.0 | 1.3 | 0.8 | under 7 |
| clock duty error after clk_dist (clk_duty_error_ps) | 7.2 | 21.0 | 9.4 | under 31 |
| offset DAC step at the pad (dac_step_mv) | 2.19 | 1.77 | 2.71 | under 3 |
| offset DAC range at the pad, positive and negative (mV) | 67.4, 70.7 | 54.2, 57.4 | 83.5, 87.2 | at least 60 |

rx_term has four 372 ohm res_high_po units an arm behind 7 ohm switches at the rail ends, ESD diodes
and a calibration switch of about 100 ohm to vref. vref_gen filters the clock pad in two RC sections,
so vref is the clock pad's own mean. rx_amp is an lvt nfet pair against vref, whose tail stays a
current source over the whole pad swing, a resistor-loaded gain stage and a converter to complementary
CMOS outputs. Its offset DAC steers 64 units of 2.1 uA between the first-stage loads, and a positive
code raises the pad threshold. The two low bits are binary sources, and the rest are fifteen four-unit
segments that a static decoder turns on in thermometer order, so every carry trades one four-unit
source against three units. The output's cross-coupled inverters, which pull its two edges together,
are switched off by cal while the offset is calibrated, so no search trial keeps the state of the one
before. The front end's split between polarities from the driver to rx_amp's
output over PRBS7 through the channel is -17.8 ps at tt, -21.3 ps at ss and 13.1 ps at ff (scratch
deck, vref not fully settled in its 120 ns), within the 30 ps budget. Open: the DAC range at ss, vref's
ripple, and the clock duty at ss. clk_skew_ps here is taken with the bench's own loads; with the
lane's loads bench clkdist reads -1.5, 5.4 and -1.2 ps from the front end (notes/clk_dist.md).

## Delay line

Bench `dline` (bench/dline.sp), schematic. The bench first finds the pump's vctl limits with up and then
down held on, finds vpark by bisection with vctl on vpark (the line's 1.5 UI point, as the master DLL
holds it), and sweeps 31 control voltages over everything the pump reaches, with vpark fed from that
point through 2 kohm. At ss_hot and ff_cold the bisection aims at 1.415 and 1.469 UI, the line's delay at
the vpark where the master settles on the lane's own clock path there (parkui in flows/crossed.toml,
notes/dline.md). pulse_width_ui is the narrowest single-UI pulse of the isolated pulses over the sweep
and of the PRBS7 at the long end. The tt, ss and ff columns come from the clean-clone CI run of commit
3f71ae4, whose bench printed the PRBS7 pulse apart (pulse_width_prbs_ui), and the six crossings from
`signoff sim flows/crossed.toml dline --corner C` on the sources of commit c4d161a with this bench, run
outside CI. flows/crossed.toml holds line_range, line_monotonic and line_pulse for the crossings. sf_hot
and fs_hot were not run with this bench.

| Figure | tt | ss | ff | ss_hot | ff_cold | ff_hot_low | tt_rc_high | ss_rc_low | ff_rc_high | Row |
|---|---|---|---|---|---|---|---|---|---|---|
| range_ui (worst pattern) | 1.510 | 1.327 | 1.567 | **1.198** | 1.532 | 1.498 | 1.509 | 1.330 | 1.563 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pulse_width_ui | 0.849 | 0.941 | 0.803 | 0.934 | **0.798** | 0.840 | 0.851 | 0.937 | 0.811 | at least 0.8 |
| rise_fall_ps | 5.83 | 4.71 | 5.39 | 5.17 | 17.23 | 5.54 | 5.82 | 4.70 | 5.39 | at most 12 at tt, ss, ff (own row) |
| reach_low_margin_ui | 0.319 | 0.125 | 0.417 | 0.042 | 0.452 | 0.336 | 0.319 | 0.125 | 0.417 | at least 0.1 at tt, ss, ff (own row) |
| reach_high_margin_ui | 0.191 | 0.202 | 0.150 | 0.156 | 0.080 | 0.162 | 0.189 | 0.205 | 0.146 | at least 0.1 at tt, ss, ff (own row) |
| delay at the floor, isolated and 1010 (UI) | 2.255, 2.201 | 2.238, 2.227 | 2.212, 2.144 | 2.144, 2.122 | 2.132, 2.055 | 2.221, 2.166 | 2.256, 2.200 | 2.238, 2.229 | 2.213, 2.140 | |
| loop gain, largest over the window | 0.399 | 0.362 | 0.448 | 0.269 | 0.534 | 0.380 | 0.399 | 0.362 | 0.449 | 0.08 to 0.5 (model) |
| vpark_v | 0.815 | 0.898 | 0.731 | 0.857 | 0.809 | 0.745 | 0.815 | 0.898 | 0.732 | |

The line misses line_range at ss_hot and line_pulse at ff_cold (signoff/pending, crossed_corners). At
ss_hot the master's park 0.085 UI short of 1.5 UI raises vpark, and the floor device's extra current
leaves the longest delay on the 1010 1.198 UI above the short end. At ff_cold the falling outputs come
17 ps after the rising ones at the floor, so the PRBS7's single-UI low pulse is the narrow one. Three
sizings of dl_bias that met both broke other rows (notes/dline.md, Floor at the master's park on the
lane's clock).

The bench also drives the line with the lane's own data: 21 UI of the preamble's 1010 and one PRBS7
period with the lane's seed behind the isolated edges, at park, at the top of the sweep, at the point
that keeps the pulse longest and, for the 1010, over the points from the end of the flat floor to the
first point below the window. reach_low_ui and reach_high_ui, and the reach margins and range_ui with
them, take the worst pattern, and each pattern's reach is printed beside them (notes/dline.md, Reach on
the lane's data). The figures below come from `signoff sim signoff/lane.toml dline --corner C` on
commit c5a8eea (schematic), before the table above was taken again; the 1010 sets the long end at every
corner, 0.011 to 0.068 UI below the isolated edges.

| Figure | tt | ss | ff |
|---|---|---|---|
| reach_high_ui: isolated, 1010, PRBS7 (UI) | 2.255, 2.201, 2.221 | 2.238, 2.227, 2.231 | 2.212, 2.144, 2.167 |
| reach_low_ui: isolated, 1010, PRBS7 (UI) | 0.690, 0.691, 0.691 | 0.898, 0.899, 0.899 | 0.577, 0.577, 0.577 |
| reach_high_margin_ui, reach_low_margin_ui (worst pattern) | 0.191, 0.319 | 0.202, 0.125 | 0.150, 0.417 |
| range_ui (worst pattern) | 1.510 | 1.327 | 1.567 |
| park and Dhalf at park on the 1010 (UI) | 1.511, 0.494 | 1.508, 0.478 | 1.514, 0.512 |
| loop gain over the window on the 1010, smallest and largest | 0.322, 0.398 | 0.227, 0.364 | 0.167, 0.445 |
| narrowest single-UI pulse in the PRBS7 at the long end (UI) | 0.849 | 0.941 | 0.803 |
| rise-fall split: isolated, 1010, PRBS7 (ps) | 5.8, 4.8, 4.8 | 4.7, 7.8, 6.5 | 5.4, 23.5, 11.6 |

The 1010's rise-fall split at the ff floor (23.5 ps) has no row; line_rise_fall reads the isolated edges.

The line splits its input into a true chain and a complement chain of eight current-starved inverters
each, so every output and its complement leave small inverters of one size, except data and datab,
whose inverters are 1.3 times as wide for the drawn detector's input wiring, and every edge crosses four
n-starved and four p-starved nodes. The middle tap is taken three stages before the output, so Dhalf is
0.45 to 0.49 UI at park and the detector's window around park runs from park less Dhalf to 1 UI past
that, about 1.0 to 2.0 UI. dl_bias turns vctl into the stage current, mirrors it to the n side, and
sinks two thirds of a stage's current as icp for the pump. The floor device (nfet_01v8_lvt, 1.4 um by
0.75 um, gate on vpark) carries a share of the park current that falls from cold to hot, which holds the
longest delay between 2.13 and 2.26 UI over tt, ss, ff and the six crossings, past the window's top and,
except at ff_cold, inside the delay at which a single-UI pulse is kept. The reach margins are taken from
the bench's own park and Dhalf. The loop gain at ff_cold (0.534) passes the model's 0.5 (signoff/pending, crossed_corners).

## Phase detector, pump, pd_hold and master DLL

Benches `loop` (bench/loop.sp), `pdstep` (bench/pdstep.sp), `wake` (bench/loop_wake.sp), `mdll`
(bench/master_dll.sp) and `mdll_repark` (bench/master_repark.sp) simulate the extracted detector with
every other block from its schematic. The figures come from the CI run on commit 0da3555, except the
mdll rows, which come from `signoff sim signoff/lane.toml mdll --corner C` after the flag window was
narrowed (out_late carries the early flop alone), because that run read 0.104 UI at ss. The loop bench
runs clk_dist, the line, pd_hold, both detectors, the pump, the sampler and the master DLL that gives
vpark, at eight arrival phases over the UI taken from the detector's wrap at the master's park, each
through the preamble and PRBS7, and a ninth case with Middle on a clk_b edge and the polarity split of a
12 mV offset (15.5 to 17.5 CPU minutes a corner in the CI run of commit 50ba855). pdstep splits middle and data as the line's input does and
drives the detector through the line's output buffers, with the pump current from dl_bias.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| static_offset_ps, worse polarity over the eight phases | 11.2 | 26.4 | 18.5 | at most 20 (own row) |
| clk_b_skew_ps in the loop bench (clk_b rising less clk falling) | -2.6 | -1.2 | -1.3 | |
| hold_updates (pd_rise updates before pd_fall is released) | 4 | 4 | 4 | 4 |
| step_error_pct, Middle against clk_b over -20 to +20 ps | 1.39 | 0.81 | 1.35 | at most 10 (extracted) |
| decision_step_error_pct, within 20 ps of each decision point | 76.7 | 46.6 | 42.6 | at most 10 (own row) |
| decision points, rising and falling detector (ps) | -65.5, -62.5 | -61.5, -82.5 | -54.5, -49.5 | |
| rearm_dhalf_ps (signoff/pd.toml) | 500 | 339.6 | 500 | at least 375 (own row) |
| wake case: phase left at the preamble's end, worse latency (ps) | 3.7 | 14.5 | 5.8 | at most 93.75 (own row) |
| wake case: first preamble edges against the settled delay, latency 0 (ps) | 3.90 | 8.90 | 5.92 | at most 10 (own row) |
| wake case: pd_rise updates before pd_fall is released, latency 15 UI | 4 | 4 | 4 | 4 (own row) |
| mdll: park error, worst of four starts (UI, bench clocks) | 0.0100 | 0.0165 | 0.0066 | at most 0.03 (own row) |
| mdll: starts locked of four, lock flag | 4, 1 | 4, 1 | 4, 1 | 4, 1 (own rows) |
| mdll: flag window from 1.5 UI, short and long side (UI) | 0.054, 0.057 | 0.072, 0.068 | 0.039, 0.039 | at most 0.1 (own rows) |
| mdll_repark: vpark at the next release against settled (mV) | 3.0 | 2.6 | 2.0 | at most 5 (own row) |
| mdll_repark: largest excursion while parked (mV), back within 5 mV after (ns) | 15.2, 20.3 | 12.6, 9.8 | 15.6, 20.3 | |
| mdll_repark: lanes' vctl at the release against vpark (mV) | 9.1 | 54.7 | 7.1 | |
| master DLL in the lane's master step: replica delay (UI), lock flag | 1.487, 1 | 1.496, 1 | 1.486, 1 | 1.5 UI |

The mdll_repark rows above are of the bench before it carried 16 lanes and their side comparators.
With them (`signoff sim signoff/lane.toml mdll_repark --corner C` on commit c1f9341, schematic blocks
with the extracted detector) it reads:

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| side_vpark_ripple_mv, vpark over the judge window, update averages | 0.33 | 0.80 | 0.34 | at most 2 (own row) |
| side_vpark_step_mv, largest step at a comparator clock edge | 0.23 | 0.26 | 0.24 | at most 2 (own row) |
| side_decisions, groups reading their own side | 2 | 2 | 2 | 2 (own row) |
| side_lock_flag, high from the release to the end | 1 | 1 | 1 | 1 (own row) |
| repark_error_mv | 2.31 | 2.59 | 1.78 | at most 5 (own row) |
| repark_lock_return_ns, flag high again after the park | 20.5 | 0 | 20.5 | |

With the comparators on vpark and clocked every word clock, as before, vpark steps by 21 mV at every
clk_word edge and the master's flag does not set (scratch copy of the tt deck, notes/park.md).

The detector follows the three-input circuit of "A phase detector for burst-mode data recovery"
(Circuit description), with M1 and M2 on rUp, M3 and M4 on the down branch, and a reset. Its reset
path (rmid, iedge, rup, iup, up) is sized for 0.4 UI on the extracted netlist at ss, so its devices are
two to six times the first cut's. The precharge of rmid (8 um devices, with 4 um on Middle) and the
output pull-ups (4 um) are sized so that the detector is armed again before the next Middle edge when
Middle edges come 2 UI apart, as in the preamble: bench `rearm` of signoff/pd.toml (bench/pd_rearm.sp)
prints the largest Dhalf at which rmid stands at 90 % of vdd before the next Middle edge. pd_hold counts
pd_rise's updates with a thermometer of four static flops after the detector reset falls and holds
pd_fall in reset until the fourth. The pump runs at half of icp into about 380 fF on vctl (a 12.5 um
cap_mim_m3_1 and the follower's input gates), with make-before-break steering and a dump node that
follows vctl through an nmos and a pmos input pair side by side, so that it follows vctl down to the
line's floor as well as up to the top of the window.

Bench `pump` (bench/pump_null.sp) holds vctl at 0.36, 0.45, 0.55, 0.7, 0.9 and 1.1 V, drives both
extracted detectors through the line's split and buffers with data 0 and 40 ps either side of clk_b at
the pins, and integrates the held source's current over two settled cycles. Its null at each point is
the data time at which the charge a cycle is zero. The figures come from `signoff sim signoff/lane.toml
pump --corner C` on commit e8f57a5, and the "before" rows from the same bench on the pump of commit
68acb4b, whose nmos follower ran out of input range below about 0.55 V (DR-34); the nulls marked with a
star did not bracket zero and were extrapolated (notes/cp.md).

| Null (ps) at vctl (V) | 0.36 | 0.45 | 0.55 | 0.7 | 0.9 | 1.1 | spread | Row |
|---|---|---|---|---|---|---|---|---|
| tt before | 14.9 | -5.0 | -17.3 | -17.2 | -18.1 | -10.2 | 32.9 | |
| tt | -19.9 | -14.8 | -14.3 | -15.3 | -17.3 | -9.5 | 10.3 | at most 10 (own row, open) |
| ss before | 278.6* | 422.0* | 23.2 | -17.1 | -24.5 | -10.8 | 446.4 | |
| ss | -18.4 | -11.6 | -10.9 | -17.0 | -24.2 | -10.6 | 13.7 | at most 10 (own row, open) |
| ff before | -53.5 | -27.6 | -17.6 | -9.3 | -6.4 | -2.9 | 50.6 | |
| ff | -19.7 | -14.4 | -10.8 | -5.8 | -4.5 | -1.5 | 18.2 | at most 10 (own row, open) |

With dump driven by an ideal copy of vctl the spread is still 6.3, 11.8 and 7.9 ps (scratch deck), so
the rest of the miss lies in the steering switches' timing over vctl, the down switch turning on later
and off sooner as vctl rises at ss (notes/attempts/pump_null_1.md to _3.md). The model takes the pump's
current and null from the same method at five points as tables against vctl.

With the line's own buffers on middle and data the decision points lie 50 to 82 ps before
coincidence, so every step inside the ±20 ps of pd_coincidence is a clean step, and around the decision
points the step misses by far, because rup regenerates with a time constant of about 23 to 45 ps there.
pd_decision stands as out of reach after three recorded attempts on M1 to M4
(notes/attempts/pd_decision_1.md to _3.md). The decision offset also lifts the top of the detector's
window above park less Dhalf plus 1 UI by that much (signoff/pending, detector_setup).

With park at 1.5 UI the first cut was not armed again at ss once Dhalf passed about 150 ps, and a
half-armed detector held up for up to 3 ns in the PRBS, which moved three of the loop bench's phases at
ss by up to 135 ps. The wider precharge and outputs re-arm it up to a Dhalf of about 340 ps at ss, which
covers every phase but the longest (case 7, 364 ps), where every second Middle edge of the preamble is
skipped cleanly. The rearm row (0.6 UI) stands in signoff/pending. The line's data buffers, matched to
the drawn detector's input, took out a 7 to 9 ps lead of out over data. static_offset now misses by
0.5 ps at ss (case 7) and by about 5 ps at ff, where the two longest lock points carry the line's
pattern-dependent delay at 1.9 to 2 UI (notes/attempts/static_offset_5.md). Since the loop bench starts its master in a locked master's state, static_offset reads 11.9, 16.4 and 19.0 ps (CI run on commit 50ba855) and meets its row.

The master DLL (spice/master_dll.sp, notes/master_dll.md) drives its replica line with a one-UI pulse
every four UI from a two-flop counter on clk, and its detector compares the replica's data edge with
the clk_b edge 1.5 UI after the launch, both edges through matched flops, gates and loads. The detector
is armed at the launch rather than by the replica's middle tap, so it has no wrap inside the reach. A
flop samples Up three UI after the launch, and a lost edge re-triggers the detector's reset and kicks
vpark up (2 um by 0.5 um pfet, so a replica starved at vpark = 0 passes pulses again within about
100 ns at ss). The lock flag (rx_lane's mdll_lock, STATUS bit 3) is set by four updates in a row whose
data edge lies in a window of about 0.06 UI either side of the reference edge, sampled on one clock
from the reference edge, and rst or a lost edge clears it. The reference flop takes its input from a
lightly loaded flop of its own, because through a_b's inverter it missed its half UI at fs_hot and the
master settled at 0.774 UI there. Each lane's pump carries a unity-gain follower that drives vctl to
vpark while parked, so the 16 lanes hang only gates on vpark. The follower stays biased outside park
(about 16 uA a lane), because tails that switched on at park drew the input devices' channel charge
from vpark in every lane at once. Bench `mdll` starts the master from both
ends of vpark and from the lock point plus and minus 0.3 V, and bench `mdll_repark` parks 16 lanes at
once (nine at the long end of their locked range and seven at the short end, each group one instance
with the ngspice multiplier), reads vpark at the next release, 30 ns later, and follows it through a
burst in which every lane's side comparator judges the side.

The wake case (bench/loop_wake.sp, bench `wake`) adds rx_term and rx_amp fed at the pad to the loop and
runs the sequencer's shortest sleep from the end of a burst, with the forwarded clock and the master DLL
running throughout. Park rises and the front end turns off on the sleep's word clock, tx_en is low for
one word clock, the front end turns on again on the wake's word clock, and park and the detector reset
fall two word clocks (20 ns) later, or on a later word clock if the master's lock flag, synchronised by
two flops, is not yet high. The preamble follows 64 UI of static 0, at transmitter latencies of 0 and
15 UI, with vpark from the master DLL in the deck.

## Phase detector layout

The detector is drawn by layout/pd.tcl in Magic from the kit's device generators (`make layout`). Each
column holds an nmos and the pmos above it that shares its gate, the rows face one channel between
them, and the up and down branches mirror each other about the arming devices, wired in li, metal1
and metal2 (notes/pd_layout.md). Its configuration is signoff/pd.toml, kind analog, and the figures
below come from `signoff run signoff/pd.toml` and `signoff sim signoff/pd.toml BENCH --corner C` on
the built layout of commit 19a27aa (the sign-off run of 922b1e4 gave the same reset figures), DRC, LVS and extraction being signoff's. The lane configuration names the same
layout, so every bench that instantiates pd simulates its extracted netlist.

| Figure | tt | ss | ff | Row |
|---|---|---|---|---|
| area (um2), wiring capacitance (fF) | 538.3, 73.9 | | | |
| DRC, LVS | pass, match | | | zero errors, match |
| reset_ps, extracted (schematic) | 180 (142) | 233 (186) | 148 (119) | at most 250 |
| clk_b to up, extracted, ps | 397 | 529 | 331 | |
| data to dn, extracted, ps | 397 | 514 | 334 | |
| decision point in bench decide, Middle ahead of clk_b (ps) | 49.6 | 72.2 | 41.8 | |
| up late at 1 ps past it (ps) | 120 | 160 | 80 | |

![phase detector layout](pd_layout.png)

Schematic against extracted detector, on the same sources (`signoff sim ... --schematic` against the
runs above; every other block from its schematic in both):

| Figure | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| lane errorfree_bits | 255 | 255 | 255 | 255 | 255 | 255 |
| lane phase_error_ps | 20.2 | 18.7 | 32.0 | 33.8 | 8.6 | 14.8 |
| lane sampling_margin_ps | 212 | 212 | 174 | 201 | 231 | 221 |
| lane energy_pj_per_bit | 20.6 | 20.9 | 17.0 | 17.2 | 25.2 | 25.6 |
| loop static_offset_ps (run voided on the schematic, see below) | 69.1 | 19.7 | 100.2 | 92.2 | 19.6 | 21.0 |
| loop hold_updates | 0 | 4 | 0 | 4 | 0 | 4 |
| pdstep step_error_pct (-20 to +20 ps) | 7.46 | 7.72 | 6.26 | 7.52 | 8.00 | 8.29 |
| pdstep decision point (ps) | -32.5 | -21.5 | -47.5 | -33.5 | -28.5 | -20.5 |
| pdstep decision_step_error_pct | 42.9 | 77.2 | 68.5 | 105.1 | 17.6 | 55.9 |
| reset_ps | 142 | 180 | 186 | 233 | 119 | 148 |

The wiring moves the decision point 8 to 14 ps towards the window and slows rup's regeneration, so
the step near the decision point is worse on the extracted detector at every corner. With the
schematic detector pd_hold never counted an update in the loop bench, so pd_fall stayed in reset and
signoff voided the runs (the measure fall_release found nothing); the offsets above are the deck's
own printout. pd_hold strobes its count on the overlap of up and dn, which lasts about the reset
path, and the schematic's shorter overlap (119 to 186 ps) is too short for it at every corner, where
the extracted detector's (148 to 233 ps) counts all four. The margin between the two was not
measured, and pd_hold was not changed.

The first layout, with nets on metal3 tracks in three channels joined by metal4 columns, carried
153 fF of wiring and was twice as slow as the schematic (reset 481, 628 and 403 ps). The picture
comes from `make plot-layout` (flows/plot_layout.py with the klayout module of $PYTHON_EXE).

## Offset calibration

Bench `offset` (bench/offset.sp), schematic, with rx_term, vref_gen, both rx_amp copies, the line and
the sampler. signoff runs it on 30 fixed-seed mismatch samples at tt. Each sample runs the offset_cal
search as the chip runs it, in one transient (successive approximation over the 6-bit code, the pad
switched to vref with the termination off and cal high, 16 sampler decisions a trial, a vote of 9, the
amplifier keeping its state from trial to trial from the low state that park leaves), then takes the
pad thresholds at that code, at code 0 and at code -1 from ramps with the termination on and the latch
on, against the termination's own midpoint. Code 0 less code -1 is the major carry's step.

| Figure (tt) | 30 samples | 200 samples | Row |
|---|---|---|---|
| trimmed_mv, worst sample | 4.74 (sample 11) | 10.12 (sample 31) | at most 12 on every sample (offset_trimmed) |
| untrimmed_mv, sigma | 11.35 | 8.99 | printed (offset_untrimmed_sigma) |
| carry_step_mv, range | -1.71 to 5.72 | -1.71 to 5.73 | within 6 either way on every sample (offset_carry) |
| carry_step_mv, sigma | 1.51 | 1.26 | |
| codes picked | -16 to +8 | -16 to +10 | -32 to +31 |
| midpoint_vref_mv, range | -4.27 to +1.33 | -6.28 to +4.00 | |
| nominal run: code, trimmed, untrimmed, carry (mV) | -1, 0.70, 1.36, 2.06 | | |
| CPU time a sample | about 45 s | | |

The 30-sample column comes from `signoff sim signoff/lane.toml offset --corner tt --samples 30`, and the
200-sample column from the first 200 samples of a `--samples 400` run, the samples of `make offset-long`
(outside CI), both on the segmented DAC. On the circuit before, with a binary sign source of 32 units and
the latch on during the search, the same bench read 14.36 mV on sample 8 of the 30 and missed 12 mV on 8
of 400 samples (worst 18.18 mV), with a carry step from -26.2 to +37.1 mV. The DAC's low two bits are
binary and the rest are fifteen four-unit segments, so at every carry one four-unit source trades
against three units. The worst of the 200 comes from the termination midpoint (4.0 mV from vref) and
the distance between the amplifier's thresholds with its latch off, where the search decides, and on,
where the lane runs (1.3 mV nominal, 3.9 to 6.1 mV on that sample). The kit scales mismatch by the
subcircuit parameter mult and not by the instance multiplier m, so each multiplied device is simulated
with the mismatch of one unit, which makes the untrimmed sigma and the carry step pessimistic.

## Sampler and deserialiser

Benches `sampler` (bench/sampler.sp) and `deser` (bench/deser.sp), schematic.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| resolve_time_ps, worse of rising and falling | 139.1 | 168.8 | 118.7 | under 200 |
| sampler_ok, cmp_ok | 1, 1 | 1, 1 | 1, 1 | 1 |
| deser_ok, latency_bits | 1, 8 | 1, 8 | 1, 8 | |
| capture setup and hold margin (ps) | 146 / 475 | 186 / 430 | 122 / 497 | |
| clk_word ahead of clk_byte (word_to_byte_ps) | 17.7 | 22.8 | 16.4 | |

Two small inverters buffer each sampler input, the first a copy of the detector's first data inverter,
so the latch's precharge kickback stays off the line's outputs (out against data within 0.02 ps). The
lock-side comparator is the latch with the lane's park_out through a filter as its reference, clocked
through a clock gate only while the logic judges the side (notes/park.md). The deserialiser's byte and word clocks come from five divider
flops. The side comparator does not resolve 20 mV at 0.6 V of common mode at ss.

## Model

The statistical model (`model/`, numpy and scikit-rf) is rebuilt at each corner by the model bench (`flows/model_bench.py`, bench `model`). It takes its inputs from short ngspice runs of the blocks in the same run: the pad pulse of tx_drv, channel and rx_term; rx_amp's thresholds at codes 0, +31 and -32, its delay and its noise; the line swept over vctl; the pump step against phase; both detectors' decision points and re-arming (four runs); and the sampler's decision point. Up to rx_amp's input the model is linear. The pad pulse comes from ngspice and the aggressors' crosstalk from scikit-rf. rx_amp and the line are modelled as a timed limiter. The loop is stepped edge by edge, with pd_hold giving pd_rise the first four updates. The eye width is an estimate that assumes 2 ps rms random jitter and the input-referred noise printed beside it. The parameters are written to `params.json` in the bench's folder, and the definitions and the measurement problems met are in notes/model.md.

The eye heights use one definition, shared with the transistor lane (`model/eye.py`): the smallest sampled one minus the largest sampled zero, over the last 127 of the 255 PRBS7 bits, at the Clk rising edges. They are taken on out - outb and on the pad about its midpoint. Lane 0 of the 16 carries the front end's measured offset. The other 15 carry seeded offsets (2.7 mV sigma) and skews (10 ps sigma).

The loop also carries the detectors as they are drawn. The model bench drives both extracted detectors through the line's split and output buffers and measures, at the corner, the Middle lead at which each one stops taking the clk_b edge after Middle, the lag of its Middle pin behind the Middle edge that the line sweep times, and the largest Dhalf at which it still takes every Middle edge 2 UI apart. Each polarity's window is lifted by its lead plus its lag, and a detector that updates above its re-arm limit misses its next Middle edge. The line's delay is interpolated on monotone cubics, which follow its bend towards the floor within 2 ps (notes/model.md).

| Figure (model) | tt | ss | ff | Row |
|---|---|---|---|---|
| relock_ui, worst of 64 start phases | 0.009 | 0.052 | 0.009 | at most 0.15 |
| relock_worst_arrival_ui | 0.813 | 0.761 | 0.834 | |
| model_preamble_end_error_ui at that arrival | 0.010 | 0.066 | 0.009 | |
| decision lead of pd_rise, pd_fall (ps) | 39.8, 40.2 | 58.5, 58.7 | 36.9, 36.7 | |
| Middle pin lag of pd_rise, pd_fall (ps) | 20.9, 18.1 | 27.4, 23.8 | 18.2, 14.2 | |
| rearm_dhalf_ps (the line sweep's Dhalf) | 495.9 (none missed) | 423.9 | 495.9 (none missed) | |
| window_low_margin_ui, window_high_margin_ui | 0.407, 0.163 | 0.260, 0.104 | 0.492, 0.127 | at least 0.1 each (own rows) |
| loop_gain_max over the lock range (per edge) | 0.296 | 0.230 | 0.405 | at most 0.5 (own row) |
| loop_gain_short, loop_gain_long, at the range's ends (per edge) | 0.234, 0.122 | 0.162, 0.081 | 0.325, 0.129 | |
| eye_width_ui at an estimated 1e-12 | 0.78 | 0.78 | 0.78 | at least 0.45 (stretch) |
| assumed random jitter (ps rms), input noise (mV rms) | 2, 0.48 | 2, 0.38 | 2, 0.60 | |
| model_eye_height_mv, model_pad_eye_mv | 3600, 344.8 | 3420, 359.0 | 3780, 324.3 | |
| lanes of 16 locked, same word phase | 16, yes | 16, yes | 16, yes | 16, 1 (own rows) |
| training_word_clocks (logic around the model) | 180 | 180 | 180 | at most 2048 |

The figures come from the model bench of the CI run on commit 39136bc (`signoff run signoff/lane.toml` from `.ci/run`, extracted detector, schematic otherwise), where the line's middle buffers are sized for the detector's Middle pin (notes/attempts/window_1.md). That cut the Middle pin's lag by about half and the decision lead by 9 to 24 ps, which lowered each polarity's window by 24 to 53 ps: window_margin_long is met at every corner and park again lies far enough above the window's low end at ss for the 16 lanes to keep one word phase. Before it (CI run on commit f6ed8e5) the window's top passed the longest delay that keeps the pulse at ss (window_high_margin_ui -0.005), the word phase was lost at ss, and the worst arrivals were 0.744, 0.663 and 0.770 UI (notes/window.md). loop_gain_max samples the whole lock range because a range's end can sit on the floor, where the gain is zero. The model eye and bathtub plots were not redrawn from this run.

![model pad eye at tt](eye_model.png) ![bathtub at tt](bathtub.png)

## Logic

`lane_logic` (rtl/, SystemVerilog) holds both halves of the lane on clk_word (100 MHz) with the two gears on clk_byte (200 MHz), whose rising edges coincide with clk_word's. Every flop has an asynchronous active-low reset. The figures come from the logic testbench (`flows/logic_bench.py`, bench `logic`, cocotb 2.1 on Icarus 13) closed around the model at the parameters of the model bench's tt run (tests/logic/params_tt.json, generated from the run on commit 68acb4b): RTL simulation, no transistor corner. On commit 2fb735e (`signoff sim signoff/lane.toml logic`) it ran 56 cases with 0 failures (the twelve drift cases at 0.24 UI a burst, the clock enable, the late and missing master lock and the side comparator's window among them), 0 unknown outputs after reset and cold training in 180 word clocks (128 of settling, 36 of offset calibration, 16 of the training burst). The 50 cases before the clock enable passed at the ss and ff runs' parameters as well (notes/logic.md, Drift). On commit 68acb4b, around `Params.nominal()`, it ran 38 cases with 0 failures. `yosys read_slang; hierarchy -top lane_logic; proc; check -assert` passes.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| clk_word, clk_byte | in | 1 | | word and byte clocks from the dividers |
| rst_n | in | 1 | async | reset, active low |
| power_req, wake_req, sleep_req | in | 1 | clk_word | port requests, ORed with the CONTROL bits; wake and sleep reach both ends on one word clock |
| tx_data | in | 16 | clk_word | payload when CONTROL selects data |
| tx_byte, tx_en | out | 8, 1 | clk_byte | to tx_ser, bit 7 first on the line; data driver's enable aligned with the bytes, high while a burst is open |
| clk_en | out | 1 | clk_word | forwarded clock driver's enable, from the word clock that enters power-up to the one that enters off, fail included |
| rx_byte | in | 8 | clk_byte | from deser, bit 7 the earliest |
| lock_side | in | 1 | clk_word | side comparator, 0 when vctl is below vpark (long side of park), taken on the falling edge after a gated edge |
| side_en | out | 1 | clk_word | side comparator's clock gate enable, a flop on the rising edge, high for one word clock a burst |
| mdll_lock | in | 1 | async | master DLL's lock flag, through two flops; the park release waits for it |
| rx_en, term_en, cal_en, park, pdrst, mdll_rst | out | 1 | clk_word | front end, termination, pad to vref, park, detector reset, master DLL reset |
| ofs | out | 6 | clk_word | offset DAC code to rx_amp ofs0 to ofs5, two's complement |
| rx_data, rx_valid | out | 16, 1 | clk_word | received word (first bit in bit 15) and its valid |
| lock, done, error | out | 1 | clk_word | lock, cold training done, any ERRORS flag |
| bus_addr, bus_wdata, bus_we, bus_re | in | 4, 16, 1, 1 | clk_word | register bus |
| bus_rdata | out | 16 | clk_word | read data, the word clock after bus_re |

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0010 | bit 0 power (1 starts cold training, 0 turns the lane off), bit 1 sleep and bit 2 wake (write 1, read 0), bits 5:4 payload (0 tx_data, 1 PRBS7, 2 PRBS15), bit 6 PRBS checker mode (0 seeded from the first payload word, 1 against the transmitter's sequence from its start state) |
| 0x1 | STATUS | ro | 0x0088 with the master locked | bits 2:0 state (0 off, 1 power-up, 2 calibration, 3 training, 4 burst, 5 sleep, 6 wake, 7 fail), bit 3 the master DLL's lock flag through two flops, bit 4 done, bit 5 lock, bit 6 long side at the last burst, bits 11:7 word boundary position (0 to 17) |
| 0x2 | ERRORS | rw1c | 0 | sticky: bit 0 power-up time-out, 1 training time-out, 2 sleep time-out, 3 wake time-out, 4 burst time-out, 5 calibration failed, 6 alignment, 7 lock wait time-out |
| 0x3 | TRIM | rw | 0 | bits 5:0 offset code, set by calibration; a write drives ofs when no calibration runs |
| 0x4 | ALIGNMENT | ro | 0x0001 | bits 4:0 position, bits 15:8 word latency from training |
| 0x5 | PRBS_ERRORS | ro | 0 | bit errors of the current or last burst, saturating, cleared when a burst opens |
| 0x6 | LOCK_LIMIT | rw | 8 | lock drops when PRBS_ERRORS exceeds it |
| 0x7 | SETTLE | rw | 128 | word clocks of power-up settling before calibration |
| 0x8 | TIMEOUT_POWERUP | rw | 2048 | longest cold training, power request to done; then fail |
| 0x9 | TIMEOUT_TRAIN | rw | 64 | longest training burst before the framing word; then fail |
| 0xA | TIMEOUT_SLEEP | rw | 0 | longest sleep; past it the flag is set and the next wake trains again (0 disables) |
| 0xB | TIMEOUT_WAKE | rw | 32 | longest wake before a clean preamble, the lock wait left out; then back to sleep |
| 0xC | TIMEOUT_BURST | rw | 16 | longest time without lock in a burst; then back to sleep |
| 0xD | TRAIN_TIME | ro | 0 | word clocks of the last cold training |
| 0xE | TIMEOUT_LOCK | rw | 64 | longest wait for the master DLL's lock flag before a burst's release; then training fails and a wake returns to sleep |

Every burst opens with four words of static 0 and two of preamble (AAAA). The front end and termination are enabled on the word clock that loads the first 0, and park and the detector reset are released two word clocks (32 UI) later if the master DLL's lock flag, through two flops, is high. Otherwise the opening holds before the release, the transmitter sending static 0, and goes on three word-clock edges after the flag rises. Both halves share the sequencer in this block, so a port whose ends run their own copies must give the transmitting end the receiver's flag or wake only while STATUS bit 3 reads 1. The forwarded clock's driver stays enabled from power-up to power-off, in sleep and fail too, because the receiving end's clocks, registers and dividers and the shared master DLL run on it. In the testbench the static 0 reached the receiver at least 6 UI before the release, and the preamble at least 41 UI after it, at the nominal parameters and at the tt run's alike. A training burst follows the preamble with the framing word F628 and a 0 word, and align finds the boundary among positions 1 to 16. A warm burst reads the parity from the preamble's last byte with lock_side, and slips one position up (short side to long side) or down, or flags an alignment error. The side comparator is clocked for one edge a burst. side_en is high in the word clock before it, and the gate's latch, transparent while clk_word is low, passes the rising edge that ends that word clock. In a warm burst that edge opens the judgement's word clock (count = latency + 5) and in training the first word clock of the burst state, two after the frame is found. lock_side is taken on the falling edge half a word clock later, and the comparator must hold its output between gated edges, as sampler_core's latch does. Offset calibration is the shared successive approximation, six word clocks a bit. A search that ends at code -32 or 31 sets the calibration flag and training goes on with that code.

The PRBS checker counts into PRBS_ERRORS in one of two modes. Seeded (CONTROL bit 6 clear, the reset mode), it loads its state from the first payload word of each burst, so a word boundary that slipped by one bit counts nothing from the next burst on. Against the reference (bit 6 set), it restarts with the transmitter's generator when the burst opens and compares every payload word, the first included, with the word sent in its place. In the testbench a one-bit slip planted after lock set the alignment flag at the next preamble, and that burst counted at least 128 errors against the reference (PRBS7 and PRBS15) and 0 in the seeded mode (model, RTL).

![cold training trace](training_trace.png)

The trace was drawn from the testbench's cold_training case at `Params.nominal()` (model, RTL). On the working tree of branch logic that case writes the same trace at the nominal parameters and at the tt run's.

### Implementation

`make flow` (flows/logic_flow.py, bench `flow`) takes rtl/ through the stock OpenROAD flow in
$FLOW_HOME for sky130hd, with the design configuration flows/logic_flow.mk and the constraints
flows/logic.sdc: clk_word at 10 ns, clk_byte at 5 ns with coincident rising edges, 0.1 ns of
uncertainty, 2 ns of input and output delay on the word side and 1 ns on the byte ports, and a 5 %
derate (0.95 early, 1.05 late). Yosys reads the SystemVerilog with read_slang. The flow times and
repairs both corners at once: slow is sky130_fd_sc_hd__ss_n40C_1v60 and fast
sky130_fd_sc_hd__ff_100C_1v95, the Liberty corners that bound the specification's ss (1.71 V, -40 C)
and ff (1.89 V, 105 C). It runs on one thread so that every run places and routes alike. The script
reads the figures from the flow's own metrics (6_report.json and 5_2_route.json) and stops with an
error if one is missing or unreadable.

| Figure (flow, routed) | Value | Row |
|---|---|---|
| setup_slack_ns, worst of both corners | 0.064 | at least 0 |
| hold_slack_ns, worst of both corners | 0.114 | at least 0 |
| route_violations | 0 | 0 |
| standard cells, of which flops | 3630, 429 | |
| cell area, core area (um2) | 30,258, 70,150 | |

![routed logic](logic_layout.png)

The figures and the picture (`make plot-flow`) come from `make flow` on the sources of commit
add0b4f. Closing the slow corner took four changes to the RTL, each adding a register and a word clock of
latency where noted, and the logic bench passes all 34 cases after them. The PRBS checker's error count takes its mismatch, the
count of ones and the saturating sum in three word clocks (18.3 ns at the slow corner in one). The
offset search registers each word's count of ones before it votes, so a bit takes six word clocks
and cold training 180 (13.9 ns in one). align registers the framing match, counting the latency from
seven, and registers position's neighbours, whose shared adder sat on the judgement's path. One
timing exception stands in flows/logic.sdc: the path from align's position back through the word's
select to position, long_ref and slip_error has two word clocks, because position changes only on a
found frame in training and on the judgement in wake, never in successive word clocks.

With the clock enable, the lock wait and the side comparator's gate (commit b459e7d, whose RTL commit
2fb735e keeps), the flow bench (`signoff sim signoff/lane.toml flow`, three threads) gave a setup slack
of 0.110 ns, a hold slack of 0.121 ns and 0 violations, in 13.2 CPU minutes. The worst setup path is
still the PRBS checker's saturating sum at the slow corner, where the flow's report after global routing
read -0.18 ns. lock_side is taken by the one flop on the falling edge of clk_word, and its paths have
half a word clock. The table, the cell counts and the picture above were not redrawn from that run.

## Simulation cost

Benchmarks, not tests. The whole of CI is budgeted at 180 CPU minutes, so that a machine of two cores
finishes it inside CI's 120 minutes. Device evaluation sets the cost of every deck, so it follows the kit
devices and the time points. The master DLL, which the loop, wake and lane decks carry on the lane's
clocks, has 484 of the loop bench's 919 devices and about two thirds of its device load. The tolerances
of each bench were set from a comparison with a converged run of the same deck (notes/ci_cost.md).

The clean-clone run of commit 976aa47, with three lane runs of `make arrival-fine` beside it, took 42
minutes and 209 CPU minutes (12431 s user, 124 s system): the lane 38.4 CPU minutes (with the replays
that find its wrap, about 1.5 CPU minutes a corner), the loop 36.8, pdstep 21.8, mdll 19.3, flow 12.4,
the two circuit faults 10.7 and 10.3, dline 10.4 (the 1010 and PRBS7 runs), the model 10.1, offset 9.3,
wake 8.5, mdll_repark 7.9 and the new pump bench 2.6. Since then the wake bench runs at a 10 ps limit
(about 1.8 times its CPU) and the lane checks the long side with up to three short lane runs a corner.
The table below and its per-corner figures come from the quiet runs of commit 50ba855.

| Bench | Step limit | Options |
|---|---|---|
| loop | 20 ps | gear, chgtol 1e-16, trtol 14, reltol 2e-3 |
| wake | 10 ps | gear, reltol 2e-3 |
| mdll | 20 ps | gear, chgtol 1e-15, klu |
| mdll_repark | 100 ps | gear, chgtol 1e-15 |
| lane | 20 ps | klu, reltol 2e-3, rshunt 1e12 |
| pdstep | 5 ps | defaults |
| dline | 10 ps | defaults |

The whole of `.ci/run` on a fresh clone of commit 50ba855 with CI=true and an empty HOME took 36.3
minutes of wall time and 212 CPU minutes (12605 s user, 117 s system) on 8 cores with nothing else on
the machine, against 43.2 minutes and 255 CPU minutes for commit 4d89635 on the same quiet machine. The
specification check took 28.8 minutes and the three faults 5.8. It ended SIGNOFF OPEN for lane
(pd_decision and preamble_end_model open and on signoff/pending, faults 3 of 3) and SIGNOFF OPEN for pd
(rearm open), exit 0. Both the CPU minutes and the wall time are over the budget of 180 CPU minutes and
30 minutes. A second clean-clone run on 8 quiet cores, of commit 751f1e4 (documents and pending only after
50ba855), took 32.5 minutes and 200 CPU minutes with every figure the same, which shows the spread of
the CPU figure between quiet runs of one tree.

The same commit's `.ci/run` on a fresh clone held to two cores (`taskset -c 0,1 bash .ci/run`, CI=true,
empty HOME, nothing else on the machine) took 92.4 minutes of wall time and 181 CPU minutes (10783 s
user, 94 s system), inside the 110 minutes asked of a two-core machine. signoff ran two simulations at a
time there. The specification check took 82.4 minutes and the faults 8.0, every row's figure was the
same to the last digit as in the 8-core run, and both configurations ended SIGNOFF OPEN, exit 0. The
master-carrying decks cost less CPU time with two simulations at a time than with eight (the loop 32.0
CPU minutes against 49.2), so the 8-core run's 212 CPU minutes are the higher figure.

CPU minutes of each bench and corner in the 8-core run, costliest first, with the two-core run's total
for each bench beside it, from each process's own user and system time sampled every 2 s (processes of
under 2 s are not counted, so the columns sum to 207 of 212 and 177 of 181 minutes):

| Bench | tt | ss | ff | All corners | All corners, two cores |
|---|---|---|---|---|---|
| loop | 16.2 | 17.5 | 15.5 | 49.2 | 32.0 |
| lane (its model step 1.9 to 2.1, arrival step 1.7 to 2.2) | 12.3 | 11.6 | 11.6 | 35.5 | 37.5 |
| pdstep | 7.2 | 8.9 | 6.8 | 22.9 | 22.1 |
| mdll | 7.4 | 7.1 | 8.2 | 22.7 | 16.7 |
| flow (logic, OpenROAD) | | | | 12.6 | 12.3 |
| mdll_repark | 3.2 | 3.8 | 3.7 | 10.7 | 6.4 |
| offset (30 mismatch samples at tt) | 9.0 | | | 9.0 | 9.5 |
| fault line_mirror_width (dline at three corners) | | | | 8.7 | 7.8 |
| wake | 2.6 | 3.3 | 2.7 | 8.6 | 7.0 |
| dline | 2.6 | 2.6 | 2.5 | 7.6 | 8.8 |
| fault loop_capacitor_side (model at three corners) | | | | 7.3 | 6.0 |
| model | 2.1 | 2.1 | 2.2 | 6.3 | 5.7 |
| rxfront | 0.6 | 0.6 | 0.7 | 1.9 | 1.7 |
| rearm (signoff/pd.toml) | 0.4 | 0.4 | 0.4 | 1.1 | 1.0 |
| packages, tests, layout, logic bench, fault calibration_flag_one_end, signoff itself | | | | 2.4 | 2.0 |

In runs side by side at tt, trtol 14 took 0.68 of the loop deck's CPU time at chgtol 1e-16 alone, and
the master's start state cut its settling from 6 pieces of 20 ns to 3 or 4. The wake bench took 0.29 (20
ps and the default charge tolerance instead of 5 ps and chgtol 1e-16), mdll 0.56 and mdll_repark 0.51
(chgtol 1e-15 instead of 1e-16). The loop
bench still sets the wall time (17.5 minutes at ss), and the master DLL in its decks sets its cost.
pdstep's 83 to 108 runs of its 1 ps sweep at a 5 ps limit and the lane's own model and arrival steps
are the next largest. A 10 ps limit on pdstep and 20 ps on dline moved judged figures (notes/ci_cost.md)
and were not taken.

Figures of the four benches whose settings changed, before (CI run on commit 39136bc, the same benches
as commit 4d89635) and after (CI run on commit 50ba855):

| Row | tt before, after | ss before, after | ff before, after |
|---|---|---|---|
| static_offset (ps) | 11.2, 11.9 | 51.4, 16.4 | 19.4, 19.0 |
| wake_relock (ps) | 5.1, 3.2 | 17.4, 14.8 | 6.1, 6.0 |
| wake_settled (ps) | 3.90, 4.02 | 8.98, 8.30 | 5.87, 6.19 |
| wake_hold (updates) | 4, 4 | 4, 4 | 4, 4 |
| mdll_park (UI) | 0.0096, 0.0092 | 0.0158, 0.0164 | 0.0060, 0.0058 |
| mdll_starts, mdll_lock_flag | 4 and 1, 4 and 1 | 4 and 1, 4 and 1 | 4 and 1, 4 and 1 |
| mdll_window_short, mdll_window_long (UI) | 0.053 and 0.054, 0.052 and 0.057 | 0.073 and 0.070, 0.070 and 0.070 | 0.048 and 0.046, 0.043 and 0.040 |
| repark_error (mV) | 2.9, 2.8 | 2.6, 2.7 | 2.0, 2.0 |

Every row of the other benches read the same to the last digit printed as in the run of commit 39136bc,
except those of the model and lane benches, which changed with the model's pump deck at commit 4d89635
(Lane, above). static_offset at ss moved because the master no longer kicks vpark at the start of each
case: case 1 at ss, which drifted to 51.4 ps after such a start, reads 9.9 and 4.8 ps (notes/loop.md). The
wake figures moved with the same start (the tolerance alone moved them by 0.3 ps or less at tt). The
master DLL's lock window figures are the delay at one update, so they move by a step of the trajectory
(up to 0.006 UI) where the park error moves by 0.0006 UI or less.

The whole of `.ci/run` on a fresh clone of commit 39136bc with CI=true and an empty HOME took 115.7
minutes of wall time and 652 CPU minutes (38925 s user, 215 s system), with three lane runs of the
arrival sweep beside it, at nice 19 from its 40th minute, and one loop case for the last 15 minutes. The
specification check took 101.1 minutes and the three faults 11.6. It ended SIGNOFF FAIL for lane (42
of 48 items) only because phase_error, window_margin_long and lanes_same_word_phase were met and still
stood on signoff/pending, which the next commit corrected; static_offset, pd_decision and
preamble_end_model missed and stand on signoff/pending; faults 3 of 3; pd SIGNOFF OPEN (rearm); exit 1.

The whole of `.ci/run` on a fresh clone of commit f6ed8e5 with CI=true and an empty HOME took 130.9
minutes of wall time and 705 CPU minutes (42282 s user, 204 s system), with up to eight other
simulations beside it for its first 65 minutes (a transistor arrival sweep, the model, pdstep, loop and
lane runs of the window attempts). The specification check took 115.6 minutes and the three faults 12.0.
It ended SIGNOFF FAIL for lane (38 of 45 items): pdstep at tt and ss passed its 30-minute time-out, so
pd_coincidence and pd_decision gave no value there, and phase_error, static_offset, window_margin_long,
lanes_same_word_phase and preamble_end_model missed and stand on signoff/pending; faults 3 of 3. pd
ended SIGNOFF OPEN (rearm on signoff/pending); exit 1. The loop bench took 56 CPU minutes a corner, the
wake bench about 41 and mdll about 28 to 35, against about 40, 20 and 18 in the run of commit 0da3555,
so the shared machine ran each simulation about 1.4 to 1.7 times slower. pdstep now has 45 minutes.
The whole CI was not run again in that session.

The whole of `.ci/run` on a fresh clone of commit 0da3555 with CI=true and an empty HOME took 63.3
minutes of wall time and 412 CPU minutes (24572 s user, 143 s system), the specification check 55.3
minutes and the three faults 6.5, with the logic flow on three threads. It ended SIGNOFF FAIL for lane
(38 of 41 items): static_offset and pd_decision open and on signoff/pending, and mdll_window_short
missed at ss (0.104 UI against 0.1, where the run of commit 96915f9 read 0.095), faults 3 of 3; SIGNOFF
OPEN for pd (rearm open and on signoff/pending); exit 1. The loop bench (about 40 CPU minutes a corner)
sets its length. The master's flag window was narrowed afterwards (Phase detector, pump, pd_hold and
master DLL), and the whole CI was not run again on it.

The whole of `.ci/run` on a fresh clone of commit 96915f9 with CI=true and an empty HOME took 67.8
minutes of wall time and 450 CPU minutes (26885 s user, 130 s system) on an otherwise quiet machine, the
specification check 60.0 minutes and the three faults 6.2. It ended SIGNOFF OPEN for lane (36 of 39
items, static_offset, pd_decision and repark_error open and on signoff/pending, faults 3 of 3) and
SIGNOFF OPEN for pd (rearm open and on signoff/pending), exit 0. The loop bench (35 to 40 CPU minutes a
corner) and the master DLL's benches (about 18 and 8 CPU minutes a corner) set its length. A first run
of the same sources with other simulations beside it ended ERROR, because wake, loop and mdll at tt
and ff passed their wall-clock time-outs.

The whole of `.ci/run` on a fresh clone of commit edd2556 (park at 1.5 UI) with CI=true and an empty HOME
took 63.2 minutes of wall time and 357 CPU minutes (21418 s user, 131 s system), with two wake runs and a
lane run of the sweep sharing the machine for its first 45 minutes, the specification check at 55.8
minutes and the three faults at 6.2. The loop bench, which now carries the master DLL, took 35 to 40 CPU
minutes a corner and set the length with the wake bench. It ended SIGNOFF OPEN for lane (31 of 33
items, static_offset and pd_decision open and on signoff/pending, faults 3 of 3) and SIGNOFF PASS for pd,
exit 0. The lane took 2.18 CPU seconds a UI at tt in that run.

The whole of `.ci/run` on a fresh clone of commit 922b1e4 with CI=true and an empty HOME took 50.8
minutes of wall time and 273 CPU minutes (16284 s user, 115 s system) on an otherwise idle machine,
with signoff's specification check at 41.8 minutes and its three faults at 7.1. The logic flow runs
on one thread for about 35 minutes (detailed routing alone about 20), and is now the longest bench.
The run of commit 14e661b, before the flow, took 47.4 minutes and 250 CPU minutes with other runs
sharing the machine, and that of commit cab13b9, with the schematic detector and pdstep's 41 offsets a
corner (now 62 to 75), 35.9 minutes and 215 CPU minutes. The aim is 30 minutes and 180 CPU minutes.

## Five-corner sweep

### On the operating point at 1.5 UI

The lane, loop and master DLL benches were run once at sf_hot and fs_hot (sf and fs, 1.71 V, 105 C,
high R and C) on the sources of commit 22f0657 (`signoff sim flows/sweep.toml BENCH --corner C`,
schematic otherwise), four jobs at once. Their detector, however, was extracted from a layout built
before commit b2edbb5, with the narrower precharge, reset and output devices of that time, because the
working copy's build/layout had not been rebuilt. The skewed columns therefore show the tree's line,
master and park follower with the earlier detector, and they were not repeated on the present one. The
tt, ss and ff columns are the CI run of commit 96915f9. Misses are in bold.

| Figure | tt | ss | ff | sf_hot | fs_hot | Row |
|---|---|---|---|---|---|---|
| lane errorfree_bits of 255, bit_errors, cycle_slips | 255, 0, 0 | 255, 0, 0 | 255, 0, 0 | 255, 0, 0 | 255, 0, 0 | at least 127, 0, 0 |
| lane phase_error_ps | 17.3 | 31.0 | 30.9 | 18.8 | **50.4** | at most 50 |
| lane sampling_margin_ps, energy_pj_per_bit | 145, 20.7 | 144, 16.9 | 114, 25.3 | 139, 16.7 | 128, 17.1 | |
| lane master_delay_ui, master_lock_flag | 1.470, 1 | 1.463, 1 | 1.471, 1 | 1.478, 1 | 1.471, 1 | |
| loop static_offset_ps | 11.9 | **20.5** | **24.7** | 14.1 | **25.1** | at most 20 |
| loop static_rising_ps, static_falling_ps (mean of 8 cases) | -4.3, -8.9 | 8.1, 4.4 | -7.1, -14.8 | -4.1, -6.1 | -9.2, -20.5 | |
| loop clk_b_skew_ps (clk_b rising less clk falling) | -4.7 | 4.8 | -8.2 | -2.9 | -16.4 | |
| loop hold_updates, polarity_errors | 4, 0 | 4, 0 | 4, 0 | 4, 0 | 4, 0 | 4, 0 |
| mdll park error (UI), starts locked of 4, flag | 0.0099, 4, 1 | 0.0164, 4, 1 | 0.0068, 4, 1 | 0.0051, 4, 1 | 0.0031, 4, 1 | at most 0.03, 4, 1 |
| mdll window short, long (UI) | 0.072, 0.080 | 0.095, 0.071 | 0.057, 0.058 | 0.081, 0.078 | 0.085, 0.095 | at most 0.1 |
| mdll lock time (ns) | | | | 105 | 95 | |

The lane at fs_hot is error-free and its master settles with the flag high (it parked at 0.774 UI with
the flag low before the reference flop was mended), but its phase error is 0.4 ps over the row. Its
rising edges sit -50.4 ps and its falling edges -34.5 ps from clk's falling edge. The loop bench at
fs_hot puts both polarities early in every case (falling -15.3 to -25.1 ps), and clk_dist's clk_b rises
16.4 ps before clk falls there, which is most of it. With clk_dist's outputs matched (commit 0da3555,
notes/clk_dist.md) the loop at fs_hot reads 15.8 ps with clk_b_skew_ps 0.7 to 0.8 ps; the lane was not
rerun at the skewed corners on it. Both stay in signoff/pending (sweep_skewed).

### Earlier runs on the line parked at 1 UI

`make sweep` runs the lane and every block bench at the five corners of flows/sweep.toml: the three
locked corners and the skewed process corners sf_hot and fs_hot (sf and fs, 1.71 V, 105 C, high R
and C), with the extracted detector. It is not part of CI. The tt, ss and ff columns below are the
sign-off run of commit 14e661b, and the skewed columns come from `make sweep
SWEEP_CORNERS="sf_hot fs_hot"` on the sources of commit add0b4f, 45 minutes of wall time with three jobs at once on a busy machine.
The offset figure is the nominal sample only, without mismatch. Misses are in bold.

| Figure | tt | ss | ff | sf_hot | fs_hot | Row |
|---|---|---|---|---|---|---|
| lane errorfree_bits | 255 | 255 | 255 | 255 | **stopped** | at least 127 |
| lane phase_error_ps | 18.7 | 33.8 | 14.8 | 21.9 | **stopped** | at most 50 |
| lane sampling_margin_ps, energy_pj_per_bit | 212, 20.9 | 201, 17.2 | 221, 25.6 | 199, 17.0 | | |
| line range_ui | 1.58 | 1.29 | 1.56 | 1.26 | 1.29 | at least 1.25 |
| line pulse_width_ui, reversals | 0.88, 0 | 0.97, 0 | 0.90, 0 | 0.97, 0 | 0.95, 0 | at least 0.8, 0 |
| line rise_fall_ps | 5.3 | 6.2 | 8.4 | 8.4 | 3.0 | at most 12 |
| amp_duty_error_ps | 0.67 | 1.61 | 1.07 | 8.69 | 5.25 | at most 15 |
| pdstep step_error_pct | 7.72 | 7.52 | 8.29 | 5.93 | **51.3** | at most 10 |
| pdstep decision point (ps) | -21.5 | -33.5 | -20.5 | -41.5 | 2.5 | |
| pdstep decision_step_error_pct | **77.2** | **105.1** | **55.9** | **101.4** | **51.3** | at most 10 |
| loop static_offset_ps | 19.7 | **92.2** | **21.0** | **48.3** | **122.8** | at most 20 |
| wake phase at the preamble's end (ps) | 6.75 | 37.3 | 7.33 | 5.12 | 2.14 | at most 93.75 |
| wake first edges, latency 0 (ps) | 3.87 | 9.00 | 5.97 | 6.49 | **18.3** | at most 10 |
| wake hold updates | 4 | 4 | 4 | 4 | 4 | 4 |
| master DLL alone after 400 ns (UI) | 0.925 | 0.868 | 0.945 | 0.909 | 0.924 | 1 |
| offset after trim, nominal sample (mV) | | | | 0.54 | 1.76 | at most 12 |
| sampler resolve_time_ps | | | | 151 | 158 | |
| deserialiser capture setup, hold (ps) | | | | 164, 457 | 156, 460 | |

The lane stopped at fs_hot in its first step: the master DLL, locked alone for the corner's vpark,
showed no output edge after 40.6 ns (master1.log), so no PRBS was run. The master DLL bench at the
same corner settles at 0.924 UI, so the lane's shorter lock run is the likely cause, not checked.
At fs_hot the detector's decision point lies at +2.5 ps, inside the coincidence window, so
pd_coincidence misses there by the same slow regeneration as pd_decision. The first preamble edges
after a wake are 18.3 ps from their settled delay at fs_hot, against 10. None of these was mended.

## Arrival sweep

`make arrival-sweep` runs the transistor lane at arrivals 0.1 UI apart over the whole UI at tt, ss and
ff (the lane bench with LANE_ARRIVAL set) and collects its figures. Schematic blocks, extracted
detector, 255 PRBS7 bits a run, no low error rate proved.

### Around the transistors' wrap, commit 976aa47

`make arrival-fine SWEEP_CORNERS="tt ss" PAST_WRAP="-0.04 0.06 0.12"` on commit 976aa47 (outside CI,
three jobs at once, extracted detector): the lane at distances from its own replays' wrap. Every run
carried its 255 bits without error or slip. The other points of the fine sweep, and ff, were not run.

| Corner | wrap | arrival | above the wrap | phase_error_ps | loop_movement_ps | line_delay_ui | vctl at the end (V) |
|---|---|---|---|---|---|---|---|
| tt | 0.741 | 0.700 | -0.041 | 3.0 | 1.0 | 1.278 | 0.864 |
| tt | 0.741 | 0.803 | 0.062 | 49.7 | 0.5 | 2.130 | 0.295 |
| tt | 0.741 | 0.863 | 0.122 | 17.4 | 0.8 | 2.123 | 0.544 |
| ss | 0.814 | 0.774 | -0.040 | 48.2 | 3.8 | 1.222 | 0.968 |
| ss | 0.814 | 0.874 | 0.060 | 32.3 | 2.0 | 2.086 | 0.577 |
| ss | 0.814 | 0.934 | 0.120 | 40.5 | 0.3 | 2.053 | 0.703 |

At tt the lane locks at the window's top from about 0.06 UI above the replays' wrap, at the line's floor
(2.12 to 2.13 UI), where phase_error is largest just past the lane's own wrap (55.4 ps at 0.793 UI in
the run on commit d278ed2). At ss the short side reads 48 ps, near the row, from the receive path's
rise-fall split of about 47 ps (DR-28).

### On the circuits of commit 39136bc

The lane bench with LANE_ARRIVAL set, run outside CI on the circuits of commit 39136bc (the line's middle
buffers sized for the detector's pin), at all 30 arrivals
(`signoff sim signoff/lane.toml lane --corner C --out build/arrival/C.A`, three to eight at once, partly beside
the CI runs, so their CPU figures are not benchmarks; each lane costs about 25 CPU minutes). tt 0.05 to 0.25
and 0.45, ss 0.05 and 0.25, and ff 0.15, 0.35 and 0.55 UI ran later than the other 21, seven at once, on the
same circuits. The lane bench of the CI run adds the model's worst arrival at each corner (0.814, 0.759 and
0.833 UI in the CI run of commit 6f27621). Every run exits non-zero where preamble_end_model misses; no run
stopped without its figures.

The table is written by hand from each run's lane_figures.txt and command.log.

| Corner, arrival (UI) | arrival_ui | phase_error_ps | rising, falling (ps) | preamble_end_error_ui | model's, at the same arrival (UI) | line_delay_ui | errorfree_bits, bit_errors, cycle_slips | sampling_margin_ps |
|---|---|---|---|---|---|---|---|---|
| tt 0.05 | 0.053 | 11.6 | 6.3, -11.6 | 0.060 | 0.002 | 1.918 | 255, 0, 0 | 182 |
| tt 0.15 | 0.152 | 10.9 | 6.1, -10.9 | 0.077 | 0.002 | 1.819 | 255, 0, 0 | 199 |
| tt 0.25 | 0.251 | 9.4 | 5.4, -9.4 | 0.020 | 0.002 | 1.715 | 255, 0, 0 | 210 |
| tt 0.35 | 0.349 | 3.3 | -0.1, -3.3 | 0.014 | 0.002 | 1.624 | 255, 0, 0 | 227 |
| tt 0.45 | 0.449 | 3.1 | -0.9, -3.1 | 0.015 | 0.002 | 1.523 | 255, 0, 0 | 227 |
| tt 0.55 | 0.549 | 2.4 | 0.4, -2.4 | 0.026 | 0.002 | 1.424 | 255, 0, 0 | 226 |
| tt 0.65 | 0.649 | 1.7 | 1.7, -1.2 | 0.022 | 0.002 | 1.328 | 255, 0, 0 | 236 |
| tt 0.75 | 0.749 | 2.0 | 2.0, -0.5 | 0.039 | 0.002 | 1.227 | 255, 0, 0 | 238 |
| tt 0.85 | 0.849 | 24.7 | 1.0, -24.7 | 0.071 | 0.006 | 2.125 | 255, 0, 0 | 113 |
| tt 0.95 | 0.949 | 13.8 | 7.6, -13.8 | 0.052 | 0.001 | 2.029 | 255, 0, 0 | 163 |
| ss 0.05 | 0.050 | 39.1 | 39.1, -12.6 | 0.045 | 0.005 | 1.931 | 255, 0, 0 | 185 |
| ss 0.15 | 0.152 | 30.3 | 20.5, -30.3 | 0.023 | 0.004 | 1.826 | 255, 0, 0 | 116 |
| ss 0.25 | 0.247 | 26.7 | 26.7, -8.0 | 0.059 | 0.004 | 1.739 | 255, 0, 0 | 218 |
| ss 0.35 | 0.346 | 27.7 | 27.7, -5.8 | 0.012 | 0.004 | 1.640 | 255, 0, 0 | 218 |
| ss 0.45 | 0.446 | 28.7 | 28.7, -5.5 | 0.017 | 0.004 | 1.542 | 255, 0, 0 | 226 |
| ss 0.55 | 0.548 | 31.7 | 31.7, -2.6 | 0.012 | 0.004 | 1.445 | 255, 0, 0 | 224 |
| ss 0.65 | 0.648 | 33.4 | 33.4, -0.8 | 0.006 | 0.003 | 1.349 | 255, 0, 0 | 233 |
| ss 0.75 | 0.751 | 47.8 | 47.8, 0.8 | 0.034 | 0.003 | 1.245 | 255, 0, 0 | 216 |
| ss 0.85 | 0.853 | 47.8 | 9.4, -47.8 | 0.091 | 0.031 | 2.085 | 255, 0, 0 | 124 |
| ss 0.95 | 0.948 | 40.7 | 40.7, -12.5 | 0.087 | 0.007 | 2.035 | 255, 0, 0 | 172 |
| ff 0.05 | 0.049 | 12.9 | -12.9, -4.2 | 0.060 | 0.003 | 1.914 | 255, 0, 0 | 177 |
| ff 0.15 | 0.149 | 8.9 | -8.9, -1.1 | 0.034 | 0.003 | 1.813 | 255, 0, 0 | 204 |
| ff 0.25 | 0.249 | 6.3 | -6.3, 0.9 | 0.028 | 0.003 | 1.712 | 255, 0, 0 | 217 |
| ff 0.35 | 0.346 | 11.7 | -11.7, 9.1 | 0.006 | 0.003 | 1.619 | 255, 0, 0 | 217 |
| ff 0.45 | 0.446 | 10.0 | -8.6, 10.0 | 0.010 | 0.003 | 1.523 | 255, 0, 0 | 222 |
| ff 0.55 | 0.546 | 10.9 | -7.3, 10.9 | 0.005 | 0.003 | 1.422 | 255, 0, 0 | 219 |
| ff 0.65 | 0.646 | 12.4 | -6.4, 12.4 | 0.012 | 0.003 | 1.325 | 255, 0, 0 | 214 |
| ff 0.75 | 0.747 | 13.2 | -5.1, 13.2 | 0.021 | 0.003 | 1.227 | 255, 0, 0 | 219 |
| ff 0.85 | 0.849 | 38.2 | -38.2, -28.1 | 0.044 | 0.007 | 2.096 | 255, 0, 0 | 86 |
| ff 0.95 | 0.948 | 17.4 | -17.4, -7.8 | 0.048 | 0.002 | 2.018 | 255, 0, 0 | 138 |

No arrival misses phase_error at any of the three corners: the worst are the lane bench's own runs at the
model's worst arrivals (44.6, 48.7 and 47.7 ps in CI), and every arrival of the sweep reads less (at most
24.7 ps at tt 0.85, 47.8 ps at ss 0.75 and 0.85 and 38.2 ps at ff 0.85), so the model's worst arrival lies
within 0.1 UI of the worst that the sweep finds at each corner. All 30 lanes ran 255 of 255 bits error-free
with no slip. At ss 0.15 UI, where the lane of commit 0b315a2 lost five bits, it now runs error-free
(30.3 ps). The margin at ss is about 2 ps at 0.75 and 0.85 UI and at the model's worst (0.759 UI): 0.85 UI
locks at the window's top (2.085 UI) with its falling edges 47.8 ps early, and 0.75 and 0.759 UI lock on the
short side (1.245 and 1.235 UI) with their rising edges 47.8 and 48.7 ps late. preamble_end is met
everywhere (at most 0.091 UI). preamble_end_model misses at 14 of the 30 arrivals (each lane's preamble_end_model_difference_ui 0.030 to
0.079 UI): at those that lock near the window's top, and also at tt 0.05 and 0.15, ss 0.05 and 0.25 and
ff 0.15 UI, which lock at 1.7 to 1.9 UI. There the transistor loop overshoots its lock point by up to 0.15 UI and returns
slowly, where the model's loop barely overshoots (notes/model.md, Preamble end against the transistors).
Every lane that locked at 1.55 UI or below kept a sampling margin of 216 ps or more, and every one above 2 UI
between 69 and 172 ps, the CI run's lanes included (DR-28); tt 0.05, tt 0.15 and ss 0.05 (1.8 to 1.9 UI)
kept 182 to 199 ps, ss 0.15 116 ps.

### On the circuits of commit 0b315a2

Run once, outside CI, with the lane measurement of commit 7507e47 and without the model's prediction
step, at ss for all ten arrivals and at tt for the first four.

| Corner, arrival (UI) | arrival_ui | phase_error_ps | rising, falling (ps) | preamble_end_error_ui | line_delay_ui | errorfree_bits, bit_errors, cycle_slips | sampling_margin_ps |
|---|---|---|---|---|---|---|---|
| ss 0.05 | 0.049 | 38.8 | 38.8, -11.9 | 0.054 | 1.934 | 255, 0, 0 | 189 |
| ss 0.15 | 0.149 | 30.9 | 17.9, -30.9 | 0.024 | 1.821 | 6, 5, 5 | 103 |
| ss 0.25 | 0.245 | 33.0 | 33.0, -4.5 | 0.017 | 1.742 | 255, 0, 0 | 132 |
| ss 0.35 | 0.344 | 26.3 | 26.3, -7.6 | 0.013 | 1.638 | 255, 0, 0 | 224 |
| ss 0.45 | 0.445 | 28.1 | 28.1, -7.1 | 0.017 | 1.539 | 255, 0, 0 | 222 |
| ss 0.55 | 0.545 | 28.6 | 28.6, -4.9 | 0.008 | 1.443 | 255, 0, 0 | 223 |
| ss 0.65 | 0.647 | 31.1 | 31.1, -3.3 | 0.034 | 1.346 | 255, 0, 0 | 232 |
| ss 0.75 | 0.750 | 113.2 | -59.0, -113.2 | 0.061 | 2.078 | 255, 0, 0 | 68 |
| ss 0.85 | 0.847 | 50.6 | 5.1, -50.6 | 0.097 | 2.080 | 255, 0, 0 | 126 |
| ss 0.95 | 0.952 | 40.1 | 40.1, -12.9 | 0.093 | 2.037 | 255, 0, 0 | 171 |
| tt 0.05 | 0.049 | 11.6 | 5.7, -11.6 | 0.066 | 1.920 | 255, 0, 0 | 196 |
| tt 0.15 | 0.149 | 11.5 | 5.2, -11.5 | 0.087 | 1.816 | 255, 0, 0 | 206 |
| tt 0.25 | 0.249 | 10.0 | 4.7, -10.0 | 0.026 | 1.715 | 255, 0, 0 | 211 |
| tt 0.35 | 0.348 | 3.7 | -2.0, -3.7 | 0.016 | 1.622 | 255, 0, 0 | 223 |

At ss the worst arrival is 0.75 UI, where the lane locks at 2.08 UI, at the window's top, and misses
phase_error by 63 ps. The model of commit 7507e47 finds its worst ss arrival at 0.663 UI, 0.087 UI
from the sweep's, where the model of commit 0b315a2 found 0.882 UI. At 0.15 UI the lane ended its
preamble within 0.024 UI and then lost five bits early in the PRBS (the first 64 bits' worse polarity
at 158 ps) before it settled, which the lane measurement now reports with its figures instead of
stopping. The lane bench of the same tree at the model's worst tt arrival (0.744 UI) read phase_error
78.4 ps with the line at 2.136 UI (signoff/pending), so tt misses too, at an arrival past the four
that the sweep ran. Every lane that locked below 1.65 UI kept a sampling margin of 220 ps or more,
and every one above 1.8 UI less than 200 ps (DR-28).

## Crossed corners

### On the operating point at 1.5 UI

The dline bench was run at all six crossings on the sources of commit c4d161a, with ss_hot and ff_cold at
the master's park on the lane's clock path, and misses line_range at ss_hot and line_pulse at ff_cold
(Delay line).
The master DLL's bench was run once at each crossing on the sources of commit 22f0657 (`signoff sim
flows/crossed.toml mdll --corner C`, schematic, the detector included). It locks from all four starts with the flag high at
every crossing, but its lock window reaches 0.125 and 0.120 UI at ss_hot and 0.115 UI (short side) at
ss_rc_low, against the 0.1 UI that the own rows ask at tt, ss and ff.

| mdll figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Row at tt, ss, ff |
|---|---|---|---|---|---|---|---|
| park error (UI) | 0.0178 | 0.0137 | 0.0082 | 0.0146 | 0.0168 | 0.0081 | at most 0.03 |
| starts locked of 4, lock flag | 4, 1 | 4, 1 | 4, 1 | 4, 1 | 4, 1 | 4, 1 | 4, 1 |
| window short, long (UI) | **0.125**, **0.120** | 0.082, 0.073 | 0.066, 0.078 | 0.090, 0.091 | **0.115**, 0.089 | 0.073, 0.075 | at most 0.1 |
| lock time (ns) | 115 | 75 | 55 | 95 | 75 | 65 | |
| vpark (V) | 0.835 | 0.743 | 0.802 | 0.812 | 0.894 | 0.730 | |

The model bench (the detectors' window as they decide it) was run at ss_hot and ff_cold, and at the
skewed corners sf_hot and fs_hot of flows/sweep.toml, on the circuits of commit 39136bc (`signoff sim
flows/crossed.toml model --corner C`, likewise flows/sweep.toml), with the dline bench at ss_hot. The
other four crossings were not run on these circuits.

| Figure (model, extracted detector) | ss_hot | ff_cold | sf_hot | fs_hot | Row at tt, ss, ff |
|---|---|---|---|---|---|
| window_low_margin_ui, window_high_margin_ui | 0.198, 0.147 | 0.555, **0.087** | 0.350, 0.210 | 0.267, 0.159 | at least 0.1 each |
| decision lead, pd_rise / pd_fall (ps) | 49.4 / 49.4 | 42.0 / 42.4 | 63.4 / 63.4 | 17.9 / 17.3 | |
| Middle pin lag, pd_rise / pd_fall (ps) | 20.7 / 17.7 | 16.2 / 13.5 | 23.6 / 20.6 | 19.8 / 14.9 | |
| relock_ui, its worst arrival | 0.025, 0.779 | 0.014, 0.832 | 0.017, 0.779 | 0.016, 0.844 | at most 0.15 |
| loop_gain_max | 0.199 | 0.485 | 0.214 | 0.236 | at most 0.5 |
| lanes_locked, lanes_same_word_phase | 16, 1 | 16, 1 | 16, 1 | 16, 1 | 16, 1 |

At ff_cold the window's top keeps 0.087 UI below the longest delay that keeps the pulse, 0.013 UI short of
the row at tt, ss and ff. At ss_hot bench dline read line_reach_short 0.098 UI (0.135 UI or more at every
crossing before the middle buffers changed), line_reach_long 0.245, line_range 1.343 and line_pulse
0.921 UI: the stronger buffer speeds the bench's lightly loaded Middle, which takes from the short end.
At fs_hot the detectors decide only 17 to 18 ps before coincidence, inside the ±20 ps over which
pd_coincidence judges the step; pdstep was not rerun there on these circuits.

The other blocks were not rerun at the crossings on this line and master. Their figures below are of
the line parked at 1 UI.

### Earlier runs on the line parked at 1 UI

The crossings that the specification's ranges allow were run once outside CI on each block's shortest
bench (`make crossed`, flows/crossed.toml), schematic, with the first-cut detector before it was drawn and resized. Corners: ss_hot (ss, 1.71 V, 105 C, high R and C),
ff_hot_low (ff, 1.71 V, 105 C, low R and C), ff_cold (ff, 1.89 V, -40 C, low R and C), tt_rc_high (tt,
1.8 V, 25 C, high R and C), ss_rc_low (ss, 1.71 V, -40 C, low R and C), ff_rc_high (ff, 1.89 V, 105 C,
high R and C). The tx rows and the rxfront ss_hot column come from earlier runs, and the rxfront ff_hot_low and ff_cold columns from reruns with the ESD diodes' rs_int at zero (2.0 and 2.4 CPU minutes). The loop bench ran at a
20 ps step limit with reltol 2e-3. A row or target, where there is one, is given after the figure's name.

| Bench, figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|
| tx, tspc_toggle_ok and tx_bits_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| tx, pull-up and pull-down (ohm) | 59.3, 61.0 | 45.9, 47.5 | 41.4, 40.9 | 55.1, 55.1 | 44.0, 42.6 | 56.5, 57.8 |
| tx, drv_mismatch_pct | 2.85 | 3.31 | 1.41 | 0.03 | 3.25 | 2.27 |
| rxfront, amp_duty_error_ps, at most 15 | 12.6 | 2.34 | 5.59 | 2.82 | 7.71 | 1.34 |
| rxfront, clk_duty_error_ps | 24.0 | 16.49 | 22.44 | 23.30 | 33.75 | 19.01 |
| rxfront, dac_step_mv, under 3 | 2.36 | 2.55 | 2.08 | 2.10 | 1.95 | 2.45 |
| rxfront, dac_range_pos_mv, at least 60 | 72.1 | 78.5 | 64.1 | 64.5 | 60.1 | 75.3 |
| rxfront, dac_range_neg_mv, at least 60 | 76.9 | 82.4 | 66.9 | 67.7 | 62.9 | 78.8 |
| rxfront, vref_ripple_mv, under 1 | 2.1 | 2.25 | 2.25 | 2.22 | 1.94 | 2.37 |
| rxfront, amp_startup_ns | 14.0 | 11.37 | 8.82 | 12.66 | 11.41 | 12.64 |
| dline, range_ui, at least 1.25 | 0.923 | 1.425 | 1.404 | 1.584 | 1.292 | 1.561 |
| dline, reversals, 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dline, pulse_width_ui, at least 0.8 | 0.991 | 0.937 | 0.549 | 0.882 | 0.977 | 0.893 |
| dline, rise_fall_ps, at most 12 | 5.73 | 6.12 | 12.27 | 5.34 | 6.15 | 8.30 |
| dline, reach_low_ui, 0.4 or less | 0.879 | 0.635 | 0.500 | 0.657 | 0.849 | 0.550 |
| dline, reach_high_ui, 1.6 or more | 1.802 | 2.060 | 1.904 | 2.240 | 2.141 | 2.111 |
| dline, dhalf_park_ui | 0.490 | 0.520 | 0.531 | 0.514 | 0.492 | 0.530 |
| dline, loop_gain_1ui | 0.129 | 0.268 | 0.571 | 0.326 | 0.207 | 0.297 |
| dline, loop_gain_1p5ui | 0.200 | 0.345 | 0.628 | 0.407 | 0.334 | 0.424 |
| pdstep, step_error_pct, at most 10 | 39.4 | 36.1 | 20.9 | 26.9 | 5.54 | 20.8 |
| pdstep, decision point, Middle against clk_b (ps) | -12.5 | -17.5 | -19.5 | -18.5 | before -20 | -13.5 |
| mdll, mdll_delay_ui | 0.942 | 0.936 | 0.944 | 0.924 | 0.932 | 0.951 |
| mdll, lock_time_ns | no lock | no lock | no lock | no lock | no lock | 311 |
| sampler, resolve_time_ps, under 200 | 183.4 | 133.5 | 102.7 | 139.1 | 168.8 | 118.7 |
| sampler, sampler_ok and cmp_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| deser, deser_ok and latency_bits | 1, 8 | 1, 8 | 1, 8 | 1, 8 | 1, 8 | 1, 8 |
| deser, capture_setup_ps | 185.8 | 137.6 | 116.8 | 146.2 | 185.5 | 121.7 |
| deser, capture_hold_ps | 434.3 | 480.3 | 505.2 | 475.3 | 430.1 | 496.7 |
| loop, static_offset_ps, at most 20 | 214.2 | 81.7 | 14.2 | 86.9 | 196.3 | 36.6 |
| loop, static_rising_ps | 57.4 | 7.9 | 1.4 | 9.4 | 60.2 | 0.6 |
| loop, static_falling_ps | 49.2 | 3.7 | 2.1 | 6.4 | 54.9 | -2.5 |
| loop, phase_end_worst_ps | 209.3 | 79.3 | 14.4 | 85.5 | 192.6 | 37.0 |
| loop, hold_updates, 4 | 4 | 4 | 4 | 4 | 4 | 4 |

The driver's impedance follows res_high_po and reaches 59 to 61 ohm at ss_hot and 41 ohm at ff_cold,
outside the 50 ohm target by up to 20 %, while its pull-up and pull-down stay matched within 3.3 %.

The line misses range_ui at ss_hot and pulse_width_ui and rise_fall_ps at ff_cold. Its floor gives 1.80
times the park delay at ss_hot and 2.40 times at ff_cold, against 2.06 to 2.24 at the other crossings, so
the long end falls short at ss_hot and passes the pulse limit at ff_cold. reach_low_ui misses 0.4 UI at
every crossing, as at tt, ss and ff, and the loop misses static_offset_ps at every crossing but ff_cold,
the one corner whose line reaches 0.500 UI. step_error_pct misses at five crossings on the late up step
just before the decision. At ss_rc_low the decision lies outside the sweep, so its 5.54 % does not test
that region. The master DLL settles 0.049 to 0.077 UI short of 1 UI and its bench reports no lock except
at ff_rc_high. rxfront first gave no figure at ff_hot_low (signoff's 30 minute time-out) or ff_cold
(stopped at 25 CPU minutes), both in the 36 ns transient, with the kit's default series resistance in the
ESD diodes (see Offset calibration). With rs_int at zero both finished in about 2 CPU minutes. The
sampler, the deserialiser and amp_duty_error_ps met their bars at every crossing. vref ripple stays over
its 1 mV target everywhere, and the DAC range keeps its 60 mV at every crossing. None of the misses
is fixed. The figures of each block are in notes/dline.md, notes/loop.md, notes/rxfront.md and
notes/sampler.md.
