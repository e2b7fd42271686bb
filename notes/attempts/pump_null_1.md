# pump_null, attempt 1: a pmos pair beside the nmos dump follower

The nmos dump follower loses its tail below about 0.6 V at ss cold, and dump then sits 100 to 220 mV
below vctl (notes/cp.md, Why the nmos follower ran out). bench pump on cp of commit 68acb4b read
pump_null_spread_ps 32.9, 446.4 and 50.6 ps at tt, ss and ff.

Change: a pmos-input follower in parallel with the nmos one, its output current added on dump. lvt pmos
pair 16 um by 1 um with its body on its own tail (a well of its own), lvt nmos mirror 16 um by 1 um, tail a
pmos copy of the icp diode at twice the pump current. The nmos follower was not changed.

Result (scratch copy of bench pump's deck with cp replaced, run by ngspice at the sign-off's
compatibility setting, extracted detector, schematic cp and dl_bias, with the bench's vpark still at 0.810, 0.893 and 0.726 V
from an older dline run, against 0.815, 0.898 and 0.731 V now):

| vctl (V) | 0.36 | 0.45 | 0.55 | 0.7 | 0.9 | 1.1 | spread |
|---|---|---|---|---|---|---|---|
| tt null (ps) | -27.1 | -19.6 | -17.0 | -16.5 | -17.8 | -9.7 | 17.4 |
| ss null (ps) | -24.2 | -15.6 | -13.5 | -17.9 | -24.4 | -10.6 | 13.8 |
| ff null (ps) | -30.2 | -20.2 | -13.8 | -7.3 | -5.5 | -2.2 | 28.0 |

Every null is now bracketed and dump follows vctl down past the lowest point, but the low end still
reads 10 to 17 ps more negative than the middle at tt and ff. A DC sweep put dump 5 to 20 mV above
vctl at 0.3 V: at ff the pair's diode-side device came within 0.09 V of leaving saturation, and the
nmos pair, starved but biased, pushed about 0.6 uA into dump through its own mirror. Wider loads (32 um),
longer nmos and pmos devices (2 to 4 um) and a folded-cascode pmos stage at the pump current were tried
in scratch decks on the way; none took the low end within 2 mV at all three corners, and the folded
stage, with less current, read 35.4 ps at ff.
