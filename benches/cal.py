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
from achora.post import filter_figures, print_figures, second_range_figures  # noqa: E402

CLOCK_HZ = 4e6
TONE_HZ = 200e3
TONE_RECORD = (30e-6, 35e-6)
SECOND_TONE_HZ = 400e3
SECOND_TONE_RECORD = (65e-6, 70e-6)
SAMPLE_RATE = 40e6
FIRST_PRECHARGE_CYCLES = 22


def waveforms(path, count):
    table = measure.load_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * k + 1] for k in range(count)]


def calibration(folder, vdd):
    threshold = vdd / 2
    time, (clock, reset, done, *bits, bank_on) = waveforms(folder / "logic.txt", 10)
    clock_edges = measure.rising_edges(time, clock, threshold)
    releases = measure.rising_edges(time, reset, threshold)
    dones = measure.rising_edges(time, done, threshold)
    if len(releases) != 2 or len(dones) != 2:
        raise measure.MeasureError(f"{len(releases)} reset releases and {len(dones)} done edges, expected two of each")
    codes = [measure.code_from_levels([np.interp(edge + 50e-9, time, bit) for bit in bits], threshold) for edge in dones]
    banks = [np.interp(edge + 50e-9, time, bank_on) > threshold for edge in dones]
    if banks != [True, False]:
        raise measure.MeasureError("the banks are not on in the first calibration and off in the second")
    figures = {
        "cal_cycles": max(measure.clock_cycles(clock_edges, release, finish) for release, finish in zip(releases, dones)),
        "code": codes[0],
        "recal_code": codes[1],
    }

    figures["enable_cycles"] = enable_cycles(folder, releases[0])

    time, (out_p, out_n) = waveforms(folder / "tone.txt", 2)
    for name, tone, (start, stop) in (("thd_dbc", TONE_HZ, TONE_RECORD), ("thd_2mhz_dbc", SECOND_TONE_HZ, SECOND_TONE_RECORD)):
        if time[-1] < stop:
            raise measure.MeasureError(f"the tone record ends before {stop * 1e6:g} us")
        sample_times = start + np.arange(int(round((stop - start) * SAMPLE_RATE))) / SAMPLE_RATE
        figures[name] = measure.thd_dbc(np.interp(sample_times, time, out_p - out_n), SAMPLE_RATE, tone)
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


def filter_ac(folder, code, vdd):
    """Both ranges' AC at a code entered by pins, with the first range's figures and the code it ran at."""
    simulate("cal", "cal_ac", expand(ROOT / "benches/cal_ac.sp"), folder, f".param code={code}\n")
    levels = measure.load_table(folder / "bits.txt", 12, min_rows=1)[0, 1::2]
    figures = {"ac_code": measure.check_ac_code(code, measure.code_from_levels(levels, vdd / 2))}
    return figures | filter_figures(measure.load_table(folder / "ac.txt", 2))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    require_logic_image("cal")
    simulate("cal", "cal_tran", expand(ROOT / "benches/cal_tran.sp"), folder)
    try:
        figures = calibration(folder, vdd)
        figures |= filter_ac(folder, figures["code"], vdd)

        # the second range at the second calibration's code
        second = folder
        figures["ac_recal_code"] = figures["ac_code"]
        if figures["recal_code"] != figures["code"]:
            second = folder / "second_range"
            second.mkdir(exist_ok=True)
            figures["ac_recal_code"] = filter_ac(second, figures["recal_code"], vdd)["ac_code"]
        figures |= second_range_figures(measure.load_table(second / "ac_2mhz.txt", 2))
    except measure.MeasureError as error:
        sys.exit(f"cal: {error}")
    print_figures(figures)


if __name__ == "__main__":
    main()
