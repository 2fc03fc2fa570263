import numpy as np
import pytest

from achora import measure
from achora.post import filter_figures, main, startup_figures


def startup_table(settle_time, ringing_tau, step_time=30e-6):
    time = np.linspace(0, step_time + 15e-6, int(round((step_time + 15e-6) / 5e-9)) + 1)
    ramp = np.where(time < settle_time, 1.0 - (time / settle_time), 0.0)
    vtune = 0.15 * (1 - ramp)
    step = time >= step_time
    after = np.maximum(time - step_time, 0.0)
    if ringing_tau:
        decay = np.exp(-after / ringing_tau) * np.cos(2 * np.pi * after / 1e-6)
    else:
        decay = np.exp(-after / 0.5e-6)
    response = np.where(step, 0.05 * (1 - decay), 0.0)
    common = 1.0 * (1 - ramp) + response
    columns = [vtune, common, common, common, common, common, common]
    table = np.zeros((len(time), 14))
    for k, column in enumerate(columns):
        table[:, 2 * k] = time
        table[:, 2 * k + 1] = column
    return table


def test_settling_time_is_found():
    for settle in (5e-6, 12e-6):
        figures = startup_figures(startup_table(settle, 0.0))
        assert figures["settle_us"] == pytest.approx(1e6 * settle, abs=0.05)


def test_common_mode_overshoot_grows_with_ringing():
    calm = startup_figures(startup_table(5e-6, 0.0))["cm_overshoot_pct"]
    ringing = startup_figures(startup_table(5e-6, 1e-6))["cm_overshoot_pct"]
    assert calm < 0.1
    assert ringing == pytest.approx(100 * np.exp(-0.5), abs=1.0)
    assert startup_figures(startup_table(5e-6, 0.0))["cm_peak_mv"] == pytest.approx(50.0, abs=0.5)


def test_slow_ramp_counts_from_its_end():
    table = startup_table(108e-6, 1e-6, step_time=130e-6)
    figures = startup_figures(table, step_time=130e-6, ramp_time=100e-6)
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.2)
    assert figures["cm_overshoot_pct"] == pytest.approx(100 * np.exp(-0.5), abs=1.0)
    assert startup_figures(table, step_time=130e-6)["settle_us"] == pytest.approx(108.0, abs=0.2)


def test_step_time_from_the_command_line(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "startup.txt", startup_table(108e-6, 0.0, step_time=130e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["startup", "startup.txt", "--step-us", "130", "--ramp-us", "100"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(8.0, abs=0.2)
    with pytest.raises(SystemExit):
        main(["startup", "startup.txt"])


def test_ramp_past_the_step_fails():
    with pytest.raises(measure.MeasureError):
        startup_figures(startup_table(108e-6, 0.0, step_time=130e-6), step_time=130e-6, ramp_time=140e-6)


def test_unsettled_record_fails():
    with pytest.raises(measure.MeasureError):
        startup_figures(startup_table(40e-6, 0.0))


def test_filter_figures_of_a_flat_response_fail():
    freq = np.logspace(3, 7, 100)
    with pytest.raises(measure.MeasureError):
        filter_figures(np.column_stack([freq, np.zeros_like(freq)]))
