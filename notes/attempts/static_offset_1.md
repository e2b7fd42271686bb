# static_offset, attempt 1: sampler kickback and clk_b skew

The first loop bench at tt read the sampler's inputs 29 ps late against the detector's data path,
because the sampler's lvt pair kicked out and outb through its gate-drain capacitance at each
precharge, and clk_b rose 8.7 ps (tt) and 23.6 ps (ss) off the Clk falling edge.

Change: two small inverters buffer each sampler input, the first a copy of the detector's first data
inverter, and the clk_b driver's pmos went from m = 8 to m = 12.

Result (bench loop, schematic): out against data under 0.02 ps at every corner, clk_b against the Clk
falling edge -4.9, +4.1 and -8.2 ps (tt, ss, ff), and static_offset_ps 47.0 at tt and 137.2 at ss. The
row (at most 20 ps) stays unmet, set by the arrival phases whose lock point lies below the line's
shortest delay. Details in notes/loop.md (Static offset).
