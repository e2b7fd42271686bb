# Sampler and deserialiser

## Design

The sampler is a StrongARM latch on an lvt input pair, followed by a NAND set-reset latch and an output inverter. It evaluates on the rising edge of clk and precharges while clk is low, and q holds the decision until the next rising edge. With full-swing inputs from the line it acts as a retiming flop.

Each input passes through two small inverters before the latch. The first is a copy of the phase detector's first data inverter with the same load, so out and outb load the line exactly as data and datab do. The buffers keep the latch's precharge kickback off the line's outputs. The latch itself is the subcircuit sampler_core, and a second instance of it on clk_word compares vctl (inp) with vpark (inn), so lock_side is high when vctl is above vpark. The side comparator has no buffers because its inputs are analog levels.

The deserialiser shifts din through eight tspc_dff on the rising edge of clk, and eight more tspc_dff capture the shift register on the rising edge of clk_byte. The dividers are described under Deserialiser dividers. The capture edge comes about 250 ps (tt) after the shift edge, which is after the shift data have settled and long before they change again.

## Interface

| Item | Value |
|---|---|
| sampler clk to q, full-swing input | 132 ps tt, 161 ps ss, 113 ps ff (resolve_time_ps) |
| sampler input capacitance, inp or inn | one 1/0.5 um inverter, the same as the detector's data input |
| sampler sampling instant | 25 to 35 ps after the clk rising 50 % point |
| sampler setup and hold, clk to q pushed out by under 10 % | setup -10 ps and hold 40 ps against the clk rising 50 % point (data may settle up to 10 ps after it) |
| load on clk, sampler and deserialiser | about 110 fF (tt) |
| supply power, sampler and deserialiser | 0.92 mW at tt, clock load excluded |
| byte order | byte7 is the earliest bit received, byte0 the latest |
| latency | byte7's bit is sampled 8 clk rising edges before the last shift edge ahead of its capture |
| byte outputs | change one tspc clock-to-q after the clk_byte rising edge and hold for the whole 5 ns period, so the logic takes them on the next rising edge of clk_byte |
| rst | active high, must stay high for at least 4 clk rising edges, after which clk_byte and clk_word stay low until it falls |
| divider phase | clk_byte and clk_word first rise after the 4th clk rising edge from the fall of rst, then clk_byte every 8 and clk_word every 16 edges; clk_word rises with every second clk_byte edge, within 16 to 23 ps of it (deser bench, word_to_byte_ps) |

The sampling instant and the setup and hold figures were measured before the input buffers were added. Referred to inp and inn they now come earlier by the buffers' delay, which has not been measured yet.

## Deserialiser dividers

A Johnson ring of four tspc_dff on clk divides by 8, cleared through a NOR of rst and its last flop into its first, and clk_byte is buffered from its fourth flop. clk_word comes from one more tspc_dff on clk that toggles on the edge after the ring's state 1110, which is the edge that raises the fourth flop. The toggle enable is a NAND of the third flop and the inverted fourth flop (the first stage of the clk_byte buffer), and a pass-gate multiplexer picks the flop's output or its complement into a NOR with rst. clk_word then leaves through buffers equal to clk_byte's and rises with every second clk_byte edge. The first cut used a second Johnson ring of eight flops for clk_word, and the divider now has 5 flops instead of 12 (259 devices in the deserialiser instead of 324), which shortens the lane's simulation.

## Results

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| sampler | resolve_time_ps | 139.1 | 168.8 | 118.7 |
| sampler | sampler_ok | 1 | 1 | 1 |
| sampler | cmp_ok | 1 | 1 | 1 |
| deser | deser_ok | 1 | 1 | 1 |
| deser | latency_bits | 8 | 8 | 8 |
| deser | capture_setup_ps | 146.2 | 185.5 | 121.7 |
| deser | capture_hold_ps | 475.3 | 430.1 | 496.7 |
| deser | word_period_ui | | 16 | 16 |
| deser | word_to_byte_ps | 17.7 | 22.8 | 16.4 |

capture_setup_ps is the time from the slowest shift-register output change to the clk_byte rising edge, and capture_hold_ps the time from that edge to the fastest next change.

## Limitations

The side comparator resolves 20 mV either way from 0.65 V to 1.2 V of common mode at every corner, and from 0.6 V at tt and ff. At ss it reads high for both signs at 0.6 V, where the lvt pair hardly conducts at -40 C.

## Crossed corners

Benches sampler and deser, schematic, run once outside CI with `signoff sim flows/crossed.toml BENCH --corner C`. A sampler run took about 20 CPU seconds and a deser run 84 to 102 CPU seconds.

| Bench | Figure | ss_hot | ff_hot_low | ff_cold | tt_rc_high | ss_rc_low | ff_rc_high | Target |
|---|---|---|---|---|---|---|---|---|
| sampler | resolve_time_ps | 183.4 | 133.5 | 102.7 | 139.1 | 168.8 | 118.7 | under 200 |
| sampler | resolve_rise_ps, resolve_fall_ps | 183.4, 174.4 | 133.5, 128.9 | 102.7, 97.0 | 139.1, 130.8 | 168.8, 162.0 | 118.7, 112.7 | |
| sampler | sampler_ok, cmp_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1 |
| deser | deser_ok, latency_bits | 1, 8 | 1, 8 | 1, 8 | 1, 8 | 1, 8 | 1, 8 | |
| deser | capture_setup_ps | 185.8 | 137.6 | 116.8 | 146.2 | 185.5 | 121.7 | |
| deser | capture_hold_ps | 434.3 | 480.3 | 505.2 | 475.3 | 430.1 | 496.7 | |
| deser | word_to_byte_ps | 21.0 | 17.1 | 14.5 | 17.7 | 22.8 | 16.4 | |
| deser | word_period_ui | 16 | 16 | 16 | 16 | 16 | 16 | 16 |

Nothing failed. ss_hot is the slowest corner of the sampler (183.4 ps), slower than ss at -40 C, and still inside the 200 ps target. Every deser run checked 10 bytes and found the dividers 4 clk edges after reset. The resistor and capacitor corner does not move these benches: tt_rc_high repeats the tt figures and ss_rc_low the ss figures.

## Design failures

**Slow set path.** The first latch resolved in 237 ps at tt and 310 ps at ss. The latch nodes carried a balancing dummy inverter and wide drains, and setb pulled qhold up through a 0.84 um device, with the set path three stages long. The set path now has the wide devices (3 um pull-up on setb, 3 um series pull-down into qbhold, 2 um output pull-up), the holding devices are minimum, and the dummy is gone.

**Offset from latch loading.** After the resizing, ±20 mV at 0.9 V common mode always read high at tt. setb and resetb saw 1 um and 3 um of nfet gate, and the unequal load gave more than 20 mV of systematic offset. Both nodes now drive a 3 um pfet and a 2 um nfet at the bottom of their NAND stack. This cost about 10 ps at ss.

**Half-charged resetb after a late input edge.** With the data edge 60 ps before clk rose, ss resolved in 315 ps. The tail recharges through the on input device and the latch, and with 0.84 um and 0.5 um precharge devices resetb was still near 1.0 V when evaluation began. All four precharge devices are now 1.5 um, and the same case resolves in 162 ps.

**Capture after the next shift edge.** The first deserialiser ran its dividers on an inverted clk to put the capture half a UI after the shift edge. The inverter, the divider's clock-to-q and the clk_byte buffer added 343 ps at tt, so the capture landed 30 ps after the next shift edge and would have lost data at ss. The dividers now run on clk itself with a stronger buffer, and the inverter is gone.

**Bench read the previous byte at ss.** The rings start in an arbitrary state, and at ss clk_byte fell once during reset, so bytes read at the n-th falling edge belonged to the capture before. Captures are now counted from the fall of rst and bytes are read 4 UI after each capture.

**Redirect in the control script.** A `>` comparison inside a `let` in the ngspice control section was taken as output redirection. The benches use gt, ge and le.

**Kickback delayed the line's outputs.** out and outb drove the lvt input pair directly. At every clk falling edge the precharge pulls the pair's drains to vdd and kicks the gates up through the gate-drain capacitance, and that edge is where the data changes. Falling edges of out and outb came 34 to 56 ps after those of data and datab, which leave the line through identical inverters, so the loop locked data to the clock while the sampler's inputs sat 29 ps late (tt). Two small inverters now buffer each input, the first a copy of the detector's first data inverter and its load. out against data is now within 0.02 ps for both edges (loop bench, schematic, tt and ss). Resolve time grew from 131.9, 161.3 and 113.3 ps to 139.1, 168.8 and 118.7 ps (tt, ss, ff), within the 200 ps target.

