# ------------------------------------------------------------------------------
# crossings.py    Driver benches at crossings of the sign-off corners
# ------------------------------------------------------------------------------

import argparse
import datetime
import math
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .benches import CHECKOUT, bench_values, deck_text
from .gmid import run_ngspice
from .kit import SizesError, corner_header, read_toml
from .netlist import template
from .ripple import ripple_ua
from .settle import t90_us
from .supply import supply_figures

CONFIG = "signoff/stim_driver.toml"
LIMIT_FILES = ("signoff/stim_driver.limits.toml", CONFIG)
BENCHES = ("load", "ripple", "settle")
BENCH_DIR = "blocks/stim_driver/benches"
NETLIST = "build/extracted/stim_driver.spice"
JOBS = 4

# Values a run gives of each figure. The ripple bench runs 8 points at 100 kHz,
# then the same 8 at 25 MHz.
FIGURES = {
    "load.iout_ua":         8,
    "load.ro_kohm":         8,
    "load.iref_headroom_v": 1,
    "ripple.iout_pp_ua":    16,
    "settle.t90_us":        8,
}
RIPPLE_POINTS = 8

# The cross corners at -25 C, where the latch flips slowest at the region 1
# trough, run the trough bench as well
TROUGH_CASES = ("sf_cold", "fs_cold")


class CrossingError(SizesError):
    pass


# ==============================================================================
# Cases
# ==============================================================================

@dataclass(frozen=True)
class Case:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


CASES = (
    Case("ss_cold_vdd_low", "ss", -25,  1.60),
    Case("ff_hot_vdd_low",  "ff", 125,  1.60),
    Case("sf_cold",         "sf", -25,  1.60),
    Case("sf_hot",          "sf", 125,  1.60),
    Case("fs_cold",         "fs", -25,  1.60),
    Case("fs_hot",          "fs", 125,  1.60),
    Case("ff_rc_high_cold", "ff", -25,  1.95, "high", "high"),
    Case("ff_rc_high_hot",  "ff", 125,  1.95, "high", "high"),
    Case("ss_rc_low_cold",  "ss", -25,  1.60, "low", "low"),
    Case("ss_rc_low_hot",   "ss", 125,  1.60, "low", "low"),
)


# ==============================================================================
# Limits
# ==============================================================================

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float | None
    max: float | None
    unit: str

    def excess(self, value):
        """How far a value lies outside the row's bounds; zero or less inside."""
        below = self.min - value if self.min is not None else -math.inf
        above = value - self.max if self.max is not None else -math.inf
        return max(below, above)


@dataclass
class Limit:
    figure: str
    rows: list

    @property
    def low(self):
        bounds = [row.min for row in self.rows if row.min is not None]
        return max(bounds) if bounds else None

    @property
    def high(self):
        bounds = [row.max for row in self.rows if row.max is not None]
        return min(bounds) if bounds else None

    @property
    def unit(self):
        return self.rows[0].unit


def bound(row, key, path):
    value = row.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CrossingError(f"{path}: row {row.get('name')!r} has {key} = {value!r}, not a number")
    return float(value)


def read_rows(path):
    """Rows of the load, ripple and settle figures that are not mismatch rows."""
    specs = read_toml(path, "limits file", CrossingError).get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(row, dict) for row in specs):
        raise CrossingError(f"limits file {path}: spec is not a list of tables")

    rows = []
    for row in specs:
        figure = row.get("figure")
        if not isinstance(figure, str) or not isinstance(row.get("name"), str):
            raise CrossingError(f"limits file {path}: a spec row lacks its name or figure")
        if figure.split(".")[0] not in BENCHES or "samples" in row:
            continue
        if figure not in FIGURES:
            raise CrossingError(f"limits file {path}: row {row['name']} names {figure}, "
                                f"which the crossings do not measure")
        low, high = bound(row, "min", path), bound(row, "max", path)
        if low is None and high is None:
            raise CrossingError(f"limits file {path}: row {row['name']} has neither min nor max")
        rows.append(Row(row["name"], figure, low, high, str(row.get("unit", ""))))
    return rows


def read_limits(paths=LIMIT_FILES):
    """Every bench figure with its rows, in the order of FIGURES."""
    rows = [row for path in paths for row in read_rows(path)]
    if not rows:
        raise CrossingError(f"{', '.join(map(str, paths))} hold no rows for {', '.join(BENCHES)}")
    limits = {}
    for figure in FIGURES:
        mine = [row for row in rows if row.figure == figure]
        if mine:
            limits[figure] = Limit(figure, mine)
    return limits


@dataclass(frozen=True)
class Miss:
    row: Row
    value: float

    def __str__(self):
        unit = f" {self.row.unit}" if self.row.unit else ""
        return f"{self.row.name} ({self.value:.4g}{unit})"


def judge(limits, values):
    """Every row missed by any value, with the value furthest outside it."""
    misses = []
    for figure, limit in limits.items():
        found = values.get(figure)
        if not found:
            raise CrossingError(f"no value of {figure} to judge")
        bad = [value for value in found if not math.isfinite(value)]
        if bad:
            raise CrossingError(f"{figure} holds {bad[0]}, which cannot be judged")
        for row in limit.rows:
            worst = max(found, key=row.excess)
            if row.excess(worst) > 0:
                misses.append(Miss(row, worst))
    return misses


def closest(results, limits):
    """The met row and value of any case that lies nearest its bound, relative to the bound."""
    nearest = None
    for result in results:
        missed = {miss.row for miss in result.misses}
        for figure, limit in limits.items():
            for row in limit.rows:
                if row in missed:
                    continue
                for value in result.values[figure]:
                    for edge in (row.min, row.max):
                        if edge is None:
                            continue
                        margin = abs(value - edge) / max(abs(edge), 1e-12)
                        if nearest is None or margin < nearest[0]:
                            nearest = (margin, result.case.name, row, value, edge)
    return nearest


# ==============================================================================
# Runs
# ==============================================================================

@dataclass
class Result:
    case: Case
    values: dict = field(default_factory=dict)
    misses: list = field(default_factory=list)

    def least(self, figure):
        return min(self.values[figure])

    def greatest(self, figure):
        return max(self.values[figure])

    @property
    def slow_ripple(self):
        return max(self.values["ripple.iout_pp_ua"][:RIPPLE_POINTS])

    @property
    def fast_ripple(self):
        return max(self.values["ripple.iout_pp_ua"][RIPPLE_POINTS:])


def spice_options(config=CONFIG):
    options = read_toml(config, "sign-off configuration", CrossingError).get("spice", {}).get("options")
    if not isinstance(options, str):
        raise CrossingError(f"{config} has no [spice] options")
    return options


def printed(text, name, count, where):
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != count:
        raise CrossingError(f"{where}: {name} printed {len(found)} times, not {count}")
    try:
        return [float(value) for value in found]
    except ValueError:
        raise CrossingError(f"{where}: {name} is not a number") from None


def simulate(deck, folder, name):
    """One ngspice run in a fresh folder; the text of its log."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    code, log = run_ngspice(deck, folder, name, CrossingError)
    if code != 0:
        raise CrossingError(f"ngspice failed with exit code {code}, see {log}")
    return log.read_text(errors="replace")


def run_bench(build, case, bench, netlist, options, bench_dir=BENCH_DIR):
    folder = Path(build) / case.name / bench
    header = corner_header(case.process, case.temp, case.vdd, netlist, case.res, case.cap, options)
    text = simulate(header + deck_text(Path(bench_dir) / f"{bench}.sp"), folder, bench)
    where = f"{case.name} {bench}"

    if bench == "load":
        return {figure: printed(text, figure.split(".")[1], FIGURES[figure], where)
                for figure in FIGURES if figure.startswith("load.")}
    if bench == "ripple":
        return {"ripple.iout_pp_ua": ripple_ua(folder, FIGURES["ripple.iout_pp_ua"])}
    if bench == "supply":
        return {f"supply.{figure}": values for figure, values in supply_figures(folder).items()}
    if bench == "settle":
        return {"settle.t90_us": t90_us(folder, FIGURES["settle.t90_us"])}
    if bench == "trough":
        return {"trough.t90_us": t90_us(folder, 1)}
    raise CrossingError(f"no reader for the {bench} bench")


def extracted(netlist, error=CrossingError):
    """The netlist to characterise, with the command that writes it when it is missing."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise error(f"netlist {netlist} is missing; signoff extract {CONFIG} stim_driver writes the extracted one")
    return netlist


def run(netlist=NETLIST, build="build/crossings", cases=CASES, echo=print):
    netlist = extracted(netlist)
    limits = read_limits()
    options = spice_options()
    results = {case.name: Result(case) for case in cases}

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = [(case, bench, pool.submit(run_bench, build, case, bench, netlist, options))
                   for case in cases for bench in BENCHES]
        try:
            for case, bench, future in futures:
                results[case.name].values.update(future.result())
                echo(f"{case.name}: {bench} done")
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    for result in results.values():
        result.misses = judge(limits, result.values)
        echo(f"{result.case.name}: " + (", ".join(map(str, result.misses)) or "pass"))
    return list(results.values()), limits


def write_report(results, limits, out, command, netlist, latch=None):
    """The crossings report; latch holds the cases and flips of the level
    shifter's latch-edge runs, which the report gives when they were run."""
    cases, flips = latch if latch else ((), ())
    settling = limits["settle.t90_us"].high if "settle.t90_us" in limits else None
    text = template("crossings.md.j2").render(
        results=results, limits=limits, closest=closest(results, limits), command=command, netlist=netlist,
        date=datetime.date.today().isoformat(), latch_cases=cases, flips=flips, settling=settling,
        values=bench_values(CHECKOUT / Path(BENCH_DIR).parent))
    Path(out).write_text(text)
    return Path(out)


# ==============================================================================
# Command bench
# ==============================================================================
# Sign-off runs the load bench at every case through this command, on the
# netlist it simulates. The case sets its own process, temperature, VDD and
# resistor and capacitor corner, so the command ignores the sign-off corner.

def load_figures(netlist, folder, cases=CASES):
    """Each load figure of every case, case after case, and t90 at the
    region 1 trough of the trough cases among them."""
    options = spice_options()
    values = {figure: [] for figure in FIGURES if figure.startswith("load.")}
    values["trough.t90_us"] = []
    for case in cases:
        for figure, found in run_bench(folder, case, "load", netlist, options).items():
            values[figure].extend(found)
        if case.name in TROUGH_CASES:
            values["trough.t90_us"].extend(run_bench(folder, case, "trough", netlist, options)["trough.t90_us"])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(prog="jalstimsizer.crossings",
                                     description="the load bench at every crossing, as a sign-off command bench")
    parser.add_argument("--netlist", help="driver netlist (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--cases", help="case names with commas between them (default: every case)")
    args = parser.parse_args(argv)

    netlist = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not netlist or not folder:
        print("crossings: no netlist or run folder given, and SIGNOFF_NETLIST or SIGNOFF_DIR is not set",
              file=sys.stderr)
        return 2
    cases = CASES
    if args.cases:
        known = {case.name: case for case in CASES}
        unknown = [name for name in args.cases.split(",") if name not in known]
        if unknown:
            print(f"crossings: unknown cases {', '.join(unknown)}", file=sys.stderr)
            return 2
        cases = [known[name] for name in args.cases.split(",")]
    try:
        values = load_figures(netlist, folder, cases)
    except SizesError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    for figure, found in values.items():
        print("\n".join(f"{figure.split('.')[1]} = {value:.6g}" for value in found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
