# pd_decision, attempt 6: the sampler of attempt 5 taken later, and lvt devices in the rup loop

Attempt 5 left a sampler that resolved well but decided too early. Three ways of moving its
decision point towards coincidence were tried on the extracted cell, with six inverters of 2/1 um
after the first:

| Change | decision point tt / ss / ff (ps) | up late at 0.5 ps tt / ss / ff (ps) | rearm at ss (ps) |
|---|---|---|---|
| a light copy of iedge (1 um devices) for the armed state; ss with the samplers moved beside the arming devices | 112 / 134 / 94 | 5.4 / 39.0 / 4.0 | 201 |
| as above, the sample taken on clk_b through two small inverters | -9 / -18 / -1 | 128 / 166 / 82 | 203 |
| the reference device on the iedge copy instead of the armed side on its inverse (schematic) | -6 / 4 / -10 | 117 / 111 / 160 | |

Two small inverters moved the sample by more than 100 ps and left too little time to resolve. A
reference device whose gate falls while the latch resolves cannot finish pulling its side down, so
that form resolved with a time constant of 55 to 70 ps. The armed state itself needs 100 to 140 ps
from Middle at ss in the extracted cell, two stages through wiring across the cell, which is what
the pin-edge sample cannot wait for.

A variant was then drawn and extracted without the sampler: M1, M3, their clock enables and the two
lower devices of each evaluation stack as nfet_01v8_lvt (the loop's own devices, which conduct little
near mid-rail), and rmid's precharge opened by an inverter of iedge instead of by up and dn. Bench
decide (signoff/pd.toml, extracted): decision 59.8 / 81.1 / 53.0 ps, up late by 98 / 180 / 50 ps at
0.5 ps past it, against 60.0 / 84.0 / 52.8 ps and 146 / 182 / 91 ps for the detector in the tree (tt /
ss / ff). Bench pdstep: decision_step_error_pct 75.6, 48.6 and 31.9 % against 77.0, 46.6 and 43.2 %;
rearm_dhalf_ps 405.6 ps at ss (339.6), reset_path 179.4 / 224.9 / 154.7 ps, signoff/pd.toml passed
whole. The loop bench at ss on it read static_offset 119.9 ps (20.5 with the detector in the tree):
case 7, the longest lock point, took a clk_b edge one UI away (data_d 482 ps ahead of clk_d). Which
of the two changes does this was not separated, so the variant is not in the tree.

Result: the time constant at tt and ff fell by about a third in the variant; at ss the loop of rup and
iup still takes 30 ps, and the row stays out of reach. What is left is a sample that is taken before
clk_d but after the arming, which needs either an armed state that reaches the sampler within about
50 ps of Middle at ss or a longer input delay with a faster reset and precharge to pay for it.
