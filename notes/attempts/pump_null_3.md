# pump_null, attempt 3: narrower pmos pair and a smaller loop capacitor

Attempt 2's pmos pair hung up to 90 fF of gate on vctl.

Change: the pmos pair back to 16 um by 1 um with its body on vdd and the ratioed mirror kept, and the loop
capacitor from 13 um to 12.5 um a side, so the capacitance on vctl stays within 1 to 5 % of what it was
(379 to 394 fF at tt against 366 to 376 fF, 418 to 427 fF at ss against 412 to 424 fF).

Result (`signoff sim signoff/lane.toml pump --corner C`, working tree of branch pump, extracted detector,
schematic cp and dl_bias):

| vctl (V) | 0.36 | 0.45 | 0.55 | 0.7 | 0.9 | 1.1 | spread |
|---|---|---|---|---|---|---|---|
| tt null (ps) | -19.9 | -14.8 | -14.3 | -15.3 | -17.3 | -9.5 | 10.3 |
| ss null (ps) | -18.4 | -11.6 | -10.9 | -17.0 | -24.2 | -10.6 | 13.7 |
| ff null (ps) | -19.7 | -14.4 | -10.8 | -5.8 | -4.5 | -1.5 | 18.2 |

This is the design in the tree. The row misses by 0.3, 3.7 and 8.2 ps. The low end still sits about 5 ps
below the middle at tt and 8 ps at ff, where the follower's offset is 1 to 5 mV, and the bump at ss is the
steering switches' timing against vctl, which no follower removes (12 ps with an ideal one). The next step
is the steering core: down switches whose turn-on and turn-off do not move with the sink's voltage at ss
cold, together with a follower of more loop gain at the low end, for example a second stage.
