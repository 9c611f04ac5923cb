"""rppd array resistance against the asked value"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench, sizes  # noqa: E402

VOLTS = 0.1
# the schematic path of signoff/primitives.toml, relative to the project's root
SCHEMATICS = "build/spice"
VIEWS = ("extracted", "schematic")


def deck(cells, header, netlists, title):
    lines = [f"rppd_value {title}: {' '.join(cells)}", f'.include "{header}"', *(f'.include "{path}"' for path in netlists)]
    for name in cells:
        lines += [f"X{name} a_{name} 0 0 {name}", f"V{name} a_{name} 0 {VOLTS}"]
    lines += [".control", "op"]
    for number, name in enumerate(cells):
        lines += [f"let ohms{number} = {VOLTS}/(-i(V{name}))", f"print ohms{number}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def error_pct(measured, asked):
    if not asked > 0:
        raise bench.BenchError(f"asked resistance {asked} is not above 0")
    return 100 * abs(measured - asked) / asked


def worst_error(measured, asked):
    """The larger error of the views in measured ({view: ohms}), and its view."""
    if set(measured) != set(VIEWS):
        raise bench.BenchError(f"expected the views {', '.join(VIEWS)}, got {', '.join(measured) or 'none'}")
    errors = {view: error_pct(ohms, asked) for view, ohms in measured.items()}
    view = max(VIEWS, key=errors.get)
    return errors[view], view


def schematics(cells, folder):
    """The cells' schematic netlists in folder; a missing or unreadable one is an error."""
    found = []
    for name in cells:
        path = pathlib.Path(folder) / f"{name}.spice"
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise bench.BenchError(f"schematic of {name} can't be read: {error}") from None
        if name not in bench.subcircuits(text):
            raise bench.BenchError(f"{path} holds no subcircuit {name}")
        found.append(path)
    return found


def simulate(cells, header, netlists, folder, title, spiceinit=None):
    """{cell: ohms} from one operating point over every array."""
    path = pathlib.Path(folder) / f"rppd_value_{title}.sp"
    path.write_text(deck(cells, header, netlists, title))
    values = bench.printed(bench.run(path, path.with_suffix(".ngspice.log"), spiceinit))
    return {name: bench.one(values, f"ohms{number}") for number, name in enumerate(cells)}


def measure(files, schematic_folder, spiceinit=None):
    """[(cell, {view: ohms}, asked, worst error, its view)] for every array of the extracted netlist."""
    extracted = bench.subcircuits(files["netlist"].read_text())
    cells = [name for name in extracted if name in sizes.RPPD_ARRAYS]
    unknown = [name for name in extracted if name not in sizes.RPPD_ARRAYS]
    if unknown or not cells:
        raise bench.BenchError(f"cells without an asked value: {unknown}" if unknown else "the netlist holds no rppd array")

    # find every schematic before simulating anything
    drawn = schematics(cells, schematic_folder)

    # one operating point a view
    views = {"extracted": simulate(cells, files["header"], [files["netlist"]], files["dir"], "extracted", spiceinit),
             "schematic": simulate(cells, files["header"], drawn, files["dir"], "schematic", spiceinit)}

    rows = []
    for name in cells:
        measured = {view: views[view][name] for view in VIEWS}
        asked = sizes.RPPD_ARRAYS[name]["ohms"]
        error, view = worst_error(measured, asked)
        print(f"{name}: {measured['extracted']:.2f} ohm extracted, {measured['schematic']:.2f} ohm schematic, "
              f"{asked:g} ohm asked, {error:.3f} % worst ({view})", flush=True)
        rows.append((name, measured, asked, error, view))
    return rows


def main():
    files = bench.signoff_files()

    # signoff reads the configuration's schematic paths from the folder it runs in
    if pathlib.Path.cwd().resolve() != ROOT:
        raise bench.BenchError(f"run from the project's root {ROOT}, where signoff finds {SCHEMATICS}, not from {pathlib.Path.cwd()}")

    for _, _, _, error, _ in measure(files, ROOT / SCHEMATICS):
        bench.figure("r_error_pct", error)


if __name__ == "__main__":
    bench.main("rppd_value", main)
