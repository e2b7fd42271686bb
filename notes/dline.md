# Delay line design notes

## Chain length against speed at ss

An eight-stage chain of starved inverters took 430 ps at ss with the starvers fully on, so the line could never reach 0.5 UI at the slow corner. The stage itself is about 40 to 50 ps at ss, -40 C, 1.71 V. The chain was cut to five stages, which gives 0.56 to 0.6 UI at ss at full vctl.

## Mirror ratio set by unequal widths

With a 2 um starver mirrored from a 0.5 um diode, the stage's n side carried 1.8 times its p side, and an isolated one shrank by 370 ps at 1.4 UI of delay. The narrow diode has a higher threshold than the wide starver, so the ratio was not 4:1. Every starver is now made of fingers of exactly the diode's width (nf).

## Splitter at the end of the chain

A pass-gate and inverter splitter with its own pre-inverter after the last stage added three gates, about 150 to 190 ps at ss, and loaded the last stage. The split was moved to the input and the line now has a true chain and a complement chain, so only one small inverter follows each chain node. The input split costs one gate (about 39 ps at ss).

## Top speed limited by the bias

At full vctl the bias-driven chain was 60% slower than with its starver gates tied to the rails, because narrow starvers needed a high gate drive. Wider starvers with more fingers (8 um p, 3 um n) brought it within 10%.

## Restoring inverter inside the stage

A restoring inverter after each starved inverter sharpened the edges, but every starved gate then switched the same way for a given input edge. The rise and fall mismatch added up over five stages and an isolated one came out 0.85 UI wide against 1.14 UI for an isolated zero at every vctl. The stage went back to a single starved inverter, so the stages alternate.

## Floor current does not track the corner

The floor resistor from vp sets the delay at vctl = 0. Its current is vp/R with vp = vdd - Vsg, and it came out five times larger at ff than at ss, so the longest delay at ss is several UI when ff reaches only 2 UI. No floor value bounds the long end at every corner.

## Pulse loss at long delay

A single-UI pulse loses width once a stage's delay passes about 150 to 190 ps, well before the node swing takes a full UI. Larger bias decoupling (1.8 pF) did not change it, so vn and vp ripple is not the cause. Narrower starvers help (a 4 um p starver kept 0.92 UI at 1.5 UI of delay at tt) but slow the short end. The committed 6 um and 2.25 um starvers keep at least 0.8 UI up to 1.49 UI of delay at tt, 1.71 UI at ss and 1.45 UI at ff. Beyond that the pulse is lost, and the sweep reaches it at every corner, so pulse_width_ui reads 0. This is open.

## Bench voided by a failed measure

signoff voids a run when any measure finds nothing, and at long delay the isolated pulses vanish. The bench now takes delays from a tail of 8 UI pulses that always arrive, finds the isolated pulses with td after the input edge, and scores a lost pulse as zero width.

## Detector loads in the testbench

The first detector loads had their pmos drains on ground, so every load drew static current whenever its input was low. They are now inverters with a private output node.
