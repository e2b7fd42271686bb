# static_offset, attempt 2: pump at half of icp

The pump's up source ran out of headroom at high vctl, so its up current fell 14 % (tt) to 18 % (ss)
below its down current at 1.1 V, which leaves a common offset that grows with the lock point's vctl.

Change: the pump runs at half of the line's icp (diode m = 4), with the loop cap at 13 um by 13 um
(about 345 fF) to keep the per-edge gain.

Result (bench loop, schematic, eight-stage line): the up-down mismatch at 1.1 V fell to -6.0, -7.7 and
-5.4 % (tt, ss, ff). static_offset_ps read 86.0, 196.1 and 33.2 ps at a 10 ps step, and 86.9, 197.9 and
36.7 ps at the present 20 ps step. The phases inside the line's reach lock within -12.0 to +2.3 ps at
tt and ff and -24.6 to +29.8 ps at ss. The worst phases ask for a delay below the line's shortest
(0.66 UI at tt, 0.85 UI at ss), so the row stays unmet. Details in notes/loop.md.
