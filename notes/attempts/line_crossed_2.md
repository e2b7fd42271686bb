# line at the crossings, attempt 2: the floor held at ff, with a longer floor device

Change in dl_bias against commit c4d161a: the floor device 1.875 um by 1.5 um, and xspeed 0.42 um by 14 um
(gate on en) beside it. The DC run of dl_bias alone gave the floor current -1.1 % at tt, -2.5 % at ss,
-0.1 % at ff, -5.1 % at ss_hot and +1.2 % at ff_cold, and the longer floor device separates ff_cold from
ff by 1.1 to 1.9 % where the 0.75 um one gave 0.1 to 0.5 %. A sizing of 1.78 um with xspeed 12 um long met
every line row too, with the ff pulse 0.8006 UI.

Result: bench dline met line_range, line_monotonic and line_pulse at tt, ss, ff and the six crossings
(range 1.290 UI at ss_hot, pulse 0.827 UI at ff_cold, 0.801 at ff_hot_low and 0.802 at ff). The
clean-clone CI run of commit e19f412, which held it, read phase_error 40.1, 35.0 and 36.4 ps (met),
window_margin_long 0.071, 0.104 and 0.020 UI and loop_gain_min 0.129, 0.104 and 0.086 at tt, ss and ff,
cycle_slips 0, 0 and 1, and preamble_end_model 0.115, 0.094 and 0.053 UI.

It also failed three rows that hold on commit c4d161a:

- bench mdll_repark: repark_disturbance 31.8, 31.1 and 31.2 mV against 14.7, 12.6 and 14.1, repark_error
  5.77, 5.75 and 4.94 mV (at most 5) and side_lock_flag 0 at tt and ff, the master not back in lock within
  the bench. The floor devices' gate on vpark is 2.7 times the old one's area, which is the likely path,
  not separated.
- bench loop at ss: case 1 (arrival 0.545 UI) ended the preamble 18 ps off and drifted over the PRBS7 to
  -87 and -96 ps, chain_ps 268.6, so static_offset read 96.0 ps (14.0 before). The master there settled
  3.8 mV higher (0.9134 V), and the drift is the detector's re-arming race (pd:spec:rearm).

The model step of the lane bench at ss also stopped once: the pump deck's time column repeated at a
breakpoint where the step fell below a femtosecond, which eight printed digits do not resolve. The deck now
writes twelve. Not kept.
