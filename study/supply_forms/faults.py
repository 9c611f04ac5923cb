#!/usr/bin/env python3
"""Feedback-resistor faults of the wideband amplifier"""

import argparse
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import run as study  # noqa: E402
from acaprim import bench  # noqa: E402
from acaprim.amp import cell  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402

CORE = "wideband_core"
FEEDBACK = "XRF"
OPEN_NET = "RF_OPEN"
CORNER = "tt"
GAIN_FLOOR = 12.0
SP = ROOT / "benches" / "amp" / "sp.py"
CASES = ("design", "halved_rf", "open_rf")


def feedback_segments(text):
    """The rppd lines of RF inside the core: (line index, words)."""
    found, inside = [], None
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1]
        elif keyword == ".ends":
            inside = None
        elif inside == CORE and words[0].upper().startswith(FEEDBACK) and len(words) > 4 and words[4] == "rppd":
            found.append((index, words))
    if not found:
        raise BenchError(f"{CORE} holds no rppd {FEEDBACK}*")
    nets = {net.upper() for _, words in found for net in words[1:3]}
    if not {"OUT", "IN"} <= nets:
        raise BenchError(f"the {FEEDBACK} segments do not run from OUT to IN (they reach {', '.join(sorted(nets))})")
    return found


def halved(text):
    """RF at half its value: a parallel copy of every RF segment."""
    lines = text.splitlines()
    for index, words in reversed(feedback_segments(text)):
        lines.insert(index + 1, " ".join([f"{words[0]}H", *words[1:]]))
    title = "* deliberate test bug: RF halved by a parallel copy of each of its rppd segments; not a design netlist"
    return title + "\n" + "\n".join(lines) + "\n"


def opened(text):
    """RF removed at the OUT end: the segment on OUT is left on a net of its own."""
    lines = text.splitlines()
    ends = [(index, words) for index, words in feedback_segments(text) if "OUT" in (net.upper() for net in words[1:3])]
    if len(ends) != 1:
        raise BenchError(f"{len(ends)} RF segments reach OUT, not one")
    index, words = ends[0]
    words = [OPEN_NET if position in (1, 2) and word.upper() == "OUT" else word for position, word in enumerate(words)]
    lines[index] = " ".join(words)
    title = "* deliberate test bug: RF opened at its OUT end; not a design netlist"
    return title + "\n" + "\n".join(lines) + "\n"


def run_sp(case, netlist, header, folder, corner):
    """(figures, error) of the sp bench on one netlist."""
    folder.mkdir(parents=True, exist_ok=True)
    job = study.Job(cell.CHOSEN, corner, "sp", SP, folder)
    print(f"faults: running sp on the {case} netlist in {folder}", flush=True)
    done = subprocess.run([sys.executable, str(SP)], cwd=ROOT, capture_output=True, text=True,
                          env=study.environment(job, header, netlist, folder))
    (folder / "stdout.txt").write_text(done.stdout)
    (folder / "stderr.txt").write_text(done.stderr)
    result = study.judge(cell.CHOSEN, corner.name, "sp", job.command, 0.0, done.returncode, done.stdout, done.stderr)
    return result.figures, result.error


def read(figures, name, case):
    values = figures.get(name)
    if not values or len(values) != 1:
        raise BenchError(f"the {case} sp run printed {name} {len(values or [])} times, not once")
    return values[0]


def verdicts(results):
    """Failure messages, empty when the design meets the S21 row and both faults miss it."""
    problems = []
    design, error = results["design"]
    if error:
        problems.append(f"the design's sp run failed: {error}")
    elif (gain := read(design, "s21_1g_db", "design")) < GAIN_FLOOR:
        problems.append(f"the design itself misses S21: {gain:.4g} dB")
    for case in ("halved_rf", "open_rf"):
        figures, error = results[case]
        if error:
            if case == "halved_rf":
                problems.append(f"the halved-RF sp run failed, so no S21 was read: {error}")
            continue
        if (gain := read(figures, "s21_1g_db", case)) >= GAIN_FLOOR:
            problems.append(f"{case} keeps S21 at {gain:.4g} dB, not below {GAIN_FLOOR:g} dB")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sp bench on the design and on two RF faults at tt.")
    parser.add_argument("--build", type=pathlib.Path, default=study.BUILD / "faults")
    parser.add_argument("--netlist", type=pathlib.Path, help="the design's netlist (default: written by acaprim.amp.cell)")
    options = parser.parse_args(argv)
    corner = next(corner for corner in study.corners_of(study.load_limits()) if corner.name == CORNER)
    folder = options.build
    folder.mkdir(parents=True, exist_ok=True)

    # write the header and the three netlists
    header = folder / "header.spice"
    header.write_text(study.header_text(corner))
    text = options.netlist.read_text() if options.netlist else cell.netlist(cell.CHOSEN)
    netlists = {"design": text, "halved_rf": halved(text), "open_rf": opened(text)}

    # run sp on each
    results = {}
    for case in CASES:
        path = folder / f"{case}.spice"
        path.write_text(netlists[case])
        results[case] = run_sp(case, path, header, folder / case, corner)

    # report
    for case in CASES:
        figures, error = results[case]
        if error:
            print(f"faults: {case}: sp failed: {error}", flush=True)
            continue
        for name in ("s21_1g_db", "k_min"):
            bench.figure(f"{case}.{name}", read(figures, name, case))
    problems = verdicts(results)
    for problem in problems:
        print(f"faults: {problem}", flush=True)
    if problems:
        raise BenchError(f"{len(problems)} fault checks failed")
    print(f"faults: the design keeps S21 of at least {GAIN_FLOOR:g} dB and both faults fail it", flush=True)


if __name__ == "__main__":
    bench.main("faults", main)
