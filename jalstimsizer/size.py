# ------------------------------------------------------------------------------
# size.py    Seeded study of a block's sizes on the gm/ID tables
# ------------------------------------------------------------------------------

import math
import multiprocessing
import time
from contextlib import nullcontext
from dataclasses import dataclass, field
from pathlib import Path

import optuna

from .designs import load
from .kit import SizesError
from .lookup import Tables

# Area and violation of a trial whose equations have no solution
UNSOLVED_AREA = 1e12
UNSOLVED = 1e3

# Trials asked of the sampler before any of them is told. The batch is fixed,
# whatever the number of workers, so that a seed gives the same trials on
# every machine.
BATCH = 4


class SizingError(SizesError):
    pass


@dataclass
class Trial:
    number: int
    area: float
    constraints: dict
    figures: dict = field(default_factory=dict)
    sizes: dict = None
    error: str = ""
    choice: dict = None

    @property
    def feasible(self):
        return bool(self.constraints) and all(value <= 0 for value in self.constraints.values())

    @property
    def whole(self):
        """Judged, and not passed over for a box that cannot be chosen."""
        return self.figures.get("whole", True) and not self.error

    def worst(self):
        return max(self.constraints.items(), key=lambda item: item[1]) if self.constraints else ("", 0.0)


@dataclass
class Sizing:
    sizes: dict
    trials: list
    candidates: list
    chosen: Trial
    verified: list
    text: str = ""


# ==============================================================================
# Study
# ==============================================================================

# The evaluation of the study in progress, which forked workers inherit
WORK = {}


def judged(task):
    """One trial judged by the study's evaluation; equations with no
    solution give a trial that misses every constraint."""
    number, choice, bound = task
    evaluate, names = WORK["evaluate"], WORK["names"]
    # The equations' solvers raise a bare ValueError where they find no root,
    # and the design code a SizesError, which is one too.
    try:
        sizes, measure = evaluate(choice, number, bound)
        return Trial(number, measure.area, measure.constraints, measure.figures, sizes, choice=choice)
    except ValueError as error:
        return Trial(number, UNSOLVED_AREA, dict.fromkeys(names, UNSOLVED), error=str(error), choice=choice)


def study(suggest, trials, seed, evaluate, names, first=None, echo=print, jobs=1, keep=None):
    """A TPE study with a fixed seed and trial count, whose first trial may be
    given; suggest turns an Optuna trial into a choice and evaluate a choice,
    its number and a bound on the box into (sizes, measure). The trials are
    asked in batches and judged by up to jobs forked workers. Once keep
    trials meet every constraint, a trial whose box is larger than all of
    them cannot be a candidate, and its bound lets the evaluation pass it
    over. Every trial in order."""
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    optimiser = optuna.create_study(direction="minimize", sampler=optuna.samplers.TPESampler(seed=seed))
    if first:
        optimiser.enqueue_trial(first)
    found = []
    WORK.update(evaluate=evaluate, names=names)
    workers = multiprocessing.get_context("fork").Pool(min(jobs, BATCH)) if jobs > 1 else nullcontext()
    with workers as pool:
        while len(found) < trials:
            asked = [optimiser.ask() for _ in range(min(BATCH, trials - len(found)))]
            chosen = candidates(found, keep) if keep else []
            bound = chosen[-1].area if keep and len(chosen) == keep else math.inf
            tasks = [(trial.number, suggest(trial), bound) for trial in asked]
            results = pool.map(judged, tasks) if pool else [judged(task) for task in tasks]
            for trial, result in zip(asked, results):
                for name in names:
                    trial.set_constraint(name, result.constraints[name])
                optimiser.tell(trial, result.area)
                found.append(result)
                best = min((item.area for item in found if item.feasible and item.whole), default=None)
                name, value = result.worst()
                state = ("not judged, its box above the candidates'" if not result.whole and not result.error
                         else "meets every constraint" if result.feasible else f"misses {name} by {value:.3g}")
                echo(f"trial {result.number + 1:>3}/{trials}: "
                     + (f"no solution ({result.error})" if result.error else f"area {result.area:7.0f} um2, {state}")
                     + (f"; best {best:.0f} um2" if best is not None else ""))
    WORK.clear()
    return found


def polish(trials, neighbours, evaluate, names, echo=print, jobs=1, most=96):
    """A descent from the smallest trial that meets every constraint: each
    step judges every neighbour of the present sizing that the design
    offers, and moves to the smallest that meets every constraint in a
    smaller box, until none does or most trials are spent. The trials judged,
    numbered on from the study's."""
    feasible = [trial for trial in trials if trial.feasible and trial.whole]
    if not feasible or most <= 0:
        return []
    present = min(feasible, key=lambda trial: (trial.area, trial.number))
    number, found, seen = len(trials), [], {repr(trial.choice) for trial in trials}
    WORK.update(evaluate=evaluate, names=names)
    workers = multiprocessing.get_context("fork").Pool(jobs) if jobs > 1 else nullcontext()
    with workers as pool:
        while len(found) < most:
            moves = [move for move in neighbours(present.choice) if repr(move) not in seen]
            moves = moves[:most - len(found)]
            if not moves:
                break
            seen.update(repr(move) for move in moves)
            tasks = [(number + index, move, present.area) for index, move in enumerate(moves)]
            results = pool.map(judged, tasks) if pool else [judged(task) for task in tasks]
            number += len(moves)
            found += results
            better = [trial for trial in results if trial.feasible and trial.whole and trial.area < present.area]
            if not better:
                break
            present = min(better, key=lambda trial: (trial.area, trial.number))
            echo(f"polish: trial {present.number + 1}, area {present.area:7.0f} um2, after {len(found)} trials")
    WORK.clear()
    return found


def candidates(trials, count):
    """The smallest trials that meet every constraint, each sizing once."""
    chosen, seen = [], set()
    for trial in sorted((trial for trial in trials if trial.feasible and trial.whole),
                        key=lambda item: (item.area, item.number)):
        key = repr(trial.sizes)
        if key not in seen:
            seen.add(key)
            chosen.append(trial)
        if len(chosen) == count:
            break
    return chosen


# ==============================================================================
# Sizes file
# ==============================================================================

def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    return repr(value)


def table_text(name, values):
    width = max(len(key) for key in values)
    return [f"[{name}]"] + [f"{key:<{width}} = {value_text(value)}" for key, value in values.items()] + [""]


def sizes_text(sizes, first_line, title):
    lines = [f"# {first_line}", "# " + "-" * 78, f"# sizes.toml    {title}", "# " + "-" * 78, ""]
    scalars = {key: value for key, value in sizes.items() if not isinstance(value, dict)}
    width = max(len(key) for key in scalars)
    lines += [f"{key:<{width}} = {value_text(value)}" for key, value in scalars.items()] + [""]
    for name, table in sizes.items():
        if not isinstance(table, dict):
            continue
        if all(isinstance(value, dict) for value in table.values()):
            for member, values in table.items():
                lines += table_text(f"{name}.{member}", values)
        else:
            lines += table_text(name, table)
    return "\n".join(lines).rstrip() + "\n"


# ==============================================================================
# Sizing
# ==============================================================================

class Setup:
    """A block's study as the commands run it: the design code, the tables,
    the start sizes with their own ladder, the conditions, the limits, the
    floorplan and the mirror ratios offered."""

    def __init__(self, block_dir, tables, trials=None, seed=None):
        self.block_dir = Path(block_dir)
        self.design = design = load(self.block_dir.name)
        self.tables = Tables(tables) if isinstance(tables, (str, Path)) else tables
        self.trials = design.TRIALS if trials is None else trials
        self.seed = design.SEED if seed is None else seed
        start = design.start_sizes(self.block_dir)
        self.conditions = design.read_conditions(self.block_dir)
        self.limits = design.study_limits(self.block_dir)
        self.plan = design.floorplan(self.block_dir)
        self.start = {**start, "ladder": design.search_ladder(start, self.tables, self.conditions)}
        self.ratios = design.mirror_ratios(self.start, self.conditions)
        self.first = design.start_choice(self.start, self.tables, self.conditions)

    def suggest(self, trial):
        return self.design.suggest(trial, self.ratios)

    def sizes(self, choice):
        return self.design.sizes_for(self.start, self.tables, self.conditions, choice)

    def evaluate(self, choice, number, bound):
        sizes = self.sizes(choice)
        return sizes, self.design.measure(sizes, self.tables, self.conditions, self.limits, self.plan, bound=bound)


def size(block_dir, tables, trials=None, seed=None, build="build/size", out=None, jobs=2, echo=print,
         descent=None):
    """The study and its descent of at most descent trials (the design's
    own by default), then the verify step on its best candidates in
    ngspice; the smallest that holds every row is written to the block's
    sizes.toml."""
    echo("headroom: searching the ladder for the start sizes")
    setup = Setup(block_dir, tables, trials, seed)
    block_dir, design, tables, trials, seed = setup.block_dir, setup.design, setup.tables, setup.trials, setup.seed
    conditions, limits, plan = setup.conditions, setup.limits, setup.plan
    build = Path(build)

    began = time.monotonic()
    found = study(setup.suggest, trials, seed, setup.evaluate, design.CONSTRAINTS, setup.first, echo, jobs,
                  design.CANDIDATES)
    descent = design.POLISH if descent is None else descent
    polished = polish(found, design.neighbours, setup.evaluate, design.CONSTRAINTS, echo, jobs, descent)
    echo(f"study: {trials} trials and {len(polished)} of the polish in {time.monotonic() - began:.0f} s")
    found = found + polished
    best = candidates(found, design.CANDIDATES)
    if not best:
        name, value = min((trial.worst() for trial in found), key=lambda item: item[1])
        raise SizingError(f"no trial of {trials} meets every constraint; the nearest misses {name} by {value:.3g}")

    verified = []
    for rank, trial in enumerate(best, start=1):
        sizes = trial.sizes
        ladder = design.search_ladder(sizes, tables, conditions)
        if ladder != sizes["ladder"]:
            sizes = {**sizes, "ladder": ladder}
            measure = design.measure(sizes, tables, conditions, limits, plan)
            if any(value > 0 for value in measure.constraints.values()):
                echo(f"candidate {rank} (trial {trial.number + 1}): its own ladder misses a constraint")
                verified.append((trial, ["its own ladder misses a constraint"], {}))
                continue
        echo(f"candidate {rank} (trial {trial.number + 1}, {trial.area:.0f} um2): verifying in ngspice")
        misses, figures = design.verify(block_dir, sizes, build / f"candidate_{rank}", jobs, echo)
        verified.append((trial, misses, figures))
        if not misses:
            break
    else:
        raise SizingError(f"none of the {len(best)} best candidates holds every row in ngspice: "
                          + "; ".join(f"trial {trial.number + 1}: {', '.join(misses)}"
                                      for trial, misses, _ in verified))

    source = f"{block_dir.parent.name}/{block_dir.name}/start.toml"
    heading = (f"generated by jalstimsizer size from {source} and the gm/ID tables (seed {seed}, {trials} trials "
               f"and {len(polished)} of the descent); do not edit")
    text = sizes_text({**sizes, "stage": "optimised"}, heading, f"Optimised sizes of {design.NAME}")
    out = Path(out) if out else block_dir / "sizes.toml"
    out.write_text(text)
    echo(f"wrote {out}")

    table, path = design.prediction(block_dir, tables, sizes, build / f"candidate_{rank}" / f"{block_dir.name}.spice",
                                    build / "prediction")
    echo(table)
    echo(f"wrote {path}")
    return Sizing(sizes, found, best, trial, verified, text)


# ==============================================================================
# Benchmark
# ==============================================================================

def first_holding(design, block_dir, trials, folder, jobs, echo):
    """The smallest feasible trial that holds every row in ngspice, and the
    ngspice runs spent finding it."""
    runs = 0
    for rank, trial in enumerate(candidates(trials, len(trials)), start=1):
        misses, figures = design.verify(block_dir, trial.sizes, Path(folder) / f"candidate_{rank}", jobs, echo)
        runs += figures["runs"]
        if not misses:
            return trial, runs
    return None, runs


def benchmark(block_dir, tables, trials=None, seed=None, build="build/size_benchmark", jobs=2, echo=print):
    """The same study, seed and trial count twice: each trial judged by the
    tables and the headroom equations, then by the verify step's ngspice
    runs. The ngspice runs, the wall time and the best area that holds
    every row, for each."""
    setup = Setup(block_dir, tables, trials, seed)
    block_dir, design, trials, seed = setup.block_dir, setup.design, setup.trials, setup.seed
    build = Path(build)
    rows = []

    began = time.monotonic()
    found = study(setup.suggest, trials, seed, setup.evaluate, design.CONSTRAINTS, setup.first, echo, jobs,
                  design.CANDIDATES)
    best, runs = first_holding(design, block_dir, found, build / "tables", jobs, echo)
    rows.append(("tables", runs, time.monotonic() - began, best))

    spent = []

    def in_ngspice(choice, number, bound):
        sizes = setup.sizes(choice)
        misses, figures = design.verify(block_dir, sizes, build / "ngspice" / f"trial_{number + 1}", jobs, echo)
        spent.append(figures["runs"])
        return sizes, design.Measure(design.drawn_area(sizes, setup.plan), {"rows": float(len(misses))}, {})

    began = time.monotonic()
    found = study(setup.suggest, trials, seed, in_ngspice, ("rows",), setup.first, echo)
    best = min((trial for trial in found if trial.feasible), key=lambda trial: trial.area, default=None)
    rows.append(("ngspice in the loop", sum(spent), time.monotonic() - began, best))

    lines = [f"Benchmark of {trials} trials, seed {seed}", "",
             "| study | ngspice runs | wall time (s) | best area that holds every row (um2) |",
             "| --- | ---: | ---: | ---: |"]
    for name, runs, seconds, best in rows:
        area = f"{best.area:.0f} (trial {best.number + 1})" if best else "none"
        lines.append(f"| {name} | {runs} | {seconds:.0f} | {area} |")
        if best:
            kept = build / f"{name.split()[0]}_sizes.toml"
            kept.write_text(sizes_text({**best.sizes, "stage": "optimised"},
                                       f"generated by jalstimsizer benchmark, the best sizing of its {name} study",
                                       f"Best sizes of {design.NAME} in the benchmark"))
            lines.append(f"| | | | kept as `{kept}` |")
    text = "\n".join(lines) + "\n"
    echo(text)
    return rows, text


# ==============================================================================
# Study speed
# ==============================================================================

def speed(block_dir, tables, trials=None, seed=None, echo=print):
    """The study on the tables in this one process, timed by its processor
    time: the trials, the seconds, the trials a second, how many meet every
    constraint and the smallest of those."""
    setup = Setup(block_dir, tables, trials, seed)
    design, trials, seed = setup.design, setup.trials, setup.seed
    began = time.process_time()
    found = study(setup.suggest, trials, seed, setup.evaluate, design.CONSTRAINTS, setup.first, echo, jobs=1,
                  keep=design.CANDIDATES)
    seconds = time.process_time() - began
    feasible = [trial for trial in found if trial.feasible and trial.whole]
    best = min(feasible, key=lambda trial: trial.area, default=None)
    return {"trials": trials, "seed": seed, "seconds": seconds, "rate": trials / seconds,
            "feasible": len(feasible), "best": best}


def speed_report(result, block_dir):
    best = result["best"]
    area = f"{best.area:.0f} um2 (trial {best.number + 1})" if best else "none"
    return "\n".join([
        f"<!-- generated by jalstimsizer speed {block_dir}; do not edit -->",
        f"| trials | seed | processor time (s) | trials a second | meet every constraint | smallest box |",
        "| ---: | ---: | ---: | ---: | ---: | ---: |",
        f"| {result['trials']} | {result['seed']} | {result['seconds']:.1f} | {result['rate']:.3f} | "
        f"{result['feasible']} | {area} |", ""])
