# line at the crossings, attempt 1: a speed-following current beside a narrower floor device

Before: on the sources of commit c4d161a, bench dline with ss_hot and ff_cold at the master's park on the
lane's clock path read range_ui 1.198 at ss_hot and pulse_width_ui 0.798 UI at ff_cold (notes/dline.md,
Floor at the master's park on the lane's clock).

Change in dl_bias: the floor device 1.1 um by 0.75 um (1.4 um before), and xspeed, an nfet_01v8 0.42 um by
12 um from vp to the tail with its gate on en, beside it. A DC run of dl_bias alone at the five corners,
at equal park current, gave the floor current -1.4 % at tt, -6.0 % at ss, +1.5 % at ff, -6.1 % at ss_hot
and +1.8 % at ff_cold.

Result (`signoff sim`, schematic):

| Figure | tt | ss | ff | ss_hot | ff_cold |
|---|---|---|---|---|---|
| range_ui | 1.538 | 1.445 | 1.534 | 1.307 | 1.486 |
| pulse_width_ui | 0.829 | 0.905 | 0.826 | 0.895 | 0.836 |
| reach_high_margin_ui | 0.219 | 0.321 | 0.117 | 0.265 | 0.034 |
| delay at the floor, 1010 (UI) | 2.229 | 2.346 | 2.111 | 2.231 | 2.009 |

Both misses were met, but the ff floor on the 1010 came 0.033 UI shorter (2.144 UI before). The model bench
at ff (`signoff sim signoff/lane.toml model --corner ff`, this tree and commit c4d161a side by side) read
window_high_margin_ui 0.0088 against 0.0174 UI and loop_gain_min 0.039 against 0.077, both pending rows
worse by far more than a tenth. Not kept.
