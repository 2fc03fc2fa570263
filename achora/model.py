import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from achora import measure

PROTOTYPE_G = (1.5963, 1.0967, 1.5963)
EDGE_HZ = measure.NOMINAL_EDGE_HZ
SECOND_EDGE_HZ = 2 * EDGE_HZ
CODES = 64
CODE_BITS = 6
NOISE_BAND_HZ = (10e3, 1e6)

# leapfrog wiring: cell, source node, destination node, sign of its input (+1 straight, -1 crossed);
# node 0 is the filter input and node 3 the output
LADDER = (
    ("g1a", 0, 1, -1),
    ("g1b", 0, 1, -1),
    ("g1t", 1, 1, +1),
    ("g12", 2, 1, +1),
    ("g21", 1, 2, -1),
    ("g23", 3, 2, +1),
    ("g32", 2, 3, -1),
    ("g3t", 3, 3, +1),
)
CELL_NAMES = tuple(name for name, *_ in LADDER)

MISMATCH_FIELDS = ("gm_sigma", "unit_c_sigma", "comparator_offset_sigma_v", "tune_offset_sigma_v", "trial_sigma",
                   "forward_c_sigma_f", "forward_c_rise_sigma_f", "output_g_sigma_s")

CELL_FIELDS = ("gm_s", "forward_c_f", "input_g_s", "input_c_f", "reverse_g_s", "reverse_c_f", "output_g_s",
               "output_c_f")
BANK_FIELDS = ("on_c_f", "on_r_ohm", "off_c_f")
HIGH_HZ = 2e6

# MIM of the ladder and the banks, of C_m, and of the cells' own capacitors; each has its own size, so the
# kit's far end scales each by its own factor
MIM_GROUPS = ("ladder", "master", "cell")
MIM_ENDS = ("low", "high")

# terms that the kit's resistors or MIM move, which the bench measures again at each far end of the passives
FAR_TERMS = {"ladder": ("node_c_f", "bank"), "master": ("plate_c_f", "cell_side_c_f", "residue_v", "crossing_vtune_v")}


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """Differential two-port of one gm_cell, i = (ip - in)/2 into each port and v = vp - vn.

    y21 = Gm/2 + jw Cf, y11 = Gi + jw Ci, y12 = Gr + jw Cr, y22 = Go + jw Co. A positive Gm draws
    current into outp for a positive input, so the cell inverts. The conductances are taken at 1 kHz and
    the capacitances at 1 MHz; rise holds each term's change at 2 MHz, in the order of CELL_FIELDS. The
    assistant's loop makes both grow with frequency, a conductance as f^2 from 1 kHz and a capacitance as
    f^2 from 1 MHz, which fits the cell within 1 % of each term's change from 0.5 to 2 MHz.
    """

    gm: float
    forward_c: float = 0.0
    input_g: float = 0.0
    input_c: float = 0.0
    reverse_g: float = 0.0
    reverse_c: float = 0.0
    output_g: float = 0.0
    output_c: float = 0.0
    rise: tuple = (0.0,) * 8

    def admittances(self, omega):
        frequency = np.asarray(omega) / (2 * np.pi)
        conductance = (frequency / HIGH_HZ) ** 2
        capacitance = (frequency**2 - (HIGH_HZ / 2) ** 2) / (HIGH_HZ**2 - (HIGH_HZ / 2) ** 2)
        terms = (self.gm, self.forward_c, self.input_g, self.input_c, self.reverse_g, self.reverse_c,
                 self.output_g, self.output_c)
        gm, forward_c, input_g, input_c, reverse_g, reverse_c, output_g, output_c = (
            value + rise * (capacitance if k % 2 else conductance)
            for k, (value, rise) in enumerate(zip(terms, self.rise)))
        y11 = input_g + 1j * omega * input_c
        y12 = reverse_g + 1j * omega * reverse_c
        y21 = gm / 2 + 1j * omega * forward_c
        y22 = output_g + 1j * omega * output_c
        return y11, y12, y21, y22


@dataclass(frozen=True)
class Ladder:
    """Leapfrog ladder: eight cells, the differential capacitance of nodes 1 to 3, and the source.

    banks holds, for each node, the differential capacitance and series resistance of its switched units.
    """

    cells: dict
    capacitance: tuple
    source_g: float = None
    banks: tuple = ((0.0, 0.0),) * 3

    def node_admittance(self, freq):
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        matrix = np.zeros(omega.shape + (4, 4), dtype=complex)
        for name, source, destination, sign in LADDER:
            y11, y12, y21, y22 = self.cells[name].admittances(omega)
            matrix[..., destination, source] += sign * y21
            matrix[..., destination, destination] += y22
            matrix[..., source, source] += y11
            matrix[..., source, destination] += sign * y12
        for node, capacitance in enumerate(self.capacitance, 1):
            matrix[..., node, node] += 1j * omega * capacitance
        for node, (capacitance, resistance) in enumerate(self.banks, 1):
            if capacitance > 0:
                matrix[..., node, node] += 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance)
        if self.source_g is not None:
            matrix[..., 0, 0] += self.source_g
        return matrix

    def response(self, freq):
        """Output over source voltage, both differential."""
        matrix = self.node_admittance(freq)
        if self.source_g is None:
            inner = matrix[..., 1:, 1:]
            drive = -matrix[..., 1:, 0]
            return np.linalg.solve(inner, drive[..., None])[..., 2, 0]
        drive = np.zeros(matrix.shape[:-1], dtype=complex)
        drive[..., 0] = self.source_g
        return np.linalg.solve(matrix, drive[..., None])[..., 3, 0]

    def transfer_impedance(self, freq):
        """Output voltage per unit current into nodes 1 to 3, with the source at AC ground."""
        matrix = self.node_admittance(freq)
        if self.source_g is None:
            return np.linalg.inv(matrix[..., 1:, 1:])[..., 2, :]
        return np.linalg.inv(matrix)[..., 3, 1:]


def prototype_capacitance(gm, edge_hz=EDGE_HZ):
    """C_i = g_i Gm / (4 pi fp): a floating C between the outputs of a cell gives Gm/(2C)."""
    return tuple(g * gm / (4 * math.pi * edge_hz) for g in PROTOTYPE_G)


def ideal_ladder(gm, capacitance=None):
    if capacitance is None:
        capacitance = prototype_capacitance(gm)
    return Ladder({name: Cell(gm) for name in CELL_NAMES}, tuple(capacitance))


def ripple_edge_hz(freq, response):
    return measure.ripple_edge_hz(freq, 20 * np.log10(np.abs(response)))


# master trial

def effective_capacitance(plate_c, cell_side_c):
    """C_eff of one trial, from the plates' and the cell side's differential capacitance.

    The cell side, parked at the step's levels, shares its charge with the plates as the crossed window
    opens. The trial ends at zero when Gm T/4 = V (C - c)(C + c)/(2C + c), so C_eff = 2(C^2 - c^2)/(2C + c).
    """
    return 2 * (plate_c**2 - cell_side_c**2) / (2 * plate_c + cell_side_c)


def threshold_gm(c_eff, period_s, step_v, comparator_offset_v=0.0, residue_v=0.0):
    """Gm at which the trial's end voltage, V (k - 1) plus the residue, meets the comparator's offset."""
    k = 1 + (comparator_offset_v - residue_v) / step_v
    return 2 * c_eff * k / period_s


def sar_code(gm_of_code, threshold):
    """Successive approximation: a trial that reads k above one clears its bit."""
    code = 0
    for bit in reversed(range(CODE_BITS)):
        trial = code | 1 << bit
        if not gm_of_code[trial] > threshold:
            code = trial
    return code


# noise

def output_noise_density(ladder, freq, current_density):
    """Output noise of uncorrelated cells, each injecting its own output noise current into its node."""
    impedance = np.abs(ladder.transfer_impedance(freq)) ** 2
    power = np.zeros(np.shape(freq))
    for _, _, destination, _ in LADDER:
        power += impedance[..., destination - 1] * np.asarray(current_density) ** 2
    return np.sqrt(power)


def integrated_rms(freq, density, band=NOISE_BAND_HZ):
    freq = np.asarray(freq, dtype=float)
    if freq[0] > band[0] or freq[-1] < band[1]:
        raise measure.MeasureError("the noise densities do not span the band")
    grid = np.logspace(math.log10(band[0]), math.log10(band[1]), 2001)
    power = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.asarray(density) ** 2)))
    return math.sqrt(np.trapezoid(power, grid))


# parameters

def _array(table, key, length=None):
    if key not in table:
        raise ParameterError(f"parameter {key} is missing")
    try:
        values = np.asarray(table[key], dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"parameter {key} is not numeric") from None
    if values.ndim != 1 or len(values) < 2 or (length is not None and len(values) != length):
        raise ParameterError(f"parameter {key} has the wrong length")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"parameter {key} holds a value that is not finite")
    return values


def _number(table, key, positive=True):
    if key not in table:
        raise ParameterError(f"parameter {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"parameter {key} is not a finite number")
    if positive and value <= 0:
        raise ParameterError(f"parameter {key} must be positive")
    return float(value)


def _section(table, key):
    if not isinstance(table.get(key), dict):
        raise ParameterError(f"section {key} is missing")
    return table[key]


def load_parameters(path, mim=None, far=None):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no parameter file")
    try:
        table = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(table, dict):
        raise ParameterError(f"{path}: not a parameter file")
    try:
        return FilterModel(table, mim, far)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def _mim_split(table):
    """Each MIM group's factor at the kit's far ends, and the MIM part of every measured term at the corner."""
    split = _section(table, "mim")
    factors = _section(split, "far_factors")
    ends = [end for end in MIM_ENDS if end in factors]
    if not ends or set(factors) - set(MIM_ENDS):
        raise ParameterError(f"section far_factors must name the ends {' or '.join(MIM_ENDS)}")
    far = {end: {group: _number(_section(factors, end), group) for group in MIM_GROUPS} for end in ends}
    return split, far


def _far_table(table, end):
    """The corner's table with the terms measured at a far end of the kit's passives in place of its own."""
    far = _section(_section(table, "far"), end)
    if "tune_levels_v" not in far:
        raise ParameterError(f"the {end} end's tune_levels_v is missing")
    merged = dict(table) | {"cell": _section(far, "cell"), "tune_levels_v": far["tune_levels_v"]}
    for section, keys in FAR_TERMS.items():
        terms = _section(far, section)
        missing = [key for key in keys if key not in terms]
        if missing:
            raise ParameterError(f"the {end} end's {section} lacks {', '.join(missing)}")
        merged[section] = _section(table, section) | {key: terms[key] for key in keys}
    return merged


class FilterModel:
    """The calibrated filter at one corner, from the parameters that the model bench measures.

    Every measured term is a transistor part and a MIM part, T = T_x + m T_mim, with m = 1 at the corner.
    mim sets m: a number scales every MIM alike, and "low" or "high" takes the kit's far end, where each
    group (ladder and bank units, C_m, the cells' own capacitors) has the factor of its own size.

    far takes the terms that the bench measured at a far end of the kit's passives, where the resistors move
    with the MIM, in place of the corner's: the model of the crossing with the corner's transistors.
    """

    def __init__(self, table, mim=None, far=None):
        split, self.far_factors = _mim_split(table)
        far_terms = _section(table, "far")
        if set(far_terms) != set(self.far_factors):
            raise ParameterError("section far must hold exactly the ends of the MIM split")
        self.far_ends = tuple(end for end in MIM_ENDS if end in far_terms)
        far_tables = {end: _far_table(table, end) for end in self.far_ends}
        corner_node_c = _array(_section(table, "ladder"), "node_c_f", 3)
        self.far = far
        if far is not None:
            if mim is not None:
                raise ParameterError("a far end of the passives takes its own terms and no MIM factor")
            if far not in far_tables:
                raise ParameterError(f"the parameter file holds no terms at the {far} end")
            table = far_tables[far]
        if mim is None:
            mim = 1.0
        if isinstance(mim, str):
            if mim not in self.far_factors:
                raise ParameterError(f"the parameter file holds no factors for the {mim} MIM end")
            self.mim = dict(self.far_factors[mim])
        elif isinstance(mim, dict):
            if set(mim) != set(MIM_GROUPS):
                raise ParameterError(f"MIM factors must name the groups {', '.join(MIM_GROUPS)}")
            self.mim = {group: float(mim[group]) for group in MIM_GROUPS}
        else:
            self.mim = {group: float(mim) for group in MIM_GROUPS}
        if not all(math.isfinite(m) and m > 0 for m in self.mim.values()):
            raise ParameterError("a MIM factor must be positive")

        cell = _section(table, "cell")
        self.vtune_grid = _array(cell, "vtune_v")
        if np.any(np.diff(self.vtune_grid) <= 0):
            raise ParameterError("parameter vtune_v must rise")
        count = len(self.vtune_grid)
        high = _section(cell, "at_2mhz")
        cell_mim, high_mim = _section(split, "cell"), _section(split, "cell_at_2mhz")
        m = self.mim["cell"]
        self.cell_table, self.rise_table = {}, {}
        for field in CELL_FIELDS:
            at_1mhz = _array(cell, field, count) + (m - 1) * _array(cell_mim, field, count)
            at_2mhz = _array(high, field, count) + (m - 1) * _array(high_mim, field, count)
            self.cell_table[field] = at_1mhz
            self.rise_table[field] = at_2mhz - at_1mhz
        if np.any(self.cell_table["gm_s"] <= 0) or np.any(np.diff(self.cell_table["gm_s"]) <= 0):
            raise ParameterError("parameter gm_s must be positive and rise with vtune")
        self.tune_levels = _array(table, "tune_levels_v", CODES)

        ladder = _section(table, "ladder")
        node_mim = _array(split, "node_c_f", 3)
        if np.any(node_mim < 0) or np.any(node_mim > corner_node_c):
            raise ParameterError("a ladder node's MIM part lies outside its capacitance")
        self.capacitance = tuple(_array(ladder, "node_c_f", 3) + (self.mim["ladder"] - 1) * node_mim)
        self.floating_units = _array(ladder, "units", 3)
        self.grounded_units = _array(ladder, "grounded_units", 3)
        self.bank_units = _array(ladder, "bank_units", 3)
        if np.any(self.floating_units < 0) or np.any(self.grounded_units < 0) or np.any(self.bank_units < 0):
            raise ParameterError("a unit count is negative")
        if np.any(self.floating_units + self.grounded_units + self.bank_units <= 0):
            raise ParameterError("a ladder node has no capacitor units")
        self.source_g = _number(ladder, "source_g_s")
        bank = _section(ladder, "bank")
        self.bank = {field: _number(bank, field) for field in BANK_FIELDS}
        bank_mim = _section(split, "bank")
        for field in ("on_c_f", "off_c_f"):
            self.bank[field] += (self.mim["ladder"] - 1) * _number(bank_mim, field, positive=False)
            if self.bank[field] <= 0:
                raise ParameterError(f"the bank's {field} is not positive at the MIM factor")

        master = _section(table, "master")
        self.period = _number(master, "period_s")
        self.step = _number(master, "step_v")
        master_mim = _section(split, "master")
        corner_plate_c, corner_side_c = _number(master, "plate_c_f"), _number(master, "cell_side_c_f")
        self.plate_c = corner_plate_c + (self.mim["master"] - 1) * _number(master_mim, "plate_c_f")
        self.cell_side_c = corner_side_c + (self.mim["cell"] - 1) * _number(master_mim, "cell_side_c_f",
                                                                                 positive=False)
        if not 0 <= self.cell_side_c < self.plate_c:
            raise ParameterError("the master's cell side is not below its plates at the MIM factor")
        # the trial's crossing moves with C_eff, which the MIM factor moves
        self.mim_threshold_ratio = (effective_capacitance(self.plate_c, self.cell_side_c)
                                    / effective_capacitance(corner_plate_c, corner_side_c))
        self.master_units = _number(master, "units")
        self.residue = _number(master, "residue_v", positive=False)
        self.code_ratio = _number(master, "code_ratio")
        self.crossing_vtune = _number(master, "crossing_vtune_v")
        if not self.vtune_grid[0] <= self.crossing_vtune <= self.vtune_grid[-1]:
            raise ParameterError("the master's crossing lies outside the cell's table")
        self.crossing_gm = float(np.interp(self.crossing_vtune, self.vtune_grid, _array(cell, "gm_s", count)))

        # the mismatch section is measured only where the residuals are wanted
        self.has_mismatch = "mismatch" in table
        mismatch = _section(table, "mismatch") if self.has_mismatch else {key: 0.0 for key in MISMATCH_FIELDS}
        self.gm_sigma = _number(mismatch, "gm_sigma", positive=False)
        self.unit_sigma = _number(mismatch, "unit_c_sigma", positive=False)
        self.comparator_sigma = _number(mismatch, "comparator_offset_sigma_v", positive=False)
        self.tune_sigma = _number(mismatch, "tune_offset_sigma_v", positive=False)
        self.trial_sigma = _number(mismatch, "trial_sigma", positive=False)
        self.forward_c_sigma = _number(mismatch, "forward_c_sigma_f", positive=False)
        self.forward_rise_sigma = _number(mismatch, "forward_c_rise_sigma_f", positive=False)
        self.output_g_sigma = _number(mismatch, "output_g_sigma_s", positive=False)

        noise = _section(table, "noise")
        self.noise_freq = _array(noise, "frequency_hz")
        self.cell_noise = _array(noise, "cell_current_a", len(self.noise_freq))
        self.tune_noise = _array(noise, "tune_line_v", len(self.noise_freq))
        self.noise_vtune = _number(noise, "vtune_v")

    def cell(self, vtune, output_g=True):
        if not self.vtune_grid[0] <= vtune <= self.vtune_grid[-1]:
            raise ParameterError(f"vtune {vtune:g} V lies outside the cell's table")
        values = {field: float(np.interp(vtune, self.vtune_grid, column)) for field, column in self.cell_table.items()}
        rise = {field: float(np.interp(vtune, self.vtune_grid, column)) for field, column in self.rise_table.items()}
        if not output_g:
            values["output_g_s"] = 0.0
        return Cell(*(values[field] for field in CELL_FIELDS), rise=tuple(rise[field] for field in CELL_FIELDS))

    def gm(self, vtune):
        return np.interp(vtune, self.vtune_grid, self.cell_table["gm_s"])

    def nominal_edge_hz(self, second_range=False):
        return SECOND_EDGE_HZ if second_range else EDGE_HZ

    def edge_error_pct(self, edge_hz, second_range=False):
        return measure.edge_error_pct(edge_hz, self.nominal_edge_hz(second_range))

    def banks(self, second_range=False):
        """Differential capacitance and series resistance of each node's bank: N units a side in parallel
        count N/2 for vp - vn, on to vss in the first range and as their off residual in the second."""
        half = self.bank_units / 2
        if second_range:
            return tuple((float(n * self.bank["off_c_f"]), 0.0) for n in half)
        return tuple((float(n * self.bank["on_c_f"]), float(self.bank["on_r_ohm"] / n) if n else 0.0) for n in half)

    def unit_sigma_of_nodes(self, second_range=False):
        """Relative sigma of each node's MIM: a floating unit weighs 1 and a unit to vss on either side 1/4."""
        side = self.grounded_units + (0 if second_range else self.bank_units)
        total = self.floating_units + side / 2
        squares = self.floating_units + side / 8
        return self.unit_sigma * np.sqrt(squares) / total

    def ladder(self, vtune, gm_factors=None, capacitance_factors=(1, 1, 1), output_g=True, second_range=False,
               cell_deltas=None):
        """cell_deltas holds, for each cell, one normal draw for its lag, which moves the forward capacitance at
        1 MHz and its rise to 2 MHz together, and one for its output conductance."""
        base = self.cell(vtune, output_g)
        factors = gm_factors if gm_factors is not None else np.ones(len(CELL_NAMES))
        deltas = cell_deltas if cell_deltas is not None else np.zeros((len(CELL_NAMES), 2))
        cells = {}
        for name, factor, (lag, conductance) in zip(CELL_NAMES, factors, deltas):
            rise = list(base.rise)
            rise[1] += lag * self.forward_rise_sigma
            cells[name] = replace(base, gm=base.gm * factor, forward_c=base.forward_c + lag * self.forward_c_sigma,
                                  output_g=base.output_g + (conductance * self.output_g_sigma if output_g else 0.0),
                                  rise=tuple(rise))
        capacitance = tuple(c * f for c, f in zip(self.capacitance, capacitance_factors))
        banks = tuple((c * f, r / f) for (c, r), f in zip(self.banks(second_range), capacitance_factors))
        return Ladder(cells, capacitance, self.source_g, banks)

    def analytic_threshold(self):
        """Threshold from C_eff and the residue, which leaves out the charge of the window and park switches."""
        c_eff = effective_capacitance(self.plate_c, self.cell_side_c)
        return threshold_gm(c_eff, self.period, self.step, 0.0, self.residue)

    def threshold(self, comparator_offset_v=0.0, capacitance_factor=1.0):
        """Gm at the master trial's measured crossing, moved by the MIM factor through C_eff, the comparator's
        offset and C_m's mismatch. The crossing is taken on the corner's own cell, which the trial ran."""
        return self.crossing_gm * self.mim_threshold_ratio * capacitance_factor * (1 + comparator_offset_v / self.step)

    def code(self, master_gm_factor=1.0, comparator_offset_v=0.0, capacitance_factor=1.0, tune_offset_v=0.0):
        gm_of_code = self.gm(self.tune_levels + tune_offset_v) * master_gm_factor
        return sar_code(gm_of_code, self.threshold(comparator_offset_v, capacitance_factor))

    def edge_hz(self, vtune, freq, **options):
        return ripple_edge_hz(freq, self.ladder(vtune, **options).response(freq))

    def code_step_pct(self, code, freq, second_range=False):
        """Edge at the code against the edge at the centre of its step, where the rounding leaves nothing."""
        centre = self.threshold() / math.sqrt(self.code_ratio)
        vtune_centre = float(np.interp(centre, self.cell_table["gm_s"], self.vtune_grid))
        at_code = self.edge_hz(self.tune_levels[code], freq, second_range=second_range)
        return 100 * (at_code / self.edge_hz(vtune_centre, freq, second_range=second_range) - 1)

    def monte_carlo(self, freq, count, seed, second_range=False):
        """Calibrated code and edge error over random draws of the master's trial, the cells, capacitors,
        comparator and the tune dac with its buffer. The master's draw is its whole trial (its cell, C_m, the
        switches' charge), measured at the crossing. The dac's offset moves the master and the filter
        together, so it moves the code but hardly the edge. Both ranges draw the same samples from the same
        seed, as one die would."""
        if not self.has_mismatch:
            raise ParameterError("section mismatch is missing, so there are no draws to make")
        rng = np.random.default_rng(seed)
        node_sigma = self.unit_sigma_of_nodes(second_range)
        codes = np.zeros(count, dtype=int)
        edges = np.zeros(count)
        for sample in range(count):
            master = 1 + self.trial_sigma * rng.standard_normal()
            offset = self.comparator_sigma * rng.standard_normal()
            tune_offset = self.tune_sigma * rng.standard_normal()
            cell_factors = 1 + self.gm_sigma * rng.standard_normal(len(CELL_NAMES))
            cell_deltas = rng.standard_normal((len(CELL_NAMES), 2))
            node_factors = 1 + node_sigma * rng.standard_normal(3)
            code = self.code(1.0, offset, master, tune_offset)
            codes[sample] = code
            ladder = self.ladder(self.tune_levels[code] + tune_offset, cell_factors, node_factors,
                                 second_range=second_range, cell_deltas=cell_deltas)
            edges[sample] = self.edge_error_pct(ripple_edge_hz(freq, ladder.response(freq)), second_range)
        return codes, edges

    def noise(self, vtune, freq):
        return output_noise_density(self.ladder(vtune), freq, np.interp(freq, self.noise_freq, self.cell_noise))

    def tune_line_noise_uvrms(self, vtune, tone_hz, tone_vpp, band=NOISE_BAND_HZ):
        """Sidebands that the Vtune line's noise puts on a tone: every Gm moves by dGm/Gm, so the response
        moves by -f dH/df, and the tone's output carries that share of the line's relative noise."""
        gm = float(self.gm(vtune))
        slope = float(np.interp(vtune, self.vtune_grid, np.gradient(self.cell_table["gm_s"], self.vtune_grid)))
        ladder = self.ladder(vtune)
        step = 1e-3
        response = ladder.response(np.array([tone_hz * (1 - step), tone_hz, tone_hz * (1 + step)]))
        sensitivity = abs((response[2] - response[0]) / (2 * step))
        line_rms = integrated_rms(self.noise_freq, self.tune_noise, band)
        return 1e6 * sensitivity * tone_vpp / (2 * math.sqrt(2)) * slope / gm * line_rms
