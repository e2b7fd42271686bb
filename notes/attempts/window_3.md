# phase_error at the window's top, attempt 3: the falling-edge detector leads

Above sizing: the order in which the detectors start, which sets where the lane's window lies against
the line's reach (notes/window.md, The window's top as the lane's data sees it).

## Change

pd_hold counted pd_fall's updates and held pd_rise in reset until the fourth (rx_lane, the loop and
wake benches and the lane bench's replays rewired, the model's hold swapped). The preamble's first
falling edges after the static 0 arrive early, so the loop that pd_fall steers alone leaves park for
the long side 0.21 UI of arrival later than with pd_rise leading, and the lane's window lies 0.21 UI
lower. Branch `fall` of the working tree on commit 4650ee6 and later, schematic with the extracted
detector, `signoff sim signoff/lane.toml BENCH --corner C`.

## Figures

Lane at 0.02 UI above its own wrap (the window's top) and at LANE_PAST_WRAP=-0.02 (the low end):

| | tt | ss | ff |
|---|---|---|---|
| wrap (UI), pd_rise leading / pd_fall leading | 0.774 / 0.913 | 0.810 / 0.979 | not run / 0.946 |
| above the wrap: line delay (UI), phase_error (ps) | 2.045, 13.8 | 1.987, 39.3 | 2.000, 15.8 |
| below the wrap: line delay (UI), phase_error (ps) | 1.090, 9.7 | 1.059, 54.7 | not run |
| the same with pd_rise leading, above the wrap | 2.131, 55.4 | 2.088, 57.9 | not run |

Every run carried its 255 bits without error. With pd_fall leading the lane met phase_error at the
window's top at all three corners. At ss it missed at the window's low end: rising edges 54.7 ps and
falling edges 7.5 ps late at vctl 1.05 V, which is the receive path's rise-fall split of about 47 ps at
ss (DR-28) on top of a mean offset of 31 ps at the top of vctl.

The model on the parameters of the model bench (commit c5a8eea's line tables) with pd_fall leading put
the lock range the lane reaches at 1.080 to 2.060 UI (tt), 1.135 to 2.093 (ss) and 1.054 to 2.034 (ff),
which meets window_margin_long (0.144, 0.147 and 0.101 UI) and loop_gain_min (0.111, 0.098 and 0.105),
against 0.060, 0.077 and 0.027 UI and 0.058, 0.067 and 0.033 with pd_rise leading.

The wake bench kept wake_hold at 4 updates and wake_relock at 1.8 and 2.6 ps (tt, ss). wake_settled
read 10.1 ps at ss at the bench's 20 ps step limit against 8.3 ps with pd_rise leading; the same deck at
a 10 ps limit gave 8.81 ps, so the difference is the solver's.

## Why it was not kept

The loop bench at ss read static_offset 43.9 ps against 16.4 ps with pd_rise leading: case 1 (arrival
0.54 UI, locked at vctl 0.84 V) settled with both polarities 38 to 44 ps early and the detector's
chain figure at 202 ps instead of about -7, so pd_rise was taking a clk_b edge one UI away, the
re-arming failure of pd:spec:rearm that case 1 showed once before (notes/loop.md). A second form of
the hold, which released pd_rise on pd_fall's next Middle edge after the fourth update so that the
release came a UI clear of pd_rise's own Middle edges, left case 1 as it was (46.9 ps) and, with
middleb high through the static 0, let the release flop come out of reset holding a one (hold_updates
0 in the hold case). static_offset is met with pd_rise leading, so the change waits for a detector that
re-arms within the line's Dhalf at ss (DR-29).
