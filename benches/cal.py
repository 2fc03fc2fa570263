# The AC runs as a second deck with the code entered by pins, because an operating point after a
# transient is computed afresh and the co-simulated logic gives no outputs at an operating point.
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from achora import measure  # noqa: E402
from achora.decks import expand, require_logic_image, simulate  # noqa: E402
from achora.post import filter_figures, print_figures  # noqa: E402

CLOCK_HZ = 4e6
TONE_HZ = 200e3
TONE_RECORD = (30e-6, 40e-6)
SAMPLE_RATE = 40e6
FIRST_PRECHARGE_CYCLES = 22


def waveforms(path, count):
    table = measure.load_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def calibration(folder, vdd):
    threshold = vdd / 2
    time, (clock, reset, done, *bits) = waveforms(folder / "logic.txt", 9)
    clock_edges = measure.rising_edges(time, clock, threshold)
    releases = measure.rising_edges(time, reset, threshold)
    dones = measure.rising_edges(time, done, threshold)
    if len(releases) != 2 or len(dones) != 2:
        raise measure.MeasureError(f"{len(releases)} reset releases and {len(dones)} done edges, expected two of each")
    codes = [measure.code_from_levels([np.interp(edge + 50e-9, time, bit) for bit in bits], threshold) for edge in dones]
    figures = {
        "cal_cycles": max(measure.clock_cycles(clock_edges, release, finish) for release, finish in zip(releases, dones)),
        "code": codes[0],
        "recal_code": codes[1],
    }

    figures["enable_cycles"] = enable_cycles(folder, releases[0])

    time, (out_p, out_n) = waveforms(folder / "tone.txt", 2)
    sample_times = TONE_RECORD[0] + np.arange(int(round((TONE_RECORD[1] - TONE_RECORD[0]) * SAMPLE_RATE))) / SAMPLE_RATE
    figures["thd_dbc"] = measure.thd_dbc(np.interp(sample_times, time, out_p - out_n), SAMPLE_RATE, TONE_HZ)
    return figures


def enable_cycles(folder, start):
    """Cycles from reset release until the master and preamplifier are settled for the first trial."""
    time, (master_p, master_n, master_bias, preamp_bias) = waveforms(folder / "enable.txt", 4)
    first_precharge = start + FIRST_PRECHARGE_CYCLES / CLOCK_HZ
    reference = first_precharge - 2 / CLOCK_HZ
    window = (time > start) & (time < first_precharge)
    # each node is judged against its own level two cycles before the first precharge, because
    # mismatch alone can hold the parked outputs a few mV away from vcm
    if not window.any() or time[-1] < first_precharge:
        raise measure.MeasureError("the enable record does not span the wake time")

    # the parked outputs carry a few mV of spikes at every clock edge, so they are judged as their
    # mean over each clock period
    period = 1 / CLOCK_HZ
    uniform = np.arange(time[0], time[-1], period / 64)
    outputs = [np.interp(time, uniform, np.convolve(np.interp(uniform, time, node), np.ones(64) / 64, mode="same"))
               for node in (master_p, master_n)]

    wrong = np.zeros_like(time, dtype=bool)
    for node in outputs:
        wrong |= np.abs(node - np.interp(reference, time, node)) > 1e-3
    for node in (master_bias, preamp_bias):
        settled = np.interp(reference, time, node)
        wrong |= np.abs(node - settled) > 0.01 * abs(settled)
    wrong &= window
    last_wrong = time[wrong].max() if wrong.any() else start
    return (last_wrong - start) * CLOCK_HZ


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    require_logic_image("cal")
    simulate("cal", "cal_tran", expand(ROOT / "benches/cal_tran.sp"), folder)
    try:
        figures = calibration(folder, vdd)
        simulate("cal", "cal_ac", expand(ROOT / "benches/cal_ac.sp"), folder, f".param code={figures['code']}\n")
        levels = measure.load_table(folder / "bits.txt", 12, min_rows=1)[0, 1::2]
        figures["ac_code"] = measure.check_ac_code(figures["code"], measure.code_from_levels(levels, vdd / 2))
        figures |= filter_figures(measure.load_table(folder / "ac.txt", 2))
    except measure.MeasureError as error:
        sys.exit(f"cal: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
