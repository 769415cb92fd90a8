"""Known answers for the spur sweep."""

from dataclasses import replace

import numpy as np
import pytest

from clamod import logic_mirror, mash, model, spur

RATE = spur.REFERENCE_HZ


def tone(amplitude, offset, count=spur.SPECTRUM_CYCLES, phase=0.3):
    return amplitude * np.sin(2 * np.pi * offset * np.arange(count) / RATE + phase)


def expected_dbc(amplitude, output_hz):
    return 20 * np.log10(np.pi * output_hz * amplitude)


# spectrum

@pytest.mark.parametrize("offset", [781.25e3, 3.1e6, 12.5e6 + 1234.5])
def test_a_phase_tone_reads_its_level(offset):
    offsets, amplitudes = spur.tone_amplitudes(tone(5e-12, offset), RATE)
    level, found = spur.worst_tone(offsets, amplitudes, 1e9)
    assert level == pytest.approx(expected_dbc(5e-12, 1e9), abs=0.5)
    assert abs(found - offset) <= 2 * RATE / spur.SPECTRUM_CYCLES


def test_the_level_follows_the_output_frequency():
    offsets, amplitudes = spur.tone_amplitudes(tone(2e-12, 2e6), RATE)
    low, _ = spur.worst_tone(offsets, amplitudes, 0.9e9)
    high, _ = spur.worst_tone(offsets, amplitudes, 1.1e9)
    assert high - low == pytest.approx(20 * np.log10(1.1 / 0.9), abs=0.05)


@pytest.mark.parametrize("order", [(1, 0.25), (0.25, 1)])
def test_the_larger_of_two_tones_is_taken(order):
    first, second = order
    samples = tone(4e-12 * first, 1.5e6) + tone(4e-12 * second, 9e6, phase=1.1)
    offsets, amplitudes = spur.tone_amplitudes(samples, RATE)
    level, found = spur.worst_tone(offsets, amplitudes, 1e9)
    assert level == pytest.approx(expected_dbc(4e-12, 1e9), abs=0.5)
    assert found == pytest.approx(1.5e6 if first > second else 9e6, abs=2 * RATE / spur.SPECTRUM_CYCLES)


def test_the_carrier_and_offsets_past_25_mhz_are_left_out():
    near_carrier = 5 * RATE / spur.SPECTRUM_CYCLES
    offsets, amplitudes = spur.tone_amplitudes(tone(1e-11, near_carrier) + tone(1e-12, 4e6), RATE)
    level, found = spur.worst_tone(offsets, amplitudes, 1e9, highest=25e6)
    assert found == pytest.approx(4e6, abs=2 * RATE / spur.SPECTRUM_CYCLES)
    _, found = spur.worst_tone(offsets, amplitudes, 1e9, highest=3e6)
    assert found < 3e6


@pytest.mark.parametrize("garble", ["nan", "short"])
def test_garbled_samples_fail(garble):
    samples = tone(1e-12, 1e6)
    if garble == "nan":
        samples[100] = np.nan
    else:
        samples = samples[:10]
    with pytest.raises(spur.SpurError):
        spur.tone_amplitudes(samples, RATE)


# channels

def result(nf, level):
    return spur.ChannelSpur(nf=nf, band=4, dbc=level, offset=1e6, gain=64.0, gain_drift=0.0, error_rms=1e-12)


@pytest.mark.parametrize("levels", [(-41.0, -37.5), (-37.5, -41.0)])
def test_the_worst_channel_is_taken_in_either_order(levels):
    results = [result(19.5, levels[0]), result(20.25, levels[1])]
    worst = spur.worst_channel(results)
    assert worst.dbc == -37.5
    assert worst.nf == (20.25 if levels[1] > levels[0] else 19.5)


@pytest.mark.parametrize("results", [[], [result(20.0, float("nan"))]])
def test_no_usable_channel_fails(results):
    with pytest.raises(spur.SpurError):
        spur.worst_channel(results)


def test_no_channel_to_run_fails():
    with pytest.raises(spur.SpurError):
        spur.ChannelArray(model.nominal_tables(), [])


def test_a_channel_past_22_fails():
    with pytest.raises(ValueError):
        spur.ChannelArray(model.nominal_tables(), [22.5])


def test_tables_without_a_dtc_table_fail():
    text = model.nominal_tables().to_json().replace('"dtc_delay"', '"dtc_delays"')
    with pytest.raises(model.TableError):
        model.BlockTables.from_json(text)


# bit-true arrays

def test_mash_array_matches_the_mirror():
    generator = np.random.default_rng(3)
    channels = [(18, 1024), (19, 40000), (21, 65535), (22, 0), (20, 32768)]
    gains = [int(value) for value in generator.integers(8000, 30000, len(channels))]
    mirrors = [mash.Mash(nint, frac, gain) for (nint, frac), gain in zip(channels, gains)]
    array = spur.MashArray([nint for nint, _ in channels], [frac for _, frac in channels], gains)
    for _ in range(300):
        assert list(array.modulus) == [mirror.modulus for mirror in mirrors]
        assert list(array.code) == [mirror.code for mirror in mirrors]
        for mirror in mirrors:
            mirror.cycle()
        array.div_rise()
        array.div_fall()
        array.dtc_fall()
        assert list(array.residue) == [mirror.residue for mirror in mirrors]


def test_lms_array_matches_the_mirror():
    generator = np.random.default_rng(5)
    count = 4
    mirrors = [logic_mirror.Lms() for _ in range(count)]
    array = spur.LmsArray(count)
    for _ in range(600):
        early = generator.integers(0, 2, count)
        residue = generator.integers(0, 1 << 17, count)
        for mirror, sign, word in zip(mirrors, early, residue):
            mirror.div_rise(int(sign), int(word), run=1)
        array.div_rise(early, residue)
        assert list(array.gain) == [mirror.gain for mirror in mirrors]
        assert list(array.bleed) == [mirror.bleed for mirror in mirrors]


# the loop

NF_HALF = 20.5
GAIN_HALF = 64


def half_channel_tables(inl):
    """Nominal tables whose DTC step makes a VCO period at N.F 20.5 exactly 64 codes, so that
    the codes there are 96, 64, 32 and 64 with no quantization, plus a sine of INL."""
    tables = model.nominal_tables()
    step = 1 / (NF_HALF * RATE) / GAIN_HALF
    codes = np.arange(model.DTC_CODES)
    delays = 2e-9 + step * codes + inl * np.sin(np.pi * (codes - GAIN_HALF) / GAIN_HALF)
    return replace(tables, dtc_delay=[float(value) for value in delays])


def closed_loop_gain(tables, nf, offset):
    band, factor = spur.tracked_band(tables, nf)
    loop = model.loop_gain(tables, band, nf, tables.vhold, logic_mirror.ICODE_RESET[band], factor=factor)
    return abs(loop.continuous(offset) / (1 + loop.sampled(offset)))


def test_inl_with_a_known_period_gives_its_spur():
    # The residue at N.F 20.5 repeats 1.5, 1, 0.5, 1, so a sine of INL over the codes leaves
    # +a, 0, -a, 0 at fb, a tone of a at 12.5 MHz.
    inl = 6e-12
    tables = half_channel_tables(inl)
    results, _ = spur.sweep(tables, [NF_HALF], settle_cycles=2048, spectrum_cycles=8192, lms=False,
                            gain_words=[GAIN_HALF << mash.GAIN_FRAC_BITS])
    found = results[0]
    expected = expected_dbc(inl * closed_loop_gain(tables, NF_HALF, 12.5e6), NF_HALF * RATE)
    assert found.offset == pytest.approx(12.5e6, abs=2 * RATE / 8192)
    assert found.dbc == pytest.approx(expected, abs=0.5)

    clean, _ = spur.sweep(half_channel_tables(0.0), [NF_HALF], settle_cycles=2048, spectrum_cycles=8192,
                          lms=False, gain_words=[GAIN_HALF << mash.GAIN_FRAC_BITS])
    assert clean[0].dbc < found.dbc - 40


def test_the_linearised_loop_agrees_with_the_edge_model():
    tables = half_channel_tables(6e-12)
    nf = 19 + 3 / 64
    fast = spur.sweep(tables, [nf], settle_cycles=4096, spectrum_cycles=8192)[0][0]
    edge, _ = spur.edge_model_spur(tables, nf, settle_cycles=4096, spectrum_cycles=8192)
    assert fast.dbc == pytest.approx(edge.dbc, abs=0.5)
    assert fast.offset == pytest.approx(edge.offset, abs=2 * RATE / 8192)
