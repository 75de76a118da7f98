#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

INVERTER_WIDTHS = (0.5, 1, 2, 4, 8)
LOADS = ("fo4", "50fF", "250fF")
SWITCH_WIDTHS = (1, 2, 5, 10, 20, 40)
SWITCH_FLAVORS = {"01v8": 0.15, "01v8_lvt": 0.35}  # suffix: minimum L
LEVELS = (0.4, 0.8, 1.2)
PARTS = ("pair", "n", "p")
PROBE_V = 1e-3  # each end moved by this much against the level
COLUMNS = (
    "kind", "supply_v", "flavor", "w_um", "load", "level_v",
    "tphl_ns", "tplh_ns", "delay_ns", "ron_ohm", "ron_n_ohm", "ron_p_ohm",
)

INVERTER = """.subckt inverter a y vdd vss wn=1
xn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 W={2*wn} L=0.15 ad={2*wn*0.29} as={2*wn*0.29} pd={2*(2*wn+0.29)} ps={2*(2*wn+0.29)}
.ends"""


def on_resistance(current):
    """Resistance between two ends held PROBE_V above and below the level."""
    if current == 0:
        raise spice.SpiceError("switch carries no current")
    return 2 * PROBE_V / abs(current)


def inverter_cases():
    return [(width, load) for width in INVERTER_WIDTHS for load in LOADS]


def switch_cases():
    return [
        (flavor, width, level, part)
        for flavor in SWITCH_FLAVORS
        for width in SWITCH_WIDTHS
        for level in LEVELS
        for part in PARTS
    ]


def deck(corner, supply):
    lines = spice.header(f"inverter delay and switch resistance at {supply} V", corner)
    lines += [INVERTER, f"vdd vdd 0 {supply}", f"vin src 0 pulse(0 {supply} 1n 20p 20p 20n 40n)"]

    # INVERTERS
    for index, (width, load) in enumerate(inverter_cases()):
        lines.append(f"xshape{index} src in{index} vdd 0 inverter wn={width}")
        lines.append(f"xdut{index} in{index} out{index} vdd 0 inverter wn={width}")
        if load == "fo4":
            for copy in range(4):
                lines.append(f"xload{index}_{copy} out{index} end{index}_{copy} vdd 0 inverter wn={width}")
        else:
            lines.append(f"cload{index} out{index} 0 {load[:-2]}f")

    # SWITCHES
    for index, (flavor, width, level, part) in enumerate(switch_cases()):
        length = SWITCH_FLAVORS[flavor]
        lines.append(f"va{index} a{index} 0 {level + PROBE_V}")
        lines.append(f"vb{index} b{index} 0 {level - PROBE_V}")
        if part in ("pair", "n"):
            lines.append(
                f"xn{index} a{index} vdd b{index} 0 sky130_fd_pr__nfet_{flavor} W={width} L={length} {spice.junctions(width)}"
            )
        if part in ("pair", "p"):
            lines.append(
                f"xp{index} a{index} 0 b{index} vdd sky130_fd_pr__pfet_{flavor} W={width} L={length} {spice.junctions(width)}"
            )

    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(switch_cases())):
        lines.append(f'echo "RESULT i{index} $&i(va{index})"')
    half = supply / 2
    lines.append("tran 5p 41n")
    for index in range(len(inverter_cases())):
        lines.append(f"meas tran tphl{index} trig v(in{index}) val={half} rise=1 targ v(out{index}) val={half} fall=1")
        lines.append(f"meas tran tplh{index} trig v(in{index}) val={half} fall=1 targ v(out{index}) val={half} rise=1")
        lines.append(f'echo "RESULT tphl{index} $&tphl{index}"')
        lines.append(f'echo "RESULT tplh{index} $&tplh{index}"')
    lines.append(".endc")
    return lines


def table_rows(supply, results):
    rows = []
    for index, (width, load) in enumerate(inverter_cases()):
        fall = results[f"tphl{index}"] * 1e9
        rise = results[f"tplh{index}"] * 1e9
        if fall <= 0 or rise <= 0:
            raise spice.SpiceError(f"non-causal delay in case {index}")
        rows.append(("inverter", supply, "01v8", width, load, "", fall, rise, (fall + rise) / 2, "", "", ""))
    resistance = {}
    for index, (flavor, width, level, part) in enumerate(switch_cases()):
        resistance[(flavor, width, level, part)] = on_resistance(results[f"i{index}"])
    for flavor in SWITCH_FLAVORS:
        for width in SWITCH_WIDTHS:
            for level in LEVELS:
                values = [resistance[(flavor, width, level, part)] for part in PARTS]
                rows.append(("tgate", supply, flavor, width, "", level, "", "", "", *values))
    return rows


def build(corner, supply):
    folder = spice.BUILD / f"run_delay_{corner}_{supply}"
    text = spice.run_deck(folder, deck(corner, supply))
    names = [f"i{index}" for index in range(len(switch_cases()))]
    names += [f"{edge}{index}" for index in range(len(inverter_cases())) for edge in ("tphl", "tplh")]
    return table_rows(supply, spice.read_results(text, names))


def main():
    jobs = [(corner, supply) for corner in spice.CORNERS for supply in spice.SUPPLIES]
    tables = spice.run_all(jobs, build)
    for corner in spice.CORNERS:
        rows = [row for (job_corner, _), part in zip(jobs, tables) if job_corner == corner for row in part]
        spice.write_csv(spice.BUILD / f"delay_{corner}.csv", COLUMNS, rows)
        print(f"delay_{corner}.csv")


if __name__ == "__main__":
    main()
