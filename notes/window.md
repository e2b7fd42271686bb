# The detector's window in the lane

## Window with the decision offset

The loop drives every arrival to a lock delay inside the window that the detectors give around park. With the wrap at coincidence the window is (P - Dhalf, P - Dhalf + 1], and bench dline's reach margins are taken against it. The drawn detector does not wrap at coincidence. It takes a Middle edge as belonging to the next clk_b edge only once Middle leads that edge by more than its decision offset t, so each polarity's window is (P - Dhalf + t, P - Dhalf + t + 1], lifted by its own t. The low end of the effective window is set by the polarity with the smaller offset and its top by the one with the larger.

The lift has a second part. bench dline and the model's line sweep load middle with one small inverter, while each detector's Middle pin carries its 4 um precharge and 3 um edge gates and their wiring behind the line's 1 um by 0.5 um middle buffer, so Middle reaches the pin later than the sweeps time it. The model bench now measures both parts at the corner on the extracted detector (notes/model.md, Detector lead and re-arming), and its window margins are own rows (window_margin_short and window_margin_long, at least 0.1 UI).

Figures: bench dline and the model bench, `signoff sim signoff/lane.toml dline|model --corner C` on the working tree (the circuits of commit 0b315a2, schematic line, extracted detector).

| | tt | ss | ff |
|---|---|---|---|
| park P, Dhalf at park (UI, dline) | 1.500, 0.467 | 1.500, 0.451 | 1.500, 0.489 |
| reach, shortest and longest with the pulse kept (UI, dline) | 0.678, 2.242 | 0.882, 2.230 | 0.566, 2.196 |
| line_reach_short, line_reach_long (UI, wrap at coincidence) | 0.355, 0.209 | 0.167, 0.181 | 0.445, 0.185 |
| decision lead of pd_rise, pd_fall (ps, model bench) | 54.6, 54.9 | 82.7, 81.6 | 45.4, 45.3 |
| Middle pin lag of pd_rise, pd_fall (ps, model bench) | 40.9, 38.4 | 55.6, 54.0 | 33.9, 30.2 |
| lift of each polarity's window (ps) | 95.5, 93.3 | 138.3, 135.6 | 79.3, 75.5 |
| window_low_margin_ui (model) | 0.489 | 0.376 | 0.552 |
| window_high_margin_ui (model) | 0.079 | -0.005 | 0.063 |

At ss the window's real top lies above the longest delay that keeps the pulse, and it misses by 0.02 to 0.04 UI at tt and ff. The low end has 0.37 UI or more to spare at every corner. The problem is therefore where the window sits, not its width: the reach (1.35 UI at ss) holds the window with 0.35 UI to share between its two ends. pdstep's decision points (-65.5/-62.5, -61.5/-82.5 and -54.5/-49.5 ps in the CI run of commit 0da3555) differ from the model bench's by up to 21 ps, because pdstep advances its sources by the mean buffer delay of both Middle polarities and edges rather than each detector's own rising pin.

## Levers

Four quantities place the window against the reach: park, Dhalf, the floor and the decision offset.

- **Park or Dhalf.** Moving the window down by s costs s of line_reach_short, whose window is the one at coincidence. At ss the effective top needs s of at least 0.105 UI and line_reach_short allows at most 0.067 UI, so no park or tap meets both. A park lowered by s needs a park shift of about s / 0.66, because Dhalf is three stages of eight and follows park. Taking the middle tap one stage earlier moves the window down by a stage (about 0.17 UI at park) and costs line_reach_short as much.
- **Floor.** The longest delay is already set by the pulse limit (a stage delay of about 170 ps, notes/dline.md, Pulse loss at long delay), and DR-28 asks for less time near the floor, not more, so the top of the reach cannot rise.
- **Middle's buffer.** A middle buffer sized for the pin's load takes part of the lag away, and it moves bench dline's own Dhalf only by the buffer's speed-up into its light load. It cannot take away more than the lag (31 to 56 ps).
- **Decision lead.** Bringing the lead towards zero by y lowers the effective window by y and leaves the window at coincidence, and with it line_reach_short and line_reach_long, where it is. At ss the lag and the lead together must fall by 0.105 UI (66 ps) to meet window_margin_long, and by the whole 138 ps to put both effective margins back at 0.17 to 0.18 UI. The detector already delays clk_b and data by four matched inverters for this purpose, but its arming path (Middle into iedge under the 8 um xedge_p drain, then rup under the 5 um xup_p and 2 um xup_nr gates) is slower still.
- **Re-arming.** Any change that lengthens the detector's data path by y also lengthens its cycle by y, and rearm_dhalf_ps (339.6 ps at ss, against 364 ps of Dhalf at the top of the loop bench's lock range) falls by about y while Dhalf at the window's top falls by only about 0.3 y. With y = 80 ps at ss the detector would skip every second Middle edge over the top 0.2 UI of the window. DR-29's two detectors a polarity, each taking alternate Middle edges, give each detector 4 UI less Dhalf instead of 2 UI less Dhalf to re-arm, about 1.4 ns of slack at ss, which removes that constraint.

The lag and the lead are therefore the levers, Middle's buffer first because it costs no layout, and the re-arming limit decides whether the lead can be moved inside one detector a polarity or needs the alternating pair. The lift also explains the word-phase miss of the model at ss (lanes_same_word_phase 0): park lies only 0.25 UI above the window's low end there, so a burst that drifts 0.2 UI can pass from just above park to the window's top without ever locking on the short side, and align's slip by parity and lock side does not see it.

## The window's top as the lane's data sees it

The window above is static: each detector's wrap at park on settled 1010 edges. The lane does not meet
it there. After 64 UI of static 0 the channel's baseline is low, so the preamble's first rising edges
reach the line input late and its first falling edges early, and they settle over the preamble. In the
short run of the lane bench at tt (arrival 0.876 UI, commit d278ed2) the 32 preamble edges lay, against
the circular mean of edges 12 to 19:

| Edges | 1 | 2 | 3 | 4 | 5 | 6 | 9 | 10 | 17 | 18 | 31 | 32 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| offset (UI) | +0.155 | -0.082 | +0.077 | -0.065 | +0.054 | -0.047 | +0.036 | -0.034 | +0.027 | -0.032 | +0.017 | -0.037 |

Odd edges rise, even edges fall. The settled split of about 0.06 UI is the front end's and the
channel's rise-fall difference (DR-28); the rest decays within about 16 UI.

The detector that decides alone for the first four updates sees only its own polarity's edges, so with
pd_rise leading the loop first sees arrivals up to 0.155 UI later than the settled ones and goes to the
long side 0.1 UI of arrival earlier than the static wrap. The window's top is higher by as much. The
wrap was measured on transistors by replays of the lane's line input (notes/lane.md, Bench): the lane's
loop alone driven by the short run's own 32 preamble edges, moved in time, and bisected to 0.015 UI
(vpark held at the master's settled value and vctl started there, the first form of the replay):

| Replay (commit d278ed2, schematic, extracted detector) | wrap at tt (UI) | wrap at ss (UI) |
|---|---|---|
| pd_rise leads, as built | 0.774 | 0.735 |
| pd_rise leads, the first 2 edges of each polarity not seen (released 4 UI later) | 0.849 | 0.765 |
| pd_rise leads, the first 3 of each not seen (6 UI later) | 0.864 | 0.780 |
| pd_rise leads, every edge at its polarity's settled phase | 0.879 | 0.810 |
| both detectors from the first edge, no hold | 0.939 | 0.900 |
| pd_fall leads | 0.984 | 0.945 |

A held-control bench (line, both extracted detectors and the pump at tt, vctl held at park, 1010 at
an arrival that moves by 0.005 UI an edge, commit 68acb4b) put the static wrap of pd_rise at 0.89 UI,
with both detectors taking only every second Middle edge for 0.14 UI of arrival above it.

The lane locks at D = c - a (UI) on the short side and one UI more on the long side, where c is fixed at
a corner (1.966 UI at tt and 1.996 UI at ss in these runs), so a wrap later by x lowers both ends of the
window by x. With pd_rise leading, the top lies at 2.19 UI at tt (lane at 0.793 UI, locked at 2.13 UI
and still moving, phase_error 55.4 ps) against the line's 2.20 UI at the floor on settled 1010 edges
(scratch deck, tt, vctl at 0) and 2.25 UI on isolated edges. With pd_fall leading the whole window moves
down by 0.21 UI at both corners.

### Dense data at the floor

A scratch deck of the line alone (vpark held at the bench's park value, vctl 0, commit 68acb4b) drove
the line with 8 UI of 0, 1010, runs of 4 and runs of 1 to 7 of each polarity. Its delays from the line's
input to out, in UI:

| Edge | tt | ss | ff |
|---|---|---|---|
| settled 1010, mean of both polarities | 2.204 | 2.297 | 2.173 |
| after a run of 3 to 7 bits | 2.24 to 2.30 | 2.31 to 2.34 | 2.23 to 2.30 |
| the falling edge of a single 1 after a run of 0 | 2.12 | 2.24 | 2.04 |

The floor on 1010 lies 0.03 to 0.08 UI below its isolated-edge figure, and a single-UI pulse after a
long run loses 0.1 to 0.2 UI at its second edge, the pulse shrinkage that bench dline reads as
pulse_width_ui. The scratch deck drove vctl and vpark from ideal sources, so its absolute floors lie
about 0.05 UI from bench dline's; the differences between patterns are the figures to use.

With pd_fall leading the lane met phase_error at the window's top at tt, ss and ff, but the loop bench
at ss mislocked one case by a UI of the detector's re-arming and static_offset rose to 43.9 ps, so the
tree keeps pd_rise leading (notes/attempts/window_3.md).
