"""Running ngspice decks for signoff command benches."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]@#:-]*)\s*=\s*({NUMBER})\s*$")
# A transient op is ngspice's last resort after every stepping method has failed, and its answer need not be a
# DC solution (a large capacitor may still be charging), so it fails the run like an error does.
ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|could not find|undefined parameter|too (few|many) parameters|transient op started",
                    re.I | re.M)


class BenchError(RuntimeError):
    """A bench that could not measure: missing input, failed simulation or unreadable output."""


def signoff_files():
    """The run folder, header and netlist that signoff hands a command bench."""
    found = {}
    for key in ("dir", "header", "netlist"):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if not value:
            raise BenchError(f"SIGNOFF_{key.upper()} is not set: run this bench from signoff")
        found[key] = pathlib.Path(value)
        if key != "dir" and not found[key].is_file():
            raise BenchError(f"{found[key]} does not exist")
    return found


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in a netlist."""
    found, current = {}, None
    for line in text.replace("\n+", " ").split("\n"):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif keyword == ".ends":
            current = None
        elif current and not line.startswith("*"):
            found[current][1].append(line)
    return found


def kit_spiceinit(folder):
    """Write ngspice's start-up file for the kit into folder: one thread, the kit's OSDI models and model path."""
    root = os.environ.get("PDK_ROOT")
    kit = pathlib.Path(root or "", "ihp-sg13g2/libs.tech/ngspice")
    if not root or not kit.is_dir():
        raise BenchError("PDK_ROOT does not hold ihp-sg13g2")
    folder = pathlib.Path(folder)
    lines = ["set num_threads=1", "set ng_nomodcheck", *(f"osdi '{path}'" for path in sorted(kit.glob("osdi/*.osdi")))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{kit / 'models'}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def run(deck, log, spiceinit=None, folder=None):
    """Run a deck in batch mode with one thread, in folder (default: the deck's); return its output.

    Any error is raised. Outside signoff, pass the folder that kit_spiceinit wrote.
    """
    deck, log = pathlib.Path(deck), pathlib.Path(log)
    environment = os.environ | {"OMP_NUM_THREADS": "1"}
    if spiceinit is not None:
        environment |= {"SPICE_USERINIT_DIR": str(spiceinit), "PDK": "ihp-sg13g2"}
    done = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder or deck.parent, capture_output=True, text=True,
                          env=environment)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    if match := ERRORS.search(text):
        raise BenchError(f"ngspice: {match.group(0).strip()} in {deck}; see {log}")
    return text


def printed(text):
    """{name: [values]} of the 'name = number' lines of ngspice's print and meas."""
    values = {}
    for line in text.split("\n"):
        if match := PRINTED.match(line):
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def one(values, name):
    """The single finite value printed under a name."""
    found = values.get(name.lower())
    if not found or len(found) != 1 or not math.isfinite(found[0]):
        raise BenchError(f"expected one finite value of {name}, found {found}")
    return found[0]


def figure(name, value):
    """Print a figure for signoff. Nothing else the bench prints may have the form 'name = number'."""
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", flush=True)


def main(name, function):
    """Run a bench's main function, print its wall time, and exit non-zero with the message of any BenchError."""
    start = time.monotonic()
    try:
        function()
    except BenchError as error:
        sys.exit(f"{name}: {error}")
    finally:
        print(f"{name}: {time.monotonic() - start:.1f} s of wall time", flush=True)
