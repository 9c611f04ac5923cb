#!/usr/bin/env python3
"""Supply-form study of the wideband amplifier"""

import argparse
import concurrent.futures
import csv
import dataclasses
import hashlib
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim import corners as limit_corners  # noqa: E402
from acaprim.amp import cell  # noqa: E402

HERE = ROOT / "study" / "supply_forms"
BUILD = ROOT / "build" / "study" / "supply_forms"
LIMITS = ROOT / "signoff" / "receive_path.limits.toml"
BENCHES = ("sp", "noise", "supply", "soa", "startup", "amp_psrr")
FORMS = tuple(cell.FORMS)
LOOP_FORMS = tuple(form for form, (supply, _) in cell.FORMS.items() if supply == "wideband_regulator")
WORKERS = 2
TIME_LIMIT = 3600
SEED = 1
NOTICE = "written by study/supply_forms/run.py; do not edit by hand"

# soa reads the ramps that startup leaves in the cache, so it waits for startup at the same corner
AFTER = {"soa": "startup"}

# figures shown beside the specification's rows
EXTRA = [
    ("pm_deg", "loop.pm_deg", None),
    ("ac_min_db", "amp_psrr.ac_min_db", "psrr_ac"),
    ("tone_db", "amp_psrr.tone_db", None),
    ("ac_min_10ohm_db", "amp_psrr.ac_min_10ohm_db", None),
    ("i_q2_ma", "amp_psrr.i_q2_ma", None),
    ("s21_pkg_db", "amp_psrr.s21_1g_db", None),
]


class StudyError(RuntimeError):
    """A run or a result that the study cannot use."""


# specification

@dataclasses.dataclass
class Row:
    name: str
    figure: str
    minimum: float = None
    maximum: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def limited(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        """(margin, bar): the distance inside the nearer limit, negative when it is missed."""
        found = [(value - bar, bar) for bar in [self.minimum] if bar is not None]
        found += [(bar - value, bar) for bar in [self.maximum] if bar is not None]
        if not found:
            raise StudyError(f"{self.name} has no limit")
        return min(found)

    def fraction(self, value):
        """The margin as a fraction of the limit that bounds it."""
        margin, bar = self.margin(value)
        return margin / abs(bar) if bar else margin

    def missed(self, value):
        """'min 12' or 'max -10' for a missed limit, else ''."""
        if self.minimum is not None and value < self.minimum:
            return f"min {self.minimum:g}"
        if self.maximum is not None and value > self.maximum:
            return f"max {self.maximum:g}"
        return ""


def load_limits(path=LIMITS):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def corners_of(limits):
    try:
        return limit_corners.of_table(limits, LIMITS)
    except limit_corners.CornerError as error:
        raise StudyError(str(error)) from None


def rows_of(limits):
    """The amplifier's binding rows, then its stretch row s11_8g, then the study's own columns."""
    specs = {entry["name"]: entry for entry in limits.get("spec", [])}
    rows = []
    for entry in specs.values():
        if entry.get("cell") == "wideband_amp" and (not entry.get("stretch") or entry["name"] == "s11_8g"):
            rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            bool(entry.get("stretch"))))
    rows.sort(key=lambda row: row.stretch)
    for name, figure, limit in EXTRA:
        bound = specs.get(limit, {})
        rows.append(Row(name, figure, bound.get("min"), bound.get("max"), bound.get("unit", "")))
    return rows


def header_text(corner, pdk_root=None):
    """The corner's header, as signoff writes it."""
    try:
        return limit_corners.header(corner, pdk_root, SEED)
    except limit_corners.CornerError as error:
        raise StudyError(str(error)) from None


# results of one run

@dataclasses.dataclass
class Result:
    form: str
    corner: str
    bench: str
    command: str
    seconds: float
    status: int
    figures: dict = dataclasses.field(default_factory=dict)
    error: str = ""
    notes: list = dataclasses.field(default_factory=list)

    @property
    def failed(self):
        return self.status != 0 or bool(self.error)


FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(.*?)\s*$")


def figures_of(text):
    """{name: [values]} of the 'name = number' lines a bench printed; a 'name = text' line is garbled."""
    values = bench.printed(text)
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1].lower() not in values:
            raise StudyError(f"garbled results line '{line.strip()}'")
    return values


def relative(text):
    """Text with the project's root taken off its paths, so that the results read the same on any checkout."""
    return text.replace(f"{ROOT}/", "")


def last_error(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return relative(lines[-1]) if lines else "no output"


def judge(form, corner, name, command, seconds, status, stdout, stderr):
    """A Result from what a bench printed; a failed bench keeps no number."""
    if status != 0:
        return Result(form, corner, name, command, seconds, status, {}, last_error(stderr or stdout))
    try:
        figures = figures_of(stdout)
    except StudyError as error:
        return Result(form, corner, name, command, seconds, status, {}, relative(str(error)))
    if not figures:
        return Result(form, corner, name, command, seconds, status, {}, "printed no figure")
    return Result(form, corner, name, command, seconds, status, figures)


# runs

@dataclasses.dataclass
class Job:
    form: str
    corner: limit_corners.Corner
    bench: str
    script: pathlib.Path
    folder: pathlib.Path

    @property
    def key(self):
        return (self.form, self.corner.name if self.corner else "", self.bench)

    @property
    def command(self):
        return f"python3 {self.script.relative_to(ROOT)}"


def prepare(form, corner, build):
    """Write the corner's header and the form's netlist; return their paths."""
    folder = build / form / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(corner))
    netlist = cell.write(folder / "wideband_amp.spice", form)
    return header, netlist


def environment(job, header, netlist, build):
    corner = job.corner
    return os.environ | {
        "SIGNOFF_DIR": str(job.folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": corner.name, "SIGNOFF_PROCESS": corner.process, "SIGNOFF_VDD": f"{corner.vdd:g}",
        "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_SEED": str(SEED), "SIGNOFF_VDD12": f"{corner.params['vdd12']:g}",
        "AMP_RAMP_CACHE": str(build / "ramp_cache"), "OMP_NUM_THREADS": "1"}


def execute(job, header, netlist, build):
    """Run one bench from the project's root and keep its output beside its run folder."""
    job.folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        done = subprocess.run([sys.executable, str(job.script)], cwd=ROOT, capture_output=True, text=True,
                              env=environment(job, header, netlist, build), timeout=TIME_LIMIT)
        status, stdout, stderr = done.returncode, done.stdout, done.stderr
    except subprocess.TimeoutExpired as expired:
        output = expired.stdout or ""
        status, stdout = -1, output.decode(errors="replace") if isinstance(output, bytes) else output
        stderr = f"timed out after {TIME_LIMIT} s"
    seconds = time.monotonic() - start
    (job.folder / "stdout.txt").write_text(stdout)
    (job.folder / "stderr.txt").write_text(stderr)
    result = judge(job.form, job.key[1], job.bench, job.command, seconds, status, stdout, stderr)
    (job.folder / "result.json").write_text(json.dumps(dataclasses.asdict(result), indent=1))
    return result


def plan(forms, corners, benches, build):
    jobs = []
    for form in forms:
        for corner in corners:
            # startup first, so that the long ramps of two corners can share the pool
            for name in sorted(benches, key=lambda name: name != "startup"):
                if name in BENCHES:
                    jobs.append(Job(form, corner, name, ROOT / "benches" / "amp" / f"{name}.py",
                                    build / form / corner.name / name))
            if "loop" in benches and form in LOOP_FORMS:
                jobs.append(Job(form, corner, "loop", HERE / "loop.py", build / form / corner.name / "loop"))
    return jobs


def run_all(jobs, build, extra=()):
    """Run jobs on a pool of WORKERS in their order, each after the job it depends on; extra runs last."""
    files = {}
    for job in jobs:
        if (job.form, job.corner.name) not in files:
            files[(job.form, job.corner.name)] = prepare(job.form, job.corner, build)
    keys = {job.key for job in jobs}
    waiting, running, results = list(jobs), {}, {}
    total = len(jobs) + len(extra)
    started = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        while waiting or running:
            # start the next jobs whose dependency is done
            for job in list(waiting):
                if len(running) >= WORKERS:
                    break
                before = AFTER.get(job.bench)
                needed = (job.form, job.corner.name, before)
                if before and needed in keys and needed not in results:
                    continue
                waiting.remove(job)
                header, netlist = files[(job.form, job.corner.name)]
                print(f"start {' '.join(job.key)}", flush=True)
                running[pool.submit(execute, job, header, netlist, build)] = job
            finished, _ = concurrent.futures.wait(running, return_when=concurrent.futures.FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                result = future.result()
                results[job.key] = result
                state = f"failed: {result.error}" if result.failed else f"{sum(map(len, result.figures.values()))} values"
                print(f"[{len(results)}/{total}] {' '.join(job.key)} {result.seconds:.1f} s, {state} "
                      f"({time.monotonic() - started:.0f} s so far)", flush=True)
    ordered = [results[job.key] for job in jobs]
    for run_extra in extra:
        result = run_extra()
        ordered.append(result)
        state = f"failed: {result.error}" if result.failed else f"{sum(map(len, result.figures.values()))} values"
        print(f"[{len(ordered)}/{total}] {result.bench} {result.seconds:.1f} s, {state}", flush=True)
    return ordered


def run_faults(build, netlist=None):
    folder = build / "faults"
    folder.mkdir(parents=True, exist_ok=True)
    command = "python3 study/supply_forms/faults.py"
    start = time.monotonic()
    arguments = ["--build", str(folder), *(["--netlist", str(netlist)] if netlist else [])]
    done = subprocess.run([sys.executable, str(HERE / "faults.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
    seconds = time.monotonic() - start
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    result = judge(cell.CHOSEN, "tt", "faults", command, seconds, done.returncode, done.stdout, done.stderr)
    result.notes = [relative(line) for line in done.stdout.splitlines()
                    if line.startswith("faults: ") and " failed" in line]
    (folder / "result.json").write_text(json.dumps(dataclasses.asdict(result), indent=1))
    return result


def stored(job):
    """The Result that an earlier run left in a job's folder."""
    path = job.folder / "result.json"
    if not path.is_file():
        return Result(job.form, job.key[1], job.bench, job.command, 0.0, -1, {}, f"no stored run in {job.folder}")
    found = Result(**json.loads(path.read_text()))
    found.error, found.notes = relative(found.error), [relative(note) for note in found.notes]
    return found


# tables

def figure_values(results, form, corner, row):
    """(values, error) of a row's figure at one form and corner; error is '' when values were read."""
    source, _, quantity = row.figure.rpartition(".")
    found = [result for result in results if (result.form, result.corner, result.bench) == (form, corner, source)]
    if not found:
        return [], "not run"
    result = found[0]
    if result.failed:
        return [], f"failed: {result.error}"
    values = result.figures.get(quantity.lower())
    if not values:
        return [], f"{source} printed no {quantity}"
    if not all(math.isfinite(value) for value in values):
        return [], f"{source} printed {quantity} = {values}"
    return values, ""


def worst(row, values):
    """The value nearest to or furthest past the row's limit; the least value when the row has none."""
    if not values:
        raise StudyError(f"no value of {row.figure}")
    if not row.limited:
        return min(values)
    return min(values, key=lambda value: row.margin(value)[0])


def cell_text(row, values, error):
    if error:
        return "failed" if error.startswith("failed") else error
    value = worst(row, values)
    text = f"{value:.4g}"
    if row.limited and (missed := row.missed(value)):
        text += f" (fails {missed})"
    return text


def build_table(results, forms, corners, rows):
    """Markdown lines of one table: a row per form and corner, a column per row of the specification."""
    heading = ["form", "corner", *(row.name + (" (stretch)" if row.stretch else "") for row in rows)]
    limits = ["", "limit", *(limit_text(row) for row in rows)]
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading), "| " + " | ".join(limits) + " |"]
    for form in forms:
        for corner in corners:
            cells = [form, corner]
            for row in rows:
                if absent(row, form):
                    cells.append("n/a")
                    continue
                cells.append(cell_text(row, *figure_values(results, form, corner, row)))
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def absent(row, form):
    """True where a figure cannot exist for a form, such as the phase margin of a form with no loop."""
    return row.figure.startswith("loop.") and form not in LOOP_FORMS


def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"min {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"max {row.maximum:g}")
    unit = f" {row.unit}" if row.unit else ""
    return (", ".join(parts) + unit) if parts else unit.strip()


@dataclasses.dataclass
class Standing:
    form: str
    least: float
    where: str
    failures: list

    @property
    def meets(self):
        return not self.failures


def rank(results, forms, corners, rows):
    """Each form's smallest margin over its limited rows and corners, as a fraction of the limit."""
    standings = []
    for form in forms:
        least, where, failures = math.inf, "", []
        for row in rows:
            if not row.limited or row.stretch or absent(row, form):
                continue
            for corner in corners:
                values, error = figure_values(results, form, corner, row)
                if error:
                    failures.append(f"{row.name} at {corner}: {error}")
                    continue
                value = worst(row, values)
                fraction = row.fraction(value)
                if fraction < 0:
                    failures.append(f"{row.name} at {corner}: {value:.4g} (fails {row.missed(value)})")
                if fraction < least:
                    least, where = fraction, f"{row.name} at {corner} ({value:.4g} against {limit_text(row)})"
        if least == math.inf and not failures:
            raise StudyError(f"form {form} has no measured row")
        standings.append(Standing(form, least, where, failures))
    return standings


def best_form(standings):
    """The form that meets every row with the largest smallest margin, or None."""
    meeting = [standing for standing in standings if standing.meets]
    if not meeting:
        return None
    return max(meeting, key=lambda standing: standing.least).form


def ranking_lines(standings):
    lines = []
    for standing in standings:
        least = f"{100 * standing.least:.1f} % of the limit at {standing.where}" if math.isfinite(standing.least) \
            else "no measured row"
        state = "meets every row" if standing.meets else f"misses {len(standing.failures)} cells"
        lines.append(f"- {standing.form}: {state}; smallest margin {least}.")
        lines += [f"  - {failure}" for failure in standing.failures]
    chosen = best_form(standings)
    lines.append("")
    if chosen:
        lines.append(f"The form that meets every row with the most margin is {chosen}.")
    else:
        lines.append("No form meets every row.")
    return lines


def commands_lines(rows):
    lines = []
    for row in rows:
        source, _, quantity = row.figure.rpartition(".")
        script = f"study/supply_forms/{source}.py" if source == "loop" else f"benches/amp/{source}.py"
        lines.append(f"- {row.name}: `{quantity}` printed by `python3 {script}`")
    return lines


def faults_lines(results):
    found = [result for result in results if result.bench == "faults"]
    if not found:
        return []
    result = found[0]
    lines = ["", "## Feedback faults", "",
             f"Run by `{result.command}` on the {result.form} form at tt through benches/amp/sp.py, "
             f"{result.seconds:.0f} s, exit status {result.status}.", ""]
    if result.failed and not result.figures:
        return lines + [f"The fault run failed: {result.error}"]
    lines += ["| case | s21_1g_db | k_min |", "|---|---|---|"]
    for case in ("design", "halved_rf", "open_rf"):
        cells = [case]
        failed = any(note.startswith(f"faults: {case}: ") for note in result.notes)
        for quantity in ("s21_1g_db", "k_min"):
            values = result.figures.get(f"{case}.{quantity}")
            cells.append(f"{values[0]:.4g}" if values else "sp failed" if failed else "not measured")
        lines.append("| " + " | ".join(cells) + " |")
    if result.notes:
        lines += ["", *(f"- {note.removeprefix('faults: ')}" for note in result.notes)]
    return lines


def versions_lines(versions, changed=()):
    lines = ["", "## Netlists", "", "Each form's netlist was written once by acaprim.amp.cell at the start of the run.", ""]
    lines += [f"- {form}: sha256 {digest[:16]}, {state}" for form, (digest, state) in versions.items()]
    if changed:
        lines += ["", "These sources changed while the study ran, so its runs do not all share one version: "
                  + ", ".join(changed) + "."]
    return lines


def timing_line(results, seconds):
    if seconds is not None:
        return f"The study took {seconds / 60:.1f} minutes of wall time, {WORKERS} runs at once."
    total = sum(result.seconds for result in results)
    return f"These tables were rewritten from the stored runs, whose benches took {total / 60:.1f} minutes in all."


def markdown(results, forms, corners, rows, seconds, versions=None, changed=()):
    standings = rank(results, forms, corners, rows)
    lines = [f"<!-- {NOTICE} -->", "", "# Supply forms of the wideband amplifier", "",
             f"Every amplifier bench was run at each corner of signoff/receive_path.limits.toml on each form, "
             f"nominal devices (seed {SEED}, no mismatch samples). Each cell holds the worst value a bench printed, "
             "and a value past its row's limit is marked. The rejection figures come from benches/amp/amp_psrr.py "
             "on bond wires, and ac_min_db is marked against the receive path's psrr_ac limit.", "",
             *build_table(results, forms, corners, rows), "", "## Commands", "",
             "Each bench ran from the project's root with the SIGNOFF_ variables of its form and corner.", "",
             *commands_lines(rows), "", "## Ranking", "",
             "The smallest margin of each form is taken over every limited row except the stretch row, at every "
             "corner, as a fraction of the limit.", "",
             *ranking_lines(standings), *faults_lines(results), *versions_lines(versions or {}, changed), "",
             timing_line(results, seconds), ""]
    return "\n".join(lines)


def write_csv(path, results):
    with open(path, "w", newline="") as stream:
        stream.write(f"# {NOTICE}\n")
        writer = csv.writer(stream)
        writer.writerow(["form", "corner", "bench", "figure", "value", "command", "seconds"])
        for result in results:
            if result.failed:
                writer.writerow([result.form, result.corner, result.bench, "", f"failed: {result.error}",
                                 result.command, f"{result.seconds:.1f}"])
                continue
            for name, values in result.figures.items():
                for value in values:
                    writer.writerow([result.form, result.corner, result.bench, name, f"{value:.6g}", result.command,
                                     f"{result.seconds:.1f}"])


def source_digests():
    """{path: sha256} of the benches and the amplifier's sources, to catch a change during the run."""
    paths = sorted([*ROOT.glob("benches/amp/*.py"), *ROOT.glob("acaprim/amp/*.py"), *ROOT.glob("acaprim/rf/*.py"),
                    ROOT / "acaprim" / "bench.py"])
    return {str(path.relative_to(ROOT)): hashlib.sha256(path.read_bytes()).hexdigest() for path in paths}


def changed_sources(before, after):
    return sorted(path for path in set(before) | set(after) if before.get(path) != after.get(path))


def source_state():
    """How acaprim/amp stood against the last commit, read with git status."""
    done = subprocess.run(["git", "status", "--porcelain", "--", "acaprim/amp"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return "git status could not be read"
    changed = [line[3:] for line in done.stdout.splitlines() if line.strip()]
    return ("written while these differed from the last commit: " + ", ".join(changed)) if changed \
        else "written from committed sources"


def main(argv=None):
    limits = load_limits()
    corners = corners_of(limits)
    parser = argparse.ArgumentParser(description="Run the amplifier's benches on each supply form and corner.")
    parser.add_argument("--forms", nargs="+", choices=FORMS, default=list(FORMS))
    parser.add_argument("--corners", nargs="+", choices=[corner.name for corner in corners],
                        default=[corner.name for corner in corners])
    parser.add_argument("--benches", nargs="+", choices=[*BENCHES, "loop", "faults"], default=[*BENCHES, "loop", "faults"])
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--out", type=pathlib.Path, default=HERE)
    parser.add_argument("--rewrite", action="store_true",
                        help="write the results from the runs stored in the build folder; only the fault cases run")
    options = parser.parse_args(argv)
    chosen = [corner for corner in corners if corner.name in options.corners]
    forms = [form for form in FORMS if form in options.forms]
    benches = [name for name in (*BENCHES, "loop", "faults") if name in options.benches]

    # run the benches, then the fault cases
    start = time.monotonic()
    state = source_state()
    digests = source_digests()
    jobs = plan(forms, chosen, benches, options.build)
    # the fault cases take the chosen form's netlist of this run, so that both see one version of the cell
    design = options.build / cell.CHOSEN / "tt" / "wideband_amp.spice"
    if not any(job.form == cell.CHOSEN and job.corner.name == "tt" for job in jobs):
        design = None
    extra = [lambda: run_faults(options.build, design)] if "faults" in benches else []
    if options.rewrite:
        print(f"study: {len(jobs)} stored runs read from {options.build}", flush=True)
        results = [stored(job) for job in jobs] + [run_extra() for run_extra in extra]
        record = options.build / "study.json"
        kept = json.loads(record.read_text()) if record.is_file() else {}
        # the stored runs may come from more than one run, so the time is their sum, not the last run's
        seconds, state = None, kept.get("state", "the state of acaprim/amp at the runs was not recorded")
    else:
        print(f"study: {len(jobs) + len(extra)} runs, {WORKERS} at once, into {options.build}", flush=True)
        results = run_all(jobs, options.build, extra)
        seconds = time.monotonic() - start

    # write the results
    rows = rows_of(limits)
    options.out.mkdir(parents=True, exist_ok=True)
    write_csv(options.out / "results.csv", results)
    versions = {form: (hashlib.sha256((options.build / form / chosen[0].name / "wideband_amp.spice").read_bytes())
                       .hexdigest(), state) for form in forms}
    if options.rewrite:
        changed = kept.get("changed", [])
    else:
        changed = changed_sources(digests, source_digests())
        record = {"seconds": seconds, "state": state, "changed": changed}
        (options.build / "study.json").write_text(json.dumps(record, indent=1))
    if changed:
        print(f"study: these sources changed during the run, so its results mix versions: {', '.join(changed)}",
              flush=True)
    (options.out / "results.md").write_text(markdown(results, forms, [corner.name for corner in chosen], rows, seconds,
                                                     versions, changed))
    failed = [result for result in results if result.failed]
    print(f"study: {len(results)} runs, {len(failed)} failed; results in {options.out / 'results.md'}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
