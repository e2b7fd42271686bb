# static_offset, attempt 6: clk_dist's outputs matched

After the fifth attempt the loop bench read 11.9, 20.5 and 24.7 ps (tt, ss, ff). Every case at a corner
carried one common shift, and the loop bench's clk_b_skew_ps (clk_b rising less clk falling) was -4.7,
+4.8 and -8.2 ps there, and -2.9 and -16.4 ps at sf_hot and fs_hot, where static_offset read 14.1 and
25.1 ps (sweep on commit 22f0657). The detectors time the data against clk_b's rising edge while the
row measures it against clk's falling edge, so the skew lands in the offset one for one.

Change: clk_dist sized for equal pmos and nmos delay in both paths, with no cross-coupling at the output
stage (notes/clk_dist.md). Bench clkdist: clk_b_skew_ps -2.6, -1.1, -1.3, +0.4 and +0.7 ps at tt, ss,
ff, sf_hot and fs_hot with the loop bench's input drive.

Result (CI run on commit 0da3555, extracted detector):

| Corner | static_offset_ps | Worst case | clk_b_skew_ps in the loop | Before |
|---|---|---|---|---|
| tt | 11.2 | case 0 falling | -2.6 | 11.9 |
| ss | 26.4 | case 7 falling (cases 0 to 6 within 13.9) | -1.2 | 20.5 |
| ff | 18.5 | case 7 falling (case 0 falling 17.8) | -1.3 | 24.7 |
| fs_hot | 15.8 | case 7 rising | 0.8 | 25.1 |

The fs_hot figure comes from `signoff sim flows/sweep.toml loop --corner fs_hot` on the same clk_dist
with the park follower of commit 22f0657. The row is now met at tt and ff and at fs_hot, and misses at
ss in case 7 only, the longest lock point, where the detector still misses every second Middle edge of
the preamble (rearm, 339.6 ps at ss against the line's 364 ps there). The common shift at ss moved by
-6 ps with the skew, which is why case 7 went from -20.5 to -26.4 ps. What is left is the detector's
re-arming at ss, which the detector variant of notes/attempts/pd_decision_6.md met (405.6 ps) but which
broke case 7 in another way, so the row stays out of reach until the detector is redesigned.
