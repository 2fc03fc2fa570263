import math

import numpy as np
import pytest
from scipy import signal

from achora import measure
from achora.measure import MeasureError

FREQ = np.logspace(3, 7, 4001)


def response(b, a):
    _, h = signal.freqs(b, a, worN=2 * np.pi * FREQ)
    return 20 * np.log10(np.abs(h))


def chebyshev(edge_hz, ripple=0.5, order=3):
    return response(*signal.cheby1(order, ripple, 2 * np.pi * edge_hz, analog=True))


def test_chebyshev_edge_is_its_design_edge():
    for edge in (0.5e6, 1.0e6, 1.05e6, 2.0e6):
        measured = measure.ripple_edge_hz(FREQ, chebyshev(edge))
        assert measured == pytest.approx(edge, rel=2e-3)


def test_edge_error_sign_and_scale():
    assert measure.edge_error_pct(measure.ripple_edge_hz(FREQ, chebyshev(1.05e6))) == pytest.approx(5.0, abs=0.2)
    assert measure.edge_error_pct(measure.ripple_edge_hz(FREQ, chebyshev(0.95e6))) == pytest.approx(-5.0, abs=0.2)
    assert measure.edge_error_pct(measure.ripple_edge_hz(FREQ, chebyshev(2.0e6))) == pytest.approx(100.0, abs=0.5)


def test_butterworth_half_db_point():
    gain = response(*signal.butter(3, 2 * np.pi * 1e6, analog=True))
    expected = 1e6 * (10 ** 0.05 - 1) ** (1 / 6)
    assert measure.ripple_edge_hz(FREQ, gain) == pytest.approx(expected, rel=2e-3)
    assert measure.ripple_db(FREQ, gain) == pytest.approx(0.5, abs=0.01)


def test_edge_is_the_highest_crossing():
    # a 1 dB ripple response dips through -0.5 dB inside its band
    gain = chebyshev(1e6, ripple=1.0)
    crossings = np.nonzero((gain[:-1] >= -0.5) & (gain[1:] < -0.5))[0]
    assert len(crossings) > 1
    t3 = math.sqrt((10 ** 0.05 - 1) / (10 ** 0.1 - 1))
    highest = 1e6 * math.cos(math.acos(t3) / 3)
    assert measure.ripple_edge_hz(FREQ, gain) == pytest.approx(highest, rel=2e-3)
    assert measure.ripple_edge_hz(FREQ[::-1][::-1], gain) > FREQ[crossings[0] + 1]


def test_ripple_of_known_designs():
    assert measure.ripple_db(FREQ, chebyshev(1e6)) == pytest.approx(0.5, abs=0.01)
    assert measure.ripple_db(FREQ, chebyshev(1e6, ripple=1.0)) == pytest.approx(1.0, abs=0.02)


def test_ripple_spread_in_both_orders():
    freq = np.array([1e3, 1e4, 1e5, 3e5, 6e5, 9e5, 2e6])
    peak_first = np.array([0.0, 0.0, 0.8, -0.3, 0.1, -0.2, -10.0])
    dip_first = np.array([0.0, 0.0, -0.3, 0.8, 0.1, -0.2, -10.0])
    assert measure.ripple_db(freq, peak_first) == pytest.approx(1.3)
    assert measure.ripple_db(freq, dip_first) == pytest.approx(1.3)


def test_attenuation_at_three_megahertz():
    epsilon2 = 10 ** 0.05 - 1
    expected = 10 * math.log10(1 + epsilon2 * (4 * 27 - 3 * 3) ** 2)
    assert measure.attenuation_db(FREQ, chebyshev(1e6)) == pytest.approx(expected, abs=0.05)
    assert measure.attenuation_db(FREQ, chebyshev(2e6)) < expected - 10


def test_gain_reference_is_relative():
    gain = chebyshev(1e6) - 6.0
    assert measure.ripple_edge_hz(FREQ, gain) == pytest.approx(1e6, rel=2e-3)


def test_thd_of_known_harmonics():
    rate, tone, count = 20e6, 200e3, 2000
    t = np.arange(count) / rate
    third = np.sin(2 * np.pi * tone * t) + 0.01 * np.sin(2 * np.pi * 3 * tone * t)
    assert measure.thd_dbc(third, rate, tone) == pytest.approx(-40.0, abs=0.01)
    second_big = np.sin(2 * np.pi * tone * t) + 0.02 * np.sin(2 * np.pi * 2 * tone * t) + 0.005 * np.sin(2 * np.pi * 5 * tone * t)
    fifth_big = np.sin(2 * np.pi * tone * t) + 0.005 * np.sin(2 * np.pi * 2 * tone * t) + 0.02 * np.sin(2 * np.pi * 5 * tone * t)
    expected = 10 * math.log10(0.02 ** 2 + 0.005 ** 2)
    assert measure.thd_dbc(second_big, rate, tone) == pytest.approx(expected, abs=0.01)
    assert measure.thd_dbc(fifth_big, rate, tone) == pytest.approx(expected, abs=0.01)
    # twice the amplitude of the fundamental
    assert measure.thd_dbc(2 * np.sin(2 * np.pi * tone * t) + 0.01 * np.sin(2 * np.pi * 3 * tone * t), rate, tone) == pytest.approx(-46.02, abs=0.01)


def test_thd_needs_a_coherent_record():
    rate, tone = 20e6, 200e3
    t = np.arange(2050) / rate
    with pytest.raises(MeasureError):
        measure.thd_dbc(np.sin(2 * np.pi * tone * t), rate, tone)
    with pytest.raises(MeasureError):
        measure.thd_dbc(np.sin(2 * np.pi * tone * np.arange(200) / 2e6), 2e6, tone)


def test_clock_cycles_and_edges():
    t = np.linspace(0, 10e-6, 100001)
    clock = 1.8 * (np.sin(2 * np.pi * 4e6 * t - np.pi / 2) > 0)
    edges = measure.rising_edges(t, clock, 0.9)
    assert len(edges) == 40
    assert measure.clock_cycles(edges, 1.0e-6, 5.0e-6) == 16
    assert measure.clock_cycles(edges, 0.0, 10e-6) == 40
    with pytest.raises(MeasureError):
        measure.clock_cycles(edges, 5.0e-6, 1.0e-6)


def test_code_from_levels():
    assert measure.code_from_levels([1.8, 0, 0, 0, 0, 0], 0.9) == 32
    assert measure.code_from_levels([0, 0, 0, 0, 0, 1.8], 0.9) == 1
    assert measure.code_from_levels([0, 1.8, 1.8, 1.8, 1.8, 1.8], 0.9) == 31
    with pytest.raises(MeasureError):
        measure.code_from_levels([1.8, 0.85, 0, 0, 0, 0], 0.9)


def test_ac_code_must_equal_the_calibrated_code():
    assert measure.check_ac_code(41, 41) == 41
    with pytest.raises(MeasureError):
        measure.check_ac_code(41, 32)


def test_bad_responses_fail():
    with pytest.raises(MeasureError):
        measure.ripple_edge_hz(FREQ[::-1], chebyshev(1e6)[::-1])
    gain = chebyshev(1e6)
    gain[100] = np.nan
    with pytest.raises(MeasureError):
        measure.ripple_edge_hz(FREQ, gain)
    with pytest.raises(MeasureError):
        measure.ripple_edge_hz(FREQ, np.zeros_like(FREQ))
    with pytest.raises(MeasureError):
        measure.attenuation_db(FREQ[:1000], chebyshev(1e6)[:1000])


def test_tables_missing_or_garbled_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.load_table(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e3 -0.1\n2e3 x\n")
    with pytest.raises(MeasureError):
        measure.load_table(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1e3 -0.1\n2e3\n")
    with pytest.raises(MeasureError):
        measure.load_table(short, 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasureError):
        measure.load_table(empty, 2)
