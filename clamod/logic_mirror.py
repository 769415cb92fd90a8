"""Bit-true mirrors of clamod_lms, clamod_seq, clamod_lock, clamod_monitor and the status flags of clamod_regs."""

FRAC_BITS = 16
NF_RESET = 20 << FRAC_BITS
NF_LOW = 18 << FRAC_BITS
NF_HIGH = 22 << FRAC_BITS

OFF, BIAS, SEARCH, ACQUIRE, TRACK, LOCKED = range(6)
STATE_NAMES = ["OFF", "BIAS", "SEARCH", "ACQUIRE", "TRACK", "LOCKED"]

GAIN_RESET = 80 << 20
GAIN_LOW = 32 << 20
GAIN_HIGH = 160 << 20
BLEED_LIMIT = 15 << 7
GAIN_NEAR = 1 << 20
BLEED_NEAR = 1 << 7
RESIDUE_MEAN = 1 << FRAC_BITS
BOUND_UPDATES = 1 << 10
GEAR_UPDATES = (1 << 7) - 1
GEAR_SHIFT = 4
REVERSALS = 4
WANDER_READS = 8
WANDER_LIMIT = 1 << 8
GAIN_MASK = (1 << 28) - 1

COUNT_MASK = 0xFFF

# Reset values of the icode table (band 0 first) and the reach register, as the RTL's parameters hold them
ICODE_RESET = (2,) * 16
REACH_RESET = 6


def nf_word(nint, frac):
    """The NF register word: nint in [20:16], frac in [15:0]."""
    return (nint << FRAC_BITS) | frac


def nf_in_range(word):
    return NF_LOW <= (word & 0x1FFFFF) <= NF_HIGH


def bleed_code(value):
    """Sign-magnitude bleed word of the pump, bit 4 set for sinking."""
    return (16 | -value) if value < 0 else value


class Lms:
    """Register state of clamod_lms; call div_rise once per div_clk edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.early_sample = 0
        self.early_sync = 0
        self.residue_delay = [RESIDUE_MEAN] * 5
        self.run_meta = self.run_sync = 0
        self.override_meta = self.override_sync = 0
        self.override_meta_word = self.override_sync_word = self.override_last_word = 0
        self.override_taken = GAIN_RESET >> 12
        self.request_meta = self.request_sync = 0
        self.read_meta = self.read_sync = self.read_seen = 0
        self.gain_acc = GAIN_RESET
        self.bleed_acc = 0
        self.bound_updates = 0
        self.gear_updates = 0
        self.step = 0
        self.read_gains = [0] * (WANDER_READS - 1)
        self.read_armed = [0] * (WANDER_READS - 1)
        self.read_taken = 0
        self.moved = 0
        self.rising = 0
        self.reversals = 0
        self.wander = 0
        self.bleed = 0
        self.snapshot_gain = GAIN_RESET >> 12
        self.snapshot_bleed = 0
        self.snapshot_ack = 0

    @property
    def gain(self):
        return self.override_taken if self.override_sync else self.gain_acc >> 12

    @property
    def bleed_value(self):
        """Bleed integrator in DAC steps, -15 to 15, ahead of the output register."""
        return (self.bleed_acc + 64) >> 7

    @property
    def cal_fail(self):
        return int(bool(self.bound_updates >> 10 or self.wander))

    def div_rise(self, early, residue, run=1, override=0, override_gain=0, snapshot_request=0,
                 monitor_read=0):
        """monitor_read is the level of the monitor's read toggle from ref_clk."""
        running = self.run_sync
        update = running and not self.override_sync
        if not running:
            gear_next = 0
        elif update and self.gear_updates != GEAR_UPDATES:
            gear_next = self.gear_updates + 1
        else:
            gear_next = self.gear_updates
        offset_next = self.residue_delay[3] - RESIDUE_MEAN
        size_next = offset_next << GEAR_SHIFT if gear_next != GEAR_UPDATES else offset_next
        step_next = size_next if self.early_sample else -size_next
        gain_sum = (self.gain_acc + self.step) & GAIN_MASK
        gain_next = (GAIN_LOW if self.gain_acc < GAIN_LOW
                     else GAIN_HIGH if self.gain_acc > GAIN_HIGH else gain_sum)
        bleed_sum = self.bleed_acc - 1 if self.early_sync else self.bleed_acc + 1
        bleed_next = min(max(bleed_sum, -BLEED_LIMIT), BLEED_LIMIT)
        at_bound = (self.gain_acc <= GAIN_LOW + GAIN_NEAR or self.gain_acc >= GAIN_HIGH - GAIN_NEAR
                    or abs(self.bleed_acc) >= BLEED_LIMIT - BLEED_NEAR)
        gain, bleed = self.gain, self.bleed
        bleed_word = bleed_code(self.bleed_value)

        read_event = self.read_sync != self.read_seen
        sample = self.gain_acc >> 12
        up = self.read_taken and sample > self.read_gains[0]
        down = self.read_taken and sample < self.read_gains[0]
        reversal = self.moved and ((up and not self.rising) or (down and self.rising))
        reversals_next = self.reversals + 1 if reversal and self.reversals != REVERSALS else self.reversals
        armed = reversals_next == REVERSALS
        apart = any(flag and abs(sample - old) > WANDER_LIMIT
                    for old, flag in zip(self.read_gains, self.read_armed))

        self.early_sample, self.early_sync = early, self.early_sample
        self.residue_delay = [residue] + self.residue_delay[:4]

        self.run_meta, self.run_sync = run, self.run_meta
        self.override_meta, self.override_sync = override, self.override_meta
        if self.override_sync_word == self.override_last_word:
            self.override_taken = self.override_sync_word
        self.override_meta_word, self.override_sync_word, self.override_last_word = (
            override_gain, self.override_meta_word, self.override_sync_word)

        self.gear_updates = gear_next
        self.step = step_next

        if update:
            self.gain_acc, self.bleed_acc = gain_next, bleed_next
            if not at_bound:
                self.bound_updates = 0
            elif self.bound_updates < BOUND_UPDATES:
                self.bound_updates += 1

        self.read_meta, self.read_sync, self.read_seen = monitor_read, self.read_meta, self.read_sync
        if not running:
            self.read_armed = [0] * (WANDER_READS - 1)
            self.read_taken = self.moved = self.reversals = self.wander = 0
        elif read_event:
            self.read_gains = [sample] + self.read_gains[:-1]
            self.read_armed = [int(armed)] + self.read_armed[:-1]
            self.read_taken = 1
            self.reversals = reversals_next
            if up or down:
                self.moved, self.rising = 1, int(up)
            if armed and apart:
                self.wander = 1

        self.bleed = bleed_word

        request_sync = self.request_sync
        self.request_meta, self.request_sync = snapshot_request, self.request_meta
        if request_sync != self.snapshot_ack:
            self.snapshot_gain, self.snapshot_bleed = gain, bleed
            self.snapshot_ack = request_sync


class Seq:
    """Register state of clamod_seq; call ref_rise once per ref_clk edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = OFF
        self.timer = 0
        self.step = 0
        self.band = 8
        self.start_sample = 0
        self.use_override = 0
        self.first_band = 0
        self.first_miss = 0
        self.band_fail = 0
        self.bias_en = 0
        self.hold = 1
        self.mash_run = 0
        self.tracking = 0

    def ref_rise(self, enable, band_override, band_value, nf, nf_write, reach, mon_count, locked):
        state, timer, step, band = self.state, self.timer, self.step, self.band

        count = (mon_count - self.start_sample) & COUNT_MASK
        count_done = timer == (135 if step >= 4 else 71)
        fast_coarse = (count << 14) > nf
        miss = (count << 13) - nf
        reach_limit = (reach + 1) << 13
        end_band_only = (band == 15 and miss > 0) or (band == 0 and miss <= 0)
        if step == 4 or abs(miss) < abs(self.first_miss):
            chosen_band, chosen_miss = band, miss
        else:
            chosen_band, chosen_miss = self.first_band, self.first_miss
        beyond_reach = ((chosen_band == 0 and -chosen_miss > reach_limit)
                        or (chosen_band == 15 and chosen_miss > reach_limit))

        state_next = state
        timer_next = (timer + 1) & 0xFF
        step_next = step
        band_next = band
        start_next = self.start_sample
        use_override_next = self.use_override
        first_band_next, first_miss_next = self.first_band, self.first_miss
        band_fail_next = 0

        if not enable:
            state_next, timer_next = OFF, 0
        else:
            if state == OFF:
                state_next, timer_next = BIAS, 0
            elif state == BIAS:
                if timer == 63:
                    state_next, timer_next = SEARCH, 0
            elif state == SEARCH:
                if self.use_override:
                    if timer == 7:
                        state_next, timer_next = ACQUIRE, 0
                else:
                    if timer == 7:
                        start_next = mon_count
                    if count_done:
                        timer_next = 0
                        step_next = (step + 1) & 7
                        if step < 4:
                            mask = 1 << (3 - (step & 3))
                            band_next = band if fast_coarse else band & ~mask & 0xF
                            if step != 3:
                                band_next |= mask >> 1
                        elif step == 4 and not end_band_only:
                            first_band_next, first_miss_next = band, miss
                            band_next = band + 1 if miss > 0 else band - 1
                        else:
                            band_next = chosen_band
                            band_fail_next = int(beyond_reach)
                            state_next = ACQUIRE
            elif state == ACQUIRE:
                if timer == 127:
                    state_next, timer_next = TRACK, 0
            elif state == TRACK:
                if locked:
                    state_next = LOCKED
            elif state == LOCKED:
                if not locked:
                    state_next = TRACK
            else:
                state_next, timer_next = OFF, 0

            if nf_write and state != OFF:
                state_next, timer_next = BIAS, 0

            if state_next == SEARCH and state != SEARCH:
                timer_next, step_next = 0, 0
                use_override_next = band_override
                band_next = band_value if band_override else 8

        if state_next in (TRACK, LOCKED, OFF):
            timer_next = 0

        self.state, self.timer, self.step, self.band = state_next, timer_next, step_next, band_next
        self.start_sample = start_next
        self.use_override = use_override_next
        self.first_band, self.first_miss = first_band_next, first_miss_next
        self.band_fail = band_fail_next
        self.bias_en = int(state_next != OFF)
        self.hold = int(state_next <= SEARCH)
        self.mash_run = int(state_next >= ACQUIRE)
        self.tracking = int(state_next in (TRACK, LOCKED))


class Lock:
    """Register state of clamod_lock; call ref_rise once per ref_clk edge."""

    def __init__(self):
        self.reset()

    def reset(self):
        self.near_reads = 0
        self.far_read = 0
        self.locked = 0
        self.lock_lost = 0

    def ref_rise(self, clear, nf, read_done, read_count):
        if clear:
            self.reset()
            return
        error = (read_count << 11) - nf
        near = abs(error) <= 2 << 11
        far = abs(error) > 8 << 11
        self.lock_lost = 0
        if not read_done:
            return
        if not self.locked:
            self.near_reads = (self.near_reads + 1) & 3 if near else 0
            if near and self.near_reads == 0:
                self.locked = 1
        else:
            if far and self.far_read:
                self.locked, self.lock_lost, self.far_read = 0, 1, 0
            else:
                self.far_read = int(far)


class Monitor:
    """Register state of clamod_monitor.

    mon_rise advances the Gray counter; ref_rise is the reference edge.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.mon_reset()
        self.ref_reset()

    def mon_reset(self):
        self.binary_count = 0
        self.gray_count = 0

    def ref_reset(self):
        self.gray_meta = self.gray_sync = 0
        self.count_sync = 0
        self.early_meta = self.early_sync = 0
        self.read_timer = 0
        self.last_sample = 0
        self.reads = [0, 0, 0, 0]
        self.balances = [0, 0, 0, 0]
        self.balance = 0
        self.valid_reads = 0
        self.read_done = 0
        self.error = 0

    @staticmethod
    def gray(value):
        return value ^ (value >> 1)

    @staticmethod
    def binary(gray):
        value = 0
        while gray:
            value ^= gray
            gray >>= 1
        return value

    def mon_rise(self):
        self.binary_count = (self.binary_count + 1) & COUNT_MASK
        self.gray_count = self.gray(self.binary_count)

    @property
    def mon_count(self):
        return self.count_sync

    @property
    def read_count(self):
        return self.reads[0]

    @property
    def window_count(self):
        return sum(self.reads)

    @property
    def sign_balance(self):
        return sum(self.balances) & 0xFFFF

    @staticmethod
    def window_target(nf):
        return nf >> 9

    def ref_rise(self, early, clear, nf):
        mon_count = self.mon_count
        read_now = self.read_timer == 511
        new_read = (mon_count - self.last_sample) & COUNT_MASK
        new_balance = self.balance + (1 if self.early_sync else -1)
        new_window = new_read + sum(self.reads[:3])
        window_error = (new_window << 9) - nf

        self.count_sync = self.binary(self.gray_sync)
        self.gray_meta, self.gray_sync = self.gray_count, self.gray_meta
        self.early_meta, self.early_sync = early, self.early_meta

        if clear:
            self.read_timer = 0
            self.last_sample = mon_count
            self.reads = [0, 0, 0, 0]
            self.balances = [0, 0, 0, 0]
            self.balance = 0
            self.valid_reads = 0
            self.read_done = 0
            self.error = 0
            return

        self.read_timer = (self.read_timer + 1) & 0x1FF
        self.read_done = int(read_now)
        self.error = 0
        if read_now:
            self.last_sample = mon_count
            self.reads = [new_read] + self.reads[:3]
            self.balances = [new_balance] + self.balances[:3]
            self.balance = 0
            if self.valid_reads >= 3:
                self.error = int(abs(window_error) > 4 << 9)
            self.valid_reads = min(self.valid_reads + 1, 4)
        else:
            self.balance = new_balance


# Register words and status bits of clamod_regs

CTRL, NF, STATUS, BAND, GAIN, BLEED, REACH, ICODE_LO, ICODE_HI, MON_COUNT, MON_TARGET, SIGN_BALANCE = range(12)
READ_ONLY = (BAND, BLEED, MON_COUNT, MON_TARGET, SIGN_BALANCE)

LOCKED_BIT = 0
FLAG_BITS = {"lock_lost": 1, "band_fail": 2, "cal_fail": 3, "monitor_error": 4, "bad_nf": 5,
             "bad_band": 6, "track_end": 11}
STATE_SHIFT = 8
TRACK_END_LEVEL_BIT = 12
TRACK_END_STATES = (ACQUIRE, TRACK, LOCKED)


class Status:
    """Status flags, irq and pslverr of clamod_regs; call ref_rise once per ref_clk edge.

    access(write, address, data) is the write check ahead of the edge, and
    word(state, locked) the STATUS word read after it.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.flags = dict.fromkeys(FLAG_BITS, 0)
        self.cal_fail_meta = self.cal_fail_sync = 0
        self.track_end_meta = self.track_end_sync = 0
        self.irq_enable = 0
        self.irq = 0
        self.band_override = 0
        self.band_value = 0

    @staticmethod
    def access(write, address, data):
        """(taken, bad_value, pslverr) of one APB access phase."""
        index = address >> 2
        mapped = address & 3 == 0 and index <= SIGN_BALANCE
        bad_value = write and mapped and index == NF and not nf_in_range(data)
        taken = write and mapped and index not in READ_ONLY and not bad_value
        pslverr = write and (not mapped or index in READ_ONLY or bad_value)
        return taken, bad_value, pslverr

    def track_end_live(self, state):
        return int(bool(self.track_end_sync) and state in TRACK_END_STATES)

    def ref_rise(self, write, address, data, state, lock_lost=0, band_fail=0, cal_fail=0,
                 monitor_error=0, track_end=0):
        taken, bad_value, _ = self.access(write, address, data)
        index = address >> 2
        clear = data if taken and index == STATUS else 0
        band_change = (taken and index == CTRL and state != OFF and data & 1
                       and (data >> 1) & 0x1F != (self.band_value << 1 | self.band_override))
        sets = {"lock_lost": lock_lost, "band_fail": band_fail, "cal_fail": self.cal_fail_sync,
                "monitor_error": monitor_error, "bad_nf": bad_value, "bad_band": band_change,
                "track_end": self.track_end_live(state)}

        self.irq = int(bool(self.irq_enable) and any(self.flags.values()))
        self.flags = {name: int(bool(value and not clear >> FLAG_BITS[name] & 1) or bool(sets[name]))
                      for name, value in self.flags.items()}
        if taken and index == CTRL:
            self.band_override = data >> 1 & 1
            self.band_value = data >> 2 & 0xF
            self.irq_enable = data >> 8 & 1
        self.cal_fail_meta, self.cal_fail_sync = cal_fail, self.cal_fail_meta
        self.track_end_meta, self.track_end_sync = track_end, self.track_end_meta

    def word(self, state, locked):
        value = locked << LOCKED_BIT | (state & 7) << STATE_SHIFT
        value |= self.track_end_live(state) << TRACK_END_LEVEL_BIT
        for name, bit in FLAG_BITS.items():
            value |= self.flags[name] << bit
        return value
