# static_offset, attempt 5: the detector's re-arming and the data path to the sampler

The fourth attempt put the window inside the line's reach, and the loop bench still read 24.5, 135.1 and
35.0 ps (tt, ss, ff). Single cases of the loop bench run as scratch decks with the detector's inner
nodes saved gave two causes below the operating point (notes/loop.md, Re-arming at the 1.5 UI park and
Data led by out with the drawn detector).

- At ss the detector was not armed again between Middle edges 2 UI apart once Dhalf passed about 150 ps
  (bench rearm), and a half-armed detector held up for up to 3 ns in the PRBS. This made cases 4 to 6.
- out led data by 7 to 9 ps at every corner, because the drawn detector's data pin carries wiring that
  the sampler's input does not. This was part of the common -15 to -20 ps at tt and ff.

Change: the detector's precharge stack and reset nmos 8 um, Middle's precharge device 4 um, output pmos
4 um (rearm_dhalf_ps 152 to 339.6 ps at ss, reset_path at most 250 ps kept), and the line's data and
datab buffers 1.3 times out's.

Result (bench loop, `signoff sim signoff/lane.toml loop --corner C` on a copy of the tree with these
changes and the master DLL as it stood before its lock window and reference flop were mended, extracted
detector, every other block from its schematic):

| Corner | static_offset_ps | Worst case | out less data (ps) | Before |
|---|---|---|---|---|
| tt | 13.0 | case 0 falling | +0.4 to +1.6 | 24.5 |
| ss | 17.6 | case 7 falling (rising 16.8 in case 6) | +0.7 to +4.8 | 135.1 |
| ff | 25.3 | case 0 falling (case 7 falling 22.5) | -0.9 to +0.3 | 35.0 |

In those runs the row is met at tt and ss and missed at ff. At ff the worst cases are the two longest lock
points (1.9 to 2 UI of delay), where the line's delay moves by up to 60 ps with the PRBS pattern (a
one-UI pulse after a long run comes out short), the falling edges sit 8 to 19 ps below the rising ones,
and clk_b leads the Clk falling edge by 8.5 ps. At ss the phases now spread from -17.6 to +16.8 ps, so a
common shift such as clk_dist's skew cannot move ff without breaking ss. The CI run of the whole change
on commit 96915f9, with the master DLL's lock window and reference flop mended, gives 11.9 ps at tt (case 0
falling), 20.5 ps at ss (case 7 falling, rising 17.9 in case 6) and 24.7 ps at ff (case 0 falling), so the
row is met at tt only and misses by 0.5 ps at ss.
