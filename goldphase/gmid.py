"""gm/ID tables of the kit's core MOSFETs."""

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
}
LENGTHS = (0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0)
WIDTH = 10.0
VDS = 0.6
COLUMNS = ("l", "vgs", "id", "gm", "gds", "cgg")
TABLES = Path(os.environ.get("GOLDPHASE_BUILD", "build")) / "gmid"


def deck(device, corner="tt", temp=27):
    """An ngspice deck that sweeps VGS at each length and writes one table a length."""
    model = DEVICES[device]
    polarity = -1 if device.startswith("p") else 1
    lengths = [length for length in LENGTHS if not (device.endswith("lvt") and length < 0.15)]
    probe = f"@m.xm.m{model}"
    lines = [
        f"* gm/ID sweep of {device}",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
        f".temp {temp}",
        ".param length=0.15",
        f"vd d 0 {polarity * VDS}",
        "vg g 0 0",
        # junctions sized as one finger with 0.29 um contacts on each side
        f"xm d g 0 0 {model} w={WIDTH} l={{length}} nf=1 ad={0.29 * WIDTH} as={0.29 * WIDTH} "
        f"pd={2 * (WIDTH + 0.29)} ps={2 * (WIDTH + 0.29)}",
        ".save g " + " ".join(f"{probe}[{name}]" for name in ("id", "gm", "gds", "cgg")),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for length in lengths:
        lines += [
            f"alterparam length={length}",
            "reset",
            f"dc vg 0 {polarity * 1.8} {polarity * 0.01}",
            f"wrdata {device}_{length}.dat v(g) {probe}[id] {probe}[gm] {probe}[gds] {probe}[cgg]",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", lengths


def sweep(device, folder=TABLES):
    """Run the sweep and write folder/DEVICE.csv with ID, gm, gds and Cgg for a 1 um wide device."""
    folder.mkdir(parents=True, exist_ok=True)
    text, lengths = deck(device)
    (folder / f"{device}.sp").write_text(text)
    print(f"sweeping {device} at {len(lengths)} lengths", flush=True)
    done = subprocess.run(["ngspice", "-b", f"{device}.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "Error" in done.stdout + done.stderr:
        sys.exit(f"ngspice failed on {device}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rows = []
    for length in lengths:
        data = np.loadtxt(folder / f"{device}_{length}.dat", skiprows=1)
        if data.ndim != 2 or data.shape[1] < 5:
            sys.exit(f"unreadable sweep output for {device} at L = {length}")
        vgs, drain, gm, gds, cgg = (np.abs(data[:, index]) for index in (1, 2, 3, 4, 5))
        for row in zip(vgs, drain / WIDTH, gm / WIDTH, gds / WIDTH, cgg / WIDTH):
            rows.append((length, *row))
    table = np.array(rows)
    np.savetxt(folder / f"{device}.csv", table, delimiter=",", header=",".join(COLUMNS), comments="")
    print(f"wrote {folder / f'{device}.csv'} ({len(table)} points)", flush=True)


def load(device, folder=TABLES):
    path = folder / f"{device}.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run 'make gmid' first")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size == 0 or set(COLUMNS) - set(table.dtype.names):
        raise ValueError(f"{path} is not a gm/ID table")
    return table


def point(device, length, gm_id, folder=TABLES):
    """Current density, VGS and capacitance at a gm/ID target on the strong-inversion side of the curve.

    Returns a dict with id_per_um (A/um), vgs (V), cgg_per_um (F/um), gds_per_um (S/um) and ft (Hz).
    """
    table = load(device, folder)
    rows = table[np.isclose(table["l"], length)]
    if rows.size == 0:
        raise ValueError(f"{device} has no sweep at L = {length} um (have {sorted(set(table['l']))})")
    ratio = rows["gm"] / np.maximum(rows["id"], 1e-18)
    # gm/ID falls monotonically above threshold, so interpolate there only
    strong = rows["vgs"] >= rows["vgs"][np.argmax(ratio)]
    ratio, rows = ratio[strong], rows[strong]
    if not ratio.min() <= gm_id <= ratio.max():
        raise ValueError(f"gm/ID of {gm_id} is outside {ratio.min():.1f} to {ratio.max():.1f} for {device} at L = {length}")
    order = np.argsort(ratio)
    pick = {name: float(np.interp(gm_id, ratio[order], rows[name][order])) for name in ("vgs", "id", "gds", "cgg")}
    gm = gm_id * pick["id"]
    return {"id_per_um": pick["id"], "vgs": pick["vgs"], "cgg_per_um": pick["cgg"], "gds_per_um": pick["gds"],
            "ft": gm / (2 * np.pi * pick["cgg"])}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", nargs="*", default=list(DEVICES))
    devices = parser.parse_args().devices
    # one ngspice a device, side by side; a failed sweep stops the command with its message
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(devices) or 1) as pool:
        for done in [pool.submit(sweep, device) for device in devices]:
            done.result()


if __name__ == "__main__":
    main()
