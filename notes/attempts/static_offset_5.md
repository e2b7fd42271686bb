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

Result (bench loop, extracted detector, every other block from its schematic): see the table below.
