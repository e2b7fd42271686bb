# flodly datasheet

flodly carries one data bit of a 16-bit die-to-die port at 1.6 Gb/s NRZ (UI 625 ps) with a full-rate
1.6 GHz forwarded clock, in SKY130 at 1.8 V. Every figure below comes from the schematic: hand-written
SPICE with junction areas and estimated wire loads, simulated in ngspice 45 with the PDK's combined
models. No block is drawn yet, so no figure comes from an extracted layout. The model is not built yet.
The corners are tt (1.8 V, 25 C), ss (1.71 V, -40 C, high R and C) and ff (1.89 V, 105 C, low R and C).

## Lane

The lane bench (`flows/lane.tcl`, bench `lane`) first locks the master DLL alone for the corner's vpark,
then simulates the whole transistor lane with the channel and both aggressors, and compares the
deserialised bytes with those sent. The figures below come from its decks run to completion by ngspice
in this session. The offset code is zero in every run, since the calibration logic does not exist yet.
Each run compares 255 PRBS7 bits, which proves no low error rate.

| Figure | tt | ss | ff | tt, split supplies |
|---|---|---|---|---|
| errorfree_bits | 255 | 127 | 255 | 255 |
| bit errors in the 255 bits | 0 | 1 | 0 | 0 |
| phase_error_ps (last 127 bits) | 108.6 | 97.8 | 83.0 | 117.8 |
| rising and falling means (ps) | 45.1, 108.6 | 0.9, 97.8 | 29.2, 83.0 | 50.2, 117.8 |
| worse polarity, first and last 64 bits (ps) | 92.7, 115.5 | 168.1, 142.0 | 69.3, 90.2 | 102.5, 123.8 |
| clk_b_skew_ps | 11.1 | 26.5 | 4.5 | 13.5 |
| clk_pad_period_ps | 625.0 | 625.0 | 625.0 | 625.0 |
| energy_pj_per_bit | 20.2 | 16.6 | 24.8 | 19.6 |
| energy of transmitter, receiver (pJ/bit) | 5.5, 12.7 | 4.7, 10.3 | 6.7, 15.6 | 6.7, 10.9 |
| energy of the whole clock path, transmitter and receiver side (pJ/bit) | 12.2, 20.1 | 10.0, 16.2 | 15.1, 24.5 | 14.2, 17.5 |
| vpark from the master DLL (V) | 0.863 | 0.957 | 0.761 | 0.880 |
| ngspice analysis time (s a simulated UI) | 10.2 | 10.9 | 10.4 | 10.4 |

The split-supply run puts the transmitter's die at 1.89 V and the receiver's at 1.71 V (`make
lane-split`). energy_pj_per_bit counts the transmitter and receiver whole and one sixteenth of the clock
path, from the four supplies over the last 127 bits. Power that the bench's byte and clock sources put
into the serialiser's inputs is not counted.

![lane trace at tt](lane_tt_trace.png)

At ss the 128th PRBS bit is wrong, with the falling transitions 142 to 168 ps late, so errorfree_bits
meets its row with no margin there. The loop locks within about 20 UI of the preamble and holds every
bit at tt and ff, but it settles with the data's
transitions late against the Clk falling edge, by about 45 ps for rising and 109 ps for falling
transitions at tt. The 64 ps split between the polarities comes from the duty error of the data copy of
rx_amp (27.6 ps in its own bench) and of the line, and the common 77 ps is the detector and pump's
static offset (unequal up and down steering times in cp, and the detector's decision point at -18.5 ps)
with the clk_b skew. The phase_error row stays open on these figures.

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
| rx_amp | in vref en ofs0 to ofs5 (two's complement, ofs5 the sign) out outb |
| clk_dist | clk_p clk_n clk clk_b |
| dl_stage | in out vn vp |
| dl_bias | vctl en vn vp icp (icp sinks the pump's current) |
| dline | in vctl en out outb data datab middle middleb icp |
| pd | clk_b data middle rst up dn |
| cp | up_r dn_r up_f dn_f icp park vpark vctl |
| sampler | inp inn clk q |
| deser | din clk rst byte0 to byte7 clk_byte clk_word (byte7 the earliest bit) |
| master_dll | clk clk_b rst vpark |
| tx_lane | byte0 to byte7, clk, clk_fwd, rst, en, pad, clk_pad, clk_byte, clk_word, then vdd, vdd_clk, vss |
| rx_lane | pad, clk_pad, rst, park, pdrst, mdll_rst, en, term_en, cal_en, ofs0 to ofs5, byte0 to byte7, clk_byte, clk_word, lock_side, then vdd, vdd_clk, vss |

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
across corners. clk_drv copies the flop's output stage, with no flop in the clock path.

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

Bench `rxfront` (bench/rxfront.sp), with the transmitter source at 1.8 V at every corner.

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| termination (term_ohm) | 49.9 | 55.1 | 45.0 | 50 |
| termination midpoint (term_mid_v) | 0.898 | 0.848 | 0.956 | vdd/2 |
| vref against the midpoint (vref_error_mv) | 1.03 | 2.59 | 5.95 | 2 |
| vref ripple (vref_ripple_mv) | 0.94 | 0.84 | 1.09 | under 1 |
| rx_amp delay, data copy (amp_delay_ps) | 336 | 406 | 290 | |
| rx_amp duty error, data copy (amp_duty_error_ps) | 27.6 | 57.7 | 30.5 | under 15 |
| clk_b against the Clk falling edge (clk_skew_ps) | 15.8 | 31.5 | 9.5 | under 10 |
| clock duty error after clk_dist (clk_duty_error_ps) | 1.2 | 0.4 | 10.9 | |
| offset DAC step at the pad (dac_step_mv) | 2.80 | 2.66 | 3.43 | under 3 |
| offset DAC range at the pad, positive and negative (mV) | 80.6, 96.1 | 66.1, 101.3 | 102.2, 114.0 | at least 60 |

rx_term has four 372 ohm res_high_po units an arm behind 7 ohm switches at the rail ends, ESD diodes
and a calibration switch to vref. vref_gen filters the clock pad in two RC sections (21 kohm with
0.29 pF, then 5 kohm with 5 pF), so vref is the clock pad's own mean and follows the midpoint that the
two dies' supplies really give. The 5 pF swallows the kickback of both amplifiers' input pairs. Note
that the filter's time constant is about 25 ns, so the lane bench starts vref near the clock pad's mean
by an initial condition, and the ff figure above is the bench's unsettled start. rx_amp is an nfet
pair against vref with 1.2 kohm loads, a resistor-loaded gain stage and a converter to complementary
CMOS outputs. Its offset DAC steers 64 units of 1.8 uA between the first-stage loads, and a positive
code raises the pad threshold. clk_dist is three stages of cross-coupled inverter pairs carrying the
clock load of 16 lanes. The duty error of rx_amp and the clk_b skew at tt and ss are open.

## Delay line

Bench `dline` (bench/dline.sp), 91 control voltages from 0 to vdd.

| Figure | tt | ss | ff | Specification |
|---|---|---|---|---|
| range_ui | 3.36 | 6.53 | 1.86 | at least 1.25 |
| reversals | 0 | 0 | 0 | 0 |
| pulse_width_ui, worst over the sweep | 0 | 0 | 0 | at least 0.8 |
| shortest and longest delay (UI) | 0.45, 3.80 | 0.58, 7.11 | 0.37, 2.23 | |
| longest delay that keeps a single-UI pulse of 0.8 UI (UI) | 1.49 | 1.71 | 1.45 | |
| vctl for 1 UI (vctl_1ui, V) | 0.855 | 0.948 | 0.755 | |
| middle to data at 1 UI (dhalf_ui) | 0.470 | 0.453 | 0.497 | about 0.5 |
| kdl at 1 UI (ns/V) | 3.00 | 2.91 | 2.88 | |

The line is a true and a complement chain of five starved inverters each, so every output and its
complement leave identical small inverters. The middle tap follows the second stage. dl_bias sinks the
pump current from icp through one finger of the starver's nfet, so I_cp is a third of a stage's current
(about 27 uA at park, tt). The pulse is lost once a stage's delay passes 150 to 190 ps, which limits the
usable range to about 0.45 to 1.49 UI at tt. This is the open item behind line_pulse.

## Phase detector, pump and master DLL

Benches `pdstep` (bench/pdstep.sp) and `mdll` (bench/master_dll.sp).

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| step_error_pct, middle against clk_b over -20 to +20 ps | 25.2 | 1.43 | 19.0 | at most 10 (extracted) |
| cut_cycle_step_mv, reset and park released 1 UI and 8 UI before data | 0.91 | 1.20 | 1.65 | |
| replica delay after 396 ns (mdll_delay_ui) | 0.937 | 0.928 | 0.945 | 1 |
| vpark_v | 0.861 | 0.959 | 0.760 | |

The detector follows the three-input circuit of "A phase detector for burst-mode data recovery"
(Circuit description): a middle edge arms iEdge, then clk_b raises up and data raises dn, and both high
resets it, so the pulses coincide in lock. M1 and M2 give rUp hysteresis, M3 and M4 match the down
branch, and rst clears the state. Its decision point sits at about -18.5 ps (tt) and -13.5 ps (ff),
and up pulses start late within a few picoseconds of it, which is the error above 10 %. At ss the
decision lies outside the sweep, so the 1.43 % is no pass. The pump mirrors I_cp 1:1 onto a 520 fF
cap_mim_m3_1, with make-before-break steering. The master DLL settles 0.055 to 0.072 UI short of 1 UI.

## Sampler and deserialiser

Benches `sampler` (bench/sampler.sp) and `deser` (bench/deser.sp).

| Figure | tt | ss | ff | Target |
|---|---|---|---|---|
| resolve_time_ps, worse of rising and falling | 131.9 | 161.3 | 113.3 | under 200 |
| sampler_ok, 46 PRBS7 bits | 1 | 1 | 1 | 1 |
| cmp_ok, 20 mV at 0.9 V common mode, 100 MHz | 1 | 1 | 1 | 1 |
| deser_ok, 10 bytes | 1 | 1 | 1 | 1 |
| capture setup and hold margin (ps) | 139 / 482 | 177 / 438 | 116 / 503 | |

The deserialiser captures on the rising edge of clk_byte, about 250 ps after a shift edge at tt, and
its bytes hold for the whole 5 ns. byte7 is the earliest bit. rst must be held for eight clk rising
edges. The side comparator resolves 20 mV from 0.65 to 1.2 V of common mode at every corner, but not
at 0.6 V at ss.

## Logic

`lane_logic` (rtl/, SystemVerilog) holds both halves of the lane on clk_word (100 MHz) with the two gears on clk_byte (200 MHz), whose rising edges coincide with clk_word's. Every flop has an asynchronous active-low reset. The figures come from the logic testbench (`flows/logic_bench.py`, bench `logic`, cocotb 2.1 on Icarus 13) closed around the model at `Params.nominal()`: RTL simulation, no transistor corner. 34 cases, 0 failures, 0 unknown outputs after reset, cold training in 174 word clocks (128 of settling, 30 of offset calibration, 16 of the training burst). `yosys read_slang; hierarchy -top lane_logic; proc; check -assert` passes.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| clk_word, clk_byte | in | 1 | | word and byte clocks from the dividers |
| rst_n | in | 1 | async | reset, active low |
| power_req, wake_req, sleep_req | in | 1 | clk_word | port requests, ORed with the CONTROL bits; wake and sleep reach both ends on one word clock |
| tx_data | in | 16 | clk_word | payload when CONTROL selects data |
| tx_byte, tx_en | out | 8, 1 | clk_byte | to tx_ser, bit 7 first on the line; driver enable aligned with the bytes |
| rx_byte | in | 8 | clk_byte | from deser, bit 7 the earliest |
| lock_side | in | 1 | clk_word | side comparator, 0 when vctl is below vpark (long side of park) |
| rx_en, term_en, cal_en, park, pdrst, mdll_rst | out | 1 | clk_word | front end, termination, pad to vref, park, detector reset, master DLL reset |
| ofs | out | 6 | clk_word | offset DAC code to rx_amp ofs0 to ofs5, two's complement |
| rx_data, rx_valid | out | 16, 1 | clk_word | received word (first bit in bit 15) and its valid |
| lock, done, error | out | 1 | clk_word | lock, cold training done, any ERRORS flag |
| bus_addr, bus_wdata, bus_we, bus_re | in | 4, 16, 1, 1 | clk_word | register bus |
| bus_rdata | out | 16 | clk_word | read data, the word clock after bus_re |

| Address | Register | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | rw | 0x0010 | bit 0 power (1 starts cold training, 0 turns the lane off), bit 1 sleep and bit 2 wake (write 1, read 0), bits 5:4 payload (0 tx_data, 1 PRBS7, 2 PRBS15) |
| 0x1 | STATUS | ro | 0x0080 | bits 2:0 state (0 off, 1 power-up, 2 calibration, 3 training, 4 burst, 5 sleep, 6 wake, 7 fail), bit 4 done, bit 5 lock, bit 6 long side at the last burst, bits 11:7 word boundary position (0 to 17) |
| 0x2 | ERRORS | rw1c | 0 | sticky: bit 0 power-up time-out, 1 training time-out, 2 sleep time-out, 3 wake time-out, 4 burst time-out, 5 calibration failed, 6 alignment |
| 0x3 | TRIM | rw | 0 | bits 5:0 offset code, set by calibration; a write drives ofs when no calibration runs |
| 0x4 | ALIGNMENT | ro | 0x0001 | bits 4:0 position, bits 15:8 word latency from training |
| 0x5 | PRBS_ERRORS | ro | 0 | bit errors of the current or last burst, saturating, cleared when a burst opens |
| 0x6 | LOCK_LIMIT | rw | 8 | lock drops when PRBS_ERRORS exceeds it |
| 0x7 | SETTLE | rw | 128 | word clocks of power-up settling before calibration |
| 0x8 | TIMEOUT_POWERUP | rw | 2048 | longest cold training, power request to done; then fail |
| 0x9 | TIMEOUT_TRAIN | rw | 64 | longest training burst before the framing word; then fail |
| 0xA | TIMEOUT_SLEEP | rw | 0 | longest sleep; past it the flag is set and the next wake trains again (0 disables) |
| 0xB | TIMEOUT_WAKE | rw | 32 | longest wake before a clean preamble; then back to sleep |
| 0xC | TIMEOUT_BURST | rw | 16 | longest time without lock in a burst; then back to sleep |
| 0xD | TRAIN_TIME | ro | 0 | word clocks of the last cold training |

Every burst opens with four words of static 0 and two of preamble (AAAA). The front end and termination are enabled on the word clock that loads the first 0, and park and the detector reset are released two word clocks (32 UI) later. In the testbench the static 0 reached the receiver at least 7 UI before the release, and the preamble at least 40 UI after it. A training burst follows the preamble with the framing word F628 and a 0 word, and align finds the boundary among positions 1 to 16. A warm burst reads the parity from the preamble's last byte with lock_side, and slips one position up (short side to long side) or down, or flags an alignment error. Offset calibration is the shared successive approximation, five word clocks a bit. A search that ends at code -32 or 31 sets the calibration flag and training goes on with that code.

![cold training trace](training_trace.png)

The trace comes from the testbench's nominal cold_training case (model, RTL).
