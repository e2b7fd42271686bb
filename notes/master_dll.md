# Master DLL design notes

## Design

The master DLL locks a replica of the lane's line to 1.5 UI and drives vpark, the park voltage of all 16 lanes. The replica is the lane's dline with its vctl and vpark ports both on the vpark net, so it sees vctl = vpark as a parked lane does. A lane's own pump (cp) carries a park follower that copies vpark onto its vctl while parked, so the lanes hang only gates on vpark.

| Port | Direction | Use |
|---|---|---|
| clk, clk_b | input | forwarded clock from clk_dist |
| rst | input | reset, pulls vpark to vdd (shortest delay) and holds lock low |
| vpark | output | park voltage of the 16 lanes |
| lock | output | CMOS level, high when the replica has been within the lock window for four updates in a row |
| vdd, vss | supply | |

A two-flop Johnson counter on clk divides by four. The replica input (start) is a one-UI pulse every four UI, which rises on a clk edge through the launch flop and falls on the next clk edge through the counter. The detector's clock input (ref) is the clk_b edge 1.5 UI after the launch, made by a flop on clk_b (xreference). Both edges pass an equal tspc_dff, NAND and inverter, and both nodes carry the same loads (a copy of the line's input split and first stages on ref, a copy of the detector's clock input and the flag's first clock inverter on start). Three spare flops on clk_b give it the four flop clock inputs that clk carries, so the launch and reference paths differ only by the skew between clk and clk_b.

The reference flop has half a UI from the clk edge that moves its input to its own clk_b edge. Its input is therefore a copy of a_b taken straight from a flop of its own on clk (xrefsource, which samples b and carries no other load) and not from the counter's a_b inverter, which missed that half UI at fs_hot (see Design failures). At fs_hot, in the lane's clocks, the flop's input stage now settles 110 to 127 ps before the clk_b edge.

The detector is the lane's pd. Its data input takes the replica's data output, as in a lane. Its arming input takes the counter output b, which rises at the launch, and not the replica's middle tap. Armed at the launch, the detector compares the data edge of this pulse with the reference edge for every replica delay below about 4 UI, so it has no wrap within the line's reach, whatever the line's tap position. Both pump pairs of a cp take Up and Down, with park on rst and the cp's vpark port on vdd, and a 1.6 pF mim capacitor on vpark sets the loop gain now that the lanes' 8.4 pF is gone.

### Dead band

The first master fed the replica a half-UI pulse every two UI and armed its detector on the replica's middle tap. Once vpark was about 80 mV below lock the starved stages swallowed that pulse, no middle edge armed the detector and no pump current flowed, so vpark stayed where it was until mdll_rst. The pulse is now one UI wide, which the line keeps at 0.8 UI or more over its whole reach, the arming no longer depends on the replica, and a lost edge starts a recovery of its own (below).

A detector armed on the replica's middle tap compares with the first reference edge after the middle edge, so it wraps when the middle edge passes the reference, at about 2.3 UI of replica delay with the middle tap three stages before the output, which is close to where a one-UI pulse is lost. The counter arming removes that wrap.

### Lost edges and the low end of vpark

At a low vpark the replica's current falls with vctl and its floor together, so the pulse is lost (about 2.4 UI and beyond) and at vpark = 0 the replica carries no current at all. Its pump current comes from the replica's own bias and is zero there too. A flop samples Up three UI after the launch. Up still high means the data edge did not come. The detector is then held in reset for one cycle (its reset re-triggers, so it cannot stay armed) and a pfet of its own (xkick, about 100 uA) pulls vpark up while the reset lasts. With the lone one-UI pulse every four UI, no data edge of an earlier pulse can reach an armed detector while the replica passes pulses at all, so the loop has the right sign from the shortest delay to the point where pulses are lost, and beyond it the kick takes over.

### Lock flag

The flag compares the replica's out with the reference edge on a clock of its own (flag_clk, ref through two inverters, the second weak under two flop clocks). A copy of out through two inverters (out_copy) must be high at that clock (late flop), and the same copy two more inverters on, each with a fanout of two (out_late), must still be low (early flop). The late limit thus trails the reference edge by the clock path less the copy path, and the window's width is the delay of the two loaded inverters. Both flops take a rising input on the same clock, so their setup times drop out of the width. Four consecutive updates inside the window, counted by a shift register on the counter's clock, set lock. rst and a lost edge (stuck) clear it.

Window with vpark ramped by a source (70 mV in 100 ns, about 0.012 UI of delay an update), bench clocks, 20 ps step limit, edges taken halfway between the last update outside and the first inside:

| Corner | Window, start to data (UI) | Reference edge (UI) |
|---|---|---|
| tt | 1.418 to 1.558 | 1.504 |
| ss | 1.385 to above 1.56 (ramp began inside) | 1.503 |
| fs_hot | 1.395 to 1.566 | 1.504 |

The window is about 0.14 UI wide at tt and lies about 0.015 UI before the reference edge, around the point where the loop settles. Bench mdll reads it on the way in (see Figures). Those ramp figures are of the window before out_late's second load was removed, which narrowed its short side (Design failures).

### Reset

rst pulls vpark to vdd through a 4 um pfet (xrstpull), and the master's cp follower drives the same way, so a reset always starts the master at the short end. The same reset holds the detector and lock low.

## Park follower in cp

The park switch is replaced by a five-transistor amplifier in unity gain with its own bias (a long pfet from vdd into an nfet diode, turned on by park), since the lane's line and its icp are off in sleep. The loop closes on the amplifier's own output, which reaches vctl through a small transmission gate, so at release only the gate's charge lands on vctl and not the channel charge of the input pair. Outside park the bias, the tail and the load are off and the follower draws nothing. The master's own cp uses it too (park = rst), driving vpark to vdd during reset.

Follower alone, with the transmission gate in the tree (cp with vpark from a source, vctl from 0 and from vdd, park held 200 ns, then released, 50 ps step, signoff's ngspice settings):

| vpark | Offset after 200 ns, tt / ss / ff (mV) | Step at release, tt / ss / ff (mV) | Within 5 mV of vpark from both rails |
|---|---|---|---|
| 0.7 V | 1.7 / 0.2 / 3.4 | -1.9 / -1.4 / -2.3 | by 100 ns at every corner |
| 0.86 V | -0.5 / -2.1 / 1.2 | -1.2 / -1.0 / -1.3 | by 100 ns at every corner |
| 1.0 V | -2.2 / -4.6 / -0.7 | -0.5 / -0.5 / -0.3 | by 100 ns at tt and ff, about 200 ns at ss |
| 1.2 V | -5.7 / -9.2 / -4.5 | 0.7 / 0.2 / 1.6 | by 100 ns, offset outside 5 mV |

The follower draws about 20 uA while parked (vdd current with park high against park low). The offset grows above 1 V, where the load pfets near triode, and the ss settling near 1 V is set by the transmission gate, which was widened once (see Design failures). After release vctl drifts by less than 0.03 mV in 60 ns.

## Static shortfall of the first master

The first master read 0.925 UI at tt in its own bench. A run of it near its lock point (vpark 0.981 V, tt, 10 ps step, signoff's settings) splits the 47 ps into three parts:

| Cause | ps at tt |
|---|---|
| the bench measured start to out, and out, with no load in the master, leads data (loaded by the detector) | 20.3 |
| the gated clk edge for the detector came 617.3 ps after the launch, not 625 ps | 7.7 |
| data reached the detector's pins 24.2 ps before the reference edge at balance: 8.5 ps in the detector's input inverters, driven by a 4/2 um inverter on the clock side and by the line's 1/0.5 um buffer on the data side, and the rest from the detector and pump, which balance with Down 13.5 ps wider than Up | 24.2 |

The largest part is the measurement point, and the rest sits on the reference side of the comparison. The bench now measures start to data, the delay that the lanes' detectors see, and the launch and reference pass equal gates with equal loads. A reference edge about 10 ps early (about 1.48 UI after the launch at tt) was left, and the master settled 0.015 to 0.025 UI short. In the bench it came from the clock loads, three flop clock inputs on clk and one on clk_b behind equal inverters. With spare flops on clk_b the reference edge comes 1.504 UI after the launch at tt in the bench, and the master settles within 0.006 UI of 1.5 UI there. In the lane's clocks clk_dist's own skew still puts it about 0.03 UI short (Figures).

## Figures

Bench mdll (bench/master_dll.sp), schematic cells with the extracted detector, 20 ps step limit, KLU. Starts: the short end by a 10 ns reset and the long end (vpark at vss, no reset), 200 ns each, and the lock point plus and minus 0.3 V, 150 ns each. The delay is start to data, averaged over the last ten updates, and a start counts as locked when those ten lie within 0.01 UI of each other and within 0.1 UI of 1.5 UI with no edge missing. Lock time is the time after the start from which every fourth update stays within 0.02 UI of the final delay. The window figures are the delay at the first of the four in-window updates that set the flag, as a distance from 1.5 UI, the worse of the short-end and +0.3 V starts (short) and of the long-end and -0.3 V starts (long).

| Figure | tt | ss | ff | sf_hot | fs_hot |
|---|---|---|---|---|---|
| mdll_park_error_ui | 0.0034 | 0.0059 | 0.0018 | 0.0017 | 0.0017 |
| delay at lock, short-end start (UI) | 1.4966 | 1.5059 | 1.5015 | 1.5015 | 1.4985 |
| mdll_starts_locked of mdll_starts | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 | 4 of 4 |
| mdll_lock_flag | 1 | 1 | 1 | 1 | 1 |
| lock time, short end / long end / +0.3 V / -0.3 V (ns) | 65 / 85 / 55 / 35 | 95 / 125 / 75 / 55 | 45 / 55 / 35 / 25 | 105 / 95 / 85 / 45 | 95 / 95 / 85 / 65 |
| mdll_window_short_ui / mdll_window_long_ui | 0.066 / 0.062 | 0.087 / 0.058 | 0.050 / 0.045 | 0.067 / 0.064 | 0.080 / 0.085 |
| mdll_vpark_v | 0.812 | 0.893 | 0.730 | 0.760 | 0.818 |
| CPU minutes | 17 | 19 | 17 | 16 | 18 |

tt, ss and ff come from `signoff sim signoff/lane.toml mdll --corner C`, sf_hot and fs_hot from `signoff sim flows/sweep.toml mdll --corner C`.

Those runs were made before the line's data and datab buffers were widened (notes/dline.md). The CI run on commit 96915f9, with them, gives mdll_park_error_ui 0.0099, 0.0164 and 0.0068 UI, every start locked with the flag high, and window figures of 0.072, 0.080, 0.095 and 0.071, and 0.057, 0.058 UI (short and long side, tt, ss, ff).

### Bench cost

The bench took 29 to 33 CPU minutes a corner with 250 ns a start, and about 38 at tt on the present master. A 40 ps step limit gave the same delay as 20 ps within 0.00001 UI (first start at tt, on the master before the changes above) but no saving, since the clock edges every half UI set the step, not the limit. KLU gave the same waveforms (the window edges agreed to the digit) in 17 % less time. A reltol of 2e-3 showed no clear saving over one start and moved the delay by 0.0005 UI, so it was not taken. The remaining saving is in the run lengths: the ends now run 200 ns and the other starts 150 ns, at least 50 ns past the slowest lock time of each. A 120 ns run of the +0.3 V start left the delay 0.005 UI short of its settled value at fs_hot, so 150 ns is the least that keeps the figures. The released lane's pump on vpark was cut to its follower's input device and tail, the only parts of it that vpark sees. At tt the bench in this form gives mdll_park_error_ui 0.00336 UI, as the 250 ns form without KLU does, with every start's delay within 0.0002 UI and both window figures within 0.0003 UI of it. The cost is 16 to 19 CPU minutes a corner against 15 aimed at. Shorter starts would cut into the settling that the figures rest on. The charge tolerance, not the limit, set the step: chgtol=1e-15 in place of 1e-16 took 0.56 of the CPU time and moved the park error by 0.0006 UI or less at tt, ss and ff, and the bench runs at it, as bench mdll_repark does (notes/ci_cost.md).

### In the lane's clocks

The bench drives clk and clk_b from a pair of equal inverters. In the lane's master step (clk_dist, scratch deck with the lane's options, from the lane's warm start) the master settles at 1.469 UI at tt and 1.465 UI at fs_hot, with the flag high in both, because the reference edge comes 1.474 and 1.471 UI after the launch. clk_dist's clk_b crosses mid-rail 8 ps early against clk at fs_hot, and clk rises in 98 ps against 71 ps for clk_b (20 to 80 %), so the launch flop answers 10 ps later after clk than the reference flop after clk_b. Both belong to clk_dist. The lane's master_delay_ui therefore stays about 0.03 UI short of the bench's figure until clk_dist's outputs are matched.

## Re-park

Bench mdll_repark (bench/master_repark.sp) parks 16 lanes on the master at once, follows vpark while they stay parked, and releases them into a burst in which their side comparators judge the side (notes/park.md). Each lane is its cp and its line's dl_bias, whose floor device hangs its gate on vpark, with its side comparator and its clock gate. Nine lanes start 0.14 V below vpark and seven 0.2 V above, which covers the line's 2 UI and 1 UI, the ends of the locked range (park plus and minus 0.5 UI), at tt, ss and ff, taken about the master's vpark or about the line's own 1.5 UI point (bench dline: 0.696 and 0.958 V at tt, 0.777 and 1.087 V at ss, 0.597 and 0.865 V at ff). Park, the detector reset and rx_en follow the sequencer's shortest sleep (rtl/sequencer.sv, 10 ns word clock). Park rises with rx_en falling on one word clock, rx_en rises on the next, and park falls two word clocks later, so the next release comes 30 ns after the park. The bench releases park there and reads the release figures at that point. Until the bench carried the side judgement it held park for 60 ns and scanned the recovery back from the end of that hold. It now scans back from the release, so a recovery that takes longer than 27.5 ns reads 1000.

The master starts from its settled vpark and not from reset, with its counter flops, arming, Up, Down and no-edge flag set by .ic. From the operating point alone the detector was armed with no start pulse behind it, the first update was taken as a lost edge, and the kick lifted vpark by 160 mV at tt. One 30 ns piece from 0.81 V finds the lock point within a few millivolts, and the park run starts there and parks at 70 ns. At ss its first update is still a long Up (about 23 mV), which takes some 60 ns to die away.

| Figure | Meaning |
|---|---|
| repark_vpark_v | vpark averaged over the four updates before the park (the settled value) |
| repark_settle_drift_mv | change between the two halves of that window (above 1 mV, every figure below reads 1000) |
| repark_disturbance_mv | farthest point of vpark from the settled value while parked |
| repark_recovery_ns | time from the park until vpark, averaged over one update period (2.5 ns), stays within 5 mV of the settled value up to the release |
| repark_error_mv | vpark averaged over the update period before the release, against the settled value |
| repark_follow_mv | the worse group's vctl at the release against that vpark |
| repark_lock_return_ns | time from the park until the lock flag is high for good, 0 when it never fell, 1000 when it is low at the release |

### Lanes as one instance with m

The lanes of one group are one instance with the instance multiplier (m=9 and m=7 since the bench carries 16 lanes, m=8 and m=7 in the runs below). ngspice 45 multiplies only an m that a kit device line already carries, and leaves kit devices without one at m=1, the mim capacitors included (a lone nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt or cap_mim_m3_1 in a subcircuit under m=3 draws 1.00 times the current or charge of m=1, and 3.00 times with m=1 on its line). In the tree 8 of cp's 83 device lines and none of dl_bias's 13 carry an m, so the form needs m=1 on every other device line of both, which changes no circuit.

A scratch deck (master, tt, lanes at 1.2 V and 0.55 V, park at 10 ns, 40 ns, signoff's .spiceinit) compared one cp instance of m=3 for each group with three separate instances:

| cp netlist under m=3 | vpark, largest difference (mV) | vctl high / low, largest difference (mV) | CPU s for 40 ns |
|---|---|---|---|
| as in the tree | 26.5 | 100.9 / 140.9 | 147 |
| every device line with m=1 | 0.036 | 0.034 / 0.030 | 177 |
| three separate instances | reference | reference | 352 |

The bench checks the multiplier at its operating point: the two groups' supply currents must stand as 9 to 7 (8 to 7 before the bench carried 16 lanes) within 0.1 %, or every figure reads 1000 and ngspice exits 1. With the tree's netlists they stand at 0.879 of it, so the figures below come from copies of cp.sp and dl_bias.sp with m=1 added (build/explicit_m, through a copy of signoff/lane.toml that points the library there).

### Figures

The step limit is 100 ps. On an earlier form of the bench at tt (long group 0.18 V below vpark, park at 20 ns), 40 ps and 100 ps gave the same figures within 0.02 mV and 0.5 ns in 286 and 274 CPU s, because the master's edges set the step.

Commands: `signoff sim build/explicit_m/lane.toml mdll_repark --corner C --out build/run/repark_m_C`.

| Figure | tt | ss | ff |
|---|---|---|---|
| repark_vpark_v (V) | 0.8149 | 0.8965 | 0.7320 |
| repark_settle_drift_mv | 0.002 | 0.19 | 0.001 |
| repark_disturbance_mv | 57.5 | 49.6 | 68.8 |
| repark_recovery_ns | 37.25 | 12.75 | 33.75 |
| repark_error_mv | 17.3 | 2.8 | 14.4 |
| repark_follow_mv | 62.5 | 29.8 | 80.3 |
| CPU minutes | 7.8 | 7.8 | 7.7 |

The requirement (vpark back within 5 mV of its settled value at the next release) is met at ss only. In scratch runs at tt (the long group 0.18 V below vpark, park at 20 ns) vpark first rises by about 12 mV while rx_en is low, falls by about 52 mV when the followers turn on, and drops by about 4 mV more when rx_en returns. With rx_en held high the followers alone give a 61 mV dip. When the 15 followers' tails switch on, their input devices, whose gates are vpark, draw their channel and gate-source charge from vpark's 1.6 pF. rx_en moves the line bias's tail node under every floor device (0 to 0.33 V and back). The master's loop then needs about 37 ns to come within 5 mV. The followers are also slow. 30 ns after the park the lanes' vctl still lie some 60 mV from vpark at tt, and the group that starts above vpark overshoots it by about 80 mV before both settle, about 50 ns after the park.

### Follower biased outside park

The park follower in cp now stays biased outside park (its reference's gate on vss, the two devices that held its tail and load off removed), and park switches only the transmission gate between its output and vctl. Its input devices then keep their channel whether parked or not, and at park only the imbalance of the pair while vctl slews moves charge on vpark, with opposite signs for the lanes above and below vpark. The bias costs about 16 uA a lane, some 0.02 pJ/bit at 1.6 Gb/s.

From the CI run on commit 0da3555 (bench mdll_repark, extracted detector, matched clk_dist):

| Figure | tt | ss | ff |
|---|---|---|---|
| repark_disturbance_mv | 15.2 | 12.6 | 15.6 |
| repark_recovery_ns | 20.25 | 9.75 | 20.25 |
| repark_error_mv | 3.0 | 2.6 | 2.0 |
| repark_follow_mv | 9.1 | 54.7 | 7.1 |

The row is met at every corner. The lanes' vctl at ss still lie 55 mV from vpark at the release, because the follower slews slowly there, and the wake bench's relock covers that offset (wake_relock 3.7, 14.5 and 5.8 ps in the same run). Scratch runs made first on a working copy whose detector layout was stale (built before commit b2edbb5) gave 2.8, 2.2 and 1.6 mV, and a wake relock of 77.9 ps at ss, and are not used here.

With 16 lanes, their side comparators and the release into a burst, the bench's figures are those of notes/park.md (Figures). The release error there is 2.31, 2.59 and 1.78 mV at tt, ss and ff.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Follower settled vctl near 1 V at ss only after 300 ns | the minimum transmission gate between follower and vctl barely conducts at mid-rail at ss, -40 C | lvt nmos, both devices four times minimum (1.68 and 3.36 um), step at release still under 2.5 mV |
| Follower release step of 5 to 12 mV in a first scratch run | the input pair's gate sat on vctl, and its channel charge landed there when the tail turned off | the loop closes on the amplifier's output, and vctl is reached through the transmission gate only |
| No data edge within 250 ns of a start at vpark = vss at ss | the first kick pfet (0.84 um by 1 um) raised vpark too slowly at ss, -40 C | 2 um by 0.5 um, about 100 uA |
| Lock flag high in the first ns of a start without reset | the flag's shift register starts from its operating point | stuck (lost edge) clears the flag as rst does |
| Bench figures void in the first runs | the last update's data edge fell after the end of the run, and ngspice's vector(n) holds 0 to n-1 and not zeros | the last update is taken one period earlier and every accumulator is cleared |
| Scratch decks disagreed with signoff by 170 mV of vpark | the scratch decks ran without signoff's .spiceinit (ngbehavior=hsa) | every figure here is from signoff sim or from decks run with that .spiceinit |
| Master settled at vpark 1.505 V with the replica at 0.774 UI and the flag low at fs_hot (1.71 V, 105 C), in the lane's master step from 0.80 V | the reference flop on clk_b sampled a_b half a UI after the clk edge that moved it, and at fs_hot the counter's flop (161 ps) and a_b's inverter (78 ps) left 64 ps, less than the flop needs for a falling input. reference_q then fell one UI late, after b had risen, so ref rose with b at the launch and came 0.05 UI after start. Every data edge was late against that edge, so Up pumped vpark to the short end | the reference flop samples a copy of a_b from a lightly loaded flop of its own on clk (xrefsource), which leaves 110 to 127 ps at fs_hot. The lane's master step at fs_hot then settles at 1.465 UI with the flag high |
| Lock flag high at 1.3 UI in a short-end start at tt, about 0.2 UI before the final delay | the early limit sampled outb just after the clk edge one UI after the launch, about 0.5 UI before the reference edge | both limits on one clock after the reference edge, about 0.14 UI apart (Lock flag) |
| Master settled 0.015 to 0.025 UI short in bench mdll | clk drove three flop clock inputs and clk_b one, so behind the bench's equal inverters the reference edge came about 10 ps early | three spare flops on clk_b, the master settles within 0.006 UI of 1.5 UI in the bench. clk_dist's own skew still leaves it about 0.03 UI short in the lane's clocks (Figures) |
| Grouped lanes (one cp instance with m=3) gave vpark up to 26 mV and vctl up to 141 mV off three separate lanes | ngspice 45 multiplies only an m that a kit device line already carries, so most of cp's devices and its loop capacitor stayed single | m=1 on every device line of cp and dl_bias, not yet in the tree; the bench checks the groups' 8 to 7 supply ratio |
| First update of the re-park run lifted vpark by 160 mV at tt | from its operating point the detector was armed with no start pulse, and the update was taken as a lost edge | .ic on the counter flops, arming, Up, Down and the no-edge flag |
| Re-park settling pieces did not converge at ss | every restart's first update at ss is a long Up of about 23 mV, because ref carries a short pulse as b rises in every cycle and in the first cycle the detector, armed at that moment, takes it for the reference edge | one piece to the lock point, and the park 70 ns into the park run |
| vpark 17 mV (tt) and 14 mV (ff) from its settled value at the release 30 ns after 15 lanes park | the followers' input devices draw their channel charge from vpark as their tails turn on, rx_en moves the line bias's tail under every floor gate, and the master's loop needs 34 to 37 ns to come within 5 mV (13 ns at ss) | the follower stays biased outside park, 3.0 / 2.6 / 2.0 mV (Follower biased outside park) |
| Lanes' vctl 63 mV (tt) and 80 mV (ff) from vpark at that release | the followers slew from the ends of the locked range, and the group above vpark overshoots it | with the follower biased outside park 9.1 / 54.7 / 7.1 mV (tt / ss / ff); ss not mended |
| Scratch re-park, wake, sweep and master runs read a detector with the narrower devices of before commit b2edbb5 | the working copies took a copy of the main checkout's build/layout, which had not been rebuilt after the detector was resized | every working copy runs `make layout` itself; the runs affected are marked where they are quoted |
| Lock window's short side 0.104 UI at ss in the CI run on commit 0da3555 (0.095 before, 0.115 with the ramped vpark) | out_late carried a gate load beside the early flop, so the window's two inverters were both at fanout two and the early limit lay 0.115 UI before 1.5 UI at ss | out_late carries the early flop alone; bench mdll (fresh layout, lane load with its follower biased) reads windows 0.054 / 0.057, 0.072 / 0.068 and 0.039 / 0.039 UI at tt, ss and ff, park error 0.0100, 0.0165 and 0.0066 UI, and 0.094 / 0.097 at ss_hot and 0.083 / 0.087 at ss_rc_low (schematic detector) |
