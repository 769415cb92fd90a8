"""LMS pairing and convergence: the MASH and LMS mirrors around an ideal edge model."""

import random

import pytest

from clamod.logic_mirror import Lms
from clamod.mash import Mash, nf_words

BLEED_STEP_NS = 0.004


def closed_loop(nf, true_gain, cycles, lms=None, offset_ns=0.0, jitter_ns=0.003, seed=1):
    """Gain (codes a period) and bleed after each update, with the DTC's LSB set by true_gain.

    Each divided edge is delayed by code x LSB, and a slow loop stands in for
    the PLL, which balances the pump's charge. A sourcing bleed moves that
    balance, and so fb, earlier by 4 ps a step. The BB flop calls early when
    fb comes before ref less offset_ns.
    """
    rng = random.Random(seed)
    nint, frac = nf_words(nf)
    period = 20.0 / (nint + frac / 65536)
    lsb = period / true_gain
    mash = Mash(nint, frac, 0)
    lms = lms or Lms()
    time, ref_phase, early = 0.0, 0.0, 0
    gains, bleeds = [], []
    for edge in range(cycles):
        fb = time + mash.code * lsb + rng.gauss(0.0, jitter_ns)
        error = fb - (edge * 20.0 + ref_phase)
        balance = error + lms.bleed_value * BLEED_STEP_NS
        modulus = mash.modulus

        mash.gain = lms.gain
        residue = mash.residue
        mash.div_rise()
        lms.div_rise(early, residue)
        mash.div_fall()
        mash.dtc_fall()

        early = int(error < offset_ns)
        ref_phase += 0.02 * balance
        time += modulus * period
        gains.append(lms.gain / 256)
        bleeds.append(lms.bleed_value)
    return gains, bleeds, lms


@pytest.mark.parametrize("nf", [20.1, 18 + 1 / 64, 21.9])
@pytest.mark.parametrize("true_gain", [36.0, 60.0, 130.0])
def test_gain_converges_within_a_few_thousand_updates(nf, true_gain):
    gains, _, lms = closed_loop(nf, true_gain, 6000)
    assert not lms.cal_fail
    settled = [gain / true_gain - 1 for gain in gains[4000:]]
    assert abs(sum(settled)) / len(settled) < 0.005
    assert sum(abs(error) for error in settled) / len(settled) < 0.01


# The same loop with the residue paired one edge early or late must not trim.
# The step is formed from residue_delay[3], which holds the residue of three
# edges back, so these pairings put the residue of two or four edges back there.
class Paired(Lms):
    lag = 3

    def reset(self):
        super().reset()
        self.history = [1 << 16] * 5

    def div_rise(self, early, residue, *words):
        super().div_rise(early, residue, *words)
        self.history = self.history[1:] + [residue]
        self.residue_delay[3] = self.history[-1 - self.lag]


class PairedEarly(Paired):
    lag = 2


class PairedLate(Paired):
    lag = 4


def test_paired_matches_the_mirror_at_the_right_lag():
    rng = random.Random(2)
    right, paired = Lms(), Paired()
    for _ in range(3000):
        words = (rng.randrange(2), rng.randrange(1 << 17))
        right.div_rise(*words)
        paired.div_rise(*words)
        assert paired.gain_acc == right.gain_acc


@pytest.mark.parametrize("variant", [PairedEarly, PairedLate], ids=lambda variant: variant.__name__)
def test_wrong_pairing_does_not_trim(variant):
    gains, _, _ = closed_loop(20.1, 60.0, 6000, lms=variant())
    assert max(abs(gain / 60.0 - 1) for gain in gains[4000:]) > 0.05


def test_bleed_balances_the_bb_flop():
    # fb 24 ps late of the BB threshold needs about six sourcing steps
    _, bleeds, lms = closed_loop(20.1, 80.0, 6000, offset_ns=-0.024)
    assert all(5 <= bleed <= 7 for bleed in bleeds[4000:])
    assert lms.bleed >> 4 == 0
    _, bleeds, lms = closed_loop(20.1, 80.0, 6000, offset_ns=0.024)
    assert all(-7 <= bleed <= -5 for bleed in bleeds[4000:])
    assert lms.bleed >> 4 == 1


def test_stuck_sign_raises_cal_fail():
    lms = Lms()
    rng = random.Random(3)
    for update in range(4000):
        lms.div_rise(1, rng.randrange(1 << 17))
        if lms.cal_fail:
            break
    # First update at edge 2, a DAC step from the bleed bound 1791 edges later, and 1024 updates
    # counted there from the registered bleed, one update behind
    assert lms.cal_fail and update == 2 + 1791 + 1024
    assert lms.bleed == 16 | 15


def test_gain_dithering_at_its_bound_raises_cal_fail():
    """Signs that mostly pull the gain down leave it a little above 32 most of the time."""
    lms = Lms()
    rng = random.Random(5)
    residues = [1 << 16] * 3
    for update in range(40000):
        residues.append(rng.randrange(1 << 17))
        # the sign given now meets the residue given three edges ago
        pulls_down = rng.random() < 0.7
        early = (residues[-4] < 1 << 16) == pulls_down
        lms.div_rise(int(early), residues[-1])
        if lms.cal_fail:
            break
    assert lms.cal_fail
    assert lms.gain < 33 << 8


# Gain wander test, with a monitor read every 512 updates

class ReadLms(Lms):
    """The LMS mirror running, with the monitor's read toggle flipped every 512 updates."""

    def reset(self):
        super().reset()
        self.updates = 0
        self.toggle = 0
        self.wander_update = None

    def div_rise(self, early, residue, *words):
        self.updates += 1
        if self.updates % 512 == 0:
            self.toggle ^= 1
        super().div_rise(early, residue, 1, 0, 0, 0, self.toggle)
        if self.wander and self.wander_update is None:
            self.wander_update = self.updates


@pytest.mark.parametrize("nf", [20.1, 18 + 1 / 64, 22 - 1 / 64])
@pytest.mark.parametrize("true_gain", [36.0, 130.0])
def test_converging_gain_leaves_the_wander_test_unarmed(nf, true_gain):
    # From 80 the gain moves 44 or 50 codes one way, far more than a code in eight reads
    lms = ReadLms()
    gains, _, _ = closed_loop(nf, true_gain, 3000, lms=lms)
    assert abs(gains[-1] - 80) > 40
    assert lms.reversals < 4 and not lms.cal_fail


def test_converged_gain_raises_no_wander():
    lms = ReadLms()
    gains, _, _ = closed_loop(20.1, 91.0, 60000, lms=lms, seed=3)
    assert lms.reversals == 4
    assert abs(gains[-1] / 91.0 - 1) < 0.01
    assert not lms.cal_fail


@pytest.mark.parametrize("seed", range(5))
def test_random_sign_raises_wander(seed):
    rng = random.Random(seed)
    nint, frac = nf_words(20.1)
    mash = Mash(nint, frac, 0)
    lms = ReadLms()
    for _ in range(12000):
        mash.gain = lms.gain
        residue = mash.residue
        mash.div_rise()
        lms.div_rise(int(rng.random() < 0.5), residue)
        mash.div_fall()
        mash.dtc_fall()
        if lms.cal_fail:
            break
    # The first read gives a sample, the second a direction, four more reverse it and the
    # seventh is the first with an armed sample to compare against, at 512 updates a read
    assert lms.cal_fail and lms.wander and lms.bound_updates == 0
    assert 7 * 512 <= lms.wander_update <= 12000


def test_wander_clears_when_the_lms_stops():
    lms = ReadLms()
    rng = random.Random(1)
    while not lms.wander:
        lms.div_rise(rng.randrange(2), rng.randrange(1 << 17))
    Lms.div_rise(lms, 0, 1 << 16, 0, 0, 0, 0, lms.toggle)
    Lms.div_rise(lms, 0, 1 << 16, 0, 0, 0, 0, lms.toggle)
    assert lms.wander and lms.reversals == 4
    Lms.div_rise(lms, 0, 1 << 16, 0, 0, 0, 0, lms.toggle)
    assert not lms.wander and lms.reversals == 0 and lms.read_armed == [0] * 7
