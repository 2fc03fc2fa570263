import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from achora import measure

PROTOTYPE_G = (1.5963, 1.0967, 1.5963)
EDGE_HZ = measure.NOMINAL_EDGE_HZ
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

CELL_FIELDS = ("gm_s", "forward_c_f", "input_g_s", "input_c_f", "reverse_g_s", "reverse_c_f", "output_g_s",
               "output_c_f")


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Cell:
    """Differential two-port of one gm_cell, i = (ip - in)/2 into each port and v = vp - vn.

    y21 = Gm/2 + jw Cf, y11 = Gi + jw Ci, y12 = Gr + jw Cr, y22 = Go + jw Co. A positive Gm draws
    current into outp for a positive input, so the cell inverts.
    """

    gm: float
    forward_c: float = 0.0
    input_g: float = 0.0
    input_c: float = 0.0
    reverse_g: float = 0.0
    reverse_c: float = 0.0
    output_g: float = 0.0
    output_c: float = 0.0

    def admittances(self, omega):
        y11 = self.input_g + 1j * omega * self.input_c
        y12 = self.reverse_g + 1j * omega * self.reverse_c
        y21 = self.gm / 2 + 1j * omega * self.forward_c
        y22 = self.output_g + 1j * omega * self.output_c
        return y11, y12, y21, y22


@dataclass(frozen=True)
class Ladder:
    """Leapfrog ladder: eight cells, the differential capacitance of nodes 1 to 3, and the source."""

    cells: dict
    capacitance: tuple
    source_g: float = None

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


def load_parameters(path):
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
        return FilterModel(table)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


class FilterModel:
    """The calibrated filter at one corner, from the parameters that the model bench measures."""

    def __init__(self, table):
        cell = _section(table, "cell")
        self.vtune_grid = _array(cell, "vtune_v")
        if np.any(np.diff(self.vtune_grid) <= 0):
            raise ParameterError("parameter vtune_v must rise")
        self.cell_table = {field: _array(cell, field, len(self.vtune_grid)) for field in CELL_FIELDS}
        if np.any(self.cell_table["gm_s"] <= 0) or np.any(np.diff(self.cell_table["gm_s"]) <= 0):
            raise ParameterError("parameter gm_s must be positive and rise with vtune")
        self.tune_levels = _array(table, "tune_levels_v", CODES)

        ladder = _section(table, "ladder")
        self.capacitance = tuple(_array(ladder, "node_c_f", 3))
        self.ladder_units = tuple(_array(ladder, "units", 3))
        self.source_g = _number(ladder, "source_g_s")

        master = _section(table, "master")
        self.period = _number(master, "period_s")
        self.step = _number(master, "step_v")
        self.plate_c = _number(master, "plate_c_f")
        self.cell_side_c = _number(master, "cell_side_c_f")
        self.master_units = _number(master, "units")
        self.residue = _number(master, "residue_v", positive=False)
        self.code_ratio = _number(master, "code_ratio")

        mismatch = _section(table, "mismatch")
        self.gm_sigma = _number(mismatch, "gm_sigma", positive=False)
        self.unit_sigma = _number(mismatch, "unit_c_sigma", positive=False)
        self.comparator_sigma = _number(mismatch, "comparator_offset_sigma_v", positive=False)
        self.tune_sigma = _number(mismatch, "tune_offset_sigma_v", positive=False)

        noise = _section(table, "noise")
        self.noise_freq = _array(noise, "frequency_hz")
        self.cell_noise = _array(noise, "cell_current_a", len(self.noise_freq))
        self.tune_noise = _array(noise, "tune_line_v", len(self.noise_freq))
        self.noise_vtune = _number(noise, "vtune_v")

    def cell(self, vtune, output_g=True):
        if not self.vtune_grid[0] <= vtune <= self.vtune_grid[-1]:
            raise ParameterError(f"vtune {vtune:g} V lies outside the cell's table")
        values = {field: float(np.interp(vtune, self.vtune_grid, column)) for field, column in self.cell_table.items()}
        if not output_g:
            values["output_g_s"] = 0.0
        return Cell(*(values[field] for field in CELL_FIELDS))

    def gm(self, vtune):
        return np.interp(vtune, self.vtune_grid, self.cell_table["gm_s"])

    def ladder(self, vtune, gm_factors=None, capacitance_factors=(1, 1, 1), output_g=True):
        base = self.cell(vtune, output_g)
        factors = gm_factors if gm_factors is not None else np.ones(len(CELL_NAMES))
        cells = {name: replace(base, gm=base.gm * factor) for name, factor in zip(CELL_NAMES, factors)}
        capacitance = tuple(c * f for c, f in zip(self.capacitance, capacitance_factors))
        return Ladder(cells, capacitance, self.source_g)

    def threshold(self, comparator_offset_v=0.0, capacitance_factor=1.0):
        c_eff = effective_capacitance(self.plate_c * capacitance_factor, self.cell_side_c)
        return threshold_gm(c_eff, self.period, self.step, comparator_offset_v, self.residue)

    def code(self, master_gm_factor=1.0, comparator_offset_v=0.0, capacitance_factor=1.0, tune_offset_v=0.0):
        gm_of_code = self.gm(self.tune_levels + tune_offset_v) * master_gm_factor
        return sar_code(gm_of_code, self.threshold(comparator_offset_v, capacitance_factor))

    def edge_hz(self, vtune, freq, **options):
        return ripple_edge_hz(freq, self.ladder(vtune, **options).response(freq))

    def code_step_pct(self, code, freq):
        """Edge at the code against the edge at the centre of its step, where the rounding leaves nothing."""
        centre = self.threshold() / math.sqrt(self.code_ratio)
        vtune_centre = float(np.interp(centre, self.cell_table["gm_s"], self.vtune_grid))
        return 100 * (self.edge_hz(self.tune_levels[code], freq) / self.edge_hz(vtune_centre, freq) - 1)

    def monte_carlo(self, freq, count, seed):
        """Calibrated code and edge error over random draws of the cells, capacitors, comparator and the
        tune dac with its buffer. The dac's offset moves the master and the filter together, so it moves the
        code but hardly the edge."""
        rng = np.random.default_rng(seed)
        master_units = self.master_units
        codes = np.zeros(count, dtype=int)
        edges = np.zeros(count)
        for sample in range(count):
            master_gm = 1 + self.gm_sigma * rng.standard_normal()
            master_c = 1 + self.unit_sigma / math.sqrt(master_units) * rng.standard_normal()
            offset = self.comparator_sigma * rng.standard_normal()
            tune_offset = self.tune_sigma * rng.standard_normal()
            cell_factors = 1 + self.gm_sigma * rng.standard_normal(len(CELL_NAMES))
            node_factors = 1 + self.unit_sigma / np.sqrt(self.ladder_units) * rng.standard_normal(3)
            code = self.code(master_gm, offset, master_c, tune_offset)
            codes[sample] = code
            ladder = self.ladder(self.tune_levels[code] + tune_offset, cell_factors, node_factors)
            edges[sample] = measure.edge_error_pct(ripple_edge_hz(freq, ladder.response(freq)))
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
