# Output noise is a .noise estimate, because ngspice has no periodic noise analysis and its devices are
# silent in transient.
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora import measure, model  # noqa: E402
from achora.decks import expand  # noqa: E402
from achora.post import print_figures  # noqa: E402

PERIOD_S = 250e-9
STEP_V = 0.2
CODE_RATIO = 1.020
SOURCE_OHM = 1e3
OUTPUT_LOAD_F = 0.5e-12
NOISE_LOAD_OHM = 1e3
MISMATCH_CELLS = 16
MISMATCH_UNITS = 16
MISMATCH_COMPARATORS = 8
MISMATCH_TUNERS = 8
MONTE_CARLO_SAMPLES = 2000
TONE_HZ = 200e3
TONE_VPP = 0.4
BOLTZMANN = 1.380649e-23

# differential node of each ladder net, and its side
LADDER_NETS = {"n1p": (1, "p"), "n1n": (1, "n"), "n2p": (2, "p"), "n2n": (2, "n"), "outp": (3, "p"), "outn": (3, "n")}
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise BenchError(f"not a value: {text}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def simulate(name, body, folder, parameters="", header=None):
    deck = folder / f"{name}.sp"
    title, rest = body.split("\n", 1)
    header = header or os.environ["SIGNOFF_HEADER"]
    deck.write_text(f"{title}\n.include {header}\n.include {os.environ['SIGNOFF_NETLIST']}\n{parameters}{rest}")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}), see {name}.log")
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise BenchError(f"{deck.name}: {errors[0].strip()}")
    return log


def tagged(log, tag, width):
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == tag:
            if len(fields) != width + 1:
                raise BenchError(f"line {line.strip()!r} has {len(fields) - 1} values, expected {width}")
            try:
                rows.append([float(field) for field in fields[1:]])
            except ValueError:
                raise BenchError(f"not a number in {line.strip()!r}") from None
    table = np.array(rows)
    if len(rows) == 0 or not np.all(np.isfinite(table)):
        raise BenchError(f"no finite {tag} lines in the log")
    return table


def mim_units(path, nets):
    """Units of cap_mim_m3_1 and plain capacitors between the given nets, from a netlist."""
    units, plain = [], []
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        if fields[0].lower().startswith("x") and "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = dict(field.split("=") for field in fields if "=" in field)
            if size.get("w") != size.get("l"):
                raise BenchError(f"{path.name}: unit {fields[0]} is not square")
            if fields[1] in nets or fields[2] in nets:
                units.append((fields[1], fields[2], float(size["w"])))
        elif fields[0].lower().startswith("c") and len(fields) == 4:
            if fields[1] in nets or fields[2] in nets:
                plain.append((fields[1], fields[2], spice_number(fields[3])))
    return units, plain


def ladder_capacitance(unit_c):
    """Differential capacitance of nodes 1 to 3: a floating C counts whole and a C to vss a quarter, because
    both sides carry one and (ip - in)/2 sees half of each side's C for vp - vn."""
    units, plain = mim_units(ROOT / "netlist/filter.spice", LADDER_NETS)
    sizes = {size for *_, size in units}
    if len(sizes) != 1:
        raise BenchError(f"the ladder has unit sizes {sorted(sizes)}, expected one")
    capacitance = [0.0, 0.0, 0.0]
    floating = [0, 0, 0]
    elements = [(a, b, unit_c, 1) for a, b, _ in units] + [(a, b, value, 0) for a, b, value in plain]
    for a, b, value, unit in elements:
        if a in LADDER_NETS and b in LADDER_NETS and LADDER_NETS[a][0] == LADDER_NETS[b][0] and a != b:
            capacitance[LADDER_NETS[a][0] - 1] += value
            floating[LADDER_NETS[a][0] - 1] += unit
        elif (a in LADDER_NETS) != (b in LADDER_NETS) and "vss" in (a, b):
            capacitance[LADDER_NETS[a if a in LADDER_NETS else b][0] - 1] += value / 4
        else:
            raise BenchError(f"netlist/filter.spice: a capacitor from {a} to {b} fits no ladder node")
    capacitance[2] += OUTPUT_LOAD_F / 2
    return capacitance, floating, sizes.pop()


def master_units():
    units, _ = mim_units(ROOT / "netlist/master.spice", {"capp", "capn"})
    sizes = {size for *_, size in units}
    if len(sizes) != 1 or not all({a, b} == {"capp", "capn"} for a, b, _ in units):
        raise BenchError("netlist/master.spice: C_m is not one size of unit between capp and capn")
    return len(units), sizes.pop()


def bit_sources(vdd):
    lines = []
    for bit in range(6):
        lines += [f"vb{bit} b{bit}_s 0 dc 0", f"rb{bit} b{bit}_s b{bit} 50"]
    return lines, [f"alter vb{bit} dc = {vdd:g}" for bit in range(6)]


def tuning_deck(vdd):
    sources, _ = bit_sources(vdd)
    lines = ["model: tune dac levels by code, through the buffer onto the vtune line", "", "vdd vdd 0 {vdd}",
             *sources,
             "vvrefh vrefh_s 0 0.29", "rvrefh vrefh_s vrefh 1k", "cvrefh vrefh 0 1p",
             "viref_top iref_top 0 {vdd}", "iiref iref_top iref_s 10u", "riref iref_s iref 1k", "ciref iref 0 1p",
             "ven en_s 0 {vdd}", "ren en_s en_cal 50",
             "xbias vdd 0 iref en_cal ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib_master ib_buffer ib_preamp bias",
             "xdac vdd 0 vrefh b0 b1 b2 b3 b4 b5 dac tune_dac",
             "xbuffer vdd 0 dac line ib_buffer dac_buffer",
             "cw_line line 0 0.3p",
             "xdp ib_preamp ib_preamp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58",
             "", ".control", "save v(line)"]
    for code in range(model.CODES):
        lines += [f"alter vb{bit} dc = {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
        lines += ["op", "let level = v(line)", f'echo "level {code} $&level"']
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_deck(vtune, master_unit, code, vdd):
    lines = ["model: mismatch of gm_cell, capacitor units, the comparator's preamplifier and the tune dac", "",
             "vdd vdd 0 {vdd}", f"vtune vtune 0 {vtune:.6g}", "vvcm vcm 0 1.0",
             "vinp inp 0 dc 1.0 ac 0.5", "vinn inn 0 dc 1.0 ac 0.5 180",
             "vcinp cinp 0 dc 1.0 ac 0.5", "vcinn cinn 0 dc 1.0 ac 0.5 180", "vclk clk_s 0 0", "rclk clk_s clk 50"]
    saves = []
    for k in range(MISMATCH_CELLS):
        lines += [f"xcell{k} vdd 0 inp inn op{k} on{k} vtune vcm ib{k} gm_cell", f"ib{k} ib{k} 0 2.5u",
                  f"vop{k} op{k} 0 dc 1.0", f"von{k} on{k} 0 dc 1.0"]
        saves += [f"i(vop{k})", f"i(von{k})"]
    for k in range(MISMATCH_UNITS):
        lines += [f"xunit{k} unit{k} 0 sky130_fd_pr__cap_mim_m3_1 w={master_unit:g} l={master_unit:g}",
                  f"vunit{k} unit{k} 0 dc 0 ac 1"]
        saves.append(f"i(vunit{k})")
    for k in range(MISMATCH_COMPARATORS):
        lines += [f"xcomp{k} vdd 0 cinp cinn clk ipre{k} cout{k} comparator", f"ipre{k} ipre{k} 0 2.5u"]
        saves += [f"v(xcomp{k}.pre_p)", f"v(xcomp{k}.pre_n)"]
    lines += [f"vcode{bit} code{bit}_s 0 {vdd * ((code >> bit) & 1):g}" for bit in range(6)]
    lines += [f"rcode{bit} code{bit}_s code{bit} 50" for bit in range(6)]
    lines += ["vvrefh vrefh_s 0 0.29", "rvrefh vrefh_s vrefh 1k", "cvrefh vrefh 0 1p"]
    for k in range(MISMATCH_TUNERS):
        lines += [f"xdac{k} vdd 0 vrefh code0 code1 code2 code3 code4 code5 dac{k} tune_dac",
                  f"xbuffer{k} vdd 0 dac{k} line{k} ibuffer{k} dac_buffer", f"ibuffer{k} ibuffer{k} 0 2.5u",
                  f"cline{k} line{k} 0 0.3p"]
        saves.append(f"v(line{k})")
    lines += ["", ".control", "save " + " ".join(saves), "op"]
    for k in range(MISMATCH_COMPARATORS):
        lines += [f"let offset = v(xcomp{k}.pre_p) - v(xcomp{k}.pre_n)", f'echo "preamp_offset {k} $&offset"']
    for k in range(MISMATCH_TUNERS):
        lines += [f"let level = v(line{k})", f'echo "tune_level {k} $&level"']
    lines.append("ac dec 1 1k 1meg")
    for k in range(MISMATCH_CELLS):
        lines += [f"let gm = real(i(von{k})[0] - i(vop{k})[0])", f'echo "gm {k} $&gm"']
    for k in range(MISMATCH_UNITS):
        lines += [f"let unit = imag(-i(vunit{k})[3])/(2*pi*1e6)", f'echo "unit {k} $&unit"']
    for k in range(MISMATCH_COMPARATORS):
        lines += [f"let gain = real(v(xcomp{k}.pre_p)[0] - v(xcomp{k}.pre_n)[0])", f'echo "preamp_gain {k} $&gain"']
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_header(folder):
    """The corner's header with the kit's mismatch switched on, for the bench's own seeded samples."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    switched, count = re.subn(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1", text)
    if count != 1 and not re.search(r"(?im)^\.param\s+MC_MM_SWITCH\s*=\s*1\s*$", text):
        raise BenchError("the header has no MC_MM_SWITCH line to switch mismatch on")
    path = folder / "mismatch_header.spice"
    path.write_text(switched)
    return path


def characterise(folder, vdd):
    log = simulate("model_cell", expand(ROOT / "benches/model_cell.sp"), folder,
                   f".param ladder_unit={ladder_unit_size():g} master_unit={master_units()[1]:g}\n")
    ladder_unit, master_unit = tagged(log, "units", 2)[0]
    forward, reverse = tagged(log, "forward", 5), tagged(log, "reverse", 5)
    if forward.shape != reverse.shape or not np.array_equal(forward[:, 0], reverse[:, 0]):
        raise BenchError("the cell's two runs do not share their vtune levels")
    rows = np.column_stack([forward, reverse[:, 1:]])
    cell = {"vtune_v": rows[:, 0].tolist()}
    cell |= {field: rows[:, k + 1].tolist() for k, field in enumerate(model.CELL_FIELDS)}
    if np.any(rows[:, 1] <= 0):
        raise BenchError("the cell's Gm is not positive, so the ladder's wiring would not hold")

    levels = tagged(simulate("model_tuning", tuning_deck(vdd), folder), "level", 2)
    if levels.shape[0] != model.CODES or not np.array_equal(levels[:, 0], np.arange(model.CODES)):
        raise BenchError("the tune dac run did not give one level a code")

    log = simulate("model_master", expand(ROOT / "benches/model_master.sp"), folder)
    plate_c = tagged(log, "plate", 1)[0, 0]
    side_c = tagged(log, "cell_side", 1)[0, 0]
    residue = tagged(log, "residue", 1)[0, 0]

    node_c, floating, _ = ladder_capacitance(ladder_unit)
    units, _ = master_units()
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "cell": cell,
        "tune_levels_v": levels[:, 1].tolist(),
        "ladder": {"node_c_f": node_c, "units": floating, "source_g_s": 1 / (2 * SOURCE_OHM),
                   "unit_c_f": ladder_unit},
        "master": {"period_s": PERIOD_S, "step_v": STEP_V, "plate_c_f": plate_c, "cell_side_c_f": side_c,
                   "units": units, "unit_c_f": master_unit, "residue_v": residue, "code_ratio": CODE_RATIO},
    }


def ladder_unit_size():
    return ladder_capacitance(1.0)[2]


def model_code(table):
    gm = np.interp(table["tune_levels_v"], table["cell"]["vtune_v"], table["cell"]["gm_s"])
    master = table["master"]
    c_eff = model.effective_capacitance(master["plate_c_f"], master["cell_side_c_f"])
    threshold = model.threshold_gm(c_eff, master["period_s"], master["step_v"], 0.0, master["residue_v"])
    return model.sar_code(gm, threshold)


def mismatch(folder, vtune, code, vdd):
    header = mismatch_header(folder)
    log = simulate("model_mismatch", mismatch_deck(vtune, master_units()[1], code, vdd), folder, header=header)
    gm = tagged(log, "gm", 2)[:, 1]
    units = tagged(log, "unit", 2)[:, 1]
    offset = tagged(log, "preamp_offset", 2)[:, 1] / tagged(log, "preamp_gain", 2)[:, 1]
    levels = tagged(log, "tune_level", 2)[:, 1]
    if (len(gm), len(units), len(offset), len(levels)) != (MISMATCH_CELLS, MISMATCH_UNITS, MISMATCH_COMPARATORS,
                                                           MISMATCH_TUNERS):
        raise BenchError("the mismatch run lost a sample")
    return {"gm_sigma": float(np.std(gm, ddof=1) / np.mean(gm)),
            "unit_c_sigma": float(np.std(units, ddof=1) / np.mean(units)),
            "comparator_offset_sigma_v": float(np.std(offset, ddof=1)),
            "tune_offset_sigma_v": float(np.std(levels, ddof=1)),
            "samples": {"cells": MISMATCH_CELLS, "units": MISMATCH_UNITS, "comparators": MISMATCH_COMPARATORS,
                        "tuners": MISMATCH_TUNERS}}


def noise(folder, table, code, temp_c):
    vtune = table["tune_levels_v"][code]
    log = simulate("model_noise", expand(ROOT / "benches/model_noise.sp"), folder,
                   f".param vt={vtune:.6g} code={code}\n")
    cell_noise = measure.load_table(folder / "cell_noise.txt", 2)
    line_noise = measure.load_table(folder / "line_noise.txt", 2)
    dac_noise = measure.load_table(folder / "dac_noise.txt", 2)
    freq = cell_noise[:, 0]
    if not (np.array_equal(freq, line_noise[:, 0]) and np.array_equal(freq, dac_noise[:, 0])):
        raise BenchError("the noise runs do not share their frequencies")

    # the cell's output noise current, from its voltage across the loads and its own output admittance
    cell = {field: np.interp(vtune, table["cell"]["vtune_v"], table["cell"][field]) for field in model.CELL_FIELDS}
    load = 1 / (2 * NOISE_LOAD_OHM) + cell["output_g_s"] + 2j * np.pi * freq * cell["output_c_f"]
    current = cell_noise[:, 1] * np.abs(load)

    # the string's poly resistors must make noise: its density near 4kT Re(Z) at 10 khz
    impedance = tagged(log, "dac_impedance", 1)[0, 0]
    expected = math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) * impedance)
    ratio = float(np.interp(math.log(10e3), np.log(freq), dac_noise[:, 1])) / expected
    if not 0.5 < ratio < 2.0:
        raise BenchError(f"the tune dac's noise is {ratio:.3g} of 4kT Re(Z), so its resistors are not noisy")
    return {"vtune_v": vtune, "frequency_hz": freq.tolist(), "cell_current_a": current.tolist(),
            "tune_line_v": line_noise[:, 1].tolist()}, ratio


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        table = characterise(folder, vdd)
        code = model_code(table)
        vtune = table["tune_levels_v"][code]
        table["mismatch"] = mismatch(folder, vtune, code, vdd)
        table["noise"], dac_noise_ratio = noise(folder, table, code, temp_c)
        (folder / "model_parameters.json").write_text(json.dumps(table, indent=1) + "\n")

        log = simulate("model_ac", expand(ROOT / "benches/model_ac.sp"), folder, f".param code={code}\n")
        transistor_vtune = tagged(log, "vtune", 1)[0, 0]
        transistors = measure.load_table(folder / "ac.txt", 2)

        filter_model = model.load_parameters(folder / "model_parameters.json")
        if filter_model.code() != code:
            raise BenchError("the parameter file gives another code than the bench found")
        freq, transistor_db = transistors[:, 0], transistors[:, 1]
        model_db = 20 * np.log10(np.abs(filter_model.ladder(vtune).response(freq)))
        np.savetxt(folder / "model_response.txt", np.column_stack([freq, model_db, transistor_db]),
                   header="frequency_hz model_db transistor_db")
        model_edge = measure.ripple_edge_hz(freq, model_db)
        transistor_edge = measure.ripple_edge_hz(freq, transistor_db)

        band = freq[(freq >= 5e3) & (freq <= 3e6)]
        codes, edges = filter_model.monte_carlo(band, MONTE_CARLO_SAMPLES, seed)
        conductance_free = filter_model.edge_hz(vtune, band, output_g=False)

        density = filter_model.noise(vtune, filter_model.noise_freq)
        np.savetxt(folder / "noise_density.txt", np.column_stack([filter_model.noise_freq, density]),
                   header="frequency_hz noise_v_per_rthz (.noise estimate, differential output)")
        slope = np.gradient(filter_model.cell_table["gm_s"], filter_model.vtune_grid)
        gm = float(filter_model.gm(vtune))

        figures = {
            "edge_match_pct": 100 * (model_edge / transistor_edge - 1),
            "model_code": code,
            "model_vtune_mv": 1e3 * vtune,
            "vtune_match_mv": 1e3 * (vtune - transistor_vtune),
            "predicted_edge_pct": measure.edge_error_pct(model_edge),
            "transistor_edge_pct": measure.edge_error_pct(transistor_edge),
            "residual_code_step_pct": filter_model.code_step_pct(code, band),
            "residual_output_conductance_pct": 100 * (filter_model.edge_hz(vtune, band) / conductance_free - 1),
            "residual_3sigma_pct": 3 * float(np.std(edges)),
            "residual_mean_pct": float(np.mean(edges)),
            "code_sigma": float(np.std(codes)),
            "gm_sigma_pct": 100 * filter_model.gm_sigma,
            "offset_sigma_mv": 1e3 * filter_model.gm_sigma * gm / float(np.interp(vtune, filter_model.vtune_grid, slope)),
            "unit_sigma_pct": 100 * filter_model.unit_sigma,
            "comparator_sigma_mv": 1e3 * filter_model.comparator_sigma,
            "tune_sigma_mv": 1e3 * filter_model.tune_sigma,
            "ceff_pf": 1e12 * model.effective_capacitance(filter_model.plate_c, filter_model.cell_side_c),
            "noise_uvrms": 1e6 * model.integrated_rms(filter_model.noise_freq, density),
            "tune_line_noise_uvrms": filter_model.tune_line_noise_uvrms(vtune, TONE_HZ, TONE_VPP),
            "dac_noise_ratio": dac_noise_ratio,
        }
    except (BenchError, measure.MeasureError, model.ParameterError) as error:
        sys.exit(f"model: {error}")
    if not all(math.isfinite(value) for value in figures.values()):
        sys.exit("model: a figure is not finite")
    print("# noise_uvrms and tune_line_noise_uvrms are .noise estimates: ngspice has no periodic noise analysis")
    print_figures(figures)


if __name__ == "__main__":
    main()
