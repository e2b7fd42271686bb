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

A two-flop Johnson counter on clk divides by four. The replica input (start) is a one-UI pulse every four UI, which rises on a clk edge through the launch flop and falls on the next clk edge through the counter. The detector's clock input (ref) is the clk_b edge 1.5 UI after the launch, made by a flop on clk_b. Both edges pass an equal tspc_dff, NAND and inverter, and both nodes carry the same loads (a copy of the line's input split and first stages on ref, a copy of the detector's clock input and the flag's first delay inverter on start), so the launch and reference paths differ only by the skew between clk and clk_b.

The detector is the lane's pd. Its data input takes the replica's data output, as in a lane. Its arming input takes the counter output b, which rises at the launch, and not the replica's middle tap. Armed at the launch, the detector compares the data edge of this pulse with the reference edge for every replica delay below about 4 UI, so it has no wrap within the line's reach, whatever the line's tap position. Both pump pairs of a cp take Up and Down, with park on rst and the cp's vpark port on vdd, and a 1.6 pF mim capacitor on vpark sets the loop gain now that the lanes' 8.4 pF is gone.

### Dead band

The first master fed the replica a half-UI pulse every two UI and armed its detector on the replica's middle tap. Once vpark was about 80 mV below lock the starved stages swallowed that pulse, no middle edge armed the detector and no pump current flowed, so vpark stayed where it was until mdll_rst. The pulse is now one UI wide, which the line keeps at 0.8 UI or more over its whole reach, the arming no longer depends on the replica, and a lost edge starts a recovery of its own (below).

A detector armed on the replica's middle tap compares with the first reference edge after the middle edge, so it wraps when the middle edge passes the reference, at about 2.3 UI of replica delay with the middle tap three stages before the output, which is close to where a one-UI pulse is lost. The counter arming removes that wrap.

### Lost edges and the low end of vpark

At a low vpark the replica's current falls with vctl and its floor together, so the pulse is lost (about 2.4 UI and beyond) and at vpark = 0 the replica carries no current at all. Its pump current comes from the replica's own bias and is zero there too. A flop samples Up three UI after the launch. Up still high means the data edge did not come. The detector is then held in reset for one cycle (its reset re-triggers, so it cannot stay armed) and a pfet of its own (xkick, some tens of microamps) pulls vpark up while the reset lasts. With the lone one-UI pulse every four UI, no data edge of an earlier pulse can reach an armed detector while the replica passes pulses at all, so the loop has the right sign from the shortest delay to the point where pulses are lost, and beyond it the kick takes over.

### Lock flag

The replica's outb is sampled just after the clk edge one UI after the launch (must be high, so the data edge is later) and out is sampled six gate delays after the reference edge (must be high, so the data edge is earlier). Four consecutive updates inside this window, counted by a shift register on the counter's clock, set lock. rst clears it.

### Reset

rst pulls vpark to vdd through a 4 um pfet (xrstpull), and the master's cp follower drives the same way, so a reset always starts the master at the short end. The same reset holds the detector and lock low.

## Park follower in cp

The park switch is replaced by a five-transistor amplifier in unity gain with its own bias (a long pfet from vdd into an nfet diode, turned on by park), since the lane's line and its icp are off in sleep. The loop closes on the amplifier's own output, which reaches vctl through a small transmission gate, so at release only the gate's charge lands on vctl and not the channel charge of the input pair. Outside park the bias, the tail and the load are off and the follower draws nothing. The master's own cp uses it too (park = rst), driving vpark to vdd during reset.

Follower alone, with the transmission gate of the variant in Figures (cp with vpark from a source, vctl from 0 and from vdd, park held 200 ns, then released, 50 ps step, signoff's ngspice settings):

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

The largest part is the measurement point, and the rest sits on the reference side of the comparison. The bench now measures start to data, the delay that the lanes' detectors see, and the launch and reference pass equal gates with equal loads. The detector and pump offset is left, together with a reference edge that still comes about 10 ps early (about 1.48 UI after the launch at tt), which is why the master now settles 0.015 to 0.025 UI short.

## Figures

The figures below are of a variant that differs from the master and pump in the tree in three devices: a
2 um by 0.5 um kick pfet (the tree keeps 0.84 um by 1 um), the lock flag also cleared by a lost edge (the
tree clears it on rst alone), and the follower's transmission gate twice as wide (1.68 and 3.36 um). The
variant was finished after the lane, loop and wake runs on this master, and its stronger kick lands on
vpark whenever a start-up runt is swallowed, so it was not carried into the tree before those runs could
be repeated. The tree's master fails the long-end start at ss (see Design failures), so the bench has no
sign-off row yet, and both stand in signoff/pending.

Bench mdll (bench/master_dll.sp), schematic cells with the extracted detector, 20 ps step limit, 250 ns a start. Starts: the short end by a 10 ns reset, the long end (vpark at vss, no reset), and the lock point plus and minus 0.3 V. The delay is start to data, averaged over the last ten updates, and a start counts as locked when those ten lie within 0.01 UI of each other and within 0.1 UI of 1.5 UI with no edge missing. Lock time is the time after the start from which every fourth update stays within 0.02 UI of the final delay.

| Figure | tt | ss | ff |
|---|---|---|---|
| mdll_park_error_ui | 0.0247 | 0.0169 | 0.0148 |
| delay at lock (UI, start to data) | 1.4753 | 1.4833 | 1.4853 |
| mdll_starts_locked of mdll_starts | 4 of 4 | 4 of 4 | 4 of 4 |
| mdll_lock_flag | 1 | 1 | 1 |
| lock time, short end / long end / +0.3 V / -0.3 V (ns) | 75 / 85 / 55 / 35 | 95 / 145 / 75 / 45 | 45 / 55 / 35 / 35 |
| mdll_vpark_v | 0.858 | 0.943 | 0.771 |
| CPU minutes | 33 | 29 | 29 |

On the line of commit 7b1de68 (middle tap three stages before the output, lvt floor), from a scratch copy at tt, the same bench gives mdll_park_error_ui 0.0252, 4 of 4 starts, flag 1, lock time 85 ns and vpark 0.815 V.

The lock flag sets about 0.2 UI before the final delay on the way in, because the early sample falls at most about 0.04 UI after the clk edge (the flag was high at 1.3 UI in a short-end start at tt). The bench takes 29 to 33 CPU minutes a corner at a 20 ps step limit, well over its target, and a coarser limit has not been compared yet.

## Re-park

bench/master_repark.sp runs the master with 15 lanes' pumps, each with its own 345 fF loop capacitor and vctl 0.3 V either side of the start, lets the master lock with the lanes released, parks all 15 at 60 ns and releases them at 200 ns. It prints repark_disturbance_mv, repark_recovery_ns, repark_error_mv and repark_follow_mv (the lanes' vctl against vpark at release). Its first form, with 300 ns at a 20 ps and then a 40 ps step limit, did not finish within the bench's 30 minutes at tt: 15 pumps put about 1700 kit devices in the deck against about 400 for the master, so its figures are still open.

## Design failures

| Failure | Cause | Fix |
|---|---|---|
| Follower settled vctl near 1 V at ss only after 300 ns | the minimum transmission gate between follower and vctl barely conducts at mid-rail at ss, -40 C | lvt nmos and both devices twice minimum in the tree (0.84 and 1.68 um), four times in the variant of Figures, step at release still under 2.5 mV |
| Follower release step of 5 to 12 mV in a first scratch run | the input pair's gate sat on vctl, and its channel charge landed there when the tail turned off | the loop closes on the amplifier's output, and vctl is reached through the transmission gate only |
| No data edge within 250 ns of a start at vpark = vss at ss | the kick pfet in the tree (0.84 um by 1 um) raises vpark too slowly at ss, -40 C | 2 um by 0.5 um, about 100 uA, in the variant of Figures only |
| Lock flag high in the first ns of a start without reset | the flag's shift register starts from its operating point | stuck (lost edge) clears the flag as rst does, in the variant of Figures only |
| Bench figures void in the first runs | the last update's data edge fell after the end of the run, and ngspice's vector(n) holds 0 to n-1 and not zeros | the last update is taken one period earlier and every accumulator is cleared |
| Scratch decks disagreed with signoff by 170 mV of vpark | the scratch decks ran without signoff's .spiceinit (ngbehavior=hsa) | every figure here is from signoff sim or from decks run with that .spiceinit |
| Master settled at vpark 1.505 V with the replica at 0.774 UI and the flag low at fs_hot (1.71 V, 105 C), in the lane's master step from 0.80 V | not found; the replica's data edge comes 0.73 UI before the reference there, which should pull vpark down, so the kick path (Up held to the no-edge sample) is the first suspect | not mended (signoff/pending, sweep_skewed) |
