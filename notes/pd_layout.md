# Phase detector layout

## Design

layout/pd.tcl draws pd in Magic from the kit's device generators, one generated device for each
transistor of spice/pd.sp with its w and l, and wires it with plain rectangles and vias (`make
layout`, into build/layout, never committed). Each column holds an nmos and the pmos above it that
shares its gate, in the order of a list in the script: the clock delay chain, the up branch, the
arming and edge devices, the down branch as a mirror of the up branch, and the data delay chain. The
nmos devices hang from one line and the pmos devices stand on another, so every gate faces the one
channel between the rows, and each inverter or gate pair is one straight metal1 line across it.

Each device turns its source and drain so that strips on the same net face a neighbour or the
column partner, where metal1 bridges them. A net still in several pieces takes one metal2 track. A
net on the sources and drains of one row only (up_a, arm_a, arm_b, arm_c and their twins) runs over
that row. Only li, metal1 and metal2 are used. The n-well steps with the pmos heights and is tapped
per column, the vss rail lies on a substrate tap strip, and the ports are labelled on their metal2
tracks (the supplies on their metal1 rails). The script reads every size from pd.sp and stops with
exit status 1 when a device of pd.sp has no place in the list, or the list names one that pd.sp
lacks, or a device or contact is off its planned position.

## Figures

From `signoff run signoff/pd.toml` and `signoff extract` on the layout built at commit 19a27aa.

| Figure | Value |
|---|---|
| area | 538.3 um2 |
| wiring capacitance | 73.9 fF in all, iedge 7.3 fF, every other signal net 5.2 fF or less |
| up against down branch (rup/rdn, iup/idn, up/dn, clk_d/data_d) | equal within 2 % |
| DRC (the kit's KLayout deck and Magic's full rules) | passed |
| LVS against spice/pd.sp | match |

Bench reset (bench/pd_reset.sp): Middle arms the detector, clk_b fires up 100 ps later and data
fires dn 100 ps after that, each from a 50 ohm source through two inverters, with 4 fF on each
output. reset_ps runs from the later of up and dn rising to both low again, and must stay under
0.4 UI (250 ps) so that the detector is re-armed before the next Middle edge.

| reset bench (ps) | tt | ss | ff |
|---|---|---|---|
| first layout, first sizes, commit cab13b9: reset_ps extracted (schematic) | 481 (235) | 628 (297) | 403 (200) |
| present layout, first sizes, scratch run before the resize: reset_ps extracted | 321 | 406 | 268 |
| present layout and sizes, commit 19a27aa: reset_ps extracted (schematic) | 180 (142) | 233 (186) | 148 (119) |
| present layout and sizes, commit 19a27aa: clk_b to up, extracted | 397 | 530 | 332 |

The resized reset path runs through five stages (rmid falls, iedge rises, rup falls, iup rises, up
falls), which take 57, 51, 36, 54 and 36 ps at ss extracted. The clk_b to up delay is long because
four inverters delay clk_b and data so that the decision falls near the coincidence of Middle and
clk_b, and the up and down delays stay equal within 0.6 ps at tt and 3 ps at ff. At ss the reset
bench's clk_b edge comes 100 ps after Middle, close enough to the decision point to delay up by 17 ps.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| LVS found every terminal of every device on one net | the script took each device's metal1 to the left or right of its centre as source or drain, and the gate pad's side pieces fell into both | terminals are found from the contact layers |
| the first extracted detector never fired an up or dn pulse, and the cell was 4,923 um2 | one metal3 track for every net and every metal4 column at the right edge made tracks run the whole width, with up to 20 fF of coupling between neighbours | left-edge track sharing and columns near each net's middle (665 um2, 153 fF) |
| metal3 spacing errors at every via stack | a via pad 0.36 um tall on a 0.3 um track left notches | tracks as tall as the pads |
| gencell drew empty devices | the script's own proc named snap replaced Magic's snap command, which the generators call | the proc is named ongrid |
| devices sat off their planned positions | gencell puts a device's lower-left corner on the box, not its origin | the plan places lower-left corners |
| the extracted detector was twice as slow as the schematic, with its down path up to 91 ps slower than its up path | nmos sources and drains, gates and pmos sources and drains in three channels joined by full-height metal4 columns put 10 to 14 fF on rup, iedge, iup, up and dn, and the branches were not mirrored | one channel between rows facing each other, columns pairing devices that share a gate, mirrored branches, metal1 and metal2 only (55.8 fF at the first sizes) |
| LVS found every port shorted to the substrate | the gate pad's side pieces were taken as source and drain strips, so the vss straps crossed the gate pads | metal1 level with the poly contact is taken as the gate pad |
| rst shorted to vss and metal1 notches under the pmos | the gate pad's top and bottom pieces touch only the poly contact's edge and still fell into the strips | the level test includes the touching edge |
| the branches differed by up to 18 % in wiring | turning one device at a time stuck where two neighbours had to turn together, and a left-to-right sweep broke the mirror | pair moves, the right half starts mirrored, columns tried from both ends |
| 69 fF in all with every net in the channel | nets of one row's sources and drains crossed the channel and pushed it to six tracks | such nets run over their own row |
| 17 fF between vdd and vss | a full-height n-well band over the whole row | the well steps with the pmos heights |
| Magic DRC licon.7 and diff/tap.10 at the new taps | a 0.4 um tap left 0.115 um around its contact and sat 0.12 um inside the column's well | taps 0.74 um wide, centred in the column |
| KLayout DRC nsdm/psdm overlap with licon and poly.7 errors at two places | the n implant that Magic grows around a tap beside a taller pmos closed over that pmos's diffusion, which Magic's own DRC of the written GDS did not show | no tap in a column whose neighbour pmos stands taller |
| bench pdstep read the clean down step at half its size at ss on the extracted detector | vctl was read 1.2 ns after each clock edge, while the slower extracted pulses ended up to 1.3 ns after it | vctl is read 1.5 ns after the edge, before the next slot's pulses |
| reset_ps 250.3 ps at ss extracted with the first resize | rmid (4 um series pull-down) and iup (4 um pmos) under the wider reset devices' gates | arm pull-downs 6 um, rup-to-iup pmos 5 um, output pull-downs 2.5 um: 233 ps |

## pd_hold and the shorter reset

pd_hold counts pd_rise's updates on the overlap of up and dn, which lasts about the detector's reset
path. On the extracted detector (reset 148 to 233 ps) the loop bench counts all four updates at every
corner and at sf_hot. With the schematic of the same sizes (reset 119 to 186 ps) pd_hold counted none
at any corner, so pd_fall stayed in reset and the runs were voided. The shortest overlap that pd_hold
takes was not measured, and it bounds how much faster the reset path may become.
