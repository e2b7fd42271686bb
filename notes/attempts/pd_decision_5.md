# pd_decision, attempt 5: a clocked sampler on the pin edge, evaluated on the delayed edge

The sample of the armed state against clk_b (and of the same state against data in the down branch)
was taken by a clocked regenerative latch on the pin edge: precharge pmos and tail on clk_b, the
armed-side input on NOT iedge, a reference device under half its width, cross-coupled nmos (M1, M3)
and pmos (M2, M4), and an inverter from the armed node as the grant. rup became a static inverter of
iedge, and iup was pulled low by clk_d, rup and the grant in series, so up still rose on the delayed
edge but only when the sample had been granted before it. The reset path was unchanged.

| Step | tt | ss | ff |
|---|---|---|---|
| standard devices, four inverters, schematic: up late at 0.5 ps (ps) | 33 | | |
| lvt nmos in the latch, six inverters, schematic: up late at 0.5 ps (ps) | 0.2 | 14.0 | 0.2 |
| lvt latch nmos and pmos (l 0.35 um), six inverters, schematic: up late at 0.5 ps (ps) | | 2.6 | |
| lvt nmos, six inverters, extracted: up late at 0.5 ps (ps) | 3.1 | 13.1 | 1.9 |
| the same, extracted: decision point (ps of Middle ahead of clk_b) | 92.8 | 117.9 | 81.7 |
| the same, extracted: rearm_dhalf_ps | | 161.0 | |
| lvt nmos, four inverters, extracted: up late at 0.5 ps (ps) | 33.6 | 85.4 | 16.4 |

Standard devices regenerate near 0.8 V with a time constant of about 45 ps at ss, and lvt nmos in the
cross-coupled pair brought it to about 9 ps on the schematic. With the sample on the pin edge the
grant must be ready before clk_d, so the input delay sets the time left to resolve: four inverters
left 40 ps at tt on the schematic, six left enough. In the extracted cell the latch nodes carried
5 to 6 fF of wiring each and resolved with 20 to 45 ps at ss again.

Result: the extracted decision point moved 33 to 46 ps further from coincidence than the present
detector's (60, 84 and 53 ps in the same bench), because the armed state reaches the pin-edge
sample through iedge and an inverter, while the present detector's arming has until clk_d. At ss
the reset bench's clk_b edge, 100 ps after Middle, then came before the decision point and up never
fired, and bench pdstep's sweep (100 ps at most) could not have reached it. Six inverters also
lengthened the cycle (rearm 161 ps at ss). Not kept.
