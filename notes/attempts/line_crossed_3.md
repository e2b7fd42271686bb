# line at the crossings, attempt 3: a shorter floor device, for less gate on vpark

Change in dl_bias against commit c4d161a: the floor device 1.3 um by 1 um (1.24 times the old gate area),
and xspeed 0.42 um by 12 um beside it. The DC run of dl_bias alone gave the floor current -2.4 % at tt,
-5.8 % at ss, +0.1 % at ff, -7.4 % at ss_hot and +1.0 % at ff_cold.

Result (`signoff sim`, schematic):

| Figure | tt | ss | ff | ss_hot | ff_cold | ff_hot_low | tt_rc_high | ss_rc_low | ff_rc_high |
|---|---|---|---|---|---|---|---|---|---|
| range_ui | 1.556 | 1.443 | 1.565 | 1.332 | 1.501 | 1.555 | 1.555 | 1.445 | 1.562 |
| pulse_width_ui | 0.812 | 0.906 | 0.804 | 0.883 | 0.824 | **0.797** | 0.814 | 0.902 | 0.812 |
| reach_high_margin_ui | 0.237 | 0.319 | 0.148 | 0.290 | 0.049 | 0.218 | 0.236 | 0.321 | 0.145 |

bench mdll_repark held: repark_disturbance 16.4, 15.1 and 15.7 mV, repark_error 2.91, 3.01 and 2.44 mV,
side_lock_flag 1 at tt, ss and ff. But line_pulse failed at ff_hot_low, where xspeed carries less at
1.71 V (0.840 UI before), and the loop bench at ss, with the master at 0.9193 V, took case 1 (arrival
0.550 UI) to a preamble end 77 ps off and its falling edges 44.8 ps off, against 20 ps allowed (the run was
stopped after case 6). Not kept.

With three sizings of the floor pair failed, the analysis moved up a level (notes/dline.md, Floor at the
master's park on the lane's clock).
