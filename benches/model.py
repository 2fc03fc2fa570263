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
MASTER_WIRING = 1.05
SOURCE_OHM = 1e3
OUTPUT_LOAD_F = 0.5e-12
NOISE_LOAD_OHM = 1e3
MISMATCH_CELLS = 16
MISMATCH_UNITS = 16
MISMATCH_COMPARATORS = 8
MISMATCH_TUNERS = 8
MISMATCH_MASTERS = 8
MONTE_CARLO_SAMPLES = 2000
TONE_HZ = 200e3
TONE_VPP = 0.4
BOLTZMANN = 1.380649e-23

# differential node of each ladder net, and its side
LADDER_NETS = {"n1p": (1, "p"), "n1n": (1, "n"), "n2p": (2, "p"), "n2n": (2, "n"), "outp": (3, "p"), "outn": (3, "n")}
# names of each end in the kit's rescap files
RESCAP_ENDS = {"low": "low", "nom": "typical", "high": "high"}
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
    """Units of cap_mim_m3_1, plain capacitors and range_unit cells on the given nets, from a netlist."""
    units, plain, banks = [], [], []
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
        elif fields[0].lower().startswith("x") and fields[-1] == "range_unit":
            if len(fields) != 5 or fields[2] != "bank_on" or fields[3] != "vss":
                raise BenchError(f"{path.name}: bank unit {fields[0]} is not wired node, bank_on, vss")
            if fields[1] in nets:
                banks.append(fields[1])
        elif fields[0].lower().startswith("c") and len(fields) == 4:
            if fields[1] in nets or fields[2] in nets:
                plain.append((fields[1], fields[2], spice_number(fields[3])))
    return units, plain, banks


def ladder_capacitance(unit_c, path=None):
    """Differential capacitance of nodes 1 to 3 without their banks, and each node's floating units,
    units to vss a side and bank units a side. A floating C counts whole and a C to vss a quarter, because
    both sides carry one and (ip - in)/2 sees half of each side's C for vp - vn."""
    path = path or ROOT / "netlist/filter.spice"
    units, plain, banks = mim_units(path, LADDER_NETS)
    sizes = {size for *_, size in units}
    if len(sizes) != 1:
        raise BenchError(f"the ladder has unit sizes {sorted(sizes)}, expected one")
    capacitance = [0.0, 0.0, 0.0]
    floating = [0, 0, 0]
    grounded = {net: 0 for net in LADDER_NETS}
    elements = [(a, b, unit_c, 1) for a, b, _ in units] + [(a, b, value, 0) for a, b, value in plain]
    for a, b, value, unit in elements:
        if a in LADDER_NETS and b in LADDER_NETS and LADDER_NETS[a][0] == LADDER_NETS[b][0] and a != b:
            capacitance[LADDER_NETS[a][0] - 1] += value
            floating[LADDER_NETS[a][0] - 1] += unit
        elif (a in LADDER_NETS) != (b in LADDER_NETS) and "vss" in (a, b):
            net = a if a in LADDER_NETS else b
            capacitance[LADDER_NETS[net][0] - 1] += value / 4
            grounded[net] += unit
        else:
            raise BenchError(f"{path.name}: a capacitor from {a} to {b} fits no ladder node")
    capacitance[2] += OUTPUT_LOAD_F / 2
    bank = {net: banks.count(net) for net in LADDER_NETS}
    side_grounded, side_bank = [0, 0, 0], [0, 0, 0]
    for net, (node, side) in LADDER_NETS.items():
        partner = next(other for other, (n, s) in LADDER_NETS.items() if n == node and s != side)
        if grounded[net] != grounded[partner] or bank[net] != bank[partner]:
            raise BenchError(f"{path.name}: node {node} has unequal sides")
        side_grounded[node - 1], side_bank[node - 1] = grounded[net], bank[net]
    return capacitance, floating, side_grounded, side_bank, sizes.pop()


def master_units():
    units, _, _ = mim_units(ROOT / "netlist/master.spice", {"capp", "capn"})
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


def bank_deck():
    """One range_unit on and one off, each node held at the common mode through an ammeter."""
    lines = ["model: range_unit on and off, seen from its node", "", "vdd vdd 0 {vdd}",
             "von on_s 0 {vdd}", "ron on_s on 50", "voff off_s 0 0", "roff off_s off 50",
             "vnode_on node_on 0 dc 1.0 ac 1", "vnode_off node_off 0 dc 1.0 ac 1",
             "xon node_on on 0 range_unit", "xoff node_off off 0 range_unit",
             "", ".control", "save i(vnode_on) i(vnode_off)",
             "ac lin 1 1meg 1meg",
             "let z_on = -1/i(vnode_on)",
             "let on_r = real(z_on)",
             "let on_c = -1/(2*pi*1e6*imag(z_on))",
             'echo "bank_on $&on_c $&on_r"',
             "ac lin 1 2meg 2meg",
             "let off_c = imag(-i(vnode_off))/(2*pi*2e6)",
             'echo "bank_off $&off_c"']
    return "\n".join(lines + [".endc", ".end", ""])


def mismatch_deck(vtune, master_unit, code, vdd):
    lines = ["model: mismatch of gm_cell, capacitor units, the comparator's preamplifier and the tune dac", "",
             "vdd vdd 0 {vdd}", f"vtune vtune 0 {vtune:.6g}", "vvcm vcm 0 1.0",
             "vinp inp 0 dc 1.0 ac 0.5", "vinn inn 0 dc 1.0 ac 0.5 180",
             "vcinp cinp 0 dc 1.0 ac 0.5", "vcinn cinn 0 dc 1.0 ac 0.5 180", "vclk clk_s 0 0", "rclk clk_s clk 50"]
    saves = []
    for k in range(MISMATCH_CELLS):
        lines += [f"xcell{k} vdd 0 inp inn op{k} on{k} vtune vcm ib{k} gm_cell", f"ib{k} ib{k} 0 2.5u",
                  f"vop{k} op{k} 0 dc 1.0 ac 0", f"von{k} on{k} 0 dc 1.0 ac 0 180"]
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
        lines += [f"let gm = real(i(von{k})[0] - i(vop{k})[0])",
                  f"let forward_c = imag(i(von{k})[3] - i(vop{k})[3])/(4*pi*1e6)",
                  f'echo "gm {k} $&gm"', f'echo "forward_c {k} $&forward_c"']
    for k in range(MISMATCH_UNITS):
        lines += [f"let unit = imag(-i(vunit{k})[3])/(2*pi*1e6)", f'echo "unit {k} $&unit"']
    for k in range(MISMATCH_COMPARATORS):
        lines += [f"let gain = real(v(xcomp{k}.pre_p)[0] - v(xcomp{k}.pre_n)[0])", f'echo "preamp_gain {k} $&gain"']
    lines.append("ac lin 1 2meg 2meg")
    for k in range(MISMATCH_CELLS):
        lines += [f"let forward_c = imag(i(von{k}) - i(vop{k}))/(8*pi*1e6)", f'echo "forward_c_2mhz {k} $&forward_c"']
    lines += ["alter vinp acmag = 0", "alter vinn acmag = 0"]
    for k in range(MISMATCH_CELLS):
        lines += [f"alter vop{k} acmag = 0.5", f"alter von{k} acmag = 0.5"]
    lines.append("ac dec 1 1k 1meg")
    for k in range(MISMATCH_CELLS):
        lines += [f"let output_g = real(i(von{k})[0] - i(vop{k})[0])/2", f'echo "output_g {k} $&output_g"']
    return "\n".join(lines + [".endc", ".end", ""])


def master_mismatch_deck(vtune):
    """Eight masters, each with its own references and comparator, run one trial at the crossing."""
    lines = ["model: mismatch of the master's trial at its crossing", expand(ROOT / "netlist/master.spice"),
             "vdd vdd 0 {vdd}",
             f"vtune_src tune_src 0 {vtune:.6g}", "rtune tune_src vtune 1k", "ctune vtune 0 1p",
             "vpre pre_src 0 pwl(0 {vdd} 520n {vdd} 521n 0)", "rpre pre_src pre 50",
             "vpos pos_src 0 pwl(0 0 520n 0 521n {vdd} 1020n {vdd} 1021n 0)", "rpos pos_src sel_pos 50",
             "vneg neg_src 0 pwl(0 0 1020n 0 1021n {vdd} 1520n {vdd} 1521n 0)", "rneg neg_src sel_neg 50",
             "vwin_s wins_src 0 pwl(0 0 770n 0 771n {vdd} 895n {vdd} 896n 0)", "rwin_s wins_src win_s 50",
             "vwin_c winc_src 0 pwl(0 0 1145n 0 1146n {vdd} 1270n {vdd} 1271n 0)", "rwin_c winc_src win_c 50",
             "vpark park_src 0 pwl(0 {vdd} 770n {vdd} 771n 0 895n 0 896n {vdd} 1145n {vdd} 1146n 0 1270n 0 "
             "1271n {vdd})",
             "rpark park_src park 50", "rstrobe strobe 0 50"]
    saves = []
    for k in range(MISMATCH_MASTERS):
        lines += [f"vcm{k} cm{k}_s 0 1.0", f"rcm{k} cm{k}_s cm{k} 1k", f"ccm{k} cm{k} 0 1p",
                  f"vstepp{k} stepp{k}_s 0 1.1", f"rstepp{k} stepp{k}_s stepp{k} 1k", f"cstepp{k} stepp{k} 0 1p",
                  f"vstepn{k} stepn{k}_s 0 0.9", f"rstepn{k} stepn{k}_s stepn{k} 1k", f"cstepn{k} stepn{k} 0 1p",
                  f"ibias{k} ibias{k} 0 2.5u", f"ipreamp{k} preamp{k} 0 2.5u",
                  f"xmaster{k} vdd 0 vtune cm{k} stepp{k} stepn{k} ibias{k} sel_pos sel_neg pre park win_s win_c "
                  f"capp{k} capn{k} master",
                  f"xcomp{k} vdd 0 capp{k} capn{k} strobe preamp{k} decision{k} comparator"]
        saves += [f"v(capp{k})", f"v(capn{k})"]
    # a 1 ns step moves every master's end voltage alike, by about 50 uV at tt, and leaves their spread,
    # which is all the model takes, within 1 % of a 0.2 ns step at a third of the time
    lines += ["", ".control", "save " + " ".join(saves), "tran 1n 1520n"]
    for k in range(MISMATCH_MASTERS):
        lines += [f"let difference = v(capp{k}) - v(capn{k})", f"meas tran end{k} find difference at=1500n",
                  f'echo "trial_end {k} $&end{k}"']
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


def mim_ends():
    """The kit's MIM end that the corner's header takes, and the far ends against it: low for a high
    corner, high for a low one, and both for the typical one."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    ends = re.findall(r"(?im)^\.include\s+\S*parameters_cap_(low|nom|high)\.spice\s*$", text)
    if len(ends) != 1:
        raise BenchError("the header does not include exactly one of the kit's parameters_cap files")
    return ends[0], {"high": ("low",), "low": ("high",), "nom": ("low", "high")}[ends[0]]


def passive_ends():
    """The corner's end and the far ends of the kit's passives. The kit's corners take the resistors and the
    capacitors to the same end, and the far end moves both, as the crossings do."""
    corner_end, far_ends = mim_ends()
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    resistors = re.findall(r"(?im)^\.include\s+\S*parameters_res_(low|nom|high)\.spice\s*$", text)
    rescap = re.findall(r"(?im)^\.include\s+\S*/res_(low|typical|high)__cap_(low|typical|high)(?:__lin)?\.spice\s*$",
                        text)
    if resistors != [corner_end] or rescap != [(RESCAP_ENDS[corner_end],) * 2] * 2:
        raise BenchError(f"the header does not take the kit's resistors and capacitors both to the {corner_end} end")
    return corner_end, far_ends


def passives_header(folder, end):
    """The corner's header with the kit's resistor and capacitor files of another end in place of its own."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    rescap = RESCAP_ENDS[end]
    swaps = ((r"parameters_res_(?:low|nom|high)", f"parameters_res_{end}", 1),
             (r"parameters_cap_(?:low|nom|high)", f"parameters_cap_{end}", 1),
             (r"res_(?:low|typical|high)__cap_(?:low|typical|high)", f"res_{rescap}__cap_{rescap}", 2))
    for pattern, name, count in swaps:
        kits = []

        def swap(match):
            kits.append(Path(f"{match['path']}{name}{match['lin'] or ''}.spice"))
            return f"{match['include']}{kits[-1]}"

        text, found = re.subn(rf"(?im)^(?P<include>\.include\s+)(?P<path>\S*?){pattern}(?P<lin>__lin)?\.spice\s*$",
                              swap, text)
        if found != count:
            raise BenchError(f"the header has {found} includes of the kit's {name} files, expected {count}")
        for kit in kits:
            if not kit.is_file():
                raise BenchError(f"the kit has no {kit}")
    path = folder / f"passives_{end}_header.spice"
    path.write_text(text)
    return path


def mim_header(folder, end):
    """The corner's header with the MIM's area density and edge bias of the kit's other capacitance end.

    The kit's cap_mim_m3_1 takes sw_cap_mim_ca and sw_cap_mim_dw from parameters_cap_*.spice (camimc and
    cpmimc of the r+c files reach no model here), so the far end's two lines follow the corner's include and
    override it, and the rest of the corner stays as it is."""
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    match = re.search(r"(?im)^\.include\s+(\S*)parameters_cap_(?:low|nom|high)\.spice\s*$", text)
    if not match:
        raise BenchError("the header has no parameters_cap include to set the MIM's end")
    kit = Path(f"{match[1]}parameters_cap_{end}.spice")
    if not kit.is_file():
        raise BenchError(f"the kit has no {kit}")
    lines = [line for line in kit.read_text().splitlines() if re.match(r"\.param\s+sw_cap_mim_(ca|dw)\s*=", line)]
    if len(lines) != 2:
        raise BenchError(f"{kit.name} does not set sw_cap_mim_ca and sw_cap_mim_dw once each")
    path = folder / f"mim_{end}_header.spice"
    path.write_text(text[:match.end()] + "\n" + "\n".join(lines) + text[match.end():])
    return path


def cell_mim_sizes():
    """Width and length of every cap_mim_m3_1 in the gm_cell that the bench simulates."""
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    match = re.search(r"(?ims)^\.subckt\s+gm_cell\s.*?^\.ends", text)
    if not match:
        raise BenchError("the netlist holds no gm_cell")
    sizes = []
    for line in match[0].splitlines():
        fields = line.split("$")[0].split()
        if fields and "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = dict(field.split("=") for field in fields if "=" in field)
            sizes.append((spice_number(size["w"]), spice_number(size["l"])))
    return sizes


def units_deck(sizes):
    lines = ["model: one MIM unit of each size", ""]
    for k, (width, length) in enumerate(sizes):
        lines += [f"xunit{k} unit{k} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}",
                  f"vunit{k} unit{k} 0 dc 0 ac 1"]
    lines += ["", ".control", "save " + " ".join(f"i(vunit{k})" for k in range(len(sizes))), "ac lin 1 1meg 1meg"]
    for k in range(len(sizes)):
        lines += [f"let unit = imag(-i(vunit{k}))/(2*pi*1e6)", f'echo "unit {k} $&unit"']
    return "\n".join(lines + [".endc", ".end", ""])


def mim_groups(folder, name, header):
    """Capacitance of a ladder unit, a master unit and the gm_cell's own MIM, summed, under one header."""
    cell_sizes = cell_mim_sizes()
    sizes = [(ladder_unit_size(),) * 2, (master_units()[1],) * 2] + cell_sizes
    units = tagged(simulate(name, units_deck(sizes), folder, header=header), "unit", 2)
    if not np.array_equal(units[:, 0], np.arange(len(sizes))) or np.any(units[:, 1] <= 0):
        raise BenchError(f"{name}: a MIM unit is missing or not positive")
    return {"ladder": units[0, 1], "master": units[1, 1], "cell": float(np.sum(units[2:, 1]))}


def cell_parameters(log):
    forward, reverse = tagged(log, "forward", 5), tagged(log, "reverse", 5)
    if forward.shape != reverse.shape or not np.array_equal(forward[:, 0], reverse[:, 0]):
        raise BenchError("the cell's two runs do not share their vtune levels")
    rows = np.column_stack([forward, reverse[:, 1:]])
    cell = {"vtune_v": rows[:, 0].tolist()}
    cell |= {field: rows[:, k + 1].tolist() for k, field in enumerate(model.CELL_FIELDS)}
    forward, reverse = tagged(log, "forward_2mhz", 5), tagged(log, "reverse_2mhz", 5)
    if not (np.array_equal(forward[:, 0], rows[:, 0]) and np.array_equal(reverse[:, 0], rows[:, 0])):
        raise BenchError("the cell's 2 MHz runs do not share its vtune levels")
    high = np.column_stack([forward[:, 1:], reverse[:, 1:]])
    cell["at_2mhz"] = {field: high[:, k].tolist() for k, field in enumerate(model.CELL_FIELDS)}
    if np.any(rows[:, 1] <= 0):
        raise BenchError("the cell's Gm is not positive, so the ladder's wiring would not hold")
    return cell, rows


def mim_part(corner, far, factor):
    """MIM part of a term at the corner, from the term there and at the far end: T = T_x + m T_mim."""
    return ((np.asarray(corner) - np.asarray(far)) / (1 - factor)).tolist()


def tune_levels(folder, name, vdd, header=None):
    levels = tagged(simulate(name, tuning_deck(vdd), folder, header=header), "level", 2)
    if levels.shape[0] != model.CODES or not np.array_equal(levels[:, 0], np.arange(model.CODES)):
        raise BenchError(f"{name}: the tune dac run did not give one level a code")
    return levels[:, 1].tolist()


def master_terms(folder, name, rows, master_unit, header=None):
    """Plates, cell side, residue and the trial's crossing, from two trials either side of the vtune at which
    Gm T/2 meets C_m with its wiring, about 5 % over its units."""
    master_count, _ = master_units()
    estimate = float(np.interp(2 * MASTER_WIRING * master_count * master_unit / PERIOD_S, rows[:, 1], rows[:, 0]))
    log = simulate(name, expand(ROOT / "benches/model_master.sp"), folder, f".param vt={estimate:.6g} trials=2\n",
                   header=header)
    trials = tagged(log, "trial", 2)
    if trials.shape[0] != 2 or trials[0, 1] == trials[1, 1]:
        raise BenchError(f"{name}: the master's two trials did not run")
    crossing = trials[0, 0] - trials[0, 1] * (trials[1, 0] - trials[0, 0]) / (trials[1, 1] - trials[0, 1])
    trial_gm = np.interp(trials[:, 0], rows[:, 0], rows[:, 1])
    slope = (trials[1, 1] - trials[0, 1]) / math.log(trial_gm[1] / trial_gm[0])
    if not 0.97 * estimate < crossing < 1.03 * estimate:
        raise BenchError(f"{name}: the trial crosses at {crossing:.4g} V, too far from the estimate {estimate:.4g} V")
    terms = {"plate_c_f": tagged(log, "plate", 1)[0, 0], "cell_side_c_f": tagged(log, "cell_side", 1)[0, 0],
             "residue_v": tagged(log, "residue", 1)[0, 0], "crossing_vtune_v": crossing, "trial_slope_v": slope}
    return terms, estimate


def bank_terms(folder, name, header=None):
    log = simulate(name, bank_deck(), folder, header=header)
    on_c, on_r = tagged(log, "bank_on", 2)[0]
    off_c = tagged(log, "bank_off", 1)[0, 0]
    if not (0 < off_c < 0.2 * on_c and on_r > 0):
        raise BenchError(f"{name}: range_unit gives {on_c:.4g} F on and {off_c:.4g} F off, not a switched unit")
    return {"on_c_f": on_c, "on_r_ohm": on_r, "off_c_f": off_c}


def characterise(folder, vdd):
    cell, rows = cell_parameters(simulate("model_cell", expand(ROOT / "benches/model_cell.sp"), folder))
    units = mim_groups(folder, "model_units", None)
    ladder_unit, master_unit = units["ladder"], units["master"]
    levels = tune_levels(folder, "model_tuning", vdd)
    master, estimate = master_terms(folder, "model_master", rows, master_unit)
    bank = bank_terms(folder, "model_bank")

    node_c, floating, grounded, bank_units, _ = ladder_capacitance(ladder_unit)
    table = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "cell": cell,
        "tune_levels_v": levels,
        "ladder": {"node_c_f": node_c, "units": floating, "grounded_units": grounded, "bank_units": bank_units,
                   "source_g_s": 1 / (2 * SOURCE_OHM), "unit_c_f": ladder_unit, "bank": bank},
        "master": {"period_s": PERIOD_S, "step_v": STEP_V, "units": master_units()[0], "unit_c_f": master_unit,
                   "code_ratio": CODE_RATIO} | master,
    }
    far_units = {}
    table["far"] = {end: far_end(folder, end, vdd, rows, far_units) for end in passive_ends()[1]}
    table["mim"] = mim_split(folder, table, units, far_units, estimate)
    return table


def far_end(folder, end, vdd, rows, far_units):
    """Every term that a resistor or a MIM moves, measured again with the kit's passives at the far end and
    the transistors, supply and temperature at the corner, as the crossing of both would run."""
    header = passives_header(folder, end)
    cell, far_rows = cell_parameters(simulate(f"model_cell_{end}", expand(ROOT / "benches/model_cell.sp"), folder,
                                              header=header))
    if not np.array_equal(far_rows[:, 0], rows[:, 0]):
        raise BenchError(f"the cell at the {end} end does not share the corner's vtune levels")
    units = far_units[end] = mim_groups(folder, f"model_units_{end}", header)
    master, _ = master_terms(folder, f"model_master_{end}", far_rows, units["master"], header)
    return {"cell": cell, "tune_levels_v": tune_levels(folder, f"model_tuning_{end}", vdd, header),
            "ladder": {"node_c_f": ladder_capacitance(units["ladder"])[0], "unit_c_f": units["ladder"],
                       "bank": bank_terms(folder, f"model_bank_{end}", header)},
            "master": master | {"unit_c_f": units["master"]}}


def mim_split(folder, table, units, far_units, estimate):
    """Every MIM term measured again with only the MIM's density and edge bias at the far end, the cell on the
    same vtune levels and the master without its trials. Each term is linear in the MIM's density, so the two
    give its MIM part, and the factor of each group's own size moves it to the other end as well. The units
    at the far end of the passives read the same as with the MIM alone moved."""
    corner_end, far_ends = mim_ends()
    headers = {end: mim_header(folder, end) for end in far_ends[:1]}
    # a cell without MIM of its own keeps a factor of one and no MIM part
    has_cell_mim = units["cell"] > 0
    factors = {end: {group: far_units[end][group] / units[group] if units[group] > 0 else 1.0
                     for group in model.MIM_GROUPS} for end in far_ends}
    end = far_ends[0]
    factor = factors[end]
    if any(abs(factor[group] - 1) < 0.02 for group in model.MIM_GROUPS if group != "cell" or has_cell_mim):
        raise BenchError(f"the {end} MIM end moves a unit by under 2 %, too little to split the terms")

    log = simulate(f"model_cell_mim_{end}", expand(ROOT / "benches/model_cell.sp"), folder, header=headers[end])
    far_cell, rows = cell_parameters(log)
    if not np.array_equal(rows[:, 0], table["cell"]["vtune_v"]):
        raise BenchError("the far cell run does not share the cell's vtune levels")
    cell = table["cell"]
    if has_cell_mim:
        cell_mim = {field: mim_part(cell[field], far_cell[field], factor["cell"]) for field in model.CELL_FIELDS}
        high_mim = {field: mim_part(cell["at_2mhz"][field], far_cell["at_2mhz"][field], factor["cell"])
                    for field in model.CELL_FIELDS}
    else:
        cell_mim = high_mim = {field: [0.0] * len(rows) for field in model.CELL_FIELDS}

    log = simulate(f"model_master_mim_{end}", expand(ROOT / "benches/model_master.sp"), folder,
                   f".param vt={estimate:.6g} trials=0\n", header=headers[end])
    master = table["master"]
    side_far = tagged(log, "cell_side", 1)[0, 0]
    master_mim = {"plate_c_f": master["units"] * master["unit_c_f"],
                  "cell_side_c_f": mim_part(master["cell_side_c_f"], side_far, factor["cell"]) if has_cell_mim else 0.0}
    # with only the MIM moved, the plates must move as C_m's units alone within 1 %, so no other MIM sits on them
    plate_far = tagged(log, "plate", 1)[0, 0]
    plate_expected = master["plate_c_f"] + (factor["master"] - 1) * master_mim["plate_c_f"]
    if abs(plate_far / plate_expected - 1) > 0.01:
        raise BenchError(f"the plates read {plate_far:.4g} F at the {end} MIM end against {plate_expected:.4g} F "
                         "from C_m's units, so they hold MIM that the model does not count")

    log = simulate(f"model_bank_mim_{end}", bank_deck(), folder, header=headers[end])
    on_c, _ = tagged(log, "bank_on", 2)[0]
    off_c = tagged(log, "bank_off", 1)[0, 0]
    bank = table["ladder"]["bank"]
    # the bank's MIM takes the ladder unit's factor, so its unit must be the ladder's size
    if abs(bank["on_c_f"] / table["ladder"]["unit_c_f"] - 1) > 0.02:
        raise BenchError("range_unit's capacitance on is not the ladder's unit, so its MIM is another size")
    bank_mim = {"on_c_f": mim_part(bank["on_c_f"], on_c, factor["ladder"]),
                "off_c_f": mim_part(bank["off_c_f"], off_c, factor["ladder"])}

    node_mim = (np.array(table["ladder"]["node_c_f"]) - np.array(ladder_capacitance(0.0)[0])).tolist()
    return {"corner_end": corner_end, "split_end": end, "unit_c_f": units, "far_factors": factors,
            "cell": cell_mim, "cell_at_2mhz": high_mim, "node_c_f": node_mim, "bank": bank_mim, "master": master_mim}


def ladder_unit_size():
    return ladder_capacitance(1.0)[-1]


def model_code(table):
    gm = np.interp(table["tune_levels_v"], table["cell"]["vtune_v"], table["cell"]["gm_s"])
    threshold = np.interp(table["master"]["crossing_vtune_v"], table["cell"]["vtune_v"], table["cell"]["gm_s"])
    return model.sar_code(gm, threshold)


def mismatch(folder, vtune, code, vdd, table):
    header = mismatch_header(folder)
    log = simulate("model_mismatch", mismatch_deck(vtune, master_units()[1], code, vdd), folder, header=header)
    master = table["master"]
    ends = tagged(simulate("model_master_mismatch", master_mismatch_deck(master["crossing_vtune_v"]), folder,
                           header=header), "trial_end", 2)[:, 1]
    if len(ends) != MISMATCH_MASTERS:
        raise BenchError("the master mismatch run lost a sample")
    gm = tagged(log, "gm", 2)[:, 1]
    units = tagged(log, "unit", 2)[:, 1]
    offset = tagged(log, "preamp_offset", 2)[:, 1] / tagged(log, "preamp_gain", 2)[:, 1]
    levels = tagged(log, "tune_level", 2)[:, 1]
    forward_c = tagged(log, "forward_c", 2)[:, 1]
    forward_c_2mhz = tagged(log, "forward_c_2mhz", 2)[:, 1]
    output_g = tagged(log, "output_g", 2)[:, 1]
    if (len(gm), len(units), len(offset), len(levels), len(forward_c), len(output_g), len(forward_c_2mhz)) != (
            MISMATCH_CELLS, MISMATCH_UNITS, MISMATCH_COMPARATORS, MISMATCH_TUNERS, MISMATCH_CELLS, MISMATCH_CELLS,
            MISMATCH_CELLS):
        raise BenchError("the mismatch run lost a sample")
    return {"gm_sigma": float(np.std(gm, ddof=1) / np.mean(gm)),
            "unit_c_sigma": float(np.std(units, ddof=1) / np.mean(units)),
            "comparator_offset_sigma_v": float(np.std(offset, ddof=1)),
            "tune_offset_sigma_v": float(np.std(levels, ddof=1)),
            "trial_sigma": float(np.std(ends, ddof=1) / master["trial_slope_v"]),
            "forward_c_sigma_f": float(np.std(forward_c, ddof=1)),
            "forward_c_rise_sigma_f": float(np.std(forward_c_2mhz - forward_c, ddof=1)),
            "output_g_sigma_s": float(np.std(output_g, ddof=1)),
            "samples": {"cells": MISMATCH_CELLS, "units": MISMATCH_UNITS, "comparators": MISMATCH_COMPARATORS,
                        "tuners": MISMATCH_TUNERS, "masters": MISMATCH_MASTERS}}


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


def envelope(edges):
    """Mean plus or minus three sigma of the calibrated edges, the end further from zero, with its sign."""
    mean, spread = float(np.mean(edges)), 3 * float(np.std(edges))
    return max(mean + spread, mean - spread, key=abs)


def edge_figures(folder, filter_model, code, vtune):
    """The model's edge in both ranges against the transistors' at the model's code, and its output noise."""
    log = simulate("model_ac", expand(ROOT / "benches/model_ac.sp"), folder, f".param code={code}\n")
    transistor_vtune = tagged(log, "vtune", 1)[0, 0]
    figures = {"model_code": code, "model_vtune_mv": 1e3 * vtune, "vtune_match_mv": 1e3 * (vtune - transistor_vtune)}
    for second_range, suffix, name in ((False, "", "ac.txt"), (True, "_2mhz", "ac_2mhz.txt")):
        table = measure.load_table(folder / name, 2)
        freq, transistor_db = table[:, 0], table[:, 1]
        model_db = 20 * np.log10(np.abs(filter_model.ladder(vtune, second_range=second_range).response(freq)))
        np.savetxt(folder / f"model_response{suffix}.txt", np.column_stack([freq, model_db, transistor_db]),
                   header="frequency_hz model_db transistor_db")
        band = freq[(freq >= 5e3) & (freq <= 3 * filter_model.nominal_edge_hz(second_range))]
        model_edge = measure.ripple_edge_hz(freq, model_db)
        transistor_edge = measure.ripple_edge_hz(freq, transistor_db)
        figures |= {
            f"edge_match{suffix}_pct": 100 * (model_edge / transistor_edge - 1),
            f"predicted_edge{suffix}_pct": filter_model.edge_error_pct(model_edge, second_range),
            f"transistor_edge{suffix}_pct": filter_model.edge_error_pct(transistor_edge, second_range),
            f"residual_code_step{suffix}_pct": filter_model.code_step_pct(code, band, second_range),
        }
        if not second_range:
            conductance_free = filter_model.edge_hz(vtune, band, output_g=False)
            figures["residual_output_conductance_pct"] = 100 * (filter_model.edge_hz(vtune, band) / conductance_free - 1)

    density = filter_model.noise(vtune, filter_model.noise_freq)
    np.savetxt(folder / "noise_density.txt", np.column_stack([filter_model.noise_freq, density]),
               header="frequency_hz noise_v_per_rthz (.noise estimate, differential output)")
    figures["noise_uvrms"] = 1e6 * model.integrated_rms(filter_model.noise_freq, density)
    figures["tune_line_noise_uvrms"] = filter_model.tune_line_noise_uvrms(vtune, TONE_HZ, TONE_VPP)
    figures["bank_off_ff"] = 1e15 * filter_model.bank["off_c_f"]
    figures["bank_on_ohm"] = filter_model.bank["on_r_ohm"]
    figures["ceff_pf"] = 1e12 * model.effective_capacitance(filter_model.plate_c, filter_model.cell_side_c)
    figures["crossing_vtune_mv"] = 1e3 * filter_model.crossing_vtune
    figures["threshold_analytic_pct"] = 100 * (filter_model.analytic_threshold() / filter_model.threshold() - 1)
    figures["analytic_code"] = model.sar_code(filter_model.gm(filter_model.tune_levels), filter_model.analytic_threshold())
    return figures | far_figures(folder, filter_model.far_ends)


def far_figures(folder, ends):
    """The calibrated edge in both ranges at each far end of the kit's passives, no mismatch."""
    figures = {}
    for end in ends:
        far = model.load_parameters(folder / "model_parameters.json", far=end)
        code = far.code()
        figures[f"model_code_{end}_passives"] = code
        for second_range, suffix in ((False, ""), (True, "_2mhz")):
            freq = np.logspace(math.log10(5e3), math.log10(3 * far.nominal_edge_hz(second_range)), 600)
            edge = far.edge_hz(far.tune_levels[code], freq, second_range=second_range)
            figures[f"predicted_edge_{end}_passives{suffix}_pct"] = far.edge_error_pct(edge, second_range)
    return figures


def residual_figures(filter_model, code, vtune, seed, far_models):
    """The calibrated edge over mismatch draws in both ranges, each draw rounding to its own code, at the
    corner and at each far end of the kit's passives. The row's figure at the far end is the end further from
    zero where the corner has two."""
    figures = {}
    for second_range, suffix in ((False, ""), (True, "_2mhz")):
        freq = np.logspace(math.log10(5e3), math.log10(3 * filter_model.nominal_edge_hz(second_range)), 600)
        codes, edges = filter_model.monte_carlo(freq, MONTE_CARLO_SAMPLES, seed, second_range=second_range)
        figures |= {
            f"predicted_3sigma{suffix}_pct": envelope(edges),
            f"residual_3sigma{suffix}_pct": 3 * float(np.std(edges)),
            f"residual_mean{suffix}_pct": float(np.mean(edges)),
        }
        if not second_range:
            figures["code_sigma"] = float(np.std(codes))
        far_envelopes = []
        for end, far in far_models.items():
            _, far_edges = far.monte_carlo(freq, MONTE_CARLO_SAMPLES, seed, second_range=second_range)
            far_envelopes.append(envelope(far_edges))
            figures |= {
                f"predicted_3sigma_{end}_passives{suffix}_pct": far_envelopes[-1],
                f"residual_mean_{end}_passives{suffix}_pct": float(np.mean(far_edges)),
            }
        figures[f"predicted_3sigma_far_passives{suffix}_pct"] = max(far_envelopes, key=abs)
    slope = np.gradient(filter_model.cell_table["gm_s"], filter_model.vtune_grid)
    gm = float(filter_model.gm(vtune))
    figures |= {
        "model_code": code,
        "gm_sigma_pct": 100 * filter_model.gm_sigma,
        "offset_sigma_mv": 1e3 * filter_model.gm_sigma * gm / float(np.interp(vtune, filter_model.vtune_grid, slope)),
        "unit_sigma_pct": 100 * filter_model.unit_sigma,
        "comparator_sigma_mv": 1e3 * filter_model.comparator_sigma,
        "tune_sigma_mv": 1e3 * filter_model.tune_sigma,
        "trial_sigma_pct": 100 * filter_model.trial_sigma,
        "forward_c_sigma_ff": 1e15 * filter_model.forward_c_sigma,
    }
    return figures


def main(argv=None):
    # the edge and noise run alone, and the mismatch residuals apart, so that a fault aimed at the model's
    # edge reruns only the short part
    residuals = "--residuals" in (sys.argv[1:] if argv is None else argv)
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    try:
        table = characterise(folder, vdd)
        code = model_code(table)
        vtune = table["tune_levels_v"][code]
        if residuals:
            table["mismatch"] = mismatch(folder, vtune, code, vdd, table)
        table["noise"], dac_noise_ratio = noise(folder, table, code, temp_c)
        (folder / "model_parameters.json").write_text(json.dumps(table, indent=1) + "\n")

        filter_model = model.load_parameters(folder / "model_parameters.json")
        if filter_model.code() != code:
            raise BenchError("the parameter file gives another code than the bench found")
        if residuals:
            far_models = {end: model.load_parameters(folder / "model_parameters.json", far=end)
                          for end in filter_model.far_ends}
            figures = residual_figures(filter_model, code, vtune, seed, far_models)
        else:
            figures = edge_figures(folder, filter_model, code, vtune) | {"dac_noise_ratio": dac_noise_ratio}
    except (BenchError, measure.MeasureError, model.ParameterError) as error:
        sys.exit(f"model: {error}")
    if not all(math.isfinite(value) for value in figures.values()):
        sys.exit("model: a figure is not finite")
    if not residuals:
        print("# noise_uvrms and tune_line_noise_uvrms are .noise estimates: ngspice has no periodic noise analysis")
    print_figures(figures)


if __name__ == "__main__":
    main()
