import importlib.util
import math
import os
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


def synthetic_range(folder, span, code, count, bank_on, bank_slow, harmonic, order, resets=(1e-6,)):
    time = np.arange(0, span.record[1] + 1e-9, 2e-9)
    clock = VDD * ((time - 125e-9) % 250e-9 < 125e-9) * (time > 125e-9)
    reset = np.zeros_like(time)
    for release in resets:
        reset[time > release] = VDD
    reset[(time > resets[0] + 3e-6) & (time < resets[-1])] = 0.0
    first_edge = 125e-9 + 250e-9 * math.ceil((resets[-1] - 125e-9) / 250e-9)
    finish = first_edge + 250e-9 * (count - 1) + 1e-9
    done = VDD * (time > finish)
    bits = [VDD * ((code >> (5 - k)) & 1) * (time > resets[-1]) for k in range(6)]
    held = time > resets[-1] + 12e-6
    banks = [np.where(held, VDD * bank_on, VDD), VDD * (held & bank_slow)]
    write_pairs(folder / span.logic, time, [clock, reset, done, *bits, *banks])

    after = time > span.tone_start
    phase = 2 * np.pi * span.tone_hz * (time - span.tone_start)
    tone = after * (0.2 * np.sin(phase) + harmonic * np.sin(order * phase))
    write_pairs(folder / span.tone, time, [1.0 + tone / 2, 1.0 - tone / 2])
    return time


def synthetic_run(folder, codes=(41, 41), cycles=(95, 95), enable_time=2e-6, parked=(1.1, 0.9), banks=(True, False),
                  slow=(False, True), second_harmonic=0.004):
    spans = (cal_bench.FIRST, cal_bench.SECOND)
    for span, code, count, bank_on, bank_slow, harmonic, order in zip(spans, codes, cycles, banks, slow,
                                                                       (0.002, second_harmonic), (3, 2)):
        time = synthetic_range(folder, span, code, count, bank_on, bank_slow, harmonic, order)
        if span is cal_bench.FIRST:
            settling = np.exp(-np.maximum(time - 1e-6, 0) / (enable_time / 5))
            write_pairs(folder / "enable.txt", time, [parked[0] + 0.05 * settling, parked[1] + 0.05 * settling,
                                                       1.2 - 0.5 * settling, 0.8 - 0.3 * settling])


def test_calibration_figures_of_a_known_run(tmp_path):
    synthetic_run(tmp_path)
    figures = cal_bench.calibrations(tmp_path, VDD)
    assert figures["cal_cycles"] == 95
    assert figures["code"] == 41
    assert figures["recal_code"] == 41
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["thd_2mhz_dbc"] == pytest.approx(-34.0, abs=0.05)
    assert 4 < figures["enable_cycles"] < 16


def test_cycle_count_takes_the_longer_calibration(tmp_path):
    synthetic_run(tmp_path, cycles=(90, 95))
    assert cal_bench.calibrations(tmp_path, VDD)["cal_cycles"] == 95
    synthetic_run(tmp_path, cycles=(95, 90))
    assert cal_bench.calibrations(tmp_path, VDD)["cal_cycles"] == 95


def test_codes_of_both_ranges_are_read(tmp_path):
    synthetic_run(tmp_path, codes=(12, 50))
    figures = cal_bench.calibrations(tmp_path, VDD)
    assert (figures["code"], figures["recal_code"]) == (12, 50)


def test_second_tone_is_read_at_400_khz(tmp_path):
    synthetic_run(tmp_path, second_harmonic=0.0004)
    assert cal_bench.calibrations(tmp_path, VDD)["thd_2mhz_dbc"] == pytest.approx(-54.0, abs=0.05)


@pytest.mark.parametrize("banks", [(True, True), (False, False), (False, True)])
def test_banks_in_the_wrong_state_at_done_fail(tmp_path, banks):
    synthetic_run(tmp_path, banks=banks)
    with pytest.raises(MeasureError, match="bank_on"):
        cal_bench.calibrations(tmp_path, VDD)


@pytest.mark.parametrize("slow", [(False, False), (True, True), (True, False)])
def test_bank_slow_in_the_wrong_state_at_done_fails(tmp_path, slow):
    synthetic_run(tmp_path, slow=slow)
    with pytest.raises(MeasureError, match="bank_slow"):
        cal_bench.calibrations(tmp_path, VDD)


@pytest.mark.parametrize("name", ["logic.txt", "logic_2mhz.txt"])
@pytest.mark.parametrize("column", [19, 21])
def test_a_bank_that_changes_during_the_tone_fails(tmp_path, name, column):
    synthetic_run(tmp_path)
    table = np.loadtxt(tmp_path / name)
    late = table[:, 0] > 31e-6
    table[late, column] = VDD - table[late, column]
    np.savetxt(tmp_path / name, table)
    with pytest.raises(MeasureError, match="from done on"):
        cal_bench.calibrations(tmp_path, VDD)


def test_done_after_the_tone_starts_fails(tmp_path):
    synthetic_run(tmp_path, cycles=(95, 100))
    with pytest.raises(MeasureError, match="after the tone starts"):
        cal_bench.calibrations(tmp_path, VDD)


def test_a_second_reset_release_fails(tmp_path):
    synthetic_run(tmp_path)
    synthetic_range(tmp_path, cal_bench.SECOND, 41, 80, False, True, 0.004, 2, resets=(1e-6, 5e-6))
    with pytest.raises(MeasureError, match="2 reset releases"):
        cal_bench.calibrations(tmp_path, VDD)


@pytest.mark.parametrize("name", ["tone.txt", "tone_2mhz.txt", "logic.txt", "logic_2mhz.txt", "enable.txt"])
def test_missing_waveform_fails(tmp_path, name):
    synthetic_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such file"):
        cal_bench.calibrations(tmp_path, VDD)


def test_a_short_tone_record_fails(tmp_path):
    synthetic_run(tmp_path)
    table = np.loadtxt(tmp_path / "tone_2mhz.txt")
    np.savetxt(tmp_path / "tone_2mhz.txt", table[table[:, 0] < 33e-6])
    with pytest.raises(MeasureError, match="ends before 34 us"):
        cal_bench.calibrations(tmp_path, VDD)


def test_enable_is_judged_against_each_node_own_settled_level(tmp_path):
    synthetic_run(tmp_path, parked=(1.104, 0.903))
    assert 4 < cal_bench.calibrations(tmp_path, VDD)["enable_cycles"] < 8


def test_enable_of_a_node_still_moving_at_the_first_precharge_is_the_whole_wake(tmp_path):
    synthetic_run(tmp_path, enable_time=30e-6)
    assert cal_bench.calibrations(tmp_path, VDD)["enable_cycles"] > 20


def test_slower_enable_reads_more_cycles(tmp_path):
    synthetic_run(tmp_path, enable_time=1e-6)
    fast = cal_bench.calibrations(tmp_path, VDD)["enable_cycles"]
    synthetic_run(tmp_path, enable_time=3e-6)
    slow = cal_bench.calibrations(tmp_path, VDD)["enable_cycles"]
    assert slow == pytest.approx(3 * fast, rel=0.1)


def test_missing_logic_image_stops_the_bench_and_names_make_rtl(tmp_path, monkeypatch):
    from achora import decks
    monkeypatch.setattr(decks, "LOGIC_IMAGE", decks.ROOT / "build/rtl/absent.vvp")
    with pytest.raises(SystemExit, match=r"absent\.vvp is missing; run make rtl"):
        decks.require_logic_image("idle")


def fake_ac(edges):
    """Stands in for ngspice on cal_ac.sp: bits at the deck's code and a response whose edge follows the folder."""
    def simulate_together(bench, runs):
        for name, body, folder, parameters in runs:
            code = int(parameters.split("=")[1])
            levels = [VDD * ((code >> (5 - k)) & 1) for k in range(6)]
            np.savetxt(folder / "bits.txt", [[value for level in levels for value in (0.0, level)]])
            freq = np.logspace(3, 7.3, 801)
            for file_name, nominal in (("ac.txt", 1e6), ("ac_2mhz.txt", 2e6)):
                edge = nominal * edges[folder.name]
                np.savetxt(folder / file_name, np.column_stack([freq, -10 * np.log10(1 + (freq / edge) ** 12)]))
    return simulate_together


@pytest.mark.parametrize("codes", [(30, 30), (30, 34)])
def test_second_range_is_read_at_its_own_code(tmp_path, monkeypatch, codes):
    monkeypatch.setattr(cal_bench, "simulate_together", fake_ac({tmp_path.name: 1.0, "second_range": 1.2}))
    figures = cal_bench.filter_ac(tmp_path, codes, VDD)
    assert (figures["ac_code"], figures["ac_recal_code"]) == codes
    ratio = (1 + figures["edge_2mhz_error_pct"] / 100) / (1 + figures["edge_error_pct"] / 100)
    assert ratio == pytest.approx(1.2 if codes[0] != codes[1] else 1.0, rel=1e-3)
    assert (tmp_path / "second_range").is_dir() == (codes[0] != codes[1])


FAKE_NGSPICE = """#!/bin/sh
# stands in for ngspice: marks its start, then waits for the other run to start too
deck="$2"
touch "$deck.started"
for step in $(seq 100); do
  [ "$(ls "$(dirname "$deck")"/*.started | wc -l)" -ge 2 ] && break
  sleep 0.1
done
[ "$(ls "$(dirname "$deck")"/*.started | wc -l)" -ge 2 ] || { echo "alone"; exit 3; }
grep -q fail "$deck" && { echo "failed here"; exit 1; }
echo "ran $(head -n 1 "$deck")"
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    (tmp_path / "run").mkdir()
    return tmp_path / "run"


def test_decks_run_together_and_print_both_logs(fake_ngspice, capsys):
    from achora import decks
    decks.simulate_together("cal", [("first", "first title\n.end\n", fake_ngspice, ""),
                                    ("second", "second title\n.end\n", fake_ngspice, ".param code=3\n")])
    printed = capsys.readouterr().out
    assert "ran first title" in printed and "ran second title" in printed
    assert ".param code=3" in (fake_ngspice / "second.sp").read_text()


def test_a_failed_deck_stops_the_bench_after_both_end(fake_ngspice, capsys):
    from achora import decks
    with pytest.raises(SystemExit, match=r"cal: ngspice failed on second\.sp \(exit 1\)"):
        decks.simulate_together("cal", [("first", "first title\n.end\n", fake_ngspice, ""),
                                        ("second", "second title fail\n.end\n", fake_ngspice, "")])
    printed = capsys.readouterr().out
    assert "ran first title" in printed and "failed here" in printed
