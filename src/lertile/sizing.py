"""Sizing of bitcell9t: an Optuna study over PR, CR and the access device, scored on the schematic benches."""

import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import optuna

from .build import load_sizes, read_toml
from .cells.bitcell9t import ROLES, bitcell9t
from .cells.bitcell_tap import bitcell_tap
from .cells.core import core8x8
from .measure import MeasureError, butterfly, disturb, write_trip
from .netlist import write
from .simulate import HANG_MINUTES, SimulationError, batch, bench_deck
from .tech import MIN_DEVICE_WIDTH, rule, snap

ROOT = Path(__file__).resolve().parents[2]
CONFIG = Path("signoff", "sram9t.toml")
SIZES = Path("cells", "bitcell9t.toml")
DOCUMENT = Path("doc", "sizing.md")
STORAGE = Path("build", "sizing", "study.db")
# the specification's rows that the score takes, the project's row that bounds it, and the area row
SCORED = ("hold_snm", "read_snm", "write_trip")
BOUND = "wl_disturb_margin"
AREA = "cell_area"
MIN_LENGTH = rule("poly.1a")
# the comparative study's PR 0.5 and CR 6.25 with its 0.84/0.15 access device (Results and Discussion);
# the second trial is the cell's present sizes, where they lie inside the space
FIRST = {"pr": 0.5, "cr": 6.25, "access_w": 0.84, "access_l": 0.15}
# PR and CR on a log scale, the access device on the drawing grid
SPACE = {"pr": (0.25, 2.5), "cr": (0.5, 8.0), "access_w": (0.42, 1.0), "access_l": (0.15, 0.3)}
LABELS = {"pr": "PR", "cr": "CR", "access_w": "access width", "access_l": "access length"}
STEP = 0.005
CONSTRAINTS = ("outline", "disturb", "reach", "drawn")
FINISHED = (optuna.trial.TrialState.COMPLETE, optuna.trial.TrialState.PRUNED, optuna.trial.TrialState.FAIL)
# random trials before the sampler models the space
STARTUP = 20
# the document's own part ends at this heading; what follows it is kept when the script writes again
KEPT = "## Sign-off of the sized cell"


class TrialFailed(Exception):
    """A trial whose benches gave no figure."""


class Refused(Exception):
    """Sizes that the generator does not draw."""


class Unmet(Exception):
    """A study that ended with no trial inside the budget and the bound."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    limit: float

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def normalised(self, value):
        """The margin over the limit as a share of the limit; negative under it."""
        return (value - self.limit) / abs(self.limit)


@dataclass(frozen=True)
class Setting:
    rows: tuple
    bound: Row
    corners: tuple
    budget: float


def load_setting(root=ROOT, config=CONFIG):
    """The scored rows, the disturb bound, the corners and the area budget, from the sign-off configuration."""
    top = read_toml(Path(root, config), "the sign-off configuration")
    included = read_toml(Path(root, top["include"]), "the specification") if "include" in top else {}
    specs = {spec.get("name"): spec for spec in included.get("spec", []) + top.get("spec", [])}
    corners = tuple(included.get("corner", []) + top.get("corner", []))

    def row(name, key):
        spec = specs.get(name)
        if spec is None or key not in spec or "figure" not in spec:
            raise SystemExit(f"sizing: {config} has no row {name} with a figure and a {key} limit")
        return Row(name, spec["figure"], float(spec[key]))

    if not corners:
        raise SystemExit(f"sizing: {config} names no corner")
    return Setting(tuple(row(name, "min") for name in SCORED), row(BOUND, "min"), corners, row(AREA, "max").limit)


def device(ratio):
    """The device of least length with this W/L, or of least width and a longer channel when that is narrower."""
    width = snap(ratio * MIN_LENGTH)
    if width >= MIN_DEVICE_WIDTH:
        return {"w": width, "l": MIN_LENGTH}
    return {"w": MIN_DEVICE_WIDTH, "l": snap(MIN_DEVICE_WIDTH / ratio)}


def sizes_at(point, read):
    access = {"w": snap(point["access_w"]), "l": snap(point["access_l"])}
    ratio = access["w"] / access["l"]
    return {"access": access, "pull_up": device(point["pr"] * ratio), "pull_down": device(point["cr"] * ratio),
            "read": dict(read)}


def ratios(sizes):
    """PR and CR of drawn sizes: the pull-up's and the pull-down's W/L over the access device's."""
    def strength(role):
        return sizes[role]["w"] / sizes[role]["l"]
    return strength("pull_up") / strength("access"), strength("pull_down") / strength("access")


def shown(size):
    return f"{size['w']:g}/{size['l']:g}"


@dataclass(frozen=True)
class Drawn:
    width: float
    height: float
    box: float
    reach: str

    @property
    def outline(self):
        return self.width * self.height


def draw(sizes):
    """The cell drawn at these sizes, and whether core8x8's tap columns reach it."""
    try:
        cell = bitcell9t(sizes)
    except ValueError as error:
        raise Refused(f"the generator refuses these sizes: {error}") from None
    box = cell.cell.dbbox()
    try:
        core8x8(cell, bitcell_tap(cell))
        reach = ""
    except ValueError as error:
        reach = str(error)
    return cell, Drawn(cell.width, cell.height, box.width() * box.height(), reach)


def figure(bench, folder, vdd):
    if bench in ("hold", "read"):
        return butterfly(folder / "forced_q.txt", folder / "forced_qb.txt", vdd).snm * 1000
    if bench == "write":
        return write_trip(folder / "write.txt", vdd) * 1000
    if bench == "disturb":
        return disturb(folder / "forced_q.txt", folder / "forced_qb.txt", vdd).margin * 1000
    raise MeasureError(f"no figure is read from the bench {bench}")


def evaluate(twin, folder, rows, corners, workers, benches=ROOT / "benches", hang_minutes=HANG_MINUTES):
    """Each row's figure at each corner, keyed by (row, corner); any run that fails fails them all."""
    def one(row, corner):
        run = Path(folder, corner["name"], row.bench)
        deck = bench_deck(Path(benches, f"{row.bench}.sp"), [Path(twin).resolve()], corner["process"],
                          corner["vdd"], corner["temp"])
        batch(run, deck, hang_minutes=hang_minutes)
        return figure(row.bench, run, corner["vdd"])

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {(row.name, corner["name"]): pool.submit(one, row, corner) for corner in corners for row in rows}
    figures, failures = {}, []
    for key, future in futures.items():
        try:
            figures[key] = future.result()
        except (SimulationError, MeasureError, OSError) as error:
            failures.append(f"{key[0]} at {key[1]}: {error}")
    if failures:
        raise TrialFailed(f"{len(failures)} of {len(futures)} runs gave no figure, first {failures[0]}")
    return figures


def least(figures, rows):
    """The least normalised margin over the rows and corners, with its row and corner.

    Ties go to the first row, then corner, in name order, so the answer does not hang on the order given.
    """
    named = {row.name: row for row in rows}
    scored = [(named[name].normalised(value), name, corner) for (name, corner), value in figures.items()
              if name in named]
    if not scored:
        raise ValueError("no figure of a scored row")
    return min(scored)


def constraints(outline, figures, setting, reach):
    """Optuna's constraints, each feasible at zero or below: outline over budget, disturb under its bound, reach."""
    bound = least(figures, [setting.bound])[0]
    return [outline - setting.budget, -bound, 1.0 if reach else 0.0]


@dataclass
class Outcome:
    sizes: dict
    drawn: Drawn
    figures: dict
    setting: Setting

    @property
    def score(self):
        return least(self.figures, self.setting.rows)

    @property
    def constraints(self):
        return constraints(self.drawn.outline, self.figures, self.setting, self.drawn.reach)

    @property
    def feasible(self):
        return all(value <= 0 for value in self.constraints)

    def reasons(self):
        over, disturb, reach = self.constraints
        said = []
        if over > 0:
            said.append(f"outline over the {self.setting.budget:g} um2 budget")
        if disturb > 0:
            row, corner = least(self.figures, [self.setting.bound])[1:]
            said.append(f"{row} under {self.setting.bound.limit:g} mV at {corner}")
        if reach > 0:
            said.append("core8x8's tap columns do not reach it")
        return said


def attributes(outcome):
    return {"sizes": outcome.sizes, "width": outcome.drawn.width, "height": outcome.drawn.height,
            "box": outcome.drawn.box, "reach": outcome.drawn.reach,
            "figures": [[name, corner, value] for (name, corner), value in outcome.figures.items()]}


def from_attributes(attrs, setting):
    drawn = Drawn(attrs["width"], attrs["height"], attrs["box"], attrs["reach"])
    figures = {(name, corner): value for name, corner, value in attrs["figures"]}
    return Outcome(attrs["sizes"], drawn, figures, setting)


def described(outcome):
    pr, cr = ratios(outcome.sizes)
    score, row, corner = outcome.score
    sizes = ", ".join(f"{role.replace('_', '-')} {shown(outcome.sizes[role])}" for role in ("access", "pull_up",
                                                                                             "pull_down"))
    verdict = "feasible" if outcome.feasible else "infeasible, " + " and ".join(outcome.reasons())
    return (f"PR {pr:.3g} CR {cr:.3g}, {sizes}; outline {outcome.drawn.outline:.3f} um2, box {outcome.drawn.box:.3f}"
            f" um2; least margin {score:+.3f} ({row} at {corner}); {verdict}")


class Study:
    """One sizing study: its setting, its run folder and how many ngspice runs it starts at once."""

    def __init__(self, setting, read, folder, workers, benches=ROOT / "benches"):
        self.setting = setting
        self.read = read
        self.folder = Path(folder)
        self.workers = workers
        self.benches = benches

    def outcome(self, sizes, name):
        cell, drawn = draw(sizes)
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        twin = folder / "bitcell9t.spice"
        write(twin, [cell.twin], f"bitcell9t of the sizing run {name}, written by lertile.sizing")
        return Outcome(sizes, drawn, evaluate(twin, folder, self.setting.rows + (self.setting.bound,),
                                              self.setting.corners, self.workers, self.benches), self.setting)

    def objective(self, trial):
        point = {}
        for name, (low, high) in SPACE.items():
            if name in ("pr", "cr"):
                point[name] = trial.suggest_float(name, low, high, log=True)
            else:
                point[name] = trial.suggest_float(name, low, high, step=STEP)
        sizes = sizes_at(point, self.read)
        trial.set_user_attr("sizes", sizes)
        try:
            outcome = self.outcome(sizes, f"trial_{trial.number}")
        except Refused as error:
            # the sampler skips failed trials but ranks infeasible ones by their violations, so a refused drawing
            # ends pruned with a violated constraint of its own, and the sampler learns to leave such sizes
            for key in CONSTRAINTS:
                trial.set_constraint(key, 1.0 if key == "drawn" else 0.0)
            print(f"trial {trial.number}: refused, {error}", flush=True)
            raise optuna.TrialPruned(str(error)) from None
        except TrialFailed as error:
            print(f"trial {trial.number}: failed, {error}", flush=True)
            raise
        for key, value in attributes(outcome).items():
            trial.set_user_attr(key, value)
        for key, value in zip(CONSTRAINTS, outcome.constraints + [0.0]):
            trial.set_constraint(key, value)
        print(f"trial {trial.number}: {described(outcome)}", flush=True)
        return outcome.score[0]


def open_study(storage, name, budget, corners, seed):
    """The study in its storage; a stored study run with another budget or other corners is refused, since
    its trials' feasibility and figures would not compare with new ones."""
    sampler = optuna.samplers.TPESampler(seed=seed, n_startup_trials=STARTUP, multivariate=True)
    study = optuna.create_study(storage=storage, study_name=name, direction="maximize", sampler=sampler,
                                load_if_exists=True)
    given = study.user_attrs.get("budget")
    if given is None:
        study.set_user_attr("budget", budget)
    elif abs(given - budget) > 1e-9:
        raise SystemExit(f"sizing: the study {name} was run with a budget of {given:g} um2, not {budget:g}; "
                         f"give that budget or another study name")
    # a study stored before its corners were recorded took all of the specification's
    given = study.user_attrs.get("corners")
    if given is None:
        study.set_user_attr("corners", list(corners))
    elif given != list(corners):
        raise SystemExit(f"sizing: the study {name} was run at {','.join(given)}, not {','.join(corners)}; "
                         f"give those corners or another study name")
    return study


def conclude(trials, setting):
    """The best feasible trial's outcome and number, or Unmet naming the smallest outline drawn."""
    complete = [(trial.number, from_attributes(trial.user_attrs, setting)) for trial in trials
                if trial.state == optuna.trial.TrialState.COMPLETE]
    feasible = [(number, outcome) for number, outcome in complete if outcome.feasible]
    if feasible:
        return max(feasible, key=lambda item: (item[1].score[0], -item[0]))
    drawn = [(trial.user_attrs["width"] * trial.user_attrs["height"], trial.number, trial.user_attrs["box"])
             for trial in trials if "width" in trial.user_attrs]
    refused = sum(trial.state == optuna.trial.TrialState.PRUNED for trial in trials)
    failed = sum(trial.state == optuna.trial.TrialState.FAIL for trial in trials)
    finished = sum(trial.state in FINISHED for trial in trials)
    said = f"no trial of {finished} ({refused} refused, {failed} failed) is inside the " \
           f"{setting.budget:g} um2 budget with {setting.bound.name} at least {setting.bound.limit:g} mV " \
           f"and core8x8's tap reach"
    if not drawn:
        raise Unmet(f"{said}; no trial was drawn")
    outline, number, box = min(drawn)
    raise Unmet(f"{said}; the smallest outline drawn is {outline:.3f} um2 (trial {number}, box {box:.3f} um2)")


def point_of(sizes):
    pr, cr = ratios(sizes)
    return {"pr": pr, "cr": cr, "access_w": sizes["access"]["w"], "access_l": sizes["access"]["l"]}


def changes(study, first, chosen, known):
    """Each study parameter that moved from the first trial, with what the chosen point loses when it alone
    is taken back; known maps drawn sizes to outcomes already simulated."""
    said = []
    start, end = point_of(first.sizes), point_of(chosen.sizes)
    for name, label in LABELS.items():
        if math.isclose(start[name], end[name], rel_tol=1e-6):
            continue
        point = dict(end, **{name: start[name]})
        sizes = sizes_at(point, chosen.sizes["read"])
        key = repr(sizes)
        line = f"{label} {start[name]:.3g} to {end[name]:.3g}"
        try:
            if key not in known:
                known[key] = study.outcome(sizes, f"without_{name}")
            back = known[key]
        except (Refused, TrialFailed) as error:
            said.append(f"{line}: taken back alone, the point fails ({error})")
            continue
        area = back.drawn.outline - chosen.drawn.outline
        margin = chosen.score[0] - back.score[0]
        if abs(area) < 0.0005:
            bought = ["leaves the outline as it is"]
        else:
            bought = [f"{'saves' if area > 0 else 'costs'} {abs(area):.3f} um2 of outline"]
        bought.append(f"{'gains' if margin >= 0 else 'gives up'} {abs(margin):.3f} of the least normalised margin")
        text = f"{line}: it {' and '.join(bought)}"
        if back.reasons():
            text += f", and without it the point is infeasible ({' and '.join(back.reasons())})"
        said.append(text)
    return said


def commit(root):
    try:
        found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no commit (not a git checkout)"
    return found.stdout.strip()


def margins_table(outcome):
    corners = [corner["name"] for corner in outcome.setting.corners]
    rows = outcome.setting.rows + (outcome.setting.bound,)
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Least normalised |",
             "|---" * (len(corners) + 3) + "|"]
    for row in rows:
        values = [outcome.figures[(row.name, corner)] for corner in corners]
        lowest = min(row.normalised(value) for value in values)
        lines.append(f"| {row.name} | {row.limit:g} mV | " + " | ".join(f"{value:.1f}" for value in values)
                     + f" | {lowest:+.3f} |")
    return lines


def document(path, run):
    chosen, first = run["chosen"], run["first"]
    setting = chosen.setting
    kept = ""
    if Path(path).is_file():
        text = Path(path).read_text()
        if KEPT in text:
            kept = text[text.index(KEPT):]
    pr, cr = ratios(chosen.sizes)
    first_pr, first_cr = ratios(first.sizes)
    score, row, corner = chosen.score
    first_score, first_row, first_corner = first.score
    corners = ", ".join(corner["name"] for corner in setting.corners)

    def box_line(outcome):
        return f"{outcome.drawn.width:.3f} by {outcome.drawn.height:.3f} um, {outcome.drawn.outline:.3f} um2"

    lines = [
        "# Sizing", "",
        f"`python -m lertile.sizing` chose the sizes of `bitcell9t` in `cells/bitcell9t.toml`. It writes this "
        f"document down to the heading \"{KEPT[3:]}\", and keeps what follows that heading when it writes again.", "",
        "## Study", "",
        f"An Optuna study with Optuna's TPE sampler, seed {run['seed']}, ran {run['trials']} trials over PR, CR and "
        f"the access device's width and length. The first trial is the comparative study's, and the second the "
        f"sizes that `cells/bitcell9t.toml` held when the study began. PR and CR are the pull-up's and the "
        f"pull-down's W/L over the access "
        f"device's. Each device takes the least length for its W/L, or the least width of "
        f"{MIN_DEVICE_WIDTH:g} um and a longer channel where that would be narrower. The read device stays at "
        f"{shown(chosen.sizes['read'])}.", "",
        "| Parameter | Range |", "|---|---|",
        *(f"| {LABELS[name]} | {low:g} to {high:g}{' um' if name.startswith('access') else ''} |"
          for name, (low, high) in SPACE.items()), "",
        f"Each trial draws the cell with its generator, writes its twin and runs the hold, read, write and disturb "
        f"benches on that schematic at {corners}. The score is the least margin over the rows "
        f"{', '.join(row.name for row in setting.rows)} and the corners, each the figure less its limit over the "
        f"limit, so that 0 is a figure at its limit. A trial is infeasible when its outline is over the budget of "
        f"{setting.budget:g} um2, the specification's {AREA} figure, when {setting.bound.name} falls under the "
        f"project's "
        f"{setting.bound.limit:g} mV at a corner, or when core8x8's tap columns do not reach it. "
        f"The box that signoff's {AREA} row reads is printed beside the outline.", "",
        "The study's storage records each run of the script on it.", "",
        *(f"- `{given['command']}` at commit {given['commit']}, with {given['stored']} trials stored before it and "
          f"{given['workers']} ngspice runs at once on a machine of {given['cores']} cores."
          for given in run["runs"]), "",
        f"{run['complete']} trials completed, the generator refused {run['refused']} sizes and {run['failed']} "
        f"trials failed. The trials took "
        f"{run['minutes']:.1f} minutes in all, {run['per_minute']:.2f} trials a minute.", "",
        "## Chosen sizes", "",
        f"Trial {run['number']} has the greatest least margin of the feasible trials.", "",
        "| Device | First trial | Chosen |", "|---|---|---|",
        *(f"| {role.replace('_', '-')} | {shown(first.sizes[role])} | {shown(chosen.sizes[role])} |"
          for role in ROLES),
        f"| PR | {first_pr:.3g} | {pr:.3g} |",
        f"| CR | {first_cr:.3g} | {cr:.3g} |",
        f"| Outline | {box_line(first)} | {box_line(chosen)} |",
        f"| Bounding box | {first.drawn.box:.3f} um2 | {chosen.drawn.box:.3f} um2 |",
        f"| Least margin | {first_score:+.3f}, {first_row} at {first_corner} | {score:+.3f}, {row} at {corner} |",
        f"| Verdict | {'feasible' if first.feasible else 'infeasible, ' + ' and '.join(first.reasons())} | "
        f"feasible |", "",
        "## Changes from the first trial", "",
        "Each change is taken back alone from the chosen point, and the point is drawn and simulated again.", "",
        *(f"- {line[0].upper()}{line[1:]}." for line in run["changes"]), "",
        "## Margins", "",
        "The chosen sizes, in mV on the schematic.", "",
        *margins_table(chosen), "",
        "The first trial, in mV on the schematic.", "",
        *margins_table(first), "",
    ]
    text = "\n".join(lines)
    if kept:
        text += kept
    Path(path).write_text(text if text.endswith("\n") else text + "\n")


def write_sizes(path, sizes, note):
    lines = [f"# {note}"]
    for role in ROLES:
        lines += [f"[{role}]", f"w = {sizes[role]['w']:g}", f"l = {sizes[role]['l']:g}", ""]
    Path(path).write_text("\n".join(lines[:-1]) + "\n")


def run(args):
    root = Path(args.root)
    setting = load_setting(root)
    if args.budget is not None:
        setting = Setting(setting.rows, setting.bound, setting.corners, args.budget)
    if args.corners:
        names = args.corners.split(",")
        unknown = [name for name in names if name not in {corner["name"] for corner in setting.corners}]
        if unknown:
            raise SystemExit(f"sizing: no corner {' '.join(unknown)} in {CONFIG}")
        setting = Setting(setting.rows, setting.bound,
                          tuple(corner for corner in setting.corners if corner["name"] in names), setting.budget)
    base = load_sizes(root / SIZES)
    storage = args.storage or f"sqlite:///{(root / STORAGE).resolve()}"
    if storage.startswith("sqlite:///"):
        Path(storage[len("sqlite:///"):]).parent.mkdir(parents=True, exist_ok=True)
    folder = Path(args.folder or root / "build" / "sizing" / args.study)
    sizing = Study(setting, base["read"], folder, args.workers, root / "benches")

    optuna.logging.set_verbosity(optuna.logging.ERROR)
    study = open_study(storage, args.study, setting.budget, [corner['name'] for corner in setting.corners],
                       args.seed)
    stored = len(study.trials)
    # each invocation is recorded, since a study may be resumed or shared
    study.set_user_attr("runs", study.user_attrs.get("runs", []) + [{
        "command": " ".join(["python -m lertile.sizing", *args.given]), "commit": commit(root), "stored": stored,
        "workers": args.workers, "cores": os.cpu_count()}])
    if not stored:
        study.enqueue_trial(FIRST)
        present = point_of(base)
        if present != FIRST and all(low <= present[name] <= high for name, (low, high) in SPACE.items()):
            study.enqueue_trial(present)
    remaining = args.trials - stored
    print(f"sizing: study {args.study} in {storage}, {stored} trials stored, {max(remaining, 0)} to run, "
          f"budget {setting.budget:g} um2 on the outline", flush=True)
    if remaining > 0:
        # the callback stops every machine that shares the storage once the study holds its count of finished
        # trials; a trial still waiting in the queue is not one of them
        study.optimize(sizing.objective, n_trials=remaining, catch=(TrialFailed,),
                       callbacks=[optuna.study.MaxTrialsCallback(args.trials, states=FINISHED)])
    trials = study.trials
    number, chosen = conclude(trials, setting)
    first_trial = trials[0]
    if first_trial.state != optuna.trial.TrialState.COMPLETE:
        raise Unmet(f"the first trial, the comparative study's sizes, did not complete: {first_trial.state.name}")
    first = from_attributes(first_trial.user_attrs, setting)
    print(f"first trial: {described(first)}")
    print(f"chosen, trial {number}: {described(chosen)}")
    known = {repr(trial.user_attrs["sizes"]): from_attributes(trial.user_attrs, setting) for trial in trials
             if trial.state == optuna.trial.TrialState.COMPLETE}
    said = changes(sizing, first, chosen, known)
    for line in said:
        print(f"change: {line}")
    durations = [(trial.datetime_complete - trial.datetime_start).total_seconds() for trial in trials
                 if trial.datetime_complete and trial.datetime_start]
    minutes = sum(durations) / 60
    count = {state: sum(trial.state == state for trial in trials) for state in FINISHED}
    write_sizes(args.sizes or root / SIZES, chosen.sizes,
                f"written by python -m lertile.sizing, trial {number} of the study {args.study}; the Sizing "
                f"document gives the study")
    document(args.document or root / DOCUMENT, {
        "chosen": chosen, "first": first, "number": number, "seed": args.seed, "trials": sum(count.values()),
        "complete": count[optuna.trial.TrialState.COMPLETE], "refused": count[optuna.trial.TrialState.PRUNED],
        "failed": count[optuna.trial.TrialState.FAIL], "minutes": minutes,
        "per_minute": len(durations) / minutes if minutes else 0.0, "changes": said,
        "runs": study.user_attrs["runs"]})
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lertile.sizing")
    parser.add_argument("--trials", type=int, default=120, help="trials the study holds when it ends")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--budget", type=float,
                        help="outline budget in um2; the specification's cell_area if not given")
    parser.add_argument("--storage", help="Optuna storage URL; a SQLite file under build/sizing if not given")
    parser.add_argument("--study", default="bitcell9t")
    parser.add_argument("--corners", help="corner names, comma-separated; all of the specification's if not given")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice runs at once, one thread each")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--folder", help="run folders; build/sizing/STUDY if not given")
    parser.add_argument("--sizes", help="sizes file to write; cells/bitcell9t.toml if not given")
    parser.add_argument("--document", help="document to write; doc/sizing.md if not given")
    given = sys.argv[1:] if argv is None else list(argv)
    args = parser.parse_args(given)
    args.given = given
    if args.trials < 1 or args.workers < 1:
        parser.error("--trials and --workers take a count of at least 1")
    if args.budget is not None and not args.budget > 0:
        parser.error("--budget takes an area above 0 um2")
    try:
        return run(args)
    except Unmet as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
