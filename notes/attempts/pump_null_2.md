# pump_null, attempt 2: pmos pair on vdd with a ratioed mirror

Attempt 1 left dump 5 to 20 mV above vctl at the low end, mostly a systematic offset of the pmos stage
(notes/cp.md, Range and offset of the pmos pair).

Change: the pmos pair's body on vdd, which raises its threshold and keeps the diode-side device saturated
further down, the pair widened to 32 um by 1 um, and the mirror's output device 17 um against its
diode's 16 um, which takes 5 to 8 mV off the offset at 0.3 V.

Result (`signoff sim signoff/lane.toml pump --corner C` at tt and ss, working tree of branch pump with
this cp; at ff a scratch copy of the same deck with this cp, run by ngspice at the sign-off's
compatibility setting, whose spread matched the sign-off run's 17.42 ps; extracted detector, schematic
cp and dl_bias, with the bench's vpark still at 0.810, 0.893 and 0.726 V from an older dline run,
against 0.815, 0.898 and 0.731 V now):

| vctl (V) | 0.36 | 0.45 | 0.55 | 0.7 | 0.9 | 1.1 | spread |
|---|---|---|---|---|---|---|---|
| tt null (ps) | -20.3 | -15.4 | -14.4 | -15.2 | -17.3 | -9.5 | 10.8 |
| ss null (ps) | -19.3 | -12.8 | -11.7 | -17.1 | -24.4 | -10.7 | 13.7 |
| ff null (ps) | -19.0 | -13.9 | -10.4 | -5.6 | -4.4 | -1.6 | 17.4 |

The low end moved 5 to 10 ps towards the middle. At ss the spread is now set by a bump of about 12 ps
between 0.55 and 0.9 V that an ideal follower shows as well (notes/cp.md, What is left). The 32 um input
gate added 55 to 90 fF to vctl (a 20 mV ramp of the held source at tt and ss), which would cut the loop's
per-edge gain by up to a fifth, so it was not kept.
