import csv
import os

import cocotb
from cocotb.triggers import FallingEdge

from lane_env import (ALIGNMENT, ALL_ERRORS, BURST, CAL, CHECK_REFERENCE, CONTROL, ERR_ALIGN, ERR_BURST, ERR_CAL,
                      ERR_LOCK, ERR_POWERUP, ERR_SLEEP, ERR_TRAIN, ERR_WAKE, ERRORS, FAIL, LOCK_LIMIT,
                      MASTER_LOCK_CLOCKS, MODE_DATA, MODE_PRBS7, MODE_PRBS15, OFF, POWERUP, PRBS_ERRORS, SETTLE,
                      SLEEP, STATE_NAMES, STATUS, TIMEOUT_BURST, TIMEOUT_LOCK, TIMEOUT_POWERUP, TIMEOUT_SLEEP,
                      TIMEOUT_TRAIN, TIMEOUT_WAKE, TRAIN, TRAIN_TIME, TRIM, WAKE, Checks, LaneEnv, code_value)

OUTPUTS = ["tx_byte", "tx_en", "clk_en", "side_en", "rx_en", "term_en", "cal_en", "park", "pdrst", "mdll_rst", "ofs",
           "rx_data", "rx_valid", "lock", "done", "error", "bus_rdata"]

# arrival phases in UI after the detector's wrap (LaneEnv.wrap_ui), the first burst's away from it
COLD_ARRIVAL = -0.14
WRAP_UP = [0.06, -0.14]
WRAP_DOWN = [-0.34, -0.54, -0.74, -0.94, -1.14]


async def start(dut, name, **options):
    checks = Checks(name, dut._log)
    env = LaneEnv(dut, checks, **options)
    await env.reset()
    return env, checks


async def alignment(env):
    value = await env.read(ALIGNMENT)
    return value & 0x1F, value >> 8


async def cold(env, checks, arrival=COLD_ARRIVAL, words=12):
    clocks = await env.power_up(arrival)
    if not checks.check(clocks is not None, "cold training done"):
        return None, None, None
    training = env.bursts[-1]
    await env.received(words)
    latency = env.check_burst(training, "training burst")
    return clocks, training, latency


async def warm(env, checks, arrival, latency, what, words=10):
    await env.sleep()
    burst = await env.wake(arrival, words=words)
    env.check_burst(burst, what, latency)
    return burst


def mode_word(mode, power=1, reference=False):
    return (mode << 4) | power | (CHECK_REFERENCE if reference else 0)


def prbs_sequence_errors(bits, order):
    taps = {7: (7, 6), 15: (15, 14)}[order]
    return sum(1 for n in range(taps[0], len(bits)) if bits[n] != bits[n - taps[0]] ^ bits[n - taps[1]])


# reset

@cocotb.test()
async def reset_unknowns(dut):
    """Every output known once reset is asserted, and after its release with the clocks running."""
    checks = Checks("reset_unknowns", dut._log)
    for name in ("power_req", "wake_req", "sleep_req", "bus_we", "bus_re", "lock_side", "mdll_lock"):
        getattr(dut, name).value = 0
    dut.tx_data.value = 0
    dut.rx_byte.value = 0
    dut.bus_addr.value = 0
    dut.bus_wdata.value = 0
    dut.rst_n.value = 0
    unknown = set()
    for clock in range(24):
        if clock == 4:
            dut.rst_n.value = 1
        await FallingEdge(dut.clk_byte)
        if clock < 1:
            continue
        for name in OUTPUTS:
            text = str(getattr(dut, name).value).lower()
            for position, char in enumerate(text):
                if char not in "01":
                    unknown.add((name, position))
    count = len(unknown)
    checks.figures["unknown_outputs"] = count
    checks.check(count == 0, f"{count} output bits unknown after reset: {sorted(unknown)[:8]}")
    checks.finish()


# cold training

@cocotb.test()
async def cold_training(dut):
    """Power-up, offset calibration, one training burst and done, around the model at its parameters."""
    trace = [] if os.environ.get("LOGIC_TRACE") else None
    env, checks = await start(dut, "cold_training", trace=trace)
    clocks, training, latency = await cold(env, checks)
    step = env.params.dac_step_mv
    code = code_value(await env.read(TRIM))
    errors = await env.read(ERRORS)
    failed = int(bool(errors & ERR_CAL))
    reachable = env.offset_mv - 32 * step <= 0 <= env.offset_mv + 31 * step
    if reachable:
        checks.check(abs(env.offset_mv + code * step) <= 1.5 * step,
                     f"trimmed threshold {env.offset_mv + code * step:.2f} mV, code {code}")
        checks.check(not failed, "calibration failure flag clear")
    else:
        checks.check(code in (-32, 31) and failed, f"offset beyond the DAC: code {code}, failure flag {failed}")
    checks.check(code == code_value(int(dut.ofs.value)), "trim register drives ofs")
    if clocks is not None:
        checks.figures["training_word_clocks"] = clocks
        register = await env.read(TRAIN_TIME)
        checks.check(register == clocks, f"training time register {register}, bench {clocks}")
    checks.figures["offset_code"] = code
    checks.figures["offset_cal_failed"] = failed
    if trace is not None:
        with open(os.environ["LOGIC_TRACE"], "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(["word_clock", "state", "code", "lock"])
            first = trace[0][0]
            for word_clock, state, trace_code, lock in trace:
                writer.writerow([word_clock - first, STATE_NAMES[state], trace_code, lock])
    checks.finish()


# divider phases, words compared, both wraps

async def divider_phase(dut, phase):
    env, checks = await start(dut, f"divider_phase_{phase:02d}", phase=phase)
    clocks, training, latency = await cold(env, checks)
    if latency is None:
        checks.finish()
        return
    position, word_latency = await alignment(env)
    checks.figures.update(position=position, word_latency=latency)
    checks.check(1 <= position <= 16, f"cold training chose position {position} of the middle 16")
    for arrival in WRAP_UP + WRAP_DOWN:
        burst = await warm(env, checks, arrival, latency, f"burst at {arrival:+.2f} UI")
        now, _ = await alignment(env)
        expected = position + burst.latency - training.latency
        checks.check(now == expected, f"burst at {arrival:+.2f} UI: position {now}, {expected} expected")
    checks.check(await env.read(ERRORS) == 0, "no error flag")
    # UI from the preamble's last bit to the side decision, at the deserialiser's output
    margins = [edge.margin for edge in env.side_edges if edge.margin is not None]
    checks.figures["side_margin_ui"] = min(margins) if margins else None
    checks.finish()


def phase_case(phase):
    async def case(dut):
        await divider_phase(dut, phase)
    case.__name__ = case.__qualname__ = f"divider_phase_{phase:02d}"
    case.__doc__ = f"Receiver divider {phase} UI behind: training, words compared, wrap up and down"
    return cocotb.test(case)


for _phase in range(16):
    globals()[f"divider_phase_{_phase:02d}"] = phase_case(_phase)


# drift across the wrap

async def drift(dut, name, phase, arrivals):
    env, checks = await start(dut, name, phase=phase)
    clocks, training, latency = await cold(env, checks, arrivals[0])
    if latency is None:
        checks.finish()
        return
    position, _ = await alignment(env)
    slips = 0
    for arrival in arrivals[1:]:
        burst = await warm(env, checks, arrival, latency, f"burst at {arrival:+.2f} UI")
        if burst is None:
            break
        now, _ = await alignment(env)
        expected = position + burst.latency - training.latency
        slips = max(slips, abs(burst.latency - training.latency))
        checks.check(now == expected, f"burst at {arrival:+.2f} UI: position {now}, {expected} expected")
    checks.check(slips == 2, f"the drift moved the boundary by {slips} bits, 2 wanted")
    checks.check(await env.read(ERRORS) == 0, "no error flag")
    checks.figures["start_position"] = position
    checks.finish()


UP = [round(-0.34 + 0.2 * n, 2) for n in range(9)]


@cocotb.test()
async def drift_up(dut):
    """Arrival rising 0.2 UI a burst across two wraps, words and latency held."""
    await drift(dut, "drift_up", 7, UP)


@cocotb.test()
async def drift_down(dut):
    """Arrival falling 0.2 UI a burst across two wraps, words and latency held."""
    await drift(dut, "drift_down", 7, UP[::-1])


# lowest arrivals of the 0.24 UI cases, which put the last burst before the first wrap 0.02 to 0.22 UI from it
STEEP_LOWEST = [-0.34, -0.30, -0.26, -0.22, -0.18, -0.14]


def steep_name(rising, lowest):
    return f"drift_{'up_24_from' if rising else 'down_24_to'}_{round(-100 * lowest)}"


def steep_arrivals(rising, lowest):
    arrivals = [round(lowest + 0.24 * n, 2) for n in range(7)]
    return arrivals if rising else arrivals[::-1]


def steep_case(rising, lowest):
    name = steep_name(rising, lowest)
    arrivals = steep_arrivals(rising, lowest)

    async def case(dut):
        await drift(dut, name, 7, arrivals)
    case.__name__ = case.__qualname__ = name
    case.__doc__ = (f"Arrival {'rising' if rising else 'falling'} 0.24 UI a burst across two wraps, lowest "
                    f"{lowest:+.2f} UI, words and latency held")
    return cocotb.test(case)


for _rising in (True, False):
    for _lowest in STEEP_LOWEST:
        globals()[steep_name(_rising, _lowest)] = steep_case(_rising, _lowest)


@cocotb.test()
async def bursts_at_wrap(dut):
    """Bursts a hair either side of the detector's wrap, each one crossing it, words and latency held."""
    env, checks = await start(dut, "bursts_at_wrap", phase=9)
    checks.figures["wrap_ui"] = round(env.wrap_ui, 4)
    clocks, training, latency = await cold(env, checks, -0.004)
    if latency is None:
        checks.finish()
        return
    position, _ = await alignment(env)
    seen = set()
    for arrival in (0.004, -0.004, 0.004, -0.02, 0.02):
        burst = await warm(env, checks, arrival, latency, f"burst at {arrival:+.3f} UI")
        now, _ = await alignment(env)
        expected = position + burst.latency - training.latency
        seen.add(now)
        checks.check(burst is not None and burst.side == (arrival > 0),
                     f"burst at {arrival:+.3f} UI locked on the {'long' if arrival > 0 else 'short'} side")
        checks.check(now == expected, f"burst at {arrival:+.3f} UI: position {now}, {expected} expected")
    checks.check(seen == {position, position + 1}, f"positions {sorted(seen)} seen, {position} and one more wanted")
    checks.check(await env.read(ERRORS) == 0, "no error flag")
    checks.finish()


@cocotb.test()
async def slip_beyond_range(dut):
    """A slip past either end of the 18 positions is flagged and the boundary held."""
    checks = Checks("slip_beyond_range", dut._log)
    env = LaneEnv(dut, checks)
    await env.reset()
    await env.power_up(COLD_ARRIVAL)
    zero_position, _ = await alignment(env)
    env.stop()
    for end, arrivals in ((16, [0.06, 0.26, 0.46, 0.66, 0.86, 1.06]), (1, [-0.34, -0.54, -0.74, -0.94, -1.14,
                                                                             -1.34, -1.54, -1.74, -1.94, -2.14])):
        env = LaneEnv(dut, checks, phase=(end - zero_position) % 16)
        await env.reset()
        await env.power_up(COLD_ARRIVAL)
        position, _ = await alignment(env)
        checks.check(position == end, f"training chose position {position}, {end} wanted")
        training = env.bursts[-1]
        flagged = False
        for arrival in arrivals:
            await env.sleep()
            burst = await env.wake(arrival, words=4)
            if burst is None:
                checks.check(False, f"burst at {arrival:+.2f} UI opened")
                break
            wanted = end + burst.latency - training.latency
            now, _ = await alignment(env)
            errors = await env.read(ERRORS)
            if 0 <= wanted <= 17:
                checks.check(now == wanted and not errors & ERR_ALIGN,
                             f"burst at {arrival:+.2f} UI: position {now}, {wanted} expected, no flag")
            else:
                flagged = True
                checks.check(errors & ERR_ALIGN and now in (0, 17),
                             f"slip beyond the 18 positions: flag {bool(errors & ERR_ALIGN)}, position {now}")
                break
        checks.check(flagged, f"a slip beyond position {0 if end == 1 else 17} was reached")
        env.stop()
    checks.finish()


@cocotb.test()
async def wrong_side(dut):
    """Parity changed with lock_side unchanged is flagged and no slip is made."""
    env, checks = await start(dut, "wrong_side")
    clocks, training, latency = await cold(env, checks)
    position, _ = await alignment(env)
    await env.sleep()
    env.pending_side = training.side
    await env.wake(0.06, words=4)
    now, _ = await alignment(env)
    errors = await env.read(ERRORS)
    checks.check(errors & ERR_ALIGN, "alignment error flagged")
    checks.check(now == position, f"position held at {now}, {position} expected")
    checks.finish()


# offset calibration

@cocotb.test()
async def calibration_fails(dut):
    """An offset beyond the DAC's range at either end ends the search at the rail with its flag."""
    checks = Checks("calibration_fails", dut._log)
    for offset, rail in ((150.0, -32), (-150.0, 31)):
        env = LaneEnv(dut, checks, offset_mv=offset)
        await env.reset()
        env.arrival = env.wrap_ui + COLD_ARRIVAL
        dut.power_req.value = 1
        await env.wait_for(lambda: env.state() not in (OFF, POWERUP, CAL), 400)
        code = code_value(await env.read(TRIM))
        errors = await env.read(ERRORS)
        checks.check(code == rail, f"offset {offset:+.0f} mV: code {code}, {rail} expected")
        checks.check(errors & ERR_CAL, f"offset {offset:+.0f} mV: calibration failure flag")
        env.stop()
    env = LaneEnv(dut, checks, offset_mv=20.0)
    await env.reset()
    await env.power_up(COLD_ARRIVAL)
    checks.check(not (await env.read(ERRORS)) & ERR_CAL, "offset +20 mV: no failure flag")
    checks.finish()


def search_codes(boundary):
    level = 0
    codes = []
    for bit in range(5, -1, -1):
        trial = level | (1 << bit)
        codes.append(trial - 32)
        if trial - 32 < boundary:
            level = trial
    codes.append(level - 32)
    # the bench sees changes of ofs, so a final code equal to the last trial is not seen twice
    return [code for n, code in enumerate(codes) if n == 0 or code != codes[n - 1]]


@cocotb.test()
async def calibration_votes(dut):
    """Words of exactly 9 ones vote 1 and of 8 vote 0; the trial codes follow the search step by step."""
    checks = Checks("calibration_votes", dut._log)
    for boundary in (5, -20, 1):
        env = LaneEnv(dut, checks)
        env.cal_pattern = lambda code, boundary=boundary: 9 if code < boundary else 8
        await env.reset()
        dut.power_req.value = 1
        await env.wait_for(lambda: env.state() not in (OFF, POWERUP, CAL), 400)
        codes = [code for _, code in env.cal_codes]
        wanted = search_codes(boundary)
        checks.check(codes == wanted, f"boundary {boundary}: codes {codes}, {wanted} expected")
        held = [later - earlier for (earlier, _), (later, _) in zip(env.cal_codes, env.cal_codes[1:])]
        checks.check(held and min(held) >= 3, f"boundary {boundary}: trials held {held} word clocks")
        checks.check(not (await env.read(ERRORS)) & ERR_CAL, f"boundary {boundary}: no failure flag")
        env.stop()
    checks.finish()


# time-outs

async def cold_fail(env, checks, limit, flag, name):
    """Cold training that ends in FAIL with one error flag alone."""
    clocks = await env.power_up(COLD_ARRIVAL, limit=limit)
    errors = await env.read(ERRORS)
    checks.check(clocks is None, "training not done")
    checks.check(env.state() == FAIL, f"state {STATE_NAMES[env.state()]}, fail expected")
    checks.check(errors == flag, f"error flags {errors:#04x}, {name} alone expected")


@cocotb.test()
async def timeout_powerup(dut):
    """Cold training longer than its time-out fails with the power-up flag."""
    env, checks = await start(dut, "timeout_powerup")
    await env.write(TIMEOUT_POWERUP, 100)
    await cold_fail(env, checks, 300, ERR_POWERUP, "power-up")
    checks.check(int(dut.park.value) and int(dut.pdrst.value) and not int(dut.tx_en.value), "line off")
    checks.finish()


@cocotb.test()
async def timeout_train(dut):
    """A training burst that never shows its framing word fails with the training flag."""
    env, checks = await start(dut, "timeout_train")
    env.pending_dead = True
    await cold_fail(env, checks, 400, ERR_TRAIN, "training")
    checks.finish()


@cocotb.test()
async def timeout_sleep(dut):
    """A sleep past its time-out is flagged and the next wake trains again."""
    env, checks = await start(dut, "timeout_sleep")
    clocks, training, latency = await cold(env, checks)
    await env.write(TIMEOUT_SLEEP, 20)
    await env.sleep(40)
    checks.check(await env.read(ERRORS) == ERR_SLEEP, "sleep flag alone")
    burst = await env.wake(COLD_ARRIVAL, words=10)
    checks.check(burst is not None and burst.training, "the wake after the time-out sent a training burst")
    env.check_burst(burst, "retraining burst", latency)
    await env.sleep(10)
    burst = await env.wake(COLD_ARRIVAL, words=10)
    checks.check(burst is not None and not burst.training, "the next wake is warm")
    env.check_burst(burst, "warm burst", latency)
    checks.finish()


@cocotb.test()
async def timeout_wake(dut):
    """A wake that never sees its preamble returns to sleep with the wake flag."""
    env, checks = await start(dut, "timeout_wake")
    clocks, training, latency = await cold(env, checks)
    await env.sleep()
    env.pending_dead = True
    await env.pulse("wake_req")
    await env.clocks(45)
    checks.check(env.state() == SLEEP, f"state {STATE_NAMES[env.state()]}, sleep expected")
    checks.check(await env.read(ERRORS) == ERR_WAKE, "wake flag alone")
    await env.write(ERRORS, ALL_ERRORS)
    burst = await env.wake(COLD_ARRIVAL)
    env.check_burst(burst, "burst after the failed wake", latency)
    checks.check(await env.read(ERRORS) == 0, "no flag after a good wake")
    checks.finish()


@cocotb.test()
async def timeout_burst(dut):
    """A burst that loses lock to PRBS errors returns to sleep with the burst flag."""
    env, checks = await start(dut, "timeout_burst")
    clocks, training, latency = await cold(env, checks)
    await env.sleep()
    env.pending_flips = {16 * word + 3 * n for word in range(9, 14) for n in range(5)}
    await env.pulse("wake_req")
    await env.clocks(60)
    errors = await env.read(ERRORS)
    count = await env.read(PRBS_ERRORS)
    checks.check(env.state() == SLEEP, f"state {STATE_NAMES[env.state()]}, sleep expected")
    checks.check(errors == ERR_BURST, f"error flags {errors:#04x}, burst alone expected")
    checks.check(count == 25, f"{count} PRBS errors counted, 25 injected")
    checks.check(not int(dut.lock.value), "lock dropped")
    checks.finish()


# PRBS

async def prbs_errors(dut, name, mode, order):
    env, checks = await start(dut, name)
    await env.write(CONTROL, mode_word(mode, power=0))
    clocks, training, latency = await cold(env, checks)
    await env.sleep()
    # payload words 2 to 9 of a warm burst, one word with two wrong bits
    flips = {16 * (6 + 2) + 0, 16 * (6 + 4) + 15, 16 * (6 + 5) + 7, 16 * (6 + 5) + 8, 16 * (6 + 9) + 11}
    env.pending_flips = set(flips)
    burst = await env.wake(COLD_ARRIVAL, words=16)
    count = await env.read(PRBS_ERRORS)
    checks.check(count == len(flips), f"{count} errors counted, {len(flips)} injected")
    checks.check(int(dut.lock.value) == 1, "lock held under the lock limit")
    env.check_burst(burst, "burst with injected errors", latency)
    bits = [(word >> (15 - n)) & 1 for _, word, _ in burst.payload for n in range(16)]
    wrong = prbs_sequence_errors(bits, order)
    checks.check(len(bits) > 64 and wrong == 0, f"payload breaks the PRBS{order} recurrence {wrong} times")
    await env.sleep()
    burst = await env.wake(COLD_ARRIVAL, words=16)
    checks.check(await env.read(PRBS_ERRORS) == 0, "clean burst counts no error")
    checks.finish()


@cocotb.test()
async def prbs7_errors(dut):
    """PRBS7 payload checked word by word, injected errors counted one each."""
    await prbs_errors(dut, "prbs7_errors", MODE_PRBS7, 7)


@cocotb.test()
async def prbs15_errors(dut):
    """PRBS15 payload checked word by word, injected errors counted one each."""
    await prbs_errors(dut, "prbs15_errors", MODE_PRBS15, 15)


# framing slip

def wrong_bits(burst):
    """Bits of the burst's received words that differ from the words sent in their place."""
    payload = burst.payload
    return sum(bin(word ^ payload[n][1]).count("1") if n < len(payload) else 16
               for n, (_, word) in enumerate(burst.rx_words))


async def end_burst(env, words=24, limit=200):
    """Waits until the lane leaves the burst or enough words came, then sleeps, so PRBS_ERRORS holds the burst."""
    burst = env.bursts[-1]
    await env.wait_for(lambda: env.state() != BURST or len(burst.rx_words) >= words, limit)
    await env.sleep()
    return burst


async def framing_slip(dut, name, mode, reference):
    env, checks = await start(dut, name)
    await env.write(CONTROL, mode_word(mode, power=0, reference=reference))
    clocks, training, latency = await cold(env, checks)
    if latency is None:
        checks.finish()
        return
    checks.check(await env.read(PRBS_ERRORS) == 0, "training burst counts no error")

    # slip in a warm burst once it is locked and checking
    await env.sleep()
    burst = await env.wake(COLD_ARRIVAL, words=4)
    if not checks.check(burst is not None and int(dut.lock.value) == 1, "warm burst locked before the slip"):
        checks.finish()
        return
    checks.check(await env.read(PRBS_ERRORS) == 0, "no error counted before the slip")
    env.plant_slip()
    burst = await end_burst(env)
    count = await env.read(PRBS_ERRORS)
    wrong = wrong_bits(burst)
    checks.check(wrong > 0 and count == min(wrong, 0xFFFF),
                 f"burst with the slip: {count} errors counted, {wrong} wrong bits received")
    checks.figures["slip_burst_errors"] = count

    # next burst, judged at the stored boundary
    await env.write(ERRORS, ALL_ERRORS)
    await env.pulse("wake_req")
    await env.wait_for(lambda: env.state() == BURST, 100)
    burst = await end_burst(env)
    count = await env.read(PRBS_ERRORS)
    flagged = bool(await env.read(ERRORS) & ERR_ALIGN)
    wrong = wrong_bits(burst)
    checks.check(flagged, "align flags the slip at the next preamble")
    checks.check(len(burst.rx_words) >= 4 and wrong > 0,
                 f"next burst: {len(burst.rx_words)} words received, {wrong} wrong bits")
    if reference:
        checks.check(count == min(wrong, 0xFFFF), f"next burst: {count} errors counted, {wrong} wrong bits received")
    checks.figures.update(slip_errors=count, slip_wrong_bits=wrong, slip_flagged=int(flagged))
    checks.finish()


@cocotb.test()
async def framing_slip_reference7(dut):
    """A one-bit slip after lock, checked against the transmitter's PRBS7 from the framing word on."""
    await framing_slip(dut, "framing_slip_reference7", MODE_PRBS7, True)


@cocotb.test()
async def framing_slip_reference15(dut):
    """A one-bit slip after lock, checked against the transmitter's PRBS15 from the framing word on."""
    await framing_slip(dut, "framing_slip_reference15", MODE_PRBS15, True)


@cocotb.test()
async def framing_slip_seeded(dut):
    """A one-bit slip after lock, PRBS7 checked by the self-seeding checker, which reseeds past the slip."""
    await framing_slip(dut, "framing_slip_seeded", MODE_PRBS7, False)


# sleep and wake

@cocotb.test()
async def sleep_wake_keeps_state(dut):
    """Trim code, boundary and word phase survive sleep; the line is off while asleep; user data passes."""
    env, checks = await start(dut, "sleep_wake_keeps_state", phase=5)
    clocks, training, latency = await cold(env, checks)
    trim = await env.read(TRIM)
    position = await env.read(ALIGNMENT)
    for arrival, sleep in ((-0.09, 50), (-0.19, 200), (-0.14, 8)):
        await env.pulse("sleep_req")
        await env.clocks(4)
        names = ("tx_en", "clk_en", "rx_en", "term_en", "cal_en", "park", "pdrst")
        line = [int(getattr(dut, name).value) for name in names]
        checks.check(line == [0, 1, 0, 0, 0, 1, 1], f"asleep: {' '.join(names)} = {line}")
        await env.clocks(sleep)
        burst = await env.wake(arrival)
        env.check_burst(burst, f"burst at {arrival:+.2f} UI after {sleep} word clocks asleep", latency)
        checks.check(await env.read(TRIM) == trim, "trim code kept")
        checks.check(await env.read(ALIGNMENT) == position, "boundary and word latency kept")
    await env.write(CONTROL, mode_word(MODE_DATA))
    env.user_data = True
    burst = await warm(env, checks, COLD_ARRIVAL, latency, "user data burst", words=16)
    checks.finish()


# registers

@cocotb.test()
async def registers(dut):
    """Reset values, read-back of every writable register, read-only and write-one-to-clear registers."""
    env, checks = await start(dut, "registers", master=False)
    defaults = {CONTROL: 0x0010, STATUS: 0x0088, ERRORS: 0, TRIM: 0, ALIGNMENT: 0x0001, PRBS_ERRORS: 0,
                LOCK_LIMIT: 8, SETTLE: 128, TIMEOUT_POWERUP: 2048, TIMEOUT_TRAIN: 64, TIMEOUT_SLEEP: 0,
                TIMEOUT_WAKE: 32, TIMEOUT_BURST: 16, TRAIN_TIME: 0, TIMEOUT_LOCK: 64, 15: 0}
    for address, value in defaults.items():
        read = await env.read(address)
        checks.check(read == value, f"register {address:#x} resets to {read:#06x}, {value:#06x} expected")
    writable = {LOCK_LIMIT: 0xFFFF, SETTLE: 0xFFFF, TIMEOUT_POWERUP: 0xFFFF, TIMEOUT_TRAIN: 0xFFFF,
                TIMEOUT_SLEEP: 0xFFFF, TIMEOUT_WAKE: 0xFFFF, TIMEOUT_BURST: 0xFFFF, TIMEOUT_LOCK: 0xFFFF, TRIM: 0x003F,
                CONTROL: 0x0071}
    for pattern in (0xA5A5, 0x5A5A):
        for address, mask in writable.items():
            await env.write(address, pattern)
            read = await env.read(address)
            checks.check(read == pattern & mask, f"register {address:#x} reads {read:#06x} after {pattern:#06x}")
        await env.write(CONTROL, 0)
    await env.write(TRIM, 0x2A)
    checks.check(int(dut.ofs.value) == 0x2A, "a trim write drives ofs")
    for address in (STATUS, ALIGNMENT, PRBS_ERRORS, TRAIN_TIME):
        before = await env.read(address)
        await env.write(address, 0x1234)
        checks.check(await env.read(address) == before, f"register {address:#x} ignores writes")
    for address, value in defaults.items():
        if address not in (STATUS, ALIGNMENT, PRBS_ERRORS, TRAIN_TIME, ERRORS, 15):
            await env.write(address, value)
    await env.write(TIMEOUT_POWERUP, 50)
    await env.write(CONTROL, mode_word(MODE_PRBS7))
    await env.clocks(2)
    checks.check(env.state() == POWERUP, f"the power bit starts power-up (state {STATE_NAMES[env.state()]})")
    await env.clocks(60)
    checks.check(await env.read(ERRORS) == ERR_POWERUP, "power-up flag raised")
    await env.write(ERRORS, ERR_TRAIN)
    checks.check(await env.read(ERRORS) == ERR_POWERUP, "writing another bit leaves the flag")
    await env.write(ERRORS, ERR_POWERUP)
    checks.check(await env.read(ERRORS) == 0, "writing its bit clears the flag")
    status = await env.read(STATUS)
    checks.check(status & 0x7 == FAIL, f"status shows state {status & 0x7}")
    await env.write(CONTROL, mode_word(MODE_PRBS7, power=0))
    await env.clocks(2)
    checks.check(env.state() == OFF, "clearing the power bit turns the lane off")
    checks.finish()


@cocotb.test()
async def master_lock_flag(dut):
    """The master DLL's lock flag reaches STATUS bit 3 through two flops, both ways."""
    env, checks = await start(dut, "master_lock_flag", master=False)
    checks.check(await env.read(STATUS) & 0x8 == 0x8, "a locked master reads 1")
    dut.mdll_lock.value = 0
    await env.clocks(1)
    checks.check(await env.read(STATUS) & 0x8 == 0x8, "the flag is not seen before two word clocks")
    await env.clocks(2)
    checks.check(await env.read(STATUS) & 0x8 == 0, "a master out of lock reads 0")
    dut.mdll_lock.value = 1
    await env.clocks(3)
    checks.check(await env.read(STATUS) & 0x8 == 0x8, "the flag returns with the lock")
    checks.finish()


# forwarded clock and the master's lock

def word_clocks_in(env, states, settled=2):
    """Recorded word clocks whose state, and the state of the settled word clocks before, lies in states."""
    controls = env.controls
    return [entry for n, entry in enumerate(controls)
            if n >= settled and all(controls[n - k].state in states for k in range(settled + 1))]


@cocotb.test()
async def clock_enable(dut):
    """The clock driver's enable is high from power-up to power-off, through calibration, sleep, wake and fail,
    while the data driver's enable is low outside bursts."""
    env, checks = await start(dut, "clock_enable")
    clocks, training, latency = await cold(env, checks)
    await warm(env, checks, COLD_ARRIVAL, latency, "warm burst")
    await env.sleep(40)
    await warm(env, checks, -0.09, latency, "burst after a long sleep")
    await env.sleep()
    dut.power_req.value = 0
    await env.clocks(8)
    await env.write(TIMEOUT_POWERUP, 100)
    dut.power_req.value = 1
    await env.wait_for(lambda: env.state() == FAIL, 300)
    await env.clocks(8)
    dut.power_req.value = 0
    await env.clocks(8)

    wrong = [(entry.word, STATE_NAMES[entry.state], entry.clk_en) for entry in env.controls
             if entry.clk_en != (entry.state != OFF)]
    checks.check(not wrong, f"clk_en differs from (state != off) at {len(wrong)} word clocks, first {wrong[:4]}")
    seen = {entry.state for entry in env.controls if entry.clk_en}
    checks.check(seen == set(range(1, 8)), f"clk_en seen high in {sorted(STATE_NAMES[state] for state in seen)}")
    off = [entry for entry in word_clocks_in(env, (OFF,)) if entry.clk_en]
    checks.check(not off and env.controls[-1].clk_en == 0, "clk_en low once the power request is withdrawn")
    driving = [(entry.word, STATE_NAMES[entry.state]) for entry in word_clocks_in(env, (POWERUP, CAL, SLEEP, FAIL))
               if entry.tx_en]
    checks.check(not driving, f"tx_en high outside bursts at {driving[:4]}")
    checks.figures["clock_gaps"] = len(wrong)
    checks.finish()


def check_held(env, checks, what):
    """Park and the detector reset held at every word clock at which the master's flag was low."""
    released = [entry.word for entry in env.controls if not entry.mdll_lock and (not entry.park or not entry.pdrst)]
    checks.check(not released, f"{what}: park or pdrst released with the master unlocked at {released[:4]}")


@cocotb.test()
async def lock_late_cold(dut):
    """A master whose lock flag comes 3 us after the clock's enable holds the training burst's release."""
    env, checks = await start(dut, "lock_late_cold")
    env.master_lock_clocks = 300
    await env.write(TIMEOUT_LOCK, 400)
    clocks, training, latency = await cold(env, checks)
    check_held(env, checks, "cold training")
    waited = [entry.word for entry in env.controls if entry.state == TRAIN]
    checks.check(training is not None and training.lock_sample is not None
                 and training.lock_sample > training.enable_sample, "the flag came after the training burst opened")
    checks.check(len(waited) > 100, f"training lasted {len(waited)} word clocks, more than 100 wanted")
    checks.check(await env.read(ERRORS) == 0, "no error flag")
    if clocks is not None:
        checks.check(await env.read(TRAIN_TIME) == clocks, "training time register counts the wait")
    await warm(env, checks, COLD_ARRIVAL, latency, "warm burst after the late lock")
    checks.figures["training_word_clocks"] = clocks
    checks.finish()


@cocotb.test()
async def lock_late_wake(dut):
    """A master that loses its lock in sleep and sets its flag 2 us after the wake holds the release for it."""
    env, checks = await start(dut, "lock_late_wake")
    clocks, training, latency = await cold(env, checks)
    await env.write(TIMEOUT_LOCK, 300)
    await env.sleep()
    env.relock(200)
    await env.clocks(4)
    checks.check(await env.read(STATUS) & 0x8 == 0, "STATUS shows the master out of lock")
    burst = await env.wake(COLD_ARRIVAL, limit=400)
    env.check_burst(burst, "burst after the late lock", latency)
    check_held(env, checks, "wake")
    checks.check(burst is not None and burst.lock_sample is not None
                 and burst.lock_sample - burst.enable_sample > 16 * 150,
                 "the flag came more than 150 word clocks after the burst opened")
    checks.check(await env.read(ERRORS) == 0, "no error flag")
    await warm(env, checks, -0.09, latency, "next burst")
    checks.finish()


@cocotb.test()
async def lock_timeout_wake(dut):
    """A lock flag that never comes ends the wake in sleep with the lock flag alone, the line held parked."""
    env, checks = await start(dut, "lock_timeout_wake")
    clocks, training, latency = await cold(env, checks)
    await env.sleep()
    env.relock(None)
    first = len(env.controls)
    await env.pulse("wake_req")
    await env.clocks(62)
    checks.check(env.state() == WAKE, f"state {STATE_NAMES[env.state()]} before the time-out, wake expected")
    await env.clocks(10)
    checks.check(env.state() == SLEEP, f"state {STATE_NAMES[env.state()]}, sleep expected")
    checks.check(await env.read(ERRORS) == ERR_LOCK, "lock flag alone")
    checks.check(all(entry.park and entry.pdrst for entry in env.controls[first:]), "park and pdrst held")
    burst = env.bursts[-1]
    sent = {word for _, word, _ in burst.tx_words}
    checks.check(sent == {0}, f"the transmitter sent static 0 alone ({sorted(sent)[:4]})")
    checks.check(not env.side_edges_of(burst), "side comparator not clocked")
    env.relock(MASTER_LOCK_CLOCKS)
    await env.clocks(20)
    await env.write(ERRORS, ALL_ERRORS)
    burst = await env.wake(COLD_ARRIVAL)
    env.check_burst(burst, "burst once the master is locked", latency)
    checks.check(await env.read(ERRORS) == 0, "no flag after a good wake")
    checks.finish()


@cocotb.test()
async def lock_timeout_cold(dut):
    """A lock flag that never comes fails cold training with the lock flag alone, the clock still enabled."""
    env, checks = await start(dut, "lock_timeout_cold")
    env.master_lock_clocks = None
    await cold_fail(env, checks, 400, ERR_LOCK, "lock")
    check_held(env, checks, "cold training")
    checks.check(int(dut.clk_en.value) == 1, "clock enabled in fail")
    waited = sum(1 for entry in env.controls if entry.state == TRAIN)
    checks.check(waited == 67, f"training lasted {waited} word clocks, 67 expected (2, then 65 waiting)")
    checks.finish()


# side comparator

@cocotb.test()
async def side_window(dut):
    """The side comparator is clocked once a burst: in a warm burst on the edge that opens the judgement's
    word clock, in training two word clocks after the frame is found, never asleep or in calibration."""
    env, checks = await start(dut, "side_window", phase=3)
    found = []
    judged = []

    async def strobes():
        while True:
            await FallingEdge(dut.clk_word)
            if int(dut.dut.frame_found.value):
                found.append(env.word_index)
            if int(dut.dut.judge.value):
                judged.append(env.word_index)

    watch = cocotb.start_soon(strobes())
    clocks, training, latency = await cold(env, checks)
    for arrival, sleep in ((0.06, 6), (-0.14, 60), (-0.34, 6)):
        await warm(env, checks, arrival, latency, f"burst at {arrival:+.2f} UI")
        await env.sleep(sleep)
    watch.cancel()

    edges = env.side_edges
    checks.check(len(edges) == len(env.bursts) == 4, f"{len(edges)} gated edges in {len(env.bursts)} bursts")
    checks.check(all(edge.settled for edge in edges), "every decision after the preamble")
    wanted = [found[0] + 2] + judged
    seen = [edge.word for edge in edges]
    checks.check(len(found) == 1 and seen == wanted, f"gated edges at word clocks {seen}, {wanted} wanted")
    states = [STATE_NAMES[edge.state] for edge in edges]
    checks.check(states == ["burst", "wake", "wake", "wake"], f"gated edges in {states}")
    high = sum(entry.side_en for entry in env.controls)
    checks.check(high == len(edges), f"side_en high for {high} word clocks, {len(edges)} wanted")
    checks.figures["side_edges"] = len(edges)
    checks.finish()
