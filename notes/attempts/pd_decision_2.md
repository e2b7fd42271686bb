# pd_decision, attempt 2: M1, M2 and the enable at 1.5 um

Change: from the 1 um sizes of attempt 1's starting point, M1, M2 and the enable under M1 to
1.5 um, the largest step that still lets a precharged rup win.

Result (same scratch bench, schematic with 3 fF on each inner net, clk_b 1 ps after the decision
point): up fires 91, 158 and 56 ps late at tt, ss and ff, against 88, 150 and 53 ps before. The extra
gate of M1 and M2 loads iup as much as it adds to the loop's gain, so the time constant stays about
30 ps. Not kept.
