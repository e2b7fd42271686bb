# pd_decision, attempt 1: M1 to M4 three times wider

Near the decision point up fires late, because rup is only half precharged when clk_d rises and
the loop of rup, iup, M1 and M2 takes long to regenerate. The step then lies anywhere between the
clean up step and the clean down step. A lateness of 31 ps is 10 % of the clean step (half a UI).

Measured first (scratch copy of bench/pd_decide.sp on the schematic with 3 fF on each inner net,
sizes of the present pd.sp but M1 to M4 at 1 um): up fires 88, 150 and 53 ps late (tt, ss, ff) when
clk_b comes 1 ps after the decision point, and the lateness grows by about 23 ps (tt) for each
halving of that distance, a regeneration time constant of about 33 ps.

Change: M1 to M4 and the clock-gated enables under M1 and M3 from 1 to 3 um.

Result: up never fires, even with Middle 150 ps ahead of clk_b at every corner. M1 pulls rup low
faster than the evaluation stack pulls iup low, so a fully precharged rup loses too. Not kept.
