#!/usr/bin/env python3
"""Sweep the kit's core devices in ngspice and write gm/ID tables to build/gmid/.

Each table <device>_<corner>.csv holds one row per length and gate voltage, at |Vds| = 0.9 V.
A second table <device>_<corner>_triode.csv holds the same sweep at |Vds| = 0.15 V (the triode
pair's drain level). Voltages and currents are magnitudes, so PMOS rows read like NMOS ones.
"""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gmid"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"

WIDTH_UM = 10.0
VDS_SATURATED = 0.9
VDS_TRIODE = 0.15
VGS_STEP = 0.01
VGS_MAX = 1.8
JOBS = 3

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}

CORNERS = {
    "tt": ("tt", 1.8, 27, "nom", "typical"),
    "ss_cold": ("ss", 1.62, 0, "high", "high"),
    "ss_hot": ("ss", 1.62, 85, "high", "high"),
}

COLUMNS = ["l_um", "vgs", "id_per_w", "gm_id", "vth", "vdsat", "gds", "cgg_per_w"]
QUANTITIES = ["id", "gm", "vth", "vdsat", "gds", "cgg"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"undefined parameter|unable to open|cannot compute", re.I | re.M)


def header(corner):
    process, vdd, temp, res, rescap = CORNERS[corner]
    pairs = f"res_{rescap}__cap_{rescap}"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {KIT}/continuous/parameters_fet_{process}.spice",
        f".include {KIT}/continuous/parameters_res_{res}.spice",
        f".include {KIT}/continuous/parameters_cap_{res}.spice",
    ]
    lines += [f".include {KIT}/continuous/models_{name}.spice"
              for name in ["global", "fet", "bjt", "diodes", "resistors", "capacitors"]]
    lines += [
        f".include {KIT}/corners/{process}.spice",
        f".include {KIT}/corners/{process}/specialized_cells.spice",
        f".include {KIT}/rescap/{pairs}.spice",
        f".include {KIT}/rescap/{pairs}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines)


def deck(device, corner, vds, data_file):
    kind, lengths = DEVICES[device]
    sign = 1 if kind == "n" else -1
    model = f"sky130_fd_pr__{device}"
    area = WIDTH_UM * 0.29
    perimeter = 2 * (WIDTH_UM + 0.29)
    lines = [f"* gm/ID sweep of {device} at {corner}, vds {vds}", header(corner),
             f"vg g 0 0", f"vd d 0 {sign * vds}"]
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g 0 0 {model} w={WIDTH_UM} l={length} "
                     f"ad={area:.3f} as={area:.3f} pd={perimeter:.3f} ps={perimeter:.3f}")
    probes = [f"@m.xm{index}.m{model}[{name}]" for index in range(len(lengths)) for name in QUANTITIES]
    lines += [".control", "save " + " ".join(probes),
              f"dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}"]
    names = []
    for index in range(len(lengths)):
        for name in QUANTITIES:
            lines.append(f"let {name}_{index} = @m.xm{index}.m{model}[{name}]")
            names.append(f"{name}_{index}")
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"wrdata {data_file} " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


def run(device, corner, vds, suffix):
    folder = OUT / "decks"
    stem = f"{device}_{corner}{suffix}"
    data_file = folder / f"{stem}.data"
    deck_file = folder / f"{stem}.sp"
    log_file = folder / f"{stem}.log"
    if data_file.exists():
        data_file.unlink()
    deck_file.write_text(deck(device, corner, vds, data_file.name))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", deck_file.name], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    log_file.write_text(result.stdout + result.stderr)
    problems = []
    if result.returncode != 0:
        problems.append(f"ngspice exit {result.returncode}")
    match = ERROR.search(result.stdout + result.stderr)
    if match:
        problems.append(f"log: {match.group(0).strip()}")
    if not data_file.exists():
        problems.append("no data written")
    if problems:
        raise RuntimeError(f"{stem}: " + "; ".join(problems) + f" (see {log_file})")
    return table(device, data_file, OUT / f"{stem}.csv")


def table(device, data_file, csv_file):
    _, lengths = DEVICES[device]
    with open(data_file) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    expected = int(round(VGS_MAX / VGS_STEP)) + 1
    if values.shape[0] != expected or values.shape[1] != len(names):
        raise RuntimeError(f"{data_file}: {values.shape} values, expected {expected} rows")
    column = {name: values[:, position] for position, name in enumerate(names)}
    vgs = np.abs(values[:, 0])
    rows = []
    for index, length in enumerate(lengths):
        current = np.abs(column[f"id_{index}"])
        gm = np.abs(column[f"gm_{index}"])
        with np.errstate(divide="ignore", invalid="ignore"):
            gm_id = np.where(current > 0, gm / current, np.nan)
        block = np.column_stack([
            np.full_like(vgs, length), vgs, current / WIDTH_UM, gm_id,
            np.abs(column[f"vth_{index}"]), np.abs(column[f"vdsat_{index}"]),
            np.abs(column[f"gds_{index}"]), np.abs(column[f"cgg_{index}"]) / WIDTH_UM])
        if not np.all(np.isfinite(block[vgs > 0.2])):
            raise RuntimeError(f"{data_file}: non-finite values for l = {length}")
        rows.append(block)
    data = np.vstack(rows)
    np.savetxt(csv_file, data, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6g")
    return csv_file


def main():
    (OUT / "decks").mkdir(parents=True, exist_ok=True)
    (OUT / "decks" / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    jobs = [(device, corner, vds, suffix) for device in DEVICES for corner in CORNERS
            for vds, suffix in [(VDS_SATURATED, ""), (VDS_TRIODE, "_triode")]]
    failures = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {pool.submit(run, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            try:
                print(f"wrote {future.result().relative_to(ROOT)}")
            except Exception as error:
                failures += 1
                print(f"failed: {error}", file=sys.stderr)
    if failures:
        print(f"{failures} of {len(jobs)} sweeps failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
