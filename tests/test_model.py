import json
import math

import numpy as np
import pytest
from scipy import signal

from achora import measure, model
from achora.model import ParameterError

GM = 36e-6
FREQ = np.logspace(3, math.log10(3e6), 601)
EDGE_FREQ = np.logspace(3, 7, 2001)


def edge(ladder):
    return model.ripple_edge_hz(EDGE_FREQ, ladder.response(EDGE_FREQ))


def parameters(gm_per_volt=240e-6, levels=None):
    vtune = np.linspace(0.08, 0.30, 12)
    levels = 0.29 * 1.02 ** (np.arange(64) - 63) if levels is None else levels
    noise_freq = np.logspace(3, 7, 41)
    zeros = [0.0] * len(vtune)
    return {
        "cell": {"vtune_v": vtune.tolist(), "gm_s": (gm_per_volt * vtune).tolist(), "forward_c_f": zeros,
                 "input_g_s": zeros, "input_c_f": zeros, "reverse_g_s": zeros, "reverse_c_f": zeros,
                 "output_g_s": zeros, "output_c_f": zeros},
        "tune_levels_v": list(levels),
        "ladder": {"node_c_f": list(model.prototype_capacitance(GM)), "units": [18, 11, 16], "source_g_s": 1e3},
        "master": {"period_s": 250e-9, "step_v": 0.2, "plate_c_f": math.sqrt(1.02) * GM * 250e-9 / 2, "cell_side_c_f": 1e-18,
                   "units": 21, "residue_v": 0.0, "code_ratio": 1.02},
        "mismatch": {"gm_sigma": 0.004, "unit_c_sigma": 0.0005, "comparator_offset_sigma_v": 0.4e-3,
                     "tune_offset_sigma_v": 1e-3},
        "noise": {"vtune_v": 0.15, "frequency_hz": noise_freq.tolist(), "cell_current_a": [1e-12] * 41,
                  "tune_line_v": [1e-7] * 41},
    }


def test_ideal_ladder_is_the_chebyshev_prototype():
    _, reference = signal.freqs(*signal.cheby1(3, 0.5, 2 * np.pi * 1e6, analog=True), worN=2 * np.pi * FREQ)
    ladder = model.ideal_ladder(GM).response(FREQ)
    assert np.max(np.abs(20 * np.log10(np.abs(ladder)) - 20 * np.log10(np.abs(reference)))) < 0.01
    assert edge(model.ideal_ladder(GM)) == pytest.approx(1e6, rel=2e-3)


def test_edge_follows_gm_and_capacitance():
    capacitance = model.prototype_capacitance(GM)
    base = edge(model.ideal_ladder(GM, capacitance))
    assert edge(model.ideal_ladder(2 * GM, capacitance)) / base == pytest.approx(2.0, rel=2e-3)
    assert edge(model.ideal_ladder(GM, [2 * c for c in capacitance])) / base == pytest.approx(0.5, rel=2e-3)


def test_output_conductance_and_input_capacitance_lower_the_edge():
    capacitance = model.prototype_capacitance(GM)
    lossy = model.Ladder({name: model.Cell(GM, output_g=GM / 200) for name in model.CELL_NAMES}, capacitance)
    loaded = model.Ladder({name: model.Cell(GM, input_c=0.1e-12) for name in model.CELL_NAMES}, capacitance)
    assert edge(lossy) < 1e6 and edge(loaded) < 0.97e6


def test_effective_capacitance_and_threshold():
    assert model.effective_capacitance(4.5e-12, 0.0) == pytest.approx(4.5e-12)
    assert model.effective_capacitance(4.5e-12, 0.1e-12) < 4.5e-12
    threshold = model.threshold_gm(4.5e-12, 250e-9, 0.2)
    assert threshold == pytest.approx(36e-6)
    assert model.threshold_gm(4.5e-12, 250e-9, 0.2, comparator_offset_v=2e-3) == pytest.approx(1.01 * threshold)
    assert model.threshold_gm(4.5e-12, 250e-9, 0.2, residue_v=2e-3) == pytest.approx(0.99 * threshold)


def test_sar_code_is_the_last_code_below_the_threshold():
    gm = 20e-6 * 1.02 ** np.arange(64)
    for code in (0, 1, 30, 41, 62):
        assert model.sar_code(gm, gm[code] * 1.01) == code
    assert model.sar_code(gm, gm[0] * 0.5) == 0
    assert model.sar_code(gm, gm[63] * 2) == 63


def test_calibration_rounds_to_the_nearest_code(tmp_path):
    filter_model = model.FilterModel(parameters())
    code = filter_model.code()
    gm = filter_model.gm(filter_model.tune_levels[code])
    assert abs(math.log(gm / GM)) <= math.log(1.02) / 2 + 1e-6


def test_fewer_master_units_lower_the_code():
    table = parameters()
    nominal = model.FilterModel(table).code()
    table["master"]["plate_c_f"] *= 20 / 21
    assert model.FilterModel(table).code() in (nominal - 3, nominal - 2)


def test_noise_scales_with_the_cells_current():
    ladder = model.ideal_ladder(GM)
    freq = np.logspace(3, 7, 41)
    once = model.output_noise_density(ladder, freq, np.full(41, 1e-12))
    twice = model.output_noise_density(ladder, freq, np.full(41, 2e-12))
    assert np.allclose(twice, 2 * once)
    # at low frequency each node is a 1/(Gm/2) termination: the eight currents reach the output
    # through impedances near 2/Gm
    assert 2 / GM * 1e-12 < once[0] < 8 / GM * 1e-12
    rms = model.integrated_rms(freq, np.full(41, 100e-9))
    assert rms == pytest.approx(100e-9 * math.sqrt(990e3), rel=1e-3)


def test_monte_carlo_spreads_the_code(tmp_path):
    filter_model = model.FilterModel(parameters())
    codes, edges = filter_model.monte_carlo(FREQ, 50, seed=3)
    assert len(set(codes)) > 1
    assert 0 < np.std(edges) < 3


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError, match="no parameter file"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"cell": {"vtune_v": [0.1, 0.2')
    with pytest.raises(ParameterError, match="not a parameter file"):
        model.load_parameters(path)


@pytest.mark.parametrize("damage", ["missing", "nan", "short", "text"])
def test_damaged_parameter_fails(tmp_path, damage):
    table = parameters()
    if damage == "missing":
        del table["master"]["plate_c_f"]
    elif damage == "nan":
        table["cell"]["gm_s"][3] = float("nan")
    elif damage == "short":
        table["tune_levels_v"] = table["tune_levels_v"][:40]
    else:
        table["mismatch"]["gm_sigma"] = "small"
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        model.load_parameters(path)


def test_good_parameter_file_loads(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    filter_model = model.load_parameters(path)
    assert measure.edge_error_pct(filter_model.edge_hz(filter_model.tune_levels[filter_model.code()], EDGE_FREQ)) \
        == pytest.approx(0, abs=1.2)
