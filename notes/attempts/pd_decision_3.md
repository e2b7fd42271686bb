# pd_decision, attempt 3: M2 stronger than M1

Change: M2 to 3 um and M1 to 0.75 um, so that a half-precharged rup is pulled high faster and the
decision leans towards up, with lighter gates on iup.

Result (same scratch bench, schematic with 3 fF on each inner net, clk_b 1 ps after the decision
point): up fires 99, 156 and 67 ps late at tt, ss and ff. A further scratch run with lighter rup
and iup nodes (the pmos from rup to iup at 1.5 um, its nmos stack at 1 um, M1 1.5 um, M2 2 um) never
fired up at all, for the reason of attempt 1. Not kept.

## Analysis

The lateness follows t0 + tau ln(dV0 / dV), where dV is rup's distance from the balance when clk_d
rises. On the 1 ps grid of bench pdstep the nearest point lies up to 0.5 ps from the decision point,
so a step within 10 % needs up late by no more than 31 ps there, which asks for a time constant near
6 ps. The rup and iup loop is made of M1 and M2 each in series with an enable, driving the gates of
the rup-to-iup inverter and the output inverter, and at every size that still lets a precharged
rup win it regenerates with a time constant of 23 (ff) to 45 ps (ss). bench/pd_decide.sp on the
extracted detector (signoff/pd.toml, bench decide): decision 49.6 / 72.2 / 41.8 ps of Middle
ahead of clk_b, up late by 120 / 160 / 80 ps at 1 ps past it (tt, ss, ff). In bench pdstep the worst
step within 20 ps of the decision point is 77 / 105 / 56 % of a clean step on the extracted
detector. Meeting the row needs a separate regenerating latch on the decision, which is a new
detector and not the circuit of the letter.
