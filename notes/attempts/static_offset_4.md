# static_offset, attempt 4: operating point at 1.5 UI

The first three attempts changed sizes of the line and the pump, so the fourth moved up to the operating
point: park at 1.5 UI with the middle tap three stages before the output, an lvt floor on vpark, the
master DLL that locks its replica at 1.5 UI, a park follower in each pump, and vpark taken from that
master in the loop bench (notes/dline.md, notes/master_dll.md, notes/loop.md).

Result (bench loop, extracted detector, every other block from its schematic):

| Corner | static_offset_ps | Worst cases |
|---|---|---|
| tt | 24.5 | every case: rising -11 to -20 ps, falling -14 to -24 ps |
| ss | 135.1 | cases 4 to 6 (arrivals 0.87, 0.99 and 0.12 UI): -131, -44 and -80 ps over the PRBS, after preamble ends of 3, -86 and -129 ps |
| ff | 35.0 | case 7 falling -35 ps, case 1 preamble end -45 ps |

The window now lies inside the reach at every corner (reach margins 0.16 UI or more at all seven), so
the miss is no longer the line's short end. What is left is a common offset of about -15 to -20 ps at tt
and ff with data ahead of clk_b, and at ss three arrivals whose edges leave the lock point during the
PRBS although the preamble ended near it. The detector decides 53 to 88 ps before coincidence on the
line's buffered middle edge (pdstep decision points), so the window's effective top lies that much
higher than park less Dhalf plus 1 UI. Neither was mended here.
