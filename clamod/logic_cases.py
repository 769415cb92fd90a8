"""Self-checking cases of the logic with its loops closed around the model, and the monitor figures."""

import argparse
import dataclasses
import random
import sys

from clamod.cocotb_loop import (
    ACQUIRE, BAD_BAND, BAD_NF, BAND, BAND_FAIL, BIAS, BLEED, CAL_FAIL, CTRL, GAIN, ICODE_LO, LOCK_LOST,
    LOCKED, MON_COUNT, MON_TARGET, MONITOR_ERROR, NF, REACH, REFERENCE_PERIOD, SEARCH, STATE_NAMES,
    STICKY_FLAGS, TRACK, TRACK_END, TRACK_END_LEVEL, CaseFailure, LoopBench, ctrl_word, nf_word, run_cases,
    scaled_tables, state_of)
from clamod.logic_mirror import REVERSALS
from clamod.model import REFERENCE_FREQUENCY, nominal_tables

# Budgets of the plan
COLD_START_LIMIT = 20e-6
FREQUENCY_TOLERANCE = 100e-6
GAIN_TOLERANCE = 0.01
MONITOR_LIMIT = 2048
LOCKED_WINDOW_SPREAD = 1.5

# Cycle counts the cases wait at most. Lock needs four 512-cycle reads after
# TRACK begins, which comes about 750 cycles after enable or an N.F write.
LOCK_LIMIT = 4000
SEARCH_LIMIT = 1000
READ = 512
QUIET_READS = 4
FREQUENCY_AVERAGE = 32
LMS_LIMIT = 20000
CAL_FAIL_LIMIT = 10000
LOSS_LIMIT = 3000
KICK = 2.5
BB_OFFSET = 20e-12
BLEED_TOLERANCE = 1.5
RESET_ICODE = 3

# The LMS's wander test arms after REVERSALS changes of direction between
# monitor reads and then looks at eight reads, so the cases that must stay
# clean watch sixteen reads after lock.
WANDER_WATCH = 16 * READ
RANDOM_SIGN_LIMIT = 20000
RANDOM_SIGN_SEED = 7

# At 18.0 and 22.0 the residue never leaves its mean and the gain stands
# still, so the cold starts at the channel ends and the widest step that
# moves the gain use the fractional channels next to them.
COLD_START_CHANNEL = 20.1
CHANNEL_ENDS = (18 + 1 / 64, 22 - 1 / 64)
SEARCH_WRITES = (23.5, 18.0)
LMS_CHANNEL = 18.3
CHANNEL_STEPS = {
    "1/64": (20.1, 20.1 + 1 / 64),
    "1/4": (20.1, 20.35),
    "1": (20.1, 21.1),
    "4": (18.0, 22.0),
    "ends": CHANNEL_ENDS,
}

# End bands for band_fail, which needs a counted miss beyond REACH + 1 counts of
# 6.25 MHz (4 at reset): 2.4 counts short must pass and 16 counts short must fail.
END_BAND_MISS_REACHABLE = 15e6
END_BAND_MISS_UNREACHABLE = 100e6

# The tracking path is preset this far inside the cell's flag level, and the
# ring then drifts so that it needs as much beyond it. The path settles with a
# time constant near 100 us (5000 cycles), so it crosses the flag level after
# about 3500 cycles.
TRACK_MARGIN = 0.02
TRACK_END_LIMIT = 12000


FLAG_NAMES = {1: "lock_lost", 2: "band_fail", 3: "cal_fail", 4: "monitor_error", 5: "bad_nf",
              6: "bad_band", 11: "track_end"}


def flag_names(status):
    return ", ".join(name for bit, name in FLAG_NAMES.items() if status >> bit & 1) or "none"


def require(condition, reason):
    if not condition:
        raise CaseFailure(reason)


def channel_frequency(nf):
    return nf_word(nf) / (1 << 16) * REFERENCE_FREQUENCY


def lms_probe(bench):
    """The LMS instance, or None in a gate-level netlist, which keeps no module to look into."""
    try:
        return bench.dut.u_lms
    except AttributeError:
        return None


def wander_reversals(bench):
    """Direction changes of the gain between monitor reads that the LMS has counted since it started."""
    lms = lms_probe(bench)
    if lms is None:
        return None
    value = lms.reversals.value
    if not value.is_resolvable:
        raise CaseFailure(f"the LMS reversal count is unknown ({value})")
    return int(value)


def armed_spread(bench):
    """Spread in codes a period of the gain samples that the LMS's wander test holds armed."""
    lms = lms_probe(bench)
    if lms is None:
        return None
    gains, armed = lms.read_gains.value, lms.read_armed.value
    if not (gains.is_resolvable and armed.is_resolvable):
        raise CaseFailure("the LMS's wander samples are unknown")
    words, flags = int(gains), int(armed)
    samples = [(words >> (16 * index)) & 0xFFFF for index in range(7) if flags >> index & 1]
    return (max(samples) - min(samples)) / 256 if len(samples) > 1 else 0.0


def wander_text(bench, widest=None):
    reversals = wander_reversals(bench)
    if reversals is None:
        return "wander test not visible in the netlist"
    if reversals < REVERSALS:
        return f"wander test not armed ({reversals} reversals)"
    return "wander test armed" + (f", widest armed spread {widest:.2f} code" if widest is not None else "")


async def watch_clean(bench, cycles, flags=STICKY_FLAGS):
    """watch_flags read by read, also giving the widest spread that the wander test held armed."""
    seen, widest = {}, 0.0
    for _ in range(cycles // READ):
        add_flags(seen, await watch_flags(bench, READ, flags))
        spread = armed_spread(bench)
        widest = None if spread is None else max(widest, spread)
    return seen, widest


def add_flags(total, seen):
    for bit, count in seen.items():
        total[bit] = total.get(bit, 0) + count
    return total


def flag_counts(flags):
    return ", ".join(f"{flag_names(1 << bit)} x{count}" for bit, count in sorted(flags.items())) or "none"


async def lock(bench, nf, limit=LOCK_LIMIT, **control):
    """Enable at nf and wait for LOCKED; fails the case if it does not come."""
    await bench.cycles(4)
    await bench.enable(nf=nf, **control)
    status, waited = await bench.wait_state(LOCKED, limit)
    require(waited is not None,
            f"not LOCKED within {limit} cycles of enable at N.F = {nf} "
            f"(state {STATE_NAMES[state_of(status)]}, flags {flag_names(status)})")
    return status


async def watch_flags(bench, cycles, flags=STICKY_FLAGS, poll=128):
    """Poll STATUS for cycles, clearing what it finds; gives the count of each flag seen."""
    seen = {}
    end = bench.cycle + cycles
    while bench.cycle < end:
        await bench.cycles(poll)
        status = await bench.status()
        found = status & flags
        if found:
            for bit in FLAG_NAMES:
                if found >> bit & 1:
                    seen[bit] = seen.get(bit, 0) + 1
            await bench.clear_flags(found)
    return seen


def settled_frequency_error(bench, nf, cycles=256):
    """Mean output frequency over the last cycles against the channel, as a fraction."""
    last = len(bench.history) - 1
    return bench.frequency(last - cycles, last) / channel_frequency(nf) - 1


# Cases of the logic bench

async def _cold_start(dut, tables, nf):
    """Enable from vctrl = 0 V: frequency within 100 ppm within 20 us, then LOCKED, then no flag.

    LOCKED comes with the fourth monitor read after TRACK begins, so the
    monitor's window then holds the locked loop and must read within 1.5
    counts of N.F x 128. Sixteen more reads must raise no flag, the LMS's
    wander test among them.
    """
    async with LoopBench(dut, tables, nf=nf, vctrl=0.0) as bench:
        await lock(bench, nf)
        count, target = await bench.apb.read(MON_COUNT), await bench.apb.read(MON_TARGET)
        status = await bench.status()
        require(not status & STICKY_FLAGS, f"flags raised on the way: {flag_names(status)}")
        require(not status & TRACK_END_LEVEL, "track_end is high on the locked loop")
        require(abs(count - nf * 128) <= LOCKED_WINDOW_SPREAD,
                f"the monitor window reads {count} on the locked loop (MON_TARGET {target}, "
                f"N.F x 128 = {nf * 128:.1f})")
        locked_time = (bench.cycle - bench.enable_cycle) * REFERENCE_PERIOD
        settle = bench.settle_cycle(channel_frequency(nf), FREQUENCY_TOLERANCE,
                                    FREQUENCY_AVERAGE, bench.enable_cycle)
        require(settle is not None, "the frequency never stayed within 100 ppm")
        settle_time = (settle - bench.enable_cycle) * REFERENCE_PERIOD
        flags, widest = await watch_clean(bench, WANDER_WATCH)
        reason = (f"N.F {nf:.6f}: within 100 ppm {settle_time * 1e6:.2f} us after enable, "
                  f"LOCKED at {locked_time * 1e6:.1f} us, band {bench.history[-1].band}, "
                  f"monitor window {count} against {target}, "
                  f"vtrack {bench.model.vtrack - tables.vhold:+.3f} V from vhold; "
                  f"{WANDER_WATCH} cycles after lock: flags {flag_counts(flags)}, {wander_text(bench, widest)}")
        return settle_time <= COLD_START_LIMIT and not flags, reason


async def cold_start(dut, tables):
    return await _cold_start(dut, tables, COLD_START_CHANNEL)


async def cold_start_low_end(dut, tables):
    return await _cold_start(dut, tables, CHANNEL_ENDS[0])


async def cold_start_high_end(dut, tables):
    return await _cold_start(dut, tables, CHANNEL_ENDS[1])


async def _channel_step(dut, tables, start, end):
    async with LoopBench(dut, tables, nf=start, vctrl=tables.vhold) as bench:
        await lock(bench, start)
        await bench.clear_flags()
        written = bench.cycle
        require(not await bench.apb.write(NF, nf_word(end)), f"the write of N.F = {end} was refused")
        status = await bench.status()
        require(state_of(status) == BIAS, f"an N.F write while LOCKED did not restart from BIAS "
                                          f"(state {STATE_NAMES[state_of(status)]})")

        flags = {}
        end_cycle = written + LOCK_LIMIT
        relocked = None
        while bench.cycle < end_cycle and relocked is None:
            add_flags(flags, await watch_flags(bench, 128))
            if state_of(await bench.status()) == LOCKED:
                relocked = bench.cycle
        require(relocked is not None, f"no relock within {LOCK_LIMIT} cycles of the N.F write")
        seen, widest = await watch_clean(bench, WANDER_WATCH)
        add_flags(flags, seen)

        error = settled_frequency_error(bench, end)
        relock_us = (relocked - written) * REFERENCE_PERIOD * 1e6
        reason = (f"N.F {start:.6f} to {end:.6f}: relocked after {relock_us:.1f} us, "
                  f"frequency {error * 1e6:+.1f} ppm, flags {flag_counts(flags)} "
                  f"up to {WANDER_WATCH} cycles after relock, {wander_text(bench, widest)}")
        return not flags and abs(error) <= FREQUENCY_TOLERANCE, reason


async def channel_step_1_64(dut, tables):
    return await _channel_step(dut, tables, *CHANNEL_STEPS["1/64"])


async def channel_step_1_4(dut, tables):
    return await _channel_step(dut, tables, *CHANNEL_STEPS["1/4"])


async def channel_step_1(dut, tables):
    return await _channel_step(dut, tables, *CHANNEL_STEPS["1"])


async def channel_step_4(dut, tables):
    return await _channel_step(dut, tables, *CHANNEL_STEPS["4"])


async def channel_step_ends(dut, tables):
    return await _channel_step(dut, tables, *CHANNEL_STEPS["ends"])


async def lms_convergence(dut, tables):
    """From the reset gain (80) at N.F = 18.3, where a period is about 91 codes."""
    return await _lms_trim(dut, tables)


async def lms_with_bb_offset(dut, tables):
    """The same with the BB flop 20 ps off the PFD's balance, which the bleed must take up."""
    return await _lms_trim(dut, dataclasses.replace(tables, bb_offset=BB_OFFSET))


def expected_bleed(tables, icode=RESET_ICODE):
    """Bleed steps (sinking negative) whose charge a cycle moves the PFD's balance by bb_offset."""
    return -tables.bb_offset * tables.icp(icode) / (REFERENCE_PERIOD * tables.bleed_lsb)


async def _lms_trim(dut, tables):
    async with LoopBench(dut, tables, nf=LMS_CHANNEL, vctrl=tables.vhold) as bench:
        await bench.cycles(4)
        start_gain = (await bench.apb.read(GAIN)) / 256
        await lock(bench, LMS_CHANNEL)
        ideal = tables.dtc_gain(channel_frequency(LMS_CHANNEL)) / 256
        gains, bleeds = [], []
        converged = None
        for _ in range(LMS_LIMIT // READ):
            await bench.cycles(READ)
            gains.append((await bench.apb.read(GAIN)) / 256)
            bleeds.append(await bench.apb.read(BLEED))
            recent = gains[-8:]
            if len(recent) == 8 and all(abs(gain / ideal - 1) <= GAIN_TOLERANCE for gain in recent):
                converged = bench.cycle
                break
        flags, widest = await watch_clean(bench, WANDER_WATCH, CAL_FAIL) if converged else ({}, None)
        status = await bench.status()
        bleed_values = sorted(set(_signed_bleed(word) for word in bleeds[-8:]))
        bleed_target = expected_bleed(tables) + 0.0
        bleed_settled = (len(bleeds) >= 8 and bleed_values[-1] - bleed_values[0] <= 2
                         and all(abs(value - bleed_target) <= BLEED_TOLERANCE for value in bleed_values))
        if converged:
            trimmed = (converged - bench.enable_cycle) * REFERENCE_PERIOD
            trim = f"within 1% for 8 reads {trimmed * 1e6:.0f} us after enable"
        else:
            trim = f"not within 1% for 8 reads in {LMS_LIMIT} cycles"
        reason = (f"gain {start_gain:.2f} to {gains[-1]:.2f} codes a period against {ideal:.2f} "
                  f"({(gains[-1] / ideal - 1) * 100:+.2f}%), {trim}; "
                  + f"bleed over the last reads {bleed_values} against {bleed_target:+.1f}, "
                  f"flags {flag_names(status)}, cal_fail seen {flags.get(3, 0)} times in "
                  f"{WANDER_WATCH} cycles after that, {wander_text(bench, widest)}")
        return (converged is not None and bleed_settled and not status & CAL_FAIL and not flags), reason


def _signed_bleed(word):
    return -(word & 0xF) if word & 0x10 else word & 0xF


async def lock_loss_and_return(dut, tables):
    """Tuning curves 2.5 times fast while locked, so no vctrl reaches the channel, then back."""
    async with LoopBench(dut, tables, nf=COLD_START_CHANNEL, vctrl=tables.vhold) as bench:
        await lock(bench, COLD_START_CHANNEL)
        await bench.clear_flags()
        bench.model.tuning_scale = KICK
        kicked = bench.cycle
        status, waited = await bench.wait_state((ACQUIRE, TRACK), LOSS_LIMIT)
        require(waited is not None, f"still {STATE_NAMES[state_of(status)]} {LOSS_LIMIT} cycles "
                                    f"after the tuning curves were scaled by {KICK}")
        status = await bench.status()
        require(status & LOCK_LOST, f"lock dropped but lock_lost is not set ({flag_names(status)})")
        lost_after = bench.cycle - kicked

        bench.model.tuning_scale = 1.0
        restored = bench.cycle
        status, waited = await bench.wait_state(LOCKED, LOCK_LIMIT)
        require(waited is not None, f"no relock within {LOCK_LIMIT} cycles of the disturbance ending")
        error = settled_frequency_error(bench, COLD_START_CHANNEL)
        status = await bench.status()
        gain = (await bench.apb.read(GAIN)) / 256
        bleed = _signed_bleed(await bench.apb.read(BLEED))
        reason = (f"lock lost {lost_after} cycles after the kick, LOCKED again "
                  f"{bench.cycle - restored} cycles after it ended, frequency {error * 1e6:+.1f} ppm, "
                  f"then gain {gain:.2f} and bleed {bleed}, flags {flag_names(status)}")
        return abs(error) <= FREQUENCY_TOLERANCE, reason


def end_band_tables(tables, nf, miss):
    """Tables scaled so that the end band nearest nf runs miss short of it at vhold."""
    target = channel_frequency(nf)
    band = 0 if nf > 20 else 15
    at_vhold = tables.vco_frequency(band, tables.vhold)
    wanted = target - miss if band == 0 else target + miss
    return scaled_tables(tables, wanted / at_vhold)


async def _band_fail_run(dut, tables, nf, miss):
    """(band_fail raised, locked, band) for an end band miss short of the channel at vhold."""
    scaled = end_band_tables(tables, nf, miss)
    async with LoopBench(dut, scaled, nf=nf, vctrl=scaled.vhold) as bench:
        await bench.cycles(4)
        await bench.enable(nf=nf)
        status, waited = await bench.wait_state((ACQUIRE, TRACK, LOCKED), SEARCH_LIMIT)
        require(waited is not None, f"the search at N.F = {nf} did not end within {SEARCH_LIMIT} cycles")
        status, waited = await bench.wait_state(LOCKED, LOCK_LIMIT)
        return bool(status & BAND_FAIL), waited is not None, await bench.apb.read(BAND)


async def _band_fail_end(dut, tables, nf):
    failed_far, _, band_far = await _band_fail_run(dut, tables, nf, END_BAND_MISS_UNREACHABLE)
    failed_near, locked_near, band_near = await _band_fail_run(dut, tables, nf, END_BAND_MISS_REACHABLE)
    reason = (f"N.F = {nf}: end band {END_BAND_MISS_UNREACHABLE / 1e6:.0f} MHz short gives band_fail "
              f"{int(failed_far)} (band {band_far}), {END_BAND_MISS_REACHABLE / 1e6:.0f} MHz short gives "
              f"band_fail {int(failed_near)} (band {band_near}, {'LOCKED' if locked_near else 'not LOCKED'})")
    return failed_far and not failed_near and locked_near, reason


async def band_fail_low_end(dut, tables):
    return await _band_fail_end(dut, tables, 18.0)


async def band_fail_high_end(dut, tables):
    return await _band_fail_end(dut, tables, 22.0)


async def cal_fail_stuck_early(dut, tables):
    """A BB flop whose output stays at 1 must end in cal_fail."""
    async with LoopBench(dut, tables, nf=COLD_START_CHANNEL, vctrl=tables.vhold) as bench:
        bench.early_stuck = 1
        await bench.cycles(4)
        await bench.enable(nf=COLD_START_CHANNEL)
        started = bench.cycle
        status = await bench.status()
        while not status & CAL_FAIL and bench.cycle - started < CAL_FAIL_LIMIT:
            await bench.cycles(256)
            status = await bench.status()
        bleed = _signed_bleed(await bench.apb.read(BLEED))
        if status & CAL_FAIL:
            return True, (f"cal_fail {(bench.cycle - started) * REFERENCE_PERIOD * 1e6:.0f} us after enable, "
                          f"bleed at {bleed}")
        return False, (f"no cal_fail within {CAL_FAIL_LIMIT} cycles, bleed at {bleed}, "
                       f"flags {flag_names(status)}")


async def cal_fail_random_early(dut, tables):
    """A BB flop whose output is a fair coin must end in cal_fail from the gain's wander, while LOCKED."""
    async with LoopBench(dut, tables, nf=COLD_START_CHANNEL, vctrl=tables.vhold) as bench:
        bench.early_random = random.Random(RANDOM_SIGN_SEED)
        await lock(bench, COLD_START_CHANNEL)
        locked = bench.cycle
        gains = []
        status = await bench.status()
        while not status & CAL_FAIL and bench.cycle - bench.enable_cycle < RANDOM_SIGN_LIMIT:
            await bench.cycles(READ // 2)
            gains.append((await bench.apb.read(GAIN)) / 256)
            status = await bench.status()
        bleed = _signed_bleed(await bench.apb.read(BLEED))
        spread = f"gain read {min(gains):.2f} to {max(gains):.2f}" if gains else "gain not read"
        if not status & CAL_FAIL:
            return False, (f"no cal_fail within {RANDOM_SIGN_LIMIT} cycles of enable; {spread}, bleed {bleed}, "
                           f"{wander_text(bench)}, flags {flag_names(status)}")
        at_bound = any(gain <= 33 or gain >= 159 for gain in gains) or abs(bleed) >= 14
        widest = armed_spread(bench)
        reason = (f"LOCKED {(locked - bench.enable_cycle) * REFERENCE_PERIOD * 1e6:.0f} us and cal_fail "
                  f"{(bench.cycle - bench.enable_cycle) * REFERENCE_PERIOD * 1e6:.0f} us after enable, "
                  f"state {STATE_NAMES[state_of(status)]}; {spread} codes a period, armed spread "
                  f"{widest:.2f} code, bleed {bleed}, flags {flag_names(status)}")
        return not at_bound, reason


async def nf_writes_in_search(dut, tables):
    """N.F = 23.5 and then 18.0 written during SEARCH from 20.1: the first is refused, the second restarts."""
    bad, good = SEARCH_WRITES
    misses = []

    def expect(condition, text):
        if not condition:
            misses.append(text)

    async with LoopBench(dut, tables, nf=COLD_START_CHANNEL, vctrl=0.0) as bench:
        apb = bench.apb
        await bench.cycles(4)
        await bench.enable(nf=COLD_START_CHANNEL)
        status, waited = await bench.wait_state(SEARCH, 200)
        require(waited is not None, "SEARCH never began after enable")
        await bench.cycles(100)

        refused = await apb.write(NF, nf_word(bad))
        status = await bench.status()
        expect(refused, f"N.F = {bad} during SEARCH answered without pslverr")
        expect(status & BAD_NF, f"N.F = {bad} during SEARCH left bad_nf clear")
        expect(state_of(status) == SEARCH,
               f"N.F = {bad} during SEARCH left SEARCH (state {STATE_NAMES[state_of(status)]})")
        expect(await apb.read(NF) == nf_word(COLD_START_CHANNEL), f"N.F = {bad} changed the NF register")

        await bench.cycles(100)
        require(state_of(await bench.status()) == SEARCH, "the search ended before the second write")
        written = bench.cycle
        refused = await apb.write(NF, nf_word(good))
        status = await bench.status()
        expect(not refused, f"N.F = {good} during SEARCH was refused")
        expect(state_of(status) == BIAS,
               f"N.F = {good} during SEARCH did not restart from BIAS (state {STATE_NAMES[state_of(status)]})")

        status, waited = await bench.wait_state(LOCKED, LOCK_LIMIT)
        require(waited is not None, f"not LOCKED within {LOCK_LIMIT} cycles of the write of {good} "
                                    f"(state {STATE_NAMES[state_of(status)]}, flags {flag_names(status)})")
        nf_read = await apb.read(NF)
        status = await bench.status()
        error = settled_frequency_error(bench, good)
        expect(nf_read == nf_word(good), f"NF reads 0x{nf_read:06X} when LOCKED, not {good}")
        expect(status & STICKY_FLAGS == BAD_NF, f"flags {flag_names(status)} when LOCKED, not bad_nf alone")
        expect(abs(error) <= FREQUENCY_TOLERANCE,
               f"frequency {error * 1e6:+.1f} ppm from {good} x 50 MHz when LOCKED")
        relock_us = (bench.cycle - written) * REFERENCE_PERIOD * 1e6
        if misses:
            return False, "; ".join(misses)
        return True, (f"{bad} refused with pslverr and bad_nf while the search ran on, {good} taken and "
                      f"restarted from BIAS, LOCKED on {good} {relock_us:.1f} us after its write, "
                      f"frequency {error * 1e6:+.1f} ppm, flags {flag_names(status)}")


async def bad_register_input(dut, tables):
    """Out-of-range N.F, protected writes during SEARCH, read-only and unmapped writes, band override."""
    misses = []

    def expect(condition, text):
        if not condition:
            misses.append(text)

    async with LoopBench(dut, tables, nf=20.0, vctrl=tables.vhold) as bench:
        apb = bench.apb
        await bench.cycles(4)

        # N.F range while OFF
        for nf_bad in (17.5, 22.5, 22 + 2 ** -16, 31.0):
            refused = await apb.write(NF, nf_word(nf_bad))
            status = await bench.status()
            expect(refused, f"N.F = {nf_bad} answered without pslverr")
            expect(status & BAD_NF, f"N.F = {nf_bad} left bad_nf clear")
            expect(await apb.read(NF) == nf_word(20.0), f"N.F = {nf_bad} changed the NF register")
            await bench.clear_flags(BAD_NF)
            expect(not (await bench.status()) & BAD_NF, "bad_nf did not clear on a write of one")
        for nf_good in (18.0, 22.0, 20.0):
            expect(not await apb.write(NF, nf_word(nf_good)), f"N.F = {nf_good} was refused")
            expect(await apb.read(NF) == nf_word(nf_good), f"N.F = {nf_good} did not read back")

        # Read-only and unmapped
        expect(await apb.write(BAND, 3), "a write to BAND (read-only) answered without pslverr")
        expect(await apb.write(0x30, 1), "a write to 0x30 (unmapped) answered without pslverr")
        expect(await apb.write(0x05, 1), "a write to 0x05 (unaligned) answered without pslverr")

        # Words written during SEARCH are taken, and the search runs on
        await bench.enable()
        status, waited = await bench.wait_state(SEARCH, 200)
        require(waited is not None, "SEARCH never began after enable")
        for address, word in ((ICODE_LO, 0x33333333), (REACH, 9)):
            before = await apb.read(address)
            refused = await apb.write(address, word)
            expect(not refused, f"a write to 0x{address:02X} during SEARCH answered with pslverr")
            expect(await apb.read(address) == word, f"a write to 0x{address:02X} during SEARCH was not taken")
            expect(not await apb.write(address, before), f"restoring 0x{address:02X} during SEARCH was refused")
        expect(not await apb.write(GAIN, 90 << 8), "a write to GAIN during SEARCH answered with pslverr")
        status = await bench.status()
        expect(not status & STICKY_FLAGS, f"writes during SEARCH raised {flag_names(status)}")
        expect(state_of(status) == SEARCH, "writes during SEARCH disturbed the search")

        # Out-of-range N.F and a band override while LOCKED
        status, waited = await bench.wait_state(LOCKED, LOCK_LIMIT)
        require(waited is not None, f"not LOCKED after the SEARCH writes ({flag_names(status)})")
        refused = await apb.write(NF, nf_word(23.0))
        status = await bench.status()
        expect(refused and status & BAD_NF, "N.F = 23.0 while LOCKED was not refused with bad_nf")
        expect(await apb.read(NF) == nf_word(20.0), "N.F = 23.0 while LOCKED changed the NF register")
        await bench.cycles(8)
        expect(state_of(await bench.status()) == LOCKED, "a refused N.F write left LOCKED")

        band_in_use = await apb.read(BAND)
        override_band = (band_in_use + 2) % 16
        await apb.write(CTRL, ctrl_word(band_override=True, band_value=override_band))
        status = await bench.status()
        expect(status & BAD_BAND, "a band override while LOCKED left bad_band clear")
        expect(await apb.read(BAND) == band_in_use, "a band override while LOCKED moved the band at once")
        expect(not await apb.write(NF, nf_word(20.0)), "an N.F write after the override was refused")
        status, waited = await bench.wait_state((ACQUIRE, TRACK, LOCKED), 200)
        expect(waited is not None and await apb.read(BAND) == override_band,
               "the band override did not take effect at the next SEARCH")

    if misses:
        return False, "; ".join(misses)
    return True, ("every refused write answered with pslverr and its flag and changed nothing, "
                  "and the words written during SEARCH were taken")


async def _track_end_run(dut, tables, sign):
    """Locked at N.F = 20.1, the tracking path near one end, then a drift that runs it past."""
    async with LoopBench(dut, tables, nf=COLD_START_CHANNEL, vctrl=tables.vhold) as bench:
        await lock(bench, COLD_START_CHANNEL, irq_enable=True)
        await bench.clear_flags()
        preset = sign * (tables.track_end - TRACK_MARGIN)
        target = sign * (tables.track_end + TRACK_MARGIN)
        bench.model.vtrack_preset = tables.vhold + preset
        preset_cycle = bench.cycle
        await bench.cycles(READ)
        status = await bench.status()
        require(state_of(status) == LOCKED and not status & (STICKY_FLAGS | TRACK_END_LEVEL)
                and not bench.history[-1].irq,
                f"with vtrack preset {preset:+.3f} V from vhold: state "
                f"{STATE_NAMES[state_of(status)]}, flags {flag_names(status)}")

        # The ring drifts by as much as the tracking path must take up to reach target
        drift = tables.track_factor(tables.vhold + preset) / tables.track_factor(tables.vhold + target)
        bench.model.tuning_scale = drift
        drifted = bench.cycle
        flagged = None
        while flagged is None and bench.cycle - drifted < TRACK_END_LIMIT:
            await bench.cycles(128)
            status = await bench.status()
            if status & TRACK_END:
                flagged = bench.cycle
        require(flagged is not None,
                f"no track_end within {TRACK_END_LIMIT} cycles of a {drift - 1:+.2%} drift, "
                f"vtrack at {bench.model.vtrack - tables.vhold:+.3f} V from vhold, "
                f"model flag {int(bench.model.track_end)}, flags {flag_names(status)}")

        raised = await _wait_irq(bench, drifted, TRACK_END_LIMIT)
        model_flag = next((state.cycle for state in bench.history[drifted:] if state.track_end), None)
        stayed = all(state.locked for state in bench.history[preset_cycle:])
        error = settled_frequency_error(bench, COLD_START_CHANNEL)
        status = await bench.status()
        vtrack = bench.model.vtrack - tables.vhold
        vctrl = bench.history[-1].vctrl - tables.vhold
        reason = (f"vtrack preset {preset:+.3f} V, ring drift {drift - 1:+.2%} for {target:+.3f} V: "
                  f"model flag after {model_flag - drifted if model_flag is not None else 'never'}, "
                  f"track_end read after {flagged - drifted}, irq after "
                  f"{raised - drifted if raised is not None else 'never'} cycles; vtrack "
                  f"{vtrack:+.3f} V, vctrl {vctrl:+.3f} V from vhold, "
                  f"frequency {error * 1e6:+.1f} ppm, {'LOCKED throughout' if stayed else 'lock dropped'}, "
                  f"flags {flag_names(status)}")
        passed = (raised is not None and stayed and state_of(status) == LOCKED
                  and status & STICKY_FLAGS == TRACK_END and abs(error) <= FREQUENCY_TOLERANCE)
        return passed, reason


async def track_end_upper(dut, tables):
    return await _track_end_run(dut, tables, 1)


async def track_end_lower(dut, tables):
    return await _track_end_run(dut, tables, -1)


LOGIC_CASES = (
    "cold_start", "cold_start_low_end", "cold_start_high_end", "channel_step_1_64", "channel_step_1_4",
    "channel_step_1", "channel_step_4", "channel_step_ends", "nf_writes_in_search", "lms_convergence", "lms_with_bb_offset",
    "lock_loss_and_return", "band_fail_low_end", "band_fail_high_end", "cal_fail_stuck_early",
    "cal_fail_random_early", "bad_register_input", "track_end_upper", "track_end_lower",
)


# Monitor figures for the blocks bench

DETECT_CHANNELS = (18.0, 22.0)
DETECT_ERROR = 0.005
DETECT_PHASES = tuple(range(0, READ, READ // 8))
DETECT_WAIT = 3 * MONITOR_LIMIT
QUIET_STEPS = (18.0, 22.0, 21.0, 20.75, 20.75 - 1 / 64, 20.75, 21.0, 22.0, 18.0)


async def _wait_irq(bench, since, limit):
    """Cycle at which irq rose after since, or None within limit."""
    index = since
    while bench.cycle - since < limit:
        await bench.cycles(8)
        for state in bench.history[index:]:
            if state.irq:
                return state.cycle
        index = len(bench.history)
    return None


async def monitor_detect(dut, tables):
    """Largest cycle count from a 0.5% frequency error to the monitor's flag."""
    worst = 0
    details = []
    for nf in DETECT_CHANNELS:
        async with LoopBench(dut, tables, nf=nf, vctrl=tables.vhold) as bench:
            await lock(bench, nf, irq_enable=True)
            read_cycle = next(state.cycle for state in bench.history if state.locked)
            for index, phase in enumerate(DETECT_PHASES):
                sign = 1 if index % 2 == 0 else -1
                await bench.clear_flags()
                await bench.cycles(4)
                require(not bench.history[-1].irq, f"irq high on a locked loop at N.F = {nf}")
                wait = (read_cycle + phase - bench.cycle) % READ
                await bench.cycles(wait)
                bench.model.frequency_error = sign * DETECT_ERROR
                await bench.cycles(4)
                onset = bench.model.change_cycle
                flagged = await _wait_irq(bench, onset, DETECT_WAIT)
                cycles = flagged - onset if flagged is not None else bench.cycle - onset
                status = await bench.status()
                if flagged is not None and not status & MONITOR_ERROR:
                    raise CaseFailure(f"irq rose at N.F = {nf} without monitor_error ({flag_names(status)})")
                worst = max(worst, cycles)
                details.append(f"{nf}/{phase}/{sign * DETECT_ERROR:+.1%}: "
                               + (f"{cycles}" if flagged is not None else f"none in {cycles}"))
                bench.model.frequency_error = 0.0
                await bench.cycles(QUIET_READS * READ + 16)
    return {"passed": worst <= MONITOR_LIMIT, "value": worst, "reason": "; ".join(details)}


async def monitor_quiet(dut, tables):
    """Monitor flags over channel steps of 1/64 to 4 while locked."""
    flags = 0
    details = []
    async with LoopBench(dut, tables, nf=QUIET_STEPS[0], vctrl=tables.vhold) as bench:
        await lock(bench, QUIET_STEPS[0])
        await bench.clear_flags()
        for nf in QUIET_STEPS[1:]:
            require(not await bench.apb.write(NF, nf_word(nf)), f"the write of N.F = {nf} was refused")
            written = bench.cycle
            relocked = None
            raised = 0
            while bench.cycle - written < LOCK_LIMIT and relocked is None:
                raised += (await watch_flags(bench, 128, MONITOR_ERROR)).get(4, 0)
                if state_of(await bench.status()) == LOCKED:
                    relocked = bench.cycle
            require(relocked is not None, f"no relock within {LOCK_LIMIT} cycles of N.F = {nf}")
            raised += (await watch_flags(bench, QUIET_READS * READ, MONITOR_ERROR)).get(4, 0)
            flags += raised
            details.append(f"{nf:.6f}: {raised}")
    return {"passed": flags == 0, "value": flags, "reason": "; ".join(details)}


MONITOR_CASES = ("monitor_detect", "monitor_quiet")
CASE_MODULE = "clamod.logic_cases"


def monitor_figures(tables, rtl_dir=None, work_dir=None):
    """monitor_detect_cycles and monitor_false_flags of the logic around a model at one corner.

    Raises when the simulation did not run or a figure has no result behind it.
    """
    results, cpu = run_cases(CASE_MODULE, MONITOR_CASES, tables, rtl_dir, work_dir)
    for name in MONITOR_CASES:
        outcome = results.get(name)
        if outcome is None or "value" not in outcome:
            reason = outcome["reason"] if outcome else "no result"
            raise RuntimeError(f"the monitor case {name} gave no figure: {reason}")
    return {"monitor_detect_cycles": results["monitor_detect"]["value"],
            "monitor_false_flags": results["monitor_quiet"]["value"],
            "details": {name: results[name]["reason"] for name in MONITOR_CASES},
            "cpu_s": cpu}


# The bench

def run_bench(rtl_dir=None, work_dir=None, cases=LOGIC_CASES, module=CASE_MODULE, tables=None):
    """Run the cases; gives (failures, results, cpu_seconds, missing)."""
    results, cpu = run_cases(module, cases, tables or nominal_tables(), rtl_dir, work_dir)
    missing = [name for name in cases if name not in results]
    failures = sum(not results[name]["passed"] for name in cases if name in results) + len(missing)
    return failures, results, cpu, missing


def report(rtl_dir=None, work_dir=None, cases=LOGIC_CASES, module=CASE_MODULE):
    """Run the bench and list every case on stderr; gives the failure count.

    Raises RuntimeError when a case has no result, because the simulation
    stopped before it ran.
    """
    failures, results, cpu, missing = run_bench(rtl_dir, work_dir, cases, module)
    for name in cases:
        outcome = results.get(name)
        if outcome is None:
            print(f"{name}: FAIL, did not run", file=sys.stderr)
            continue
        verdict = "pass" if outcome["passed"] else "FAIL"
        print(f"{name}: {verdict} ({outcome['cpu_s']:.1f} s CPU): {outcome['reason']}", file=sys.stderr)
    print(f"# logic bench {len(cases)} cases, {cpu:.1f} s CPU", file=sys.stderr)
    if missing:
        raise RuntimeError(f"the simulation stopped before {', '.join(missing)}")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", help="folder of the logic's SystemVerilog (default rtl/)")
    parser.add_argument("--work", help="build and run folder (default cocotb_loop in $SIGNOFF_DIR or build/)")
    parser.add_argument("--case", action="append", choices=LOGIC_CASES, help="only this case (repeatable)")
    arguments = parser.parse_args(argv)

    cases = tuple(arguments.case) if arguments.case else LOGIC_CASES
    return print_failures(arguments.rtl, arguments.work, cases)


def print_failures(rtl_dir=None, work_dir=None, cases=LOGIC_CASES, extra_failures=0):
    """Run the cases and print `failures`, adding extra_failures found before them; 1 when they could not run."""
    try:
        failures = report(rtl_dir, work_dir, cases)
    except Exception as error:
        print(f"logic bench could not run its cases: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures + extra_failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
