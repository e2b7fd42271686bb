# Transmitter design notes

## Flop clk to q differed by edge
With the output-stage nfet stack at 0.84 um, q fell 25 to 30 ps later than it rose (tt 72 and 95 ps, ss 90 and 116 ps). A falling q passes through the precharged stage before the output stage, a rising q does not. The stack was narrowed to 0.55 um, which slows the rising edge to match and also shortens the dip on qb when n2 discharges late. The two edges are now within 8 ps at every corner.

## Pull-up drifted against the pull-down across corners
A driver of standard pfets and nfets with half of its impedance in the fets matched at tt and missed by about 10 % at ss. In triode the standard pfet is 20 % weaker at ss and 12 % stronger at ff, while the nfet barely moves at ss and is 15 % weaker at ff. The lvt pfet (l = 0.35 um) moves least of the pfets (+8 % and -2.5 %), and the lvt nfet partly follows it. The output stage now uses both lvt devices, and the res_high_po segment resistors carry about 70 % of the 50 ohm. Mismatch is 0.1 % (tt), 2.7 % (ss) and 3.1 % (ff), at the cost of 480 um of pfet gate.

## Pad fall waited for the pull-up gate
The pull-up gate carries about 1.6 pF. In the first taper the pad's falling edge came 30 ps after its rising edge, and a later step overshot to 31 ps the other way, because the pad cannot fall before the pfets are off. The pull-up gate is now turned off ahead of the pull-down gate turning on, and the two input-to-pad delays are within 8 ps at every corner.

## Clock replica duty
In clk_drv the replica of the flop output stage has a pull-up gated by clk. At 0.6 um it was slow and the clock pad was high for 329 ps of 625 ps at tt, 38 ps longer than low at ss. At 0.8 um the input-to-pad delays of the two edges are within 4 ps at every corner.

## Enable gate made the first shift miss setup at ss
The first cut gated en with a nand and an inverter between the last mux and its flop. After a load, the shift path runs from j0 through the load decode, its inverter and the mux, and at ss the nand and inverter brought d7 to 10 ps before the next clk edge, so every byte lost its second bit. The en gate now sits in the load decode (a three-input nor of j0, j3 and enb), so en low stops the loads and zeros shift out. The word divider has its own two-input decode and keeps running. d7 now settles 403 ps after the clk edge at ss, 132 ps ahead of the falling-data setup time.

## Reset released too close to a clk edge
Released 65 ps before a clk rising edge through the bench's 1 kohm source, rst still held dj0 low, so the first load moved one clk edge later. The bench now releases rst on a clk falling edge.

## Comparison in the ngspice control block
A `>` in a `let` line of the control block is taken as output redirection, so the vector was never made and files named after the right-hand side appeared in the run folder. The bench uses gt and lt.

## Clock pad mean below the data midpoint
vref is the clock pad's low-pass mean, so it sits on the data pad's midpoint only when the clock pad spends equal time above and below it. In a scratch transient at tt with the channel (clk_drv fed by a 50 ohm source with 30 ps edges and 312.5 ps high time), the clock pad was high for 306 ps at the transmitter and its mean sat 12 to 15 mV below the data pad's midpoint, which changes the split between falling and rising crossings of vref by about 0.8 ps a millivolt. This is open. The replica stage's pull-up (xpr1) sets the clock pad's falling edge and is the knob for it, and each corner needs checking because the edge shapes of the pull-up and pull-down differ.
