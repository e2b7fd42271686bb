# Phase detector layout

## Design

layout/pd.tcl draws pd in Magic from the kit's device generators, one generated device for each
transistor of spice/pd.sp with its w and l, and wires them with plain rectangles and via stacks
(`make layout`, into build/layout, never committed). The nmos devices sit in one row over a p-tap
strip and the pmos devices in one row in a common n-well under an n-tap strip. Each device has its
own x slot in its row, and the pmos gates sit half a slot from the nmos gates. Every gate leaves
towards the channel between the rows, and every source and drain towards its row's outer channel,
on a metal1 stub. Nets run on metal3 tracks, several nets to a track where their spans do not meet
(left-edge packing), and a net that is in more than one channel changes channel on a metal4 column
placed near the middle of its stubs. The ports are labelled on their metal3 tracks.

The script checks that every device and contact sits where its plan put it, and stops otherwise.

| Figure (signoff run signoff/pd.toml) | Value |
|---|---|
| area | 664.6 um2 |
| wiring capacitance | 153.3 fF in all |
| DRC (the kit's KLayout deck and Magic's full rules) | passed |
| LVS against spice/pd.sp | match |

## Extracted against schematic

Bench pd_reset (bench/pd_reset.sp): Middle arms the detector, clk_b fires up 100 ps later and data
fires dn 100 ps after that, each from a 50 ohm source through two inverters, with 4 fF on each
output. reset_ps runs from the later of up and dn rising to both low again, and must stay under
0.4 UI (250 ps) so that the detector is re-armed before the next Middle edge.

| Figure (ps) | tt schematic | tt extracted | ss schematic | ss extracted | ff schematic | ff extracted |
|---|---|---|---|---|---|---|
| up_delay_ps (clk_b to up) | 243 | 588 | 312 | 784 | 205 | 479 |
| dn_delay_ps (data to dn) | 244 | 653 | 312 | 875 | 207 | 528 |
| reset_ps | 235 | 481 | 297 | 628 | 200 | 403 |

The extracted detector is about twice as slow as the schematic, and its down path is 49 to 91 ps
slower than its up path, where the schematic matches them within 2 ps. The wiring puts 10 to 14 fF on
rup, iedge, iup, up and dn, against the 0.5 to 1.5 fF that pd.sp estimated, mostly as coupling
to other nets (on rup, 9.8 of its 12.8 fF). The layout is not yet in the lane, and the
reset row is open (pd:spec:reset_path) even on the schematic at ss.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found every terminal of every device on one net | the script took each device's metal1 to the left or right of its centre as source or drain, and the gate pad's side pieces fell into both, so every stub also touched the gate | terminals are found from the contact layers (diffusion contacts and poly contact) |
| the first extracted detector never fired an up or dn pulse, and the cell was 4,923 um2 | one track for every net and every metal4 column at the right edge made tracks run the whole width, with up to 20 fF of coupling between neighbours | columns near the middle of each net's stubs, tracks shared by the left-edge rule, and both rows on shared slots: 665 um2 and 153 fF in all |
| metal3 spacing errors at every via stack | a via pad 0.36 um tall on a 0.3 um track left notches between neighbouring pads | tracks as tall as the pads (0.38 um) |
| gencell drew empty devices | the script's own proc named snap replaced Magic's snap command, which the generators call | the proc is named ongrid |
| devices sat off their planned positions | gencell puts a device's lower-left corner on the box, not its origin | the plan places lower-left corners and computes each origin from the generator's half width |
