# pd_decision, attempt 4: a NAND mutual-exclusion element on iEdge against clk_b

The decision was taken out of rup. A request (iedge through an inverter) and clk_b met in a
Seitz mutual-exclusion element of two cross-coupled NAND gates (nmos 1 um, pmos 0.7 um), with its
filter driving a third device in the evaluation stack under iup (grant) and M1's gate (the clock
side's grant), so that rup only evaluated when the arming had won and was only pulled low when the
clock had won.

Measured on the schematic with bench/pd_decide.sp (scratch copy of the detector, 3 inner nets
saved): up 67, 108 and 41 ps late at 2 ps past the decision point and 118, 172 and 74 ps at 0.5 ps
(tt, ss, ff), a time constant of 37 ps at tt. The element regenerated from 0.12 V to 0.45 V
apart in 54 ps at tt. At the balance both NAND outputs sit near 0.85 V, where the stacked nmos and
the pmos have about 0.3 V of overdrive, and the filter's gates load both nodes. The same element
alone, with a minimum load, gave 41 ps at tt and did not resolve within 1 ns at ss for requests
0.01 ps apart.

Result: no gain, and the 3-device evaluation stack moved the rup decision 26 ps further before
coincidence at tt (93 ps), so the arming setup still decided first. Not kept.
