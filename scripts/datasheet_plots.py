"""Generates the datasheet's plots in doc/ (datasheet_response.png, datasheet_response_2mhz.png, datasheet_code.png,
datasheet_thd.png and datasheet_noise.png) from the folder of a signoff run of signoff/achora.toml."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora import measure  # noqa: E402

LIMITS = ROOT / "signoff/achora.limits.toml"
PLOTS = ("response", "response_2mhz", "code", "thd", "noise")

TONE_HZ = 200e3
TONE_RECORD = (30e-6, 35e-6)
SAMPLE_RATE = 40e6
NOISE_BAND = (10e3, 1e6)
EDGE_TOLERANCE = 0.05
ATTENUATION_LIMIT_DB = 27.0

WIDTH_IN = 7.0
DPI = 100
COLOURS = {"tt": "#222222", "ss_cold": "#1f5fbf", "ss_hot": "#c03a2b", "ff_cold": "#2a9d8f", "ff_hot": "#e08a1e"}


class PlotError(Exception):
    pass


def corners():
    limits = tomllib.loads(LIMITS.read_text())
    names = [corner["name"] for corner in limits.get("corner", [])]
    if not names:
        raise PlotError(f"{LIMITS}: no corners")
    return names


def colour(corner):
    return COLOURS.get(corner)


def printed_figures(path, names):
    """Figures that a bench's own command printed as 'name = value', each exactly once."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise PlotError(f"{path}: {match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{path}: {match.group(1)} is not a number: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    if not all(math.isfinite(value) for value in found.values()):
        raise PlotError(f"{path}: a figure is not finite")
    return found


def cal_figures(run, corner, names):
    return printed_figures(run / "spec/cal" / corner / "command.log", names)


def load(path, columns):
    try:
        return measure.load_table(path, columns)
    except measure.MeasureError as error:
        raise PlotError(str(error)) from None


def new_figure(height_in, rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, height_in), dpi=DPI)
    return figure, axes


def save(figure, path):
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)


# each range: its AC file, its code and edge figures, nominal edge and stopband, and its plot's frequency span
RANGES = {
    "first": ("ac.txt", "code", "edge_error_pct", measure.NOMINAL_EDGE_HZ, measure.STOPBAND_HZ, 1e7,
              "datasheet_response.png"),
    "second": ("ac_2mhz.txt", "recal_code", "edge_2mhz_error_pct", measure.SECOND_EDGE_HZ,
               measure.SECOND_STOPBAND_HZ, 2e7, "datasheet_response_2mhz.png"),
}


def range_response(run, corner, second):
    """The calibrated response of one range; the cal bench runs the second range's AC in its own folder when
    the second range's calibration ends at another code than the first range's."""
    folder = run / "spec/cal" / corner
    if second and (folder / "second_range").is_dir():
        folder = folder / "second_range"
    return folder / RANGES["second" if second else "first"][0]


def response_plot(run, out, second=False):
    _, code_name, edge_name, nominal, stopband, top, file_name = RANGES["second" if second else "first"]
    curves = {}
    for corner in corners():
        path = range_response(run, corner, second)
        table = load(path, 2)
        try:
            relative = measure.relative_gain(table[:, 0], table[:, 1])
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None
        figures = cal_figures(run, corner, [code_name, edge_name])
        edge_hz = nominal * (1 + figures[edge_name] / 100)
        curves[corner] = (table[:, 0], relative, edge_hz, int(figures[code_name]), figures[edge_name])

    figure, (whole, passband) = new_figure(6.4, rows=2)
    low, high = (1 - EDGE_TOLERANCE) * nominal, (1 + EDGE_TOLERANCE) * nominal
    for axes in (whole, passband):
        axes.axvspan(low, high, color="#bbbbbb", alpha=0.4, lw=0)
        axes.axhline(measure.RIPPLE_LEVEL_DB, color="#777777", lw=0.8, ls="--")
        axes.set_xscale("log")
        axes.grid(True, which="both", lw=0.3, alpha=0.5)
        axes.set_ylabel("gain re 10 kHz (dB)")

    for corner, (freq, relative, edge_hz, code, error) in curves.items():
        label = f"{corner}, code {code}, edge {error:+.2f} %"
        whole.plot(freq, relative, color=colour(corner), lw=1.0, label=label)
        passband.plot(freq, relative, color=colour(corner), lw=1.0)
        passband.plot([edge_hz], [measure.RIPPLE_LEVEL_DB], "o", color=colour(corner), ms=4)

    whole.plot([stopband], [-ATTENUATION_LIMIT_DB], "v", color="#777777", ms=6)
    whole.annotate(f"-{ATTENUATION_LIMIT_DB:g} dB at {stopband / 1e6:g} MHz", (stopband, -ATTENUATION_LIMIT_DB),
                   xytext=(6, 4), textcoords="offset points", fontsize=7, color="#555555")
    whole.set_xlim(measure.REFERENCE_HZ, top)
    whole.set_ylim(-60, 5)
    whole.legend(fontsize=7, loc="lower left")
    whole.set_title(f"Calibrated response at every corner, {nominal / 1e6:.1f} MHz range", fontsize=10)

    passband.set_xlim(0.1 * nominal, 1.3 * nominal)
    passband.set_ylim(-1.5, 0.5)
    passband.set_xlabel("frequency (Hz)")
    passband.annotate(f"{nominal / 1e6:g} MHz ±5 %", (low, 0.3), xytext=(2, 0), textcoords="offset points",
                      fontsize=7, color="#555555")
    passband.annotate("-0.5 dB", (0.105 * nominal, measure.RIPPLE_LEVEL_DB), xytext=(0, 3),
                      textcoords="offset points", fontsize=7, color="#555555")
    save(figure, out / file_name)


def second_response_plot(run, out):
    response_plot(run, out, second=True)


def code_plot(run, out):
    names = corners()
    figures = [cal_figures(run, corner, ["code", "recal_code"]) for corner in names]
    for corner, values in zip(names, figures):
        for key in ("code", "recal_code"):
            if values[key] != int(values[key]) or not 0 <= values[key] <= 63:
                raise PlotError(f"{run / 'spec/cal' / corner / 'command.log'}: {key} {values[key]:g} is not a code")

    figure, axes = new_figure(3.2)
    places = np.arange(len(names))
    for offset, key, label, alpha in ((-0.18, "code", "first calibration, 1.0 MHz range", 0.9),
                                      (0.18, "recal_code", "second calibration, 2.0 MHz range", 0.45)):
        codes = [int(values[key]) for values in figures]
        axes.bar(places + offset, codes, width=0.34, color=[colour(corner) for corner in names], alpha=alpha,
                 edgecolor="black", lw=0.4, label=label)
        for place, code in zip(places + offset, codes):
            axes.annotate(str(code), (place, code), xytext=(0, 2), textcoords="offset points", ha="center",
                          fontsize=8)
    axes.set_xticks(places, names)
    axes.set_ylim(0, 70)
    axes.set_yticks([0, 16, 32, 48, 63])
    axes.set_ylabel("code at done")
    axes.grid(True, axis="y", lw=0.3, alpha=0.5)
    legend = axes.legend(fontsize=7, loc="upper left")
    for patch in legend.get_patches():
        patch.set_facecolor("#888888")
    axes.set_title("Calibrated code at every corner", fontsize=10)
    save(figure, out / "datasheet_code.png")


def worst_thd_corner(thd_by_corner):
    """Corner with the highest THD in dBc."""
    if not thd_by_corner:
        raise PlotError("no THD figures")
    return max(thd_by_corner, key=lambda corner: thd_by_corner[corner])


def tone_record(path):
    table = load(path, 4)
    time = table[:, 0]
    if not np.array_equal(time, table[:, 2]):
        raise PlotError(f"{path}: the two time columns differ")
    if np.any(np.diff(time) <= 0):
        raise PlotError(f"{path}: time does not rise")
    if time[0] > TONE_RECORD[0] or time[-1] < TONE_RECORD[1]:
        raise PlotError(f"{path}: the record does not span {TONE_RECORD[0] * 1e6:g} to {TONE_RECORD[1] * 1e6:g} us")
    count = int(round((TONE_RECORD[1] - TONE_RECORD[0]) * SAMPLE_RATE))
    samples = TONE_RECORD[0] + np.arange(count) / SAMPLE_RATE
    return np.interp(samples, time, table[:, 1] - table[:, 3])


def thd_plot(run, out):
    names = corners()
    thd = {corner: cal_figures(run, corner, ["thd_dbc"])["thd_dbc"] for corner in names}
    worst = worst_thd_corner(thd)
    record = tone_record(run / "spec/cal" / worst / "tone.txt")
    spectrum = np.abs(np.fft.rfft(record - record.mean()))
    freq = np.fft.rfftfreq(len(record), 1 / SAMPLE_RATE)
    tone_bin = int(round(TONE_HZ * len(record) / SAMPLE_RATE))
    level = 20 * np.log10(np.maximum(spectrum, 1e-300) / spectrum[tone_bin])
    shown = (freq > 0) & (freq <= 2.5e6)
    floor = -160.0

    figure, axes = new_figure(3.4)
    freq = freq / 1e6
    axes.vlines(freq[shown], floor, np.maximum(level[shown], floor), color="#888888", lw=1.2)
    harmonics = [h * tone_bin for h in range(2, 10)]
    axes.plot(freq[harmonics], np.maximum(level[harmonics], floor), "o", color=colour(worst), ms=4,
              label="harmonics 2 to 9")
    axes.plot(freq[[tone_bin]], level[[tone_bin]], "s", color="black", ms=4, label="200 kHz tone")
    for limit, style, label in ((-40, "--", "limit"), (-50, ":", "stretch")):
        axes.axhline(limit, color="#777777", lw=0.8, ls=style)
        axes.annotate(f"{label} {limit} dBc", (2.45, limit), xytext=(0, 2), textcoords="offset points",
                      ha="right", fontsize=7, color="#555555")
    axes.set_xlim(0, 2.5)
    axes.set_ylim(floor, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBc")
    axes.grid(True, lw=0.3, alpha=0.5)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"Differential output at {worst}, 0.4 Vpp at 200 kHz, THD {thd[worst]:.1f} dBc", fontsize=10)
    save(figure, out / "datasheet_thd.png")


def noise_plot(run, out):
    curves = {}
    for corner in corners():
        path = run / "spec/model" / corner / "noise_density.txt"
        if not path.is_file():
            raise PlotError(f"{path}: no such file, so the model's noise bench has not run in this signoff run")
        table = load(path, 2)
        freq, density = table[:, 0], table[:, 1]
        if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
            raise PlotError(f"{path}: frequencies must be positive and rising")
        if np.any(density <= 0):
            raise PlotError(f"{path}: a noise density is not positive")
        if freq[0] > NOISE_BAND[0] or freq[-1] < NOISE_BAND[1]:
            raise PlotError(f"{path}: the sweep does not span 10 kHz to 1 MHz")
        curves[corner] = (freq, density)

    figure, axes = new_figure(3.4)
    axes.axvspan(*NOISE_BAND, color="#bbbbbb", alpha=0.3, lw=0)
    for corner, (freq, density) in curves.items():
        axes.loglog(freq, density * 1e9, color=colour(corner), lw=1.0, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/√Hz)")
    axes.grid(True, which="both", lw=0.3, alpha=0.5)
    axes.legend(fontsize=7)
    axes.set_title("Output noise density, model from .noise (estimate)", fontsize=10)
    save(figure, out / "datasheet_noise.png")


MAKERS = {"response": response_plot, "response_2mhz": second_response_plot, "code": code_plot, "thd": thd_plot,
          "noise": noise_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/datasheet_plots.py")
    parser.add_argument("run", nargs="?", default="build/signoff/achora", help="signoff run folder of achora")
    parser.add_argument("--only", nargs="+", choices=PLOTS, help="make only these plots")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args(argv)

    run = Path(arguments.run)
    if not run.is_dir():
        sys.exit(f"{run}: no such run folder")
    failed = []
    for name in arguments.only or PLOTS:
        try:
            MAKERS[name](run, Path(arguments.out))
            print(f"{name}: written")
        except (PlotError, OSError, tomllib.TOMLDecodeError) as error:
            failed.append(name)
            print(f"{name}: {error}", file=sys.stderr)
    if failed:
        sys.exit(f"not written: {', '.join(failed)}")


if __name__ == "__main__":
    main()
