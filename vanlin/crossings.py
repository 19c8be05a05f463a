# ------------------------------------------------------------------------------
# crossings.py    runs and table of the crossing corners
# ------------------------------------------------------------------------------

import argparse
import concurrent.futures
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

CONFIG = "benches/crossings.toml"

RANGE_CORNERS = [
    "ff_hot_3v0_vocm1v2", "ff_hot_3v0_vocm1v4", "ss_cold_3v6_vocm1v2", "ss_cold_3v6_vocm1v4",
    "ss_rbcs_3v0", "ss_rbcs_3v6", "ff_rwcs_3v0", "ff_rwcs_3v6",
]
TRIM_CORNERS = ["tt_code0_3v6", "tt_code15_3v6", "tt_code0_3v0", "tt_code15_3v0"]


class CrossingsError(Exception):
    """A run folder that can't be read."""


class Run(NamedTuple):
    bench: str
    corner: str
    at: str = ""

    @property
    def name(self):
        return "_".join([self.bench, self.corner] + [self.at.replace("=", "")] * bool(self.at))

    @property
    def label(self):
        return f"{self.corner} {self.at}".strip()

    def command(self, out):
        words = ["signoff", "sim", CONFIG, self.bench, "--corner", self.corner,
                 "--samples", "0", "-j", "1", "--out", str(out / self.name)]
        return words + ["--at", self.at] * bool(self.at)


RUNS = (
    [Run(bench, corner) for corner in RANGE_CORNERS for bench in ("hd3", "loop_dm", "loop_cm")]
    + [Run("op", corner) for corner in TRIM_CORNERS]
    + [Run("stress", corner, "overload_db=0") for corner in TRIM_CORNERS]
    + [Run(bench, corner) for corner in ("ff_cold", "ss_hot") for bench in ("step_dm", "loop_dm")]
    + [Run(bench, "ff_cold", "cload=2.2p") for bench in ("hd3", "loop_dm")]
)

# ------------------------------------------------------------------------------
# Table columns
# ------------------------------------------------------------------------------

COMMON = [("trim_code", "Code", "{:.0f}"), ("tail_ma", "Tail (mA)", "{:.3f}")]
LOOP = COMMON + [
    ("outcm_v",         "Output CM (V)",    "{:.3f}"),
    ("pm_deg",          "PM (deg)",         "{:.1f}"),
    ("ugf_mhz",         "Crossover (MHz)",  "{:.0f}"),
    ("gm_db",           "GM (dB)",          "{:.2f}"),
    ("gm_mhz",          "GM at (MHz)",      "{:.0f}"),
    ("crossings_180",   "-180 crossings",   "{:.0f}"),
]
COLUMNS = {
    "hd3": COMMON + [
        ("vcm_error_mv",      "CM error (mV)",    "{:+.1f}"),
        ("hd3_dbc",           "HD3 (dBc)",        "{:.1f}"),
        ("hd2_dbc",           "HD2 (dBc)",        "{:.1f}"),
        ("gain_db",           "Gain (dB)",        "{:+.4f}"),
        ("power_mw",          "Power (mW)",       "{:.2f}"),
    ],
    "loop_dm": LOOP,
    "loop_cm": LOOP,
    "op": COMMON + [
        ("margin_m3_mv",      "M3 (mV)",          "{:.0f}"),
        ("margin_m5_mv",      "M5 (mV)",          "{:.0f}"),
        ("margin_top_mv",     "Top (mV)",         "{:.0f}"),
        ("margin_topcas_mv",  "Top cascode (mV)", "{:.0f}"),
        ("margin_cascode_mv", "Cascode (mV)",     "{:.0f}"),
        ("margin_sink_mv",    "Sink (mV)",        "{:.0f}"),
        ("margin_cmfb_mv",    "CMFB tail (mV)",   "{:.0f}"),
        ("fixed_to_top",      "Fixed to top",     "{:.3f}"),
        ("vgs_max_v",         "Largest Vgs (V)",  "{:.2f}"),
        ("id_m4_ma",          "M4 (mA)",          "{:.2f}"),
        ("k3_offset_mv",      "M4 from null (mV)", "{:+.1f}"),
    ],
    "stress": COMMON + [
        ("gatep_max_v",       "M4 gate max (V)",  "{:.2f}"),
        ("gatep_min_v",       "M4 gate min (V)",  "{:.2f}"),
        ("vgs_worst_v",       "Largest Vgs (V)",  "{:.2f}"),
        ("vgd_worst_v",       "Largest Vgd (V)",  "{:.2f}"),
    ],
    "step_dm": COMMON + [
        ("step_mv",           "Step (mV)",        "{:.2f}"),
        ("overshoot_pct",     "Overshoot (%)",    "{:.2f}"),
        ("settle_ns",         "Settling 1 % (ns)", "{:.1f}"),
    ],
}
TITLES = {
    "hd3": "Distortion, gain and power (hd3)",
    "loop_dm": "Differential loop (loop_dm)",
    "loop_cm": "Common-mode loop (loop_cm)",
    "op": "Operating point at the trim codes (op)",
    "stress": "Gate voltages at full scale and the trim codes (stress)",
    "step_dm": "Differential 20 mV step (step_dm)",
}

INTROS = {
    "hd3": "The table below gives distortion, gain and power at each crossing.",
    "loop_dm": "The table below gives the differential loop's margins at each crossing.",
    "loop_cm": "The table below gives the common-mode loop's margins at each crossing.",
    "op": "The table below gives the headroom margins in mV at the fixed trim codes.",
    "stress": "The table below gives the gate voltages over a full-scale tone at the fixed trim codes.",
    "step_dm": "The table below gives the response to a 20 mV differential input step.",
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
EXIT = re.compile(r"^exit status (-?\d+)$")

# ------------------------------------------------------------------------------
# Reading one run
# ------------------------------------------------------------------------------


class Result(NamedTuple):
    run: Run
    status: int
    figures: dict
    rows: list
    message: str

    @property
    def failed(self):
        return self.status != 0 or self.figures.get("state_ok") == 0 or bool(self.missed)

    @property
    def missed(self):
        return [(row, status) for row, status, _ in self.rows if not status.startswith("met")]

    @property
    def verdict(self):
        if self.figures.get("state_ok") == 0:
            return "operating state out of range"
        if self.missed:
            return "; ".join(f"{row} {status}" for row, status in self.missed)
        if self.status != 0:
            return f"failed (exit {self.status}): {self.message}"
        return "all rows met" if self.rows else "ran, no rows"


def figures_of(path):
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line):
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def read(out, run):
    log = out / f"{run.name}.log"
    if not log.is_file():
        raise CrossingsError(f"{run.name}: no log {log}")
    lines = log.read_text(errors="replace").splitlines()
    if not lines or not (status := EXIT.match(lines[-1])):
        raise CrossingsError(f"{run.name}: {log} ends without an exit status")

    folders = sorted((out / run.name / "spec" / run.bench).glob("*/run.log"))
    if len(folders) != 1:
        raise CrossingsError(f"{run.name}: expected one run.log under {out / run.name / 'spec' / run.bench}, found {len(folders)}")
    figures = {}
    for part in ("run.log", "post.log"):
        if (folders[0].parent / part).is_file():
            figures |= figures_of(folders[0].parent / part)

    rows = [match.groups() for line in lines if (match := ROW.match(line))]
    message = lines[0].split(": ", 1)[-1].split("; see ")[0] if len(lines) > 1 else ""
    return Result(run, int(status[1]), figures, rows, message)


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return lines


def cell(figures, name, form):
    return form.format(figures[name]) if name in figures else "n/a"


def table(results, problems):
    by_run = {result.run: result for result in results}
    lines = []
    for bench, columns in COLUMNS.items():
        runs = [run for run in RUNS if run.bench == bench]
        header = ["Corner"] + [heading for _, heading, _ in columns] + ["Result"]
        if bench == "step_dm":
            header.insert(-1, "PM, loop_dm (deg)")
        body = []
        for run in runs:
            if run not in by_run:
                body.append([run.label] + ["n/a"] * (len(header) - 2) + [f"missing: {problems[run]}"])
                continue
            result = by_run[run]
            row = [run.label] + [cell(result.figures, name, form) for name, _, form in columns]
            if bench == "step_dm":
                loop = by_run.get(run._replace(bench="loop_dm"))
                row.append(cell(loop.figures, "pm_deg", "{:.1f}") if loop else "n/a")
            body.append(row + [result.verdict])
        lines += [TITLES[bench], "-" * len(TITLES[bench]), "", INTROS[bench], ""]
        lines += list_table(header, body) + [""]
    return "\n".join(lines)


def collect(out):
    results, problems = [], {}
    for run in RUNS:
        try:
            results.append(read(out, run))
        except (CrossingsError, OSError) as error:
            problems[run] = str(error)
    return results, problems


def report(out):
    """Print the table, and return 1 when a run is missing or unreadable."""
    if not out.is_dir():
        print(f"crossings: no folder {out}", file=sys.stderr)
        return 1, []
    results, problems = collect(out)
    text = table(results, problems)
    (out / "table.rst").write_text(text)
    print(text)
    for run, problem in problems.items():
        print(f"crossings: {problem}", file=sys.stderr)
    return 1 if problems else 0, results


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def simulate(out, run):
    shutil.rmtree(out / run.name, ignore_errors=True)
    log = out / f"{run.name}.log"
    with log.open("w") as stream:
        status = subprocess.run(run.command(out), stdout=stream, stderr=subprocess.STDOUT).returncode
        stream.write(f"exit status {status}\n")
    print(f"{run.name}: exit status {status}", flush=True)
    return status


def run_all(out, jobs):
    out.mkdir(parents=True, exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(lambda run: simulate(out, run), RUNS))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"CPU time of the {len(RUNS)} runs: {usage.ru_utime + usage.ru_stime:.0f} s\n", flush=True)

    code, results = report(out)
    failed = [result for result in results if result.failed]
    for result in failed:
        print(f"crossings: {result.run.name}: {result.verdict}", file=sys.stderr)
    return 1 if code or failed else 0


def main():
    parser = argparse.ArgumentParser(prog="python3 -m vanlin.crossings")
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("out", type=Path)
    parser.add_argument("--jobs", type=int, default=3)
    arguments = parser.parse_args()
    if arguments.action == "run":
        return run_all(arguments.out, arguments.jobs)
    return report(arguments.out)[0]


if __name__ == "__main__":
    sys.exit(main())
