#!/usr/bin/env python3
"""Every amplifier bench on the extracted layout and on the schematic, at the five corners"""

import argparse
import importlib.util
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

# the supply-form study's runner: its rows, corner headers, bench runs and judging
_spec = importlib.util.spec_from_file_location("supply_forms_run", ROOT / "study" / "supply_forms" / "run.py")
forms = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(forms)

HERE = ROOT / "study" / "extracted"
BUILD = ROOT / "build" / "study" / "extracted"
EXTRACTED = ROOT / "build" / "signoff" / "amplifier_layout" / "netlists" / "wideband_amp.spice"
SCHEMATIC = ROOT / "build" / "spice" / "wideband_amp.spice"
BENCHES = ("sp", "noise", "supply", "startup", "soa", "amp_psrr", "compress", "twotone")
NOTICE = "written by study/extracted/run.py; do not edit by hand"
# the stretch rows and the project's rejection rows of signoff/receive_path.toml, beside the specification's
EXTRA = [("op1db", "compress.op1db_dbm", "min", -3.0, "dBm"), ("oip3", "twotone.oip3_dbm", "min", 5.0, "dBm"),
         ("amp_psrr_ac", "amp_psrr.ac_min_db", "min", 20.0, "dB"), ("amp_psrr_tone", "amp_psrr.tone_db", "min", 20.0, "dB")]


def rows():
    found = forms.rows_of(forms.load_limits())
    own = {name for name, _, _ in forms.EXTRA}
    found = [row for row in found if row.figure.split(".")[0] in BENCHES and row.name not in own]
    for name, figure, side, bar, unit in EXTRA:
        found.append(forms.Row(name, figure, bar if side == "min" else None, bar if side == "max" else None, unit,
                               name in ("op1db", "oip3")))
    return found


def prepare(netlists, corners, build):
    """Each view's netlist copied once, and a header for each corner; returns {(view, corner): (header, netlist)}."""
    files = {}
    for view, source in netlists.items():
        if not source.is_file():
            raise forms.StudyError(f"{source} is missing: run `make amp` and `signoff run signoff/amplifier_layout.toml`")
        for corner in corners:
            folder = build / view / corner.name
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(forms.header_text(corner))
            netlist = folder / "wideband_amp.spice"
            shutil.copyfile(source, netlist)
            files[(view, corner.name)] = (header, netlist)
    return files


def run(netlists, corners, benches, build, workers):
    """Every bench at every corner on each view, startup before soa at the same corner (they share the ramps)."""
    files = prepare(netlists, corners, build)
    jobs = []
    for view in netlists:
        for corner in corners:
            for name in sorted(benches, key=lambda name: name != "startup"):
                jobs.append(forms.Job(view, corner, name, ROOT / "benches" / "amp" / f"{name}.py", build / view / corner.name / name))
    # the supply-form runner, given this study's files and one ramp cache for each view, so that the schematic's
    # ramps are never read for the layout
    original = forms.environment
    forms.WORKERS = workers
    forms.prepare = lambda view, corner, build: files[(view, corner.name)]
    forms.environment = lambda job, header, netlist, build: original(job, header, netlist, build / job.form)
    try:
        return forms.run_all(jobs, build)
    finally:
        forms.environment = original


def cells(results, views, corner, row):
    """Each view's worst value at a corner as (value, margin, missed), or the error text where it has none."""
    found = []
    for view in views:
        values, error = forms.figure_values(results, view, corner.name, row)
        if error:
            found.append("failed" if error.startswith("failed") else error)
            continue
        value = forms.worst(row, values)
        found.append((value, row.margin(value)[0], row.missed(value)))
    return found


def limit_of(row):
    return forms.limit_text(row) + (" (stretch)" if row.stretch else "")


def table(results, views, corners, found):
    """A markdown table: each row at each corner, extracted and schematic, the worst value and its margin."""
    lines = ["| row | limit | " + " | ".join(corner.name for corner in corners) + " |",
             "|---|---|" + "---|" * len(corners)]
    for row in found:
        texts = []
        for corner in corners:
            parts = [part if isinstance(part, str) else
                     f"{part[0]:.4g}{f' (fails {part[2]})' if part[2] else ''}, margin {part[1]:.3g}"
                     for part in cells(results, views, corner, row)]
            texts.append("<br>".join(parts))
        lines.append(f"| {row.name} | {limit_of(row)} | " + " | ".join(texts) + " |")
    return lines


def rst_table(results, views, corners, found, caption):
    """The same as a reStructuredText list-table for the guide, the extracted value above the schematic's."""
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", "", "   * - row", "     - limit"]
    lines += [f"     - {corner.name}" for corner in corners]
    for row in found:
        lines += [f"   * - {row.name}", f"     - {limit_of(row)}"]
        for corner in corners:
            parts = [part if isinstance(part, str) else
                     (f"**{part[0]:.4g} ({part[1]:+.3g})**" if part[2] else f"{part[0]:.4g} ({part[1]:+.3g})")
                     for part in cells(results, views, corner, row)]
            lines.append("     - " + " | ".join(parts))
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=pathlib.Path, default=EXTRACTED)
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--corners", nargs="*", help="corner names (default: all five)")
    parser.add_argument("--benches", nargs="*", default=list(BENCHES))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--build", type=pathlib.Path, default=BUILD)
    parser.add_argument("--out", type=pathlib.Path, default=HERE / "results.md")
    parser.add_argument("--note", default="", help="what the run was made on, for the results' heading")
    parser.add_argument("--stored", action="store_true", help="read the results that an earlier run left under --build")
    parser.add_argument("--rst", type=pathlib.Path, default=ROOT / "doc" / "amplifier_extracted_table.rst")
    args = parser.parse_args(argv)
    corners = forms.corners_of(forms.load_limits())
    if args.corners:
        unknown = set(args.corners) - {corner.name for corner in corners}
        if unknown:
            raise SystemExit(f"unknown corners {sorted(unknown)}")
        corners = [corner for corner in corners if corner.name in args.corners]
    if set(args.benches) - set(BENCHES):
        raise SystemExit(f"unknown benches {sorted(set(args.benches) - set(BENCHES))}")
    netlists = {"extracted": args.extracted, "schematic": args.schematic}
    start = time.monotonic()
    if args.stored:
        jobs = [forms.Job(view, corner, name, ROOT / "benches" / "amp" / f"{name}.py", args.build / view / corner.name / name)
                for view in netlists for corner in corners for name in args.benches]
        results = [forms.stored(job) for job in jobs]
    else:
        results = run(netlists, corners, args.benches, args.build, args.workers)
    seconds = sum(result.seconds for result in results) if args.stored else time.monotonic() - start
    failed = [result for result in results if result.failed]
    found = [row for row in rows() if row.figure.split(".")[0] in args.benches]
    text = [f"<!-- {NOTICE} -->", "", "# The amplifier's rows on the extracted layout", "",
            f"Every amplifier bench at each corner of signoff/receive_path.limits.toml, nominal devices (seed {forms.SEED}), "
            f"on the extracted netlist `{forms.relative(str(args.extracted))}` (first line of each cell) and on the schematic "
            f"`{forms.relative(str(args.schematic))}` (second line). Each value is the worst that the bench printed; "
            "the margin is its distance inside the limit, negative where the row is missed.", ""]
    if args.note:
        text += [args.note, ""]
    text += table(results, list(netlists), corners, found)
    timing = f"{seconds:.0f} s of bench time in all" if args.stored else f"{len(results)} runs on {args.workers} workers in {seconds:.0f} s"
    text += ["", f"{timing}; the longest bench runs, in seconds:", ""]
    for result in sorted(results, key=lambda result: -result.seconds)[:8]:
        text.append(f"- {result.form} {result.corner} {result.bench}: {result.seconds:.0f}")
    if failed:
        text += ["", "Runs that failed:", ""] + [f"- {r.form} {r.corner} {r.bench}: {r.error}" for r in failed]
    args.out.write_text("\n".join(text) + "\n")
    caption = "Rows on the extracted layout, then on the schematic: the worst value at each corner and its margin"
    table_rst = [f".. {NOTICE}", "", *rst_table(results, list(netlists), corners, found, caption), ""]
    args.rst.write_text("\n".join(table_rst))
    print(f"written {args.out} and {args.rst}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
