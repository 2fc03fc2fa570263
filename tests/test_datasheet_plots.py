import importlib.util
from pathlib import Path

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location(
    "datasheet_plots", Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
THD = {"tt": -70.0, "ss_cold": -61.0, "ss_hot": -52.0, "ff_cold": -69.0, "ff_hot": -75.0}


def tone(third_dbc):
    time = np.arange(0, 45e-6, 5e-9)
    phase = 2 * np.pi * 200e3 * time
    differential = 0.4 * np.sin(phase) + 0.4 * 10 ** (third_dbc / 20) * np.sin(3 * phase)
    return np.column_stack([time, 1 + differential / 2, time, 1 - differential / 2])


def synthetic_run(folder):
    freq = np.logspace(3, 7, 401)
    gain = -10 * np.log10(1 + (freq / 1.02e6) ** 12)
    for corner in CORNERS:
        cal = folder / "spec/cal" / corner
        cal.mkdir(parents=True)
        np.savetxt(cal / "ac.txt", np.column_stack([freq, gain]))
        np.savetxt(cal / "ac_2mhz.txt", np.column_stack([2 * freq, gain]))
        np.savetxt(cal / "tone.txt", tone(THD[corner]))
        (cal / "command.log").write_text(
            f"note: simulator output\ncal_cycles = 95\ncode = 30\nrecal_code = 30\nthd_dbc = {THD[corner]}\n"
            "edge_error_pct = 1.2\nedge_2mhz_error_pct = 1.2\n")
    return folder


@pytest.fixture
def run(tmp_path):
    return synthetic_run(tmp_path / "run")


def test_every_plot_but_noise_is_written(run, tmp_path):
    plots.main([str(run), "--only", "response", "response_2mhz", "code", "thd", "--out", str(tmp_path / "doc")])
    for name in ("response", "response_2mhz", "code", "thd"):
        assert (tmp_path / "doc" / f"datasheet_{name}.png").stat().st_size > 5000


def test_worst_thd_is_the_highest_in_either_order():
    assert plots.worst_thd_corner({"a": -60.0, "b": -52.0}) == "b"
    assert plots.worst_thd_corner({"b": -52.0, "a": -60.0}) == "b"


def test_missing_noise_density_fails_and_names_the_file(run, tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        plots.main([str(run), "--only", "noise", "--out", str(tmp_path / "doc")])
    assert "noise" in str(stop.value.code)
    assert "noise_density.txt: no such file" in capsys.readouterr().err
    assert not (tmp_path / "doc" / "datasheet_noise.png").exists()


def test_noise_density_is_plotted_from_two_columns(run, tmp_path):
    freq = np.logspace(3, 7, 81)
    for corner in CORNERS:
        (run / "spec/model" / corner).mkdir(parents=True)
        np.savetxt(run / "spec/model" / corner / "noise_density.txt", np.column_stack([freq, 1e-7 + 0 * freq]))
    plots.main([str(run), "--only", "noise", "--out", str(tmp_path / "doc")])
    assert (tmp_path / "doc" / "datasheet_noise.png").is_file()


@pytest.mark.parametrize("damage", ["missing", "garbled", "short"])
def test_a_damaged_response_fails(run, tmp_path, damage):
    path = run / "spec/cal/ss_hot/ac.txt"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("e+03", "e+O3", 1))
    else:
        path.write_text(path.read_text().splitlines()[0] + "\n")
    with pytest.raises(SystemExit):
        plots.main([str(run), "--only", "response", "--out", str(tmp_path / "doc")])
    assert not (tmp_path / "doc" / "datasheet_response.png").exists()


def test_a_missing_code_fails(run, tmp_path):
    log = run / "spec/cal/ff_cold/command.log"
    log.write_text(log.read_text().replace("code = 30\n", ""))
    with pytest.raises(SystemExit):
        plots.main([str(run), "--only", "code", "--out", str(tmp_path / "doc")])


def test_second_range_reads_its_own_folder_when_the_codes_differ(run, tmp_path):
    second = run / "spec/cal/ff_hot/second_range"
    second.mkdir()
    (second / "ac_2mhz.txt").write_text("garbled\n")
    with pytest.raises(SystemExit, match="response_2mhz"):
        plots.main([str(run), "--only", "response_2mhz", "--out", str(tmp_path / "doc")])
