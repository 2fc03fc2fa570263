import numpy as np
import pytest

from achora import measure
from achora.post import (filter_figures, main, plate_discharge, range_change_figures, range_change_mv,
                         startup_figures, two_range_figures)


def startup_table(settle_time, ringing_tau, step_time=30e-6, end_time=None, change_time=None, change_mv=0.0):
    if end_time is None:
        end_time = step_time + 15e-6
    time = np.linspace(0, end_time, int(round(end_time / 5e-9)) + 1)
    ramp = np.where(time < settle_time, 1.0 - (time / settle_time), 0.0)
    vtune = 0.15 * (1 - ramp)
    step = time >= step_time
    after = np.maximum(time - step_time, 0.0)
    if ringing_tau:
        decay = np.exp(-after / ringing_tau) * np.cos(2 * np.pi * after / 1e-6)
    else:
        decay = np.exp(-after / 0.5e-6)
    response = np.where(step, 0.05 * (1 - decay), 0.0)
    # a range change moves every node's common mode by change_mv at its peak, 0.2 us after the change
    if change_time is None:
        change = np.zeros_like(time)
    else:
        since = np.maximum(time - change_time, 0.0) / 0.2e-6
        change = 1e-3 * change_mv * since * np.exp(1 - since)
    common = 1.0 * (1 - ramp) + response + change
    output = 1.0 * (1 - ramp) + change
    columns = [vtune, output, output, common, common, common, common]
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


def second_range_table(settle_time, ringing_tau, change_mv):
    return startup_table(settle_time, ringing_tau, step_time=22e-6, end_time=30e-6, change_time=26e-6,
                         change_mv=change_mv)


def test_range_change_excursion_is_found_with_its_sign():
    for change_mv in (-35.0, 20.0):
        table = second_range_table(5e-6, 0.0, change_mv)
        assert range_change_mv(table, 26e-6) == pytest.approx(change_mv, abs=0.5)
    # the power-up's excursion lies before the window and the output's own offset counts against vcm
    assert range_change_mv(second_range_table(5e-6, 0.0, 0.0), 26e-6) == pytest.approx(0.0, abs=1e-6)
    assert range_change_mv(second_range_table(5e-6, 0.0, 0.0), 26e-6, vcm=0.99) == pytest.approx(10.0, abs=1e-6)


def test_range_change_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        range_change_mv(second_range_table(5e-6, 0.0, -35.0), 40e-6)


def test_two_ranges_report_the_worse_in_either_order():
    slow_calm = startup_table(8e-6, 0.0)
    fast_ringing = second_range_table(5e-6, 1e-6, -35.0)
    figures = two_range_figures(slow_calm, fast_ringing, 30e-6, 22e-6, 26e-6)
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.05)
    assert figures["settle_1mhz_us"] == pytest.approx(8.0, abs=0.05)
    assert figures["settle_2mhz_us"] == pytest.approx(5.0, abs=0.05)
    # read up to the change, 3.9 us after the step, where the ringing is still 1.6 % of the step
    assert figures["cm_overshoot_pct"] == pytest.approx(100 * np.exp(-0.5), abs=4.0)
    assert figures["cm_overshoot_1mhz_pct"] < 0.1
    assert figures["range_change_cm_mv"] == pytest.approx(-35.0, abs=0.5)

    fast_ringing = startup_table(5e-6, 1e-6)
    slow_calm = second_range_table(8e-6, 0.0, 20.0)
    figures = two_range_figures(fast_ringing, slow_calm, 30e-6, 22e-6, 26e-6)
    assert figures["settle_us"] == pytest.approx(8.0, abs=0.05)
    assert figures["settle_2mhz_us"] == pytest.approx(8.0, abs=0.05)
    assert figures["cm_overshoot_pct"] == pytest.approx(100 * np.exp(-0.5), abs=1.0)
    assert figures["cm_overshoot_2mhz_pct"] < 0.1
    assert figures["range_change_cm_mv"] == pytest.approx(20.0, abs=0.5)


def test_second_step_is_read_up_to_the_change():
    # a change larger than the step must not be taken for the step's response
    figures = two_range_figures(startup_table(5e-6, 0.0), second_range_table(5e-6, 0.0, -80.0), 30e-6, 22e-6, 26e-6)
    assert figures["cm_peak_2mhz_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["cm_overshoot_2mhz_pct"] < 0.1
    assert figures["range_change_cm_mv"] == pytest.approx(-80.0, abs=0.5)
    with pytest.raises(measure.MeasureError):
        two_range_figures(startup_table(5e-6, 0.0), second_range_table(5e-6, 0.0, -80.0), 30e-6, 26e-6, 22e-6)


def test_second_range_from_the_command_line(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "startup.txt", startup_table(5e-6, 0.0))
    np.savetxt(tmp_path / "startup_2mhz.txt", second_range_table(6e-6, 0.0, -35.0))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    arguments = ["startup", "startup.txt", "--second", "startup_2mhz.txt", "--second-step-us", "22", "--change-us", "26"]
    main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_us"]) == pytest.approx(6.0, abs=0.05)
    assert float(printed["range_change_cm_mv"]) == pytest.approx(-35.0, abs=0.5)

    # the second record's times go together, and a garbled or missing record fails
    with pytest.raises(SystemExit):
        main(arguments[:4])
    lines = (tmp_path / "startup_2mhz.txt").read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " x", 1)
    (tmp_path / "startup_2mhz.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(SystemExit):
        main(arguments)
    (tmp_path / "startup_2mhz.txt").unlink()
    with pytest.raises(SystemExit):
        main(arguments)


def plate_table(change_time, start_mv, tau, period=2.5e-6, end_time=60e-6):
    """A gate ramp and a plate that rides a tone and decays with time constant tau after the change."""
    time = np.linspace(0, end_time, int(round(end_time / 10e-9)) + 1)
    gate = np.where(time > change_time, 0.02e6 * (time - change_time), 0.0)
    level = 1e-3 * start_mv * np.exp(-np.maximum(time - change_time, 0.0) / tau)
    plate = level + 0.09 * np.sin(2 * np.pi * time / period)
    table = np.zeros((len(time), 4))
    table[:, 0] = table[:, 2] = time
    table[:, 1], table[:, 3] = gate, plate
    return table


def test_plate_discharge_reads_the_mean_over_each_period():
    # from 90 % to 10 % of an exponential takes tau ln 9
    figures = plate_discharge(plate_table(6e-6, 45.0, 8e-6), 6e-6, 2.5e-6)
    assert figures["plate_start_mv"] == pytest.approx(45.0, abs=0.5)
    assert figures["discharge_us"] == pytest.approx(8.0 * np.log(9), abs=0.6)
    assert figures["discharge_delay_us"] == pytest.approx(8.0 * np.log(1 / 0.9), abs=0.6)


def test_plate_that_never_discharges_or_holds_nothing_fails():
    with pytest.raises(measure.MeasureError):
        plate_discharge(plate_table(6e-6, 45.0, 1.0), 6e-6, 2.5e-6)
    with pytest.raises(measure.MeasureError):
        plate_discharge(plate_table(6e-6, 1.0, 8e-6), 6e-6, 2.5e-6)


def test_range_change_figures_read_the_plate_at_the_end():
    plate = plate_table(5e-6, 45.0, 8e-6)
    time = plate[:, 0]
    table = np.zeros((len(time), 12))
    for k in range(6):
        table[:, 2 * k] = time
    table[:, 1] = plate[:, 1]
    table[:, 3] = table[:, 5] = 1.0 + 0.01 * (time > 5e-6)
    table[:, 11] = plate[:, 3]
    figures = range_change_figures(table, 5e-6, 2.5e-6)
    assert figures["cm_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["plate_end_mv"] == pytest.approx(45.0 * np.exp(-(60 - 5 - 1.25) / 8), abs=0.05)
