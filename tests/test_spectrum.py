import math

import numpy as np
import pytest

from ragsum.spectrum import SpectrumError, power_mean_db, power_spectrum, sndr

FS = 5e6
N = 2 ** 14


def tone(amplitude, cycles, n=N):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + 0.3)


def test_sine_power_is_half_amplitude_squared():
    for amplitude in (0.5, 1.0):
        power = power_spectrum(tone(amplitude, 37))
        assert power[30:45].sum() == pytest.approx(amplitude ** 2 / 2, rel=1e-3)


def test_sndr_of_sine_in_white_noise():
    band = 39e3
    sigma = 1e-3
    rng = np.random.default_rng(7)
    record = tone(0.5, 37) + rng.normal(0, sigma, N)
    expected = 10 * np.log10(0.125 / (sigma ** 2 * band / (FS / 2)))
    assert sndr(record, FS, band) == pytest.approx(expected, abs=0.6)
    # half the amplitude costs 6 dB
    quieter = tone(0.25, 37) + rng.normal(0, sigma, N)
    assert sndr(quieter, FS, band) == pytest.approx(expected - 6.02, abs=0.6)


def test_out_of_band_tone_is_not_counted():
    band = 39e3
    rng = np.random.default_rng(3)
    noise = rng.normal(0, 1e-3, N)
    base = sndr(tone(0.5, 37) + noise, FS, band)
    spur = tone(0.1, 2000)
    assert sndr(tone(0.5, 37) + noise + spur, FS, band) == pytest.approx(base, abs=0.1)
    in_band_spur = tone(0.01, 101)
    assert sndr(tone(0.5, 37) + noise + in_band_spur, FS, band) < base - 10


def test_given_signal_bin_is_used():
    rng = np.random.default_rng(5)
    record = tone(0.5, 37) + tone(0.05, 90) + rng.normal(0, 1e-4, N)
    bin_hz = FS / N
    assert sndr(record, FS, 39e3, signal_hz=37 * bin_hz) > sndr(record, FS, 39e3, signal_hz=90 * bin_hz)


@pytest.mark.parametrize("record", [np.zeros(10), np.full(N, np.nan), np.ones((2, N))])
def test_garbled_records_fail(record):
    with pytest.raises(SpectrumError):
        sndr(record, FS, 39e3)


def test_band_outside_nyquist_fails():
    with pytest.raises(SpectrumError):
        sndr(tone(0.5, 37), FS, 3e6)


def test_power_mean_averages_the_noise_power():
    # noise powers 1e-7 and 2e-7 of the signal average to 1.5e-7, 68.24 dB
    values = [70.0, 70.0 - 10 * math.log10(2)]
    assert power_mean_db(values) == pytest.approx(-10 * math.log10(1.5e-7), abs=1e-9)
    assert power_mean_db(values[::-1]) == pytest.approx(power_mean_db(values), abs=1e-12)
    # 62.8 dB, nearer the worse record than the plain mean of 66.5 dB
    assert power_mean_db([73.0, 60.0]) == pytest.approx(-10 * math.log10((10 ** -7.3 + 1e-6) / 2), abs=1e-9)
    assert power_mean_db([72.5]) == pytest.approx(72.5)


def test_power_mean_refuses_an_empty_or_broken_list():
    with pytest.raises(SpectrumError):
        power_mean_db([])
    with pytest.raises(SpectrumError):
        power_mean_db([70.0, float("nan")])
