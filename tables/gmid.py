#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

DEVICES = {
    "nfet_01v8": (1, (0.15, 0.5, 1, 2, 4)),
    "nfet_01v8_lvt": (1, (0.35, 0.5, 1, 2, 4)),
    "pfet_01v8": (-1, (0.15, 0.5, 1, 2, 4)),
    "pfet_01v8_lvt": (-1, (0.35, 0.5, 1, 2, 4)),
}

WIDTH = 5.0
VDS = 0.6
VGS_START, VGS_STOP, VGS_STEP = 0.2, 1.2, 0.01
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
COLUMNS = ("l_um", "vgs_v", "id_per_w_a_per_um", "gm_id_per_v", "gm_gds", "ft_hz")


def vector(index, device, quantity):
    return f"@m.xm{index}.msky130_fd_pr__{device}[{quantity}]"


def deck(device, corner):
    polarity, lengths = DEVICES[device]
    lines = spice.header(f"gm/ID sweep of {device}", corner)
    lines += [f"vd d 0 {polarity * VDS}", "vg g 0 0"]
    for index, length in enumerate(lengths):
        lines.append(
            f"xm{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH} L={length} {spice.junctions(WIDTH)}"
        )
    saved = [vector(index, device, quantity) for index in range(len(lengths)) for quantity in QUANTITIES]
    start, stop = polarity * VGS_START, polarity * VGS_STOP
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saved),
        f"dc vg {start} {stop} {polarity * VGS_STEP}",
        "wrdata sweep.txt " + " ".join(saved),
        ".endc",
    ]
    return lines, saved


def table_rows(device, data):
    """Rows of the CSV from the saved operating-point vectors."""
    _, lengths = DEVICES[device]
    rows = []
    for index, length in enumerate(lengths):
        def get(quantity):
            return np.abs(data[vector(index, device, quantity)])

        drain_current = get("id")
        if np.any(drain_current <= 0):
            raise spice.SpiceError(f"{device} L={length}: zero drain current")
        gate_capacitance = get("cgg") + get("cgso") + get("cgdo") + get("cgbo")
        transit = spice.ft_hz(get("gm"), gate_capacitance)
        gm_id = get("gm") / drain_current
        intrinsic_gain = get("gm") / get("gds")
        vgs = np.abs(data["v-sweep"])
        for point in range(len(vgs)):
            rows.append(
                (length, vgs[point], drain_current[point] / WIDTH, gm_id[point], intrinsic_gain[point], transit[point])
            )
    return rows


def build(device, corner):
    folder = spice.BUILD / f"run_gmid_{device}_{corner}"
    lines, saved = deck(device, corner)
    spice.run_deck(folder, lines)
    data = spice.read_wrdata(folder / "sweep.txt", ["v-sweep"] + saved)
    points = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    if len(data["v-sweep"]) != points:
        raise spice.SpiceError(f"{folder}: {len(data['v-sweep'])} points, expected {points}")
    spice.write_csv(spice.BUILD / f"gmid_{device}_{corner}.csv", COLUMNS, table_rows(device, data))
    return device, corner


def main():
    jobs = [(device, corner) for device in DEVICES for corner in spice.CORNERS]
    for device, corner in spice.run_all(jobs, build):
        print(f"gmid_{device}_{corner}.csv")


if __name__ == "__main__":
    main()
