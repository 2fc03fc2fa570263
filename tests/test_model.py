import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from achora import measure, model
from achora.model import ParameterError

BENCH = Path(__file__).resolve().parent.parent / "benches" / "model.py"
spec = importlib.util.spec_from_file_location("model_bench", BENCH)
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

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
    table = {
        "cell": {"vtune_v": vtune.tolist(), "gm_s": (gm_per_volt * vtune).tolist(), "forward_c_f": zeros,
                 "input_g_s": zeros, "input_c_f": zeros, "reverse_g_s": zeros, "reverse_c_f": zeros,
                 "output_g_s": zeros, "output_c_f": zeros},
        "tune_levels_v": list(levels),
        "ladder": {"node_c_f": list(model.prototype_capacitance(GM)), "units": [18, 11, 16],
                   "grounded_units": [0, 0, 0], "bank_units": [0, 0, 0], "source_g_s": 1e3,
                   "bank": {"on_c_f": 0.2e-12, "on_r_ohm": 500.0, "off_c_f": 3e-15}},
        "master": {"period_s": 250e-9, "step_v": 0.2, "plate_c_f": math.sqrt(1.02) * GM * 250e-9 / 2, "cell_side_c_f": 1e-18,
                   "units": 21, "residue_v": 0.0, "code_ratio": 1.02,
                   "crossing_vtune_v": math.sqrt(1.02) * GM / gm_per_volt},
        "mismatch": {"gm_sigma": 0.004, "unit_c_sigma": 0.0005, "comparator_offset_sigma_v": 0.4e-3,
                     "tune_offset_sigma_v": 1e-3, "trial_sigma": 0.004, "forward_c_sigma_f": 0.0, "forward_c_rise_sigma_f": 0.0,
                     "output_g_sigma_s": 0.0},
        "noise": {"vtune_v": 0.15, "frequency_hz": noise_freq.tolist(), "cell_current_a": [1e-12] * 41,
                  "tune_line_v": [1e-7] * 41},
    }
    table["cell"]["at_2mhz"] = {field: list(table["cell"][field]) for field in model.CELL_FIELDS}
    # every capacitor of the ladder and the master is MIM, and the cells hold none
    table["mim"] = {"far_factors": {"low": {"ladder": 0.8, "master": 0.8, "cell": 0.8}},
                    "cell": {field: zeros for field in model.CELL_FIELDS},
                    "cell_at_2mhz": {field: zeros for field in model.CELL_FIELDS},
                    "node_c_f": list(table["ladder"]["node_c_f"]),
                    "bank": {"on_c_f": 0.2e-12, "off_c_f": 0.0},
                    "master": {"plate_c_f": table["master"]["plate_c_f"], "cell_side_c_f": 0.0}}
    table["far"] = {"low": far_terms(table, 0.8)}
    return table


def far_terms(table, factor):
    """Terms at a far end where only the MIM moves by factor, as the split carries them: the ladder and C_m are
    all MIM, and the threshold's vtune moves with C_m because Gm is linear in vtune."""
    ladder, master = table["ladder"], table["master"]
    return {"cell": json.loads(json.dumps(table["cell"])), "tune_levels_v": list(table["tune_levels_v"]),
            "ladder": {"node_c_f": [factor * c for c in ladder["node_c_f"]],
                       "bank": ladder["bank"] | {"on_c_f": factor * ladder["bank"]["on_c_f"]}},
            "master": {"plate_c_f": factor * master["plate_c_f"], "cell_side_c_f": master["cell_side_c_f"],
                       "residue_v": master["residue_v"], "crossing_vtune_v": factor * master["crossing_vtune_v"]}}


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
    table["master"]["crossing_vtune_v"] *= 20 / 21
    assert model.FilterModel(table).code() in (nominal - 3, nominal - 2)


def test_analytic_threshold_meets_the_crossing():
    filter_model = model.FilterModel(parameters())
    assert filter_model.analytic_threshold() == pytest.approx(filter_model.threshold(), rel=1e-3)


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


def second_range_table(bank_on_c=0.2e-12, bank_off_c=1e-21):
    """A ladder whose banks hold half of each node in the first range, with ideal cells."""
    table = parameters()
    unit = 0.2e-12
    half = [c / 2 for c in model.prototype_capacitance(GM)]
    table["ladder"]["node_c_f"] = half
    table["mim"]["node_c_f"] = half
    table["mim"]["bank"]["on_c_f"] = bank_on_c
    table["ladder"]["bank_units"] = [2 * c / unit for c in half]
    table["ladder"]["bank"] = {"on_c_f": bank_on_c, "on_r_ohm": 1e-3, "off_c_f": bank_off_c}
    return table


def test_banks_switched_out_double_the_edge():
    filter_model = model.FilterModel(second_range_table())
    vtune = filter_model.tune_levels[filter_model.code()]
    first = filter_model.edge_hz(vtune, EDGE_FREQ)
    second = filter_model.edge_hz(vtune, EDGE_FREQ, second_range=True)
    assert second / first == pytest.approx(2.0, rel=2e-3)
    assert filter_model.edge_error_pct(second, second_range=True) == pytest.approx(
        filter_model.edge_error_pct(first), abs=0.3)


def test_off_residual_lowers_the_second_edge():
    table = second_range_table(bank_off_c=0.02e-12)
    filter_model = model.FilterModel(table)
    vtune = filter_model.tune_levels[filter_model.code()]
    first = filter_model.edge_hz(vtune, EDGE_FREQ)
    second = filter_model.edge_hz(vtune, EDGE_FREQ, second_range=True)
    # the off units keep a tenth of their capacitance, 10 % more on every node
    assert second / first == pytest.approx(2.0 / 1.1, rel=5e-3)


def test_bank_branch_is_a_series_rc():
    ladder = model.Ladder({name: model.Cell(GM) for name in model.CELL_NAMES}, (0.0, 0.0, 0.0),
                          banks=((1e-12, 1e3),) * 3)
    omega = 2 * np.pi * 1e6
    expected = 1j * omega * 1e-12 / (1 + 1j * omega * 1e3 * 1e-12)
    matrix = ladder.node_admittance(1e6)
    plain = model.Ladder(ladder.cells, (0.0, 0.0, 0.0)).node_admittance(1e6)
    assert matrix[1, 1] - plain[1, 1] == pytest.approx(expected)


def test_cell_terms_rise_with_frequency():
    cell = model.Cell(GM, forward_c=-4e-15, output_g=2e-9, rise=(0.02 * GM, -6e-15, 0, 0, 0, 0, -4e-8, 0))
    _, _, y21_1, y22_1 = cell.admittances(2 * np.pi * 1e6)
    _, _, y21_2, y22_2 = cell.admittances(2 * np.pi * 2e6)
    assert y21_1.imag / (2 * np.pi * 1e6) == pytest.approx(-4e-15)
    assert y21_2.imag / (2 * np.pi * 2e6) == pytest.approx(-10e-15)
    assert 2 * y21_2.real == pytest.approx(1.02 * GM)
    assert 2 * y21_1.real == pytest.approx(1.005 * GM)
    assert y22_2.real == pytest.approx(2e-9 - 4e-8)


@pytest.mark.parametrize("damage", ["no_bank", "negative", "no_rise", "crossing"])
def test_damaged_range_parameters_fail(damage):
    table = parameters()
    if damage == "no_bank":
        del table["ladder"]["bank"]
    elif damage == "negative":
        table["ladder"]["bank_units"] = [24, -1, 23]
    elif damage == "no_rise":
        del table["cell"]["at_2mhz"]
    else:
        table["master"]["crossing_vtune_v"] = 0.9
    with pytest.raises(ParameterError):
        model.FilterModel(table)


LADDER_NETLIST = """.subckt filter vdd vss n1p n1n n2p n2n outp outn bank_on
xc1_1 n1p n1n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xc1_2 n1n n1p sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1p_1 n1p vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xcg1n_1 n1n vss sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xb1p_1 n1p bank_on vss range_unit
xb1p_2 n1p bank_on vss range_unit
xb1n_1 n1n bank_on vss range_unit
xb1n_2 n1n bank_on vss range_unit
xc2_1 n2p n2n sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
xb2p_1 n2p bank_on vss range_unit
xb2n_1 n2n bank_on vss range_unit
xc3_1 outp outn sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95
cw_n1p n1p vss 20f
.ends
"""


def test_ladder_reader_counts_bank_units(tmp_path):
    path = tmp_path / "filter.spice"
    path.write_text(LADDER_NETLIST)
    capacitance, floating, grounded, banks, size = model_bench.ladder_capacitance(0.2e-12, path)
    assert (floating, grounded, banks, size) == ([2, 1, 1], [1, 0, 0], [2, 1, 0], 9.95)
    # two floating units, one a side to vss and 20 fF on one side
    assert capacitance[0] == pytest.approx(0.4e-12 + 0.1e-12 + 5e-15)


@pytest.mark.parametrize("line", ["xb1p_3 n1p vdd vss range_unit", "xb1p_3 n1p bank_on range_unit",
                                  "xb1p_3 n1p bank_on vss vdd range_unit"])
def test_ladder_reader_refuses_a_miswired_bank_unit(tmp_path, line):
    path = tmp_path / "filter.spice"
    path.write_text(LADDER_NETLIST.replace(".ends", line + "\n.ends"))
    with pytest.raises(model_bench.BenchError):
        model_bench.ladder_capacitance(0.2e-12, path)


def test_ladder_reader_refuses_unequal_sides(tmp_path):
    path = tmp_path / "filter.spice"
    path.write_text(LADDER_NETLIST.replace("xb2n_1 n2n bank_on vss range_unit\n", ""))
    with pytest.raises(model_bench.BenchError, match="unequal sides"):
        model_bench.ladder_capacitance(0.2e-12, path)


def test_master_trial_sigma_spreads_the_code():
    table = parameters()
    table["mismatch"] |= {"trial_sigma": 0.0, "comparator_offset_sigma_v": 0.0, "tune_offset_sigma_v": 0.0}
    steady, _ = model.FilterModel(table).monte_carlo(FREQ, 40, seed=5)
    table["mismatch"]["trial_sigma"] = 0.02
    spread, _ = model.FilterModel(table).monte_carlo(FREQ, 40, seed=5)
    # a 2 % sigma of the master's threshold is one code of 2 %
    assert np.std(steady) == 0 and 0.5 < np.std(spread) < 2


def test_envelope_takes_the_end_further_from_zero_with_its_sign():
    edges = np.array([1.0, 3.0] * 50)
    assert model_bench.envelope(edges) == pytest.approx(2.0 + 3.0)
    assert model_bench.envelope(-edges) == pytest.approx(-5.0)


def test_envelope_is_about_the_draws_own_mean():
    edges = np.array([-4.0, -2.0] * 50)
    assert model_bench.envelope(edges) == pytest.approx(-3.0 - 3.0)


def test_a_model_without_mismatch_solves_the_edge_but_draws_nothing():
    table = parameters()
    del table["mismatch"]
    filter_model = model.FilterModel(table)
    assert filter_model.code() == model.FilterModel(parameters()).code()
    with pytest.raises(ParameterError, match="mismatch"):
        filter_model.monte_carlo(FREQ, 10, 1)


# the split of every term into its transistor and MIM parts

def threshold_edge(filter_model):
    """Edge with Gm exactly at the master's threshold, so that the code's rounding leaves nothing."""
    vtune = float(np.interp(filter_model.threshold(), filter_model.cell_table["gm_s"], filter_model.vtune_grid))
    return filter_model.edge_hz(vtune, EDGE_FREQ)


@pytest.mark.parametrize("share", [0.0, 0.25])
def test_mim_factor_moves_the_calibrated_edge_by_the_transistor_share(share):
    """With a share s of each node's capacitance off the MIM, a factor m on every MIM moves the threshold by m
    and the nodes by s + m (1 - s), so the calibrated edge by m / (s + m (1 - s))."""
    table = parameters()
    table["mim"]["node_c_f"] = [(1 - share) * c for c in table["ladder"]["node_c_f"]]
    corner = model.FilterModel(table)
    for mim in (0.8, 1.25):
        far = model.FilterModel(table, mim=mim)
        assert far.threshold() == pytest.approx(mim * corner.threshold(), rel=1e-6)
        assert threshold_edge(far) / threshold_edge(corner) == pytest.approx(mim / (share + mim * (1 - share)),
                                                                              rel=2e-3)


def test_far_end_takes_each_groups_own_factor():
    table = parameters()
    table["mim"]["far_factors"]["low"] = {"ladder": 0.77, "master": 0.76, "cell": 0.75}
    far = model.FilterModel(table, mim="low")
    assert far.mim == {"ladder": 0.77, "master": 0.76, "cell": 0.75}
    assert far.threshold() == pytest.approx(0.76 * model.FilterModel(table).threshold(), rel=1e-6)
    with pytest.raises(ParameterError, match="high"):
        model.FilterModel(table, mim="high")


def test_mim_factor_lands_on_every_mim_and_on_no_transistor_term():
    table = parameters()
    count = len(table["cell"]["vtune_v"])
    # each term a transistor part of 100 fF or 1 uS and a MIM part of 40 fF or 0.1 uS at the corner
    for field in model.CELL_FIELDS:
        unit = 1e-6 if field.endswith("_s") else 100e-15
        if field != "gm_s":
            table["cell"][field] = [1.4 * unit] * count
            table["cell"]["at_2mhz"][field] = [1.4 * unit] * count
        table["mim"]["cell"][field] = [0.4 * unit if field != "gm_s" else 0.0] * count
        table["mim"]["cell_at_2mhz"][field] = [0.4 * unit if field != "gm_s" else 0.0] * count
    node_c = table["ladder"]["node_c_f"]
    table["mim"]["node_c_f"] = [c - 0.3e-12 for c in node_c]
    table["ladder"]["bank"] |= {"on_c_f": 0.25e-12, "off_c_f": 5e-15}
    table["mim"]["bank"] = {"on_c_f": 0.2e-12, "off_c_f": 1e-15}
    table["master"]["cell_side_c_f"] = 0.15e-12
    table["mim"]["master"] = {"plate_c_f": table["master"]["plate_c_f"] - 0.5e-12, "cell_side_c_f": 0.05e-12}
    mim = {"ladder": 0.5, "master": 0.6, "cell": 0.7}
    corner, far = model.FilterModel(table), model.FilterModel(table, mim=mim)

    for field in model.CELL_FIELDS:
        unit = 1e-6 if field.endswith("_s") else 100e-15
        expected = corner.cell_table[field] if field == "gm_s" else np.full(count, (1 + 0.7 * 0.4) * unit)
        assert far.cell_table[field] == pytest.approx(expected)
        assert far.rise_table[field] == pytest.approx(corner.rise_table[field], abs=1e-30)
    assert far.capacitance == pytest.approx([0.3e-12 + 0.5 * (c - 0.3e-12) for c in node_c])
    assert far.bank["on_c_f"] == pytest.approx(0.05e-12 + 0.5 * 0.2e-12)
    assert far.bank["off_c_f"] == pytest.approx(4e-15 + 0.5 * 1e-15)
    assert far.bank["on_r_ohm"] == corner.bank["on_r_ohm"]
    assert far.plate_c == pytest.approx(0.5e-12 + 0.6 * (corner.plate_c - 0.5e-12))
    assert far.cell_side_c == pytest.approx(0.1e-12 + 0.7 * 0.05e-12)
    for name in ("tune_levels", "source_g", "step", "period", "crossing_vtune", "residue", "cell_noise",
                 "tune_noise", "gm_sigma", "unit_sigma", "trial_sigma", "forward_c_sigma", "output_g_sigma"):
        assert np.all(getattr(far, name) == getattr(corner, name)), name


@pytest.mark.parametrize("damage", ["no_section", "no_factors", "unknown_end", "factor_text", "no_cell_field",
                                    "short_cell_field", "node_over", "no_master", "zero_factor", "no_group"])
def test_damaged_mim_split_fails(tmp_path, damage):
    table = parameters()
    split = table["mim"]
    if damage == "no_section":
        del table["mim"]
    elif damage == "no_factors":
        split["far_factors"] = {}
    elif damage == "unknown_end":
        split["far_factors"]["middle"] = split["far_factors"]["low"]
    elif damage == "factor_text":
        split["far_factors"]["low"]["ladder"] = "0.8"
    elif damage == "no_cell_field":
        del split["cell_at_2mhz"]["forward_c_f"]
    elif damage == "short_cell_field":
        split["cell"]["input_c_f"] = split["cell"]["input_c_f"][:5]
    elif damage == "node_over":
        split["node_c_f"][1] *= 1.01
    elif damage == "no_master":
        del split["master"]["cell_side_c_f"]
    elif damage == "zero_factor":
        split["far_factors"]["low"]["cell"] = 0.0
    else:
        del split["far_factors"]["low"]["master"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        model.load_parameters(path, mim="low")


# the far end of the kit's passives, measured again

def test_far_end_of_the_passives_meets_the_split_where_only_the_mim_moves():
    table = parameters()
    measured, carried = model.FilterModel(table, far="low"), model.FilterModel(table, mim="low")
    assert measured.threshold() == pytest.approx(carried.threshold(), rel=1e-3)
    assert measured.code() == carried.code()
    assert measured.capacitance == pytest.approx(carried.capacitance)
    assert threshold_edge(measured) == pytest.approx(threshold_edge(carried), rel=1e-3)
    with pytest.raises(ParameterError, match="MIM factor"):
        model.FilterModel(table, mim="low", far="low")
    with pytest.raises(ParameterError, match="high"):
        model.FilterModel(table, far="high")


def test_a_resistor_held_term_at_the_far_end_moves_the_prediction():
    """The comparator's Miller capacitance on C_m and the cell's output capacitance follow the resistors,
    which the MIM split does not see: the far end's own terms must carry them."""
    table = parameters()
    base = model.FilterModel(table, far="low")
    far = table["far"]["low"]
    far["master"]["plate_c_f"] *= 0.973
    far["master"]["crossing_vtune_v"] *= 0.973
    lower = model.FilterModel(table, far="low")
    assert lower.threshold() == pytest.approx(0.973 * base.threshold(), rel=1e-3)
    assert lower.code() < base.code()
    assert model.FilterModel(table, mim="low").code() == base.code()

    count = len(far["cell"]["vtune_v"])
    for terms in (far["cell"], far["cell"]["at_2mhz"]):
        terms["output_c_f"] = [-7.5e-15] * count
    vtune = base.tune_levels[base.code()]
    assert model.FilterModel(table, far="low").edge_hz(vtune, EDGE_FREQ) > 1.005 * base.edge_hz(vtune, EDGE_FREQ)


@pytest.mark.parametrize("damage", ["no_section", "lost_end", "extra_end", "no_cell", "cell_text", "short_cell",
                                    "no_levels", "short_levels", "no_crossing", "no_bank", "bank_text", "no_plate"])
def test_damaged_far_end_table_fails(tmp_path, damage):
    table = parameters()
    far = table["far"]["low"]
    if damage == "no_section":
        del table["far"]
    elif damage == "lost_end":
        del table["far"]["low"]
    elif damage == "extra_end":
        table["far"]["high"] = far
    elif damage == "no_cell":
        del far["cell"]["at_2mhz"]["forward_c_f"]
    elif damage == "cell_text":
        far["cell"]["gm_s"][3] = "fast"
    elif damage == "short_cell":
        far["cell"]["output_c_f"] = far["cell"]["output_c_f"][:4]
    elif damage == "no_levels":
        del far["tune_levels_v"]
    elif damage == "short_levels":
        far["tune_levels_v"] = far["tune_levels_v"][:32]
    elif damage == "no_crossing":
        del far["master"]["crossing_vtune_v"]
    elif damage == "no_bank":
        del far["ladder"]["bank"]
    elif damage == "bank_text":
        far["ladder"]["bank"]["off_c_f"] = "3f"
    else:
        del far["master"]["plate_c_f"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table))
    with pytest.raises(ParameterError):
        model.load_parameters(path, far="low")


def test_mim_part_of_a_term():
    # 100 fF of transistors and 200 fF of MIM, the far end at 0.77 of the MIM
    assert model_bench.mim_part(300e-15, 100e-15 + 0.77 * 200e-15, 0.77) == pytest.approx(200e-15)


KIT_HEADER = """* ss_hot
.param MC_MM_SWITCH=0
.include {kit}/parameters_fet_ss.spice
.include {kit}/parameters_cap_{end}.spice
.include {kit}/models_capacitors.spice
.temp 85
"""


@pytest.mark.parametrize("end, far", [("high", ("low",)), ("low", ("high",)), ("nom", ("low", "high"))])
def test_far_mim_header_overrides_the_mim_alone(tmp_path, monkeypatch, end, far):
    for name, area in (("low", "-2.2e-16"), ("nom", "0.0"), ("high", "2.3e-16")):
        (tmp_path / f"parameters_cap_{name}.spice").write_text(
            f".param sw_fox_cap = {{1.0+corner_factor*0.19}}\n"
            f".param sw_cap_mim_ca = {{2e-15+corner_factor*{area}}}\n"
            f".param sw_cap_mim_dw = {{1.5e-07+corner_factor*0.0}}\n")
    header = tmp_path / "header.spice"
    header.write_text(KIT_HEADER.format(kit=tmp_path, end=end))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert model_bench.mim_ends() == (end, far)
    text = model_bench.mim_header(tmp_path, far[0]).read_text().splitlines()
    include = text.index(f".include {tmp_path}/parameters_cap_{end}.spice")
    assert text[include + 1].startswith(".param sw_cap_mim_ca")
    assert text[include + 2].startswith(".param sw_cap_mim_dw")
    assert "sw_fox_cap" not in "\n".join(text)
    assert text[include + 3] == f".include {tmp_path}/models_capacitors.spice"


PASSIVES_HEADER = """* ss_hot
.include {kit}/parameters_fet_ss.spice
.include {kit}/parameters_res_{end}.spice
.include {kit}/parameters_cap_{end}.spice
.include {kit}/models_resistors.spice
.include {kit}/rescap/res_{rescap}__cap_{rescap}.spice
.include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice
.temp 85
"""


def passives_kit(path):
    (path / "rescap").mkdir()
    for end, rescap in model_bench.RESCAP_ENDS.items():
        for name in (f"parameters_res_{end}.spice", f"parameters_cap_{end}.spice",
                     f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"):
            (path / name).write_text("* kit\n")


@pytest.mark.parametrize("end, far", [("high", ("low",)), ("low", ("high",)), ("nom", ("low", "high"))])
def test_far_passives_header_swaps_the_resistors_and_capacitors(tmp_path, monkeypatch, end, far):
    passives_kit(tmp_path)
    header = tmp_path / "header.spice"
    header.write_text(PASSIVES_HEADER.format(kit=tmp_path, end=end, rescap=model_bench.RESCAP_ENDS[end]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    assert model_bench.passive_ends() == (end, far)
    for other in far:
        rescap = model_bench.RESCAP_ENDS[other]
        expected = PASSIVES_HEADER.format(kit=tmp_path, end=other, rescap=rescap)
        assert model_bench.passives_header(tmp_path, other).read_text() == expected


@pytest.mark.parametrize("damage", ["resistors_apart", "no_rescap", "no_resistors", "no_kit_file"])
def test_header_without_one_passive_corner_fails(tmp_path, monkeypatch, damage):
    passives_kit(tmp_path)
    text = PASSIVES_HEADER.format(kit=tmp_path, end="high", rescap="high")
    if damage == "resistors_apart":
        text = text.replace("parameters_res_high", "parameters_res_low")
    elif damage == "no_rescap":
        text = text.replace(f".include {tmp_path}/rescap/res_high__cap_high__lin.spice\n", "")
    elif damage == "no_resistors":
        text = text.replace(f".include {tmp_path}/parameters_res_high.spice\n", "")
    else:
        (tmp_path / "rescap/res_low__cap_low__lin.spice").unlink()
    header = tmp_path / "header.spice"
    header.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(model_bench.BenchError):
        if damage == "no_kit_file":
            model_bench.passives_header(tmp_path, "low")
        else:
            model_bench.passive_ends()
    if damage in ("no_rescap", "no_resistors"):
        with pytest.raises(model_bench.BenchError):
            model_bench.passives_header(tmp_path, "low")


def test_header_without_a_capacitance_corner_fails(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* nokit\n.temp 27\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_ends()
    with pytest.raises(model_bench.BenchError):
        model_bench.mim_header(tmp_path, "low")


def test_cell_mim_sizes_come_from_the_simulated_gm_cell(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt range_unit node on vss\nxcap node plate sky130_fd_pr__cap_mim_m3_1 w=9.97 l=9.97\n.ends\n"
                       ".subckt gm_cell vdd vss inp inn outp outn vtune vcm ibias\n"
                       "X0 inn xa sky130_fd_pr__cap_mim_m3_1 l=8.38 w=8.38\n"
                       "X1 xr ga pm vss sky130_fd_pr__nfet_01v8_lvt w=0.535 l=0.6\n"
                       "X57 gb vss sky130_fd_pr__cap_mim_m3_1 l=8.5 w=8.5\n.ends gm_cell\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert model_bench.cell_mim_sizes() == [(8.38, 8.38), (8.5, 8.5)]
