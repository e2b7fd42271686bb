# preamble_end_model, attempt 3: the lane's own start and park

The model starts every lock at vpark as its line sweep finds it. The transistor lane does not.

## What the lane starts from

Scratch copies of the lane deck of the arrival sweep (build/arrival/tt.0.85 and tt.0.15, circuits of
commit 39136bc) with vpark, vctl, the master's lock flag and its no-edge reset saved, run to 70 to
110 ns:

- The master DLL starts every lane run from an operating point. At tt 0.15 UI its no-edge reset fired at
  5 to 7 ns (the replica swallowed the runt start pulse of the master's gating, notes/loop.md, Failures
  met) and pulled vpark from 0.818 to 0.966 V; the master walked it back to within 10 mV by 40 ns and set
  its lock flag at 55 ns. Park and the detector reset are released at 25.4 ns, when vpark still stood
  40 mV high, so vctl entered the preamble 55 mV above the master's settled park.
- At the other arrivals the excursion is smaller or of the other sign. vctl at the first preamble edge
  against the settled park, over the 30 arrivals: tt -26.5 to +54.7 mV, ss -13.9 to +17.7 mV, ff -23.2
  to -6.5 mV. A lane without its side comparator (xside removed, tt 0.85) moved the same way, so it is
  not the comparator's kickback.
- After the excursion the lane's master settles about 7 mV above the park of its own settling deck
  (0.818 V at tt, bench inverters driving clk_dist): 0.822 V at the preamble, 0.826 V at 105 ns. The
  line's floor follows vpark; the 1010 floor at vpark 0.824 V is 2.157 UI against 2.206 at 0.818 V.
  That is the mdll_lane_clocks item on signoff/pending.

## Result

The model started from each lane's own vctl at its first preamble edge, at the 30 arrivals: rms
difference 0.039 UI, 13 arrivals more than 0.03 UI apart, as without it, because the model's loop
closes the start error within the preamble. With attempt 1's lag taken three times, the lane's start
brings the arrivals more than 0.03 apart from 6 to 3. The start matters only together with the latency
that the model does not carry.

## Above the model

The bench releases park before its master has locked. The product is to release park only after the
master's lock flag (the port's lock wait, DR-24), so the lane bench's start is a bench fault and the
master's runt at start-up a design fault of the master; both go with that work. Neither was changed here.
