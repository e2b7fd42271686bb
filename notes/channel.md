# Channel

The channel is a 15 mm package trace modelled as 24 pi sections of RLGC ladder, one victim, two aggressors (agg_a and agg_b, one on each side of the victim) and an uncoupled clock trace with the same per-unit-length values. spice/channel.sp and doc/channel_loss.png are written by tools/channel/gen_channel.py and must be regenerated, never edited:

```
python3 tools/channel/gen_channel.py --out spice/channel.sp --plot doc/channel_loss.png
python3 tools/channel/gen_channel.py --check spice/channel.sp
python3 -m pytest -q tests/test_channel.py
```

The generator needs numpy, scipy and scikit-rf (scipy comes with scikit-rf), and matplotlib for the plot. The tests need ngspice on the path.

## Model

| Quantity | Value |
|---|---|
| length, effective permittivity | 15 mm, 3.7 |
| time of flight | 96.2 ps (4.0 ps a section) |
| sqrt(L/C) | 50 ohm |
| R(f) | 0.33 ohm/mm + 2.214e-4 ohm/mm/sqrt(Hz) * sqrt(f) |
| loss tangent | 0.02 |
| skin fit | 5 parallel R-L branches a series arm, worst error 2.2 % over 10 MHz to 5 GHz |
| dielectric fit | 5 series R-C branches a shunt arm, worst error 2.7 % over 10 MHz to 5 GHz |
| pad and ESD | 200 fF at each end of every trace |
| coupling to each aggressor | k = 0.10 on the section inductors, Cm = 0.07 C |

The aggressors do not couple to each other. The plain shunt capacitor is reduced by what the dielectric branches add at 800 MHz, so the line is 50 ohm there. The skin coefficient is solved by bisection for 6.0 dB at 800 MHz and rounded to four digits, so the file is stable.

## Results

Figures are from the scikit-rf cascade of the same sections with 50 ohm ports and the pads included, except the ngspice rows.

| Figure | Value |
|---|---|
| victim loss at 800 MHz, 1.6 GHz | 6.00 dB, 7.56 dB |
| clock loss at 800 MHz, 1.6 GHz | 5.99 dB, 7.52 dB |
| victim loss at 800 MHz, ngspice | 6.0 dB (clock within 0.05 dB) |
| victim DC resistance | 4.95 ohm |
| pad-to-pad gain at low frequency | 0.476 of the source voltage (0.5 when lossless) |
| return loss at 800 MHz, 1.6 GHz | 5.4 dB, 6.2 dB |
| NEXT from agg_a at 800 MHz, 1.6 GHz | -33.0 dB, -30.1 dB |
| FEXT from agg_a at 800 MHz, 1.6 GHz | -38.9 dB, -33.5 dB |
| victim pulse peak (1 V, 625 ps, 30 ps edges) | 0.319 V |
| first post-cursors | 0.038, 0.021, 0.014, 0.010 V |
| NEXT and FEXT pulse peaks from agg_a | 3.5 %, 2.6 % of the victim peak |
| step delay to 50 % of the final value | 250 ps (80 % at 1.8 ns) |
| ngspice against FFT of S21, pulse peak and RMS error | 0.4 %, 0.4 % of the peak |

Twice the loss (skin, DC and dielectric terms) moves the pulse comparison to 38 % peak error, and an inverted response to 200 %, so the test limits (3 % peak, 2 % RMS) reject both.

A 20 ns transient of the subcircuit alone at 1 ps steps takes about 13 s of CPU time, which the lane bench must budget.

## Open problems

The loss needed for 6 dB at 800 MHz in 15 mm is about 100 ohm of series resistance at 800 MHz. That is far more than copper of a package trace gives, and no plausible build-up dielectric can carry it. The model therefore meets the specification's loss with a resistive line. The skin branches add internal reactance equal to their resistance, so the characteristic impedance at 800 MHz is 122 ohm at -21 degrees, not 50 ohm, and the return loss is poor. The loss rises slowly above 800 MHz (7.6 dB at 1.6 GHz, below the 8.5 to 11 dB that the link budget assumes for the clock) and much of it sits at low frequency (3 dB at 100 MHz), so the pulse has a long tail.

## Design failures

| What failed | Cause | Fix |
|---|---|---|
| Pulse response from S21 was NaN | the R-C branch admittance was written as 1/(R + 1/(jwC)), which divides by zero at DC | written as jwC/(1 + jwRC) |
| Moving loss into the shunt arm (loss tangent 0.3 to 1.5) to keep the line near 50 ohm gave negative plain shunt capacitors | a large loss tangent over the fit band forces branch capacitance several times C | loss tangent kept at 0.02, the loss is carried by the skin term |
| Lowering sqrt(L/C) to 25 to 40 ohm to bring the 800 MHz impedance toward 50 ohm | return loss improved by only 0.5 to 2.5 dB and the 1.6 GHz loss moved | kept at 50 ohm |
| First cut (32 sections, 6 skin and 4 dielectric branches) cost 17 s for a 20 ns transient, and the dielectric fit error was 15 % | branch corners spread too wide for four branches | 24 sections, five branches of each kind with corners from 5 MHz to 10 GHz, pulse within 0.8 % of a 96 section, 8 branch reference |
| `ac lin 2 800meg 1.6g` wrote one point in ngspice | seen with this ngspice build | the test deck uses `ac lin 3 800meg 2.4g` |
