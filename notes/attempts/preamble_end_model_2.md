# preamble_end_model, attempt 2: the line's delay under the preamble's pattern

The model's line table times isolated edges, 4 UI apart. The preamble is 1010, and near the floor a
starved stage does not reach the rail within a UI, so each edge starts from a node that has not
settled and arrives sooner. Scratch runs of the model bench's line deck with a 1010 burst of 20 edges
after each segment's 8 ns of settling, on each corner's cells and params from the arrival sweep
(circuits of commit 39136bc, vpark as the model found it), against two isolated edges of the same segment:

| Corner | floor, 1010 (UI) | floor, isolated (UI) | at 0.59 / 0.60 / 0.50 V, 1010 and isolated (UI) | 1010 against isolated above 1.5 UI |
|---|---|---|---|---|
| tt | 2.206 | 2.261 | 2.186, 2.236 | within 0.01 UI, 1010 the longer |
| ss | 2.242 | 2.256 | 2.239, 2.254 | within 0.01 UI |
| ff | 2.137 | 2.206 | 2.114, 2.176 | within 0.01 UI |

With the 1010 table in the loop (a scratch copy of the model, the difference added to line_delay_ps),
the model's preamble end at the 30 arrivals moved by at most 0.018 UI except at ss 0.75 (tt 0.85: 0.006 to 0.013,
ff 0.85: 0.007 to 0.025, ss 0.75: 0.003 to 0.074 where the model's lock moved to the other side), and
13 arrivals stayed more than 0.03 UI from the transistors. Not kept for the row.

What it shows instead: on the preamble's pattern the line reaches 0.015 to 0.07 UI less than the table
says at the long end. The window's top from the model bench (2.095, 2.150 and 2.072 UI at tt, ss and ff)
then leaves about 0.11, 0.09 and 0.065 UI below the 1010 floor, against window_margin_long's 0.163,
0.103 and 0.127 UI on the single-UI pulse that the row is defined on. The transistor lane at tt 0.85 UI
confirms it: its line stood at 2.13 to 2.16 UI while vctl fell from 0.59 to 0.51 V over the PRBS. This
is a scratch estimate on one vpark per corner, not a bench figure; no row takes it.
