import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from achora.measure import MeasureError

spec = importlib.util.spec_from_file_location("cal_bench", Path(__file__).resolve().parent.parent / "benches" / "cal.py")
cal_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cal_bench)

VDD = 1.8


def write_pairs(path, time, columns):
    table = np.zeros((len(time), 2 * len(columns)))
    for k, column in enumerate(columns):
        table[:, 2 * k] = time
        table[:, 2 * k + 1] = column
    np.savetxt(path, table)


def synthetic_run(folder, codes=(41, 41), cycles=(95, 95), enable_time=2e-6, parked=(1.1, 0.9), banks=(True, False),
                  second_harmonic=0.004):
    time = np.arange(0, 70.001e-6, 2e-9)
    clock = VDD * ((time - 125e-9) % 250e-9 < 125e-9) * (time > 125e-9)
    releases = (1e-6, 36.5e-6)
    reset = VDD * (((time > releases[0]) & (time < 35.5e-6)) | (time > releases[1]))
    done = np.zeros_like(time)
    bank_on = np.full_like(time, VDD)
    bits = [np.zeros_like(time) for _ in range(6)]
    for release, count, code, end, bank in zip(releases, cycles, codes, (35.5e-6, 70e-6), banks):
        first_edge = 125e-9 + 250e-9 * math.ceil((release - 125e-9) / 250e-9)
        finish = first_edge + 250e-9 * (count - 1) + 1e-9
        done[(time > finish) & (time < end)] = VDD
        bank_on[(time > release + 12e-6) & (time < end)] = VDD if bank else 0.0
        for k in range(6):
            bits[k][(time > release) & (time < end)] = VDD * ((code >> (5 - k)) & 1)
    write_pairs(folder / "logic.txt", time, [clock, reset, done, *bits, bank_on])

    settling = np.exp(-np.maximum(time - 1e-6, 0) / (enable_time / 5))
    write_pairs(folder / "enable.txt", time, [parked[0] + 0.05 * settling, parked[1] + 0.05 * settling,
                                               1.2 - 0.5 * settling, 0.8 - 0.3 * settling])

    first = (time > 25e-6) & (time < 35e-6)
    second = time > 61e-6
    tone = first * (0.2 * np.sin(2 * np.pi * 200e3 * (time - 25e-6)) + 0.002 * np.sin(2 * np.pi * 600e3 * (time - 25e-6)))
    tone += second * (0.2 * np.sin(2 * np.pi * 400e3 * (time - 61e-6))
                      + second_harmonic * np.sin(2 * np.pi * 800e3 * (time - 61e-6)))
    write_pairs(folder / "tone.txt", time, [1.0 + tone / 2, 1.0 - tone / 2])


def test_calibration_figures_of_a_known_run(tmp_path):
    synthetic_run(tmp_path)
    figures = cal_bench.calibration(tmp_path, VDD)
    assert figures["cal_cycles"] == 95
    assert figures["code"] == 41
    assert figures["recal_code"] == 41
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["thd_2mhz_dbc"] == pytest.approx(-34.0, abs=0.05)
    assert 4 < figures["enable_cycles"] < 16


def test_cycle_count_takes_the_longer_calibration(tmp_path):
    synthetic_run(tmp_path, cycles=(90, 95))
    assert cal_bench.calibration(tmp_path, VDD)["cal_cycles"] == 95
    synthetic_run(tmp_path, cycles=(95, 90))
    assert cal_bench.calibration(tmp_path, VDD)["cal_cycles"] == 95


def test_codes_of_both_calibrations_are_read(tmp_path):
    synthetic_run(tmp_path, codes=(12, 50))
    figures = cal_bench.calibration(tmp_path, VDD)
    assert (figures["code"], figures["recal_code"]) == (12, 50)


def test_second_tone_is_read_at_400_khz(tmp_path):
    synthetic_run(tmp_path, second_harmonic=0.0004)
    assert cal_bench.calibration(tmp_path, VDD)["thd_2mhz_dbc"] == pytest.approx(-54.0, abs=0.05)


@pytest.mark.parametrize("banks", [(True, True), (False, False), (False, True)])
def test_banks_in_the_wrong_state_at_done_fail(tmp_path, banks):
    synthetic_run(tmp_path, banks=banks)
    with pytest.raises(MeasureError, match="banks"):
        cal_bench.calibration(tmp_path, VDD)


def test_missing_waveform_fails(tmp_path):
    synthetic_run(tmp_path)
    (tmp_path / "tone.txt").unlink()
    with pytest.raises(MeasureError):
        cal_bench.calibration(tmp_path, VDD)


def test_enable_is_judged_against_each_node_own_settled_level(tmp_path):
    synthetic_run(tmp_path, parked=(1.104, 0.903))
    assert 4 < cal_bench.calibration(tmp_path, VDD)["enable_cycles"] < 8


def test_enable_of_a_node_still_moving_at_the_first_precharge_is_the_whole_wake(tmp_path):
    synthetic_run(tmp_path, enable_time=30e-6)
    assert cal_bench.calibration(tmp_path, VDD)["enable_cycles"] > 20


def test_slower_enable_reads_more_cycles(tmp_path):
    synthetic_run(tmp_path, enable_time=1e-6)
    fast = cal_bench.calibration(tmp_path, VDD)["enable_cycles"]
    synthetic_run(tmp_path, enable_time=3e-6)
    slow = cal_bench.calibration(tmp_path, VDD)["enable_cycles"]
    assert slow == pytest.approx(3 * fast, rel=0.1)


def test_missing_logic_image_stops_the_bench_and_names_make_rtl(tmp_path, monkeypatch):
    from achora import decks
    monkeypatch.setattr(decks, "LOGIC_IMAGE", decks.ROOT / "build/rtl/absent.vvp")
    with pytest.raises(SystemExit, match=r"absent\.vvp is missing; run make rtl"):
        decks.require_logic_image("idle")
