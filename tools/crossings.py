#!/usr/bin/env python3
import argparse
import math
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "crossings/anosdm.toml"
REPORT = "doc/crossings.md"
RUNS = "build/crossings"

# SHORTEST BENCH OF EACH BLOCK
BENCHES = {
    "anosdm_bias": "bias_supply",
    "anosdm_clockgen": "clockgen_phases",
    "anosdm_comparator": "comparator_decide",
    "anosdm_dacctl": "dacctl_timing",
    "anosdm_ota1": "ota1_ac",
    "anosdm_ota2": "ota2_ac",
}

# Crossings that only the bias bench runs
BIAS_ONLY = {"slow_cold_passives_low", "slow_hot_passives_low", "fast_cold_passives_high", "fast_hot_passives_high"}

FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S+)$")
LOG_FIGURE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(\S*)")
MORE = re.compile(r"\s+and (\d+) more$")
VERDICT = re.compile(r"^row (\w+), (.*)$")
NETLIST = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")


@dataclass
class Run:
    bench: str
    corner: str
    returncode: int = 0
    output: str = ""
    wall_s: float = 0.0
    log: str = ""
    figures: dict = field(default_factory=dict)  # name to (printed, lowest, highest), no value as None
    verdicts: dict = field(default_factory=dict)  # row to signoff's own words
    netlist: str = ""
    failure: str = ""


@dataclass
class Result:
    bench: str
    corner: str
    figure: str
    printed: str
    limit: str
    status: str
    problem: bool


# CONFIGURATION

def load_toml(path, root=ROOT):
    with open(root / path, "rb") as handle:
        return tomllib.load(handle)


def load_rows(path, root=ROOT):
    data = load_toml(path, root)
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for included in includes:
        rows += load_rows(included, root)
    return rows + data.get("spec", [])


def crossings(path, root=ROOT):
    # Only the corners written in the crossings file itself; the signed-off ones come in by include.
    corners = load_toml(path, root).get("corner", [])
    if not corners:
        raise ValueError(f"{path} defines no corner of its own")
    return corners


def jobs(corners):
    names = {corner["name"] for corner in corners}
    unknown = BIAS_ONLY - names
    if unknown:
        raise ValueError(f"the crossings file lacks {', '.join(sorted(unknown))}")
    return [(bench, corner["name"]) for bench in BENCHES.values() for corner in corners
            if corner["name"] not in BIAS_ONLY or bench == BENCHES["anosdm_bias"]]


# PARSING

def parse_value(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def parse_log(text):
    values = {}
    for line in text.splitlines():
        match = LOG_FIGURE.match(line.strip())
        if match:
            values.setdefault(match.group(1), []).append((match.group(2), parse_value(match.group(2))))
    return values


def summarize(samples):
    numbers = [value for _, value in samples]
    if any(value is None for value in numbers):
        return ("none", None, None)
    if len(numbers) == 1:
        return (samples[0][0], numbers[0], numbers[0])
    low, high = min(numbers), max(numbers)
    return (f"{low:.5g}..{high:.5g}", low, high)


def parse_output(run):
    head = f"{run.bench} {run.corner}: "
    listed = None
    more = 0
    unparsed = []
    for line in run.output.splitlines():
        line = line.strip()
        if not line:
            continue
        if line.startswith(head):
            body = line[len(head):]
            match = MORE.search(body)
            if match:
                more = int(match.group(1))
                body = body[:match.start()]
            pairs = [FIGURE.match(token.strip()) for token in body.split(",")]
            if not all(pairs):
                run.failure = run.failure or body
                continue
            listed = [(pair.group(1), pair.group(2)) for pair in pairs]
        elif VERDICT.match(line):
            row, words = VERDICT.match(line).groups()
            run.verdicts[row] = words
        elif NETLIST.match(line):
            run.netlist = NETLIST.match(line).group(1)
        elif line.startswith("note:"):
            continue
        else:
            unparsed.append(line)

    if run.failure:
        return run
    if run.returncode not in (0, 1):
        run.failure = f"signoff exited with {run.returncode}: " + " ".join(unparsed)[:300]
    elif unparsed:
        run.failure = "unparsed output: " + unparsed[0][:300]
    elif listed is None:
        run.failure = "no figure line for this bench and corner"
    elif run.returncode == 1 and all(words.startswith("met") for words in run.verdicts.values()):
        run.failure = "signoff exited with 1 and reported no missed row"
    if run.failure:
        return run

    # signoff shortens a long figure line, so the whole list is read from the deck's log.
    logged = parse_log(run.log)
    names = [name for name, _ in listed]
    extra = [name for name in logged if name not in names]
    if any(name not in logged for name, printed in listed if printed != "none") or len(extra) != more:
        run.failure = "the figures in run.log differ from those that signoff listed"
        return run
    for name, printed in listed:
        if printed == "none":
            run.figures[name] = ("none", None, None)
        else:
            run.figures[name] = (printed, *summarize(logged[name])[1:])
    for name in extra:
        run.figures[name] = summarize(logged[name])
    return run


# JUDGING

def limit_text(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        text = f"{row['min']} to {row['max']}{unit}"
    elif "min" in row:
        text = f"at least {row['min']}{unit}"
    elif "max" in row:
        text = f"at most {row['max']}{unit}"
    else:
        text = "no bound"
    return f"{text} (row {row['name']})"


def judge(run, rows):
    if run.failure:
        return []
    own_rows = [row for row in rows if row.get("figure", "").split(".", 1)[0] == run.bench]
    results = []
    for name, (printed, low, high) in run.figures.items():
        matching = [row for row in own_rows if row["figure"] == f"{run.bench}.{name}"]
        if not matching:
            if low is None:
                results.append(Result(run.bench, run.corner, name, printed, "", "no value, no row", True))
            else:
                results.append(Result(run.bench, run.corner, name, printed, "", "no row", False))
            continue
        for row in matching:
            results.append(judge_row(run, name, printed, low, high, row))

    # A row whose figure the bench never printed is a miss, not a blank.
    printed_names = {f"{run.bench}.{name}" for name in run.figures}
    for row in own_rows:
        if row["figure"] not in printed_names:
            figure = row["figure"].split(".", 1)[1]
            results.append(Result(run.bench, run.corner, figure, "", limit_text(row), "missed, not printed", True))
    return results


def judge_row(run, name, printed, low, high, row):
    # signoff judges the row; its verdict line is taken as it is, and a row without one is a miss
    limit = limit_text(row)
    stretch = ", stretch" if row.get("stretch") else ""
    if low is None:
        return Result(run.bench, run.corner, name, printed, limit, "missed, no value" + stretch, True)
    verdict = run.verdicts.get(row["name"])
    if verdict is None:
        return Result(run.bench, run.corner, name, printed, limit, "missed, signoff gave no verdict" + stretch, True)
    status = "met" if verdict.startswith("met") else verdict.split(":")[0]
    return Result(run.bench, run.corner, name, printed, limit, status + stretch, status != "met")


# RUNNING

def simulate(config, bench, corner, runs_dir, root=ROOT):
    out = Path(runs_dir) / corner / bench
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", str(out)]
    start = time.monotonic()
    try:
        done = subprocess.run(command, cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        return Run(bench, corner, failure=f"signoff could not start: {error}")
    run = Run(bench, corner, done.returncode, done.stdout, wall_s=time.monotonic() - start)

    # signoff empties its run folder first, so its printout is kept beside it.
    (root / out.parent).mkdir(parents=True, exist_ok=True)
    (root / out.parent / f"{bench}.out").write_text(run.output)
    log = root / out / "spec" / bench / corner / "run.log"
    if log.is_file():
        run.log = log.read_text(errors="replace")
    return parse_output(run)


def tree_state(report=REPORT, root=ROOT):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        return "a tree that is not a git checkout, so its state is not recorded"
    changes = [line for line in changes if line[3:].strip() != report]
    if not changes:
        return f"a clean checkout of commit {commit}"
    return f"commit {commit} with {len(changes)} files changed or added since that commit"


# REPORT

def corner_words(corner):
    passives = "typical"
    if "res" in corner or "cap" in corner:
        passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    benches = BENCHES["anosdm_bias"] if corner["name"] in BIAS_ONLY else "all"
    return (f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} "
            f"| {benches} |")


def table_text(text):
    return str(text).replace("|", "\\|")


def render(corners, runs, results, state, cpu_s, wall_s, config=CONFIG):
    failed = [run for run in runs if run.failure]
    problems = [result for result in results if result.problem]
    lines = [
        "# Crossings of the specification's ranges",
        "",
        "This file is generated by tools/crossings.py via `make crossings` and must not be edited by hand.",
        "",
        "The corners signed off in CI take the slow process cold and the fast process hot. "
        "The specification's ranges (1.62 to 1.98 V, -40 to 105 C) also allow the crossings below, "
        "so we run each block's shortest testbench once at each of them, outside CI, with "
        f"`signoff sim {config} BENCH --corner CROSSING`. "
        "The bias block's current follows its resistor, so its testbench also runs with the passives "
        "against the transistors at both ends of temperature. "
        "Every run uses one ngspice thread and its own run folder, with at most two runs at a time.",
        "",
        "| Crossing | Process | Supply | Temperature | Passives | Benches |",
        "|---|---|---|---|---|---|",
        *[corner_words(corner) for corner in corners],
        "",
        f"This run was made on {state}. "
        f"It took {len(runs)} runs, {wall_s:.0f} s of wall time and {cpu_s:.0f} s of CPU time. "
        "Each figure that a row names carries signoff's own verdict on that row, with the row's limit beside it. "
        "Figures without a row are listed as printed, and a value given as a range comes from a measure "
        "repeated within one run. The table of runs names the netlist behind each figure.",
        "",
        "## Misses and failed runs",
        "",
    ]
    if not failed and not problems:
        lines.append("Every run completed and every judged figure met its row.")
    for run in failed:
        lines.append(f"- FAILED RUN: {run.bench} at {run.corner}: {run.failure}")
    for result in problems:
        value = f" = {result.printed}" if result.printed else ""
        limit = f", {result.limit}" if result.limit else ""
        lines.append(f"- {result.bench}.{result.figure}{value} at {result.corner}{limit}: {result.status}")

    lines += ["", "## Runs", "", "| Bench | Crossing | Netlist | Wall time | Outcome |", "|---|---|---|---|---|"]
    for run in runs:
        outcome = f"failed: {table_text(run.failure)}" if run.failure else "ran"
        lines.append(f"| {run.bench} | {run.corner} | {table_text(run.netlist)} | {run.wall_s:.1f} s | {outcome} |")

    lines += ["", "## Figures"]
    for block, bench in BENCHES.items():
        lines += ["", f"### {block}", "", "| Bench | Crossing | Figure | Value | Limit | Status |",
                  "|---|---|---|---|---|---|"]
        for run in runs:
            if run.bench != bench:
                continue
            if run.failure:
                lines.append(f"| {bench} | {run.corner} | | | | FAILED RUN |")
                continue
            for result in results:
                if result.bench == bench and result.corner == run.corner:
                    lines.append(f"| {bench} | {run.corner} | {result.figure} | {table_text(result.printed)} | "
                                 f"{table_text(result.limit)} | {result.status} |")
    return "\n".join(lines) + "\n"


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--report", default=REPORT)
    parser.add_argument("--runs", default=RUNS, help="folder under which each run gets CROSSING/BENCH")
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    args = parser.parse_args(argv)

    corners = crossings(args.config)
    rows = load_rows(args.config)
    state = tree_state(args.report)
    planned = jobs(corners)

    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda job: simulate(args.config, *job, args.runs), planned))
    wall_s = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = usage.ru_utime + usage.ru_stime

    results = [result for run in runs for result in judge(run, rows)]
    report = render(corners, runs, results, state, cpu_s, wall_s, args.config)
    (ROOT / args.report).write_text(report)

    failed = sum(1 for run in runs if run.failure)
    missed = sum(1 for result in results if result.problem)
    print(f"crossings: {len(runs)} runs, {failed} failed, {missed} figures missed or without value; "
          f"{wall_s:.0f} s wall, {cpu_s:.0f} s CPU; report in {args.report}")
    return 1 if failed or missed else 0


if __name__ == "__main__":
    sys.exit(main())
