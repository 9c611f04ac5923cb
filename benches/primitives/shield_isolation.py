"""Shielded line isolation at 10 GHz"""

import math
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import klayout.db as db  # noqa: E402

from acaprim import bench, sizes, wiring, xsection  # noqa: E402
from acaprim.checks.layout import Cell  # noqa: E402
from acaprim.checks.report import CheckError  # noqa: E402
from acaprim.layout import shielded_line  # noqa: E402

FREQUENCY_HZ = 10e9
OHMS = 50.0
# a 1 V source behind 50 ohm sends a 0.5 V wave into a 50 ohm line
SOURCE_V = 1.0
INCIDENT_V = SOURCE_V / 2
SECTIONS = 10
LAYOUT = "build/gds/{cell}.gds"
PORTS = ("A", "VSS", "AGG")


def net_of(node):
    """The net of an extracted node: signoff names the pieces of net N as N__piece."""
    return node.split("__")[0]


def isolation_db(near, far, incident=INCIDENT_V):
    """Isolation in dB from the victim's worse end: -20 log10(|V| / incident wave)."""
    values = [abs(value) for value in (near, far)]
    if not all(math.isfinite(value) for value in values) or not incident > 0:
        raise bench.BenchError(f"victim voltages {near}, {far} or incident wave {incident} are not usable")
    worst = max(values)
    if not worst > 0:
        raise bench.BenchError("the victim shows no voltage at all, so the coupling is not modelled")
    return -20 * math.log10(worst / incident)


class Extracted:
    """An extracted shield test cell: its ports, far-end nodes, totals and the lines as written."""

    def __init__(self, name, ports, body):
        self.name, self.ports, self.body = name, ports, body
        missing = [port for port in PORTS if port not in ports]
        if missing:
            raise bench.BenchError(f"{name} has no port {', '.join(missing)}")
        self.far = {}
        self.capacitance = {}
        resistors = {port: [] for port in ("A", "AGG")}
        for line in body:
            words = line.split()
            letter = words[0][0].upper()
            if letter == "X" and len(words) >= 6 and words[5].lower() == shielded_line.LOAD_MODEL:
                drain = words[1]
                if net_of(drain) in self.far:
                    raise bench.BenchError(f"{name}: two loads on {net_of(drain)}")
                self.far[net_of(drain)] = drain
            elif letter == "C":
                pair = frozenset(net_of(node) for node in words[1:3])
                self.capacitance[pair] = self.capacitance.get(pair, 0.0) + spice_value(words[3])
            elif letter == "R" and net_of(words[1]) == net_of(words[2]) and net_of(words[1]) in resistors:
                resistors[net_of(words[1])].append((words[1], words[2], spice_value(words[3])))
        for port in ("A", "AGG"):
            if port not in self.far:
                raise bench.BenchError(f"{name}: no {shielded_line.LOAD_MODEL} load at the far end of {port}")
            if self.far[port] == port:
                raise bench.BenchError(f"{name}: {port} has no wire resistance, so its two ends are one node; extract with parasitics rc")
        strange = {net for pair in self.capacitance for net in pair} - {"A", "AGG", "VSS"}
        if strange:
            raise bench.BenchError(f"{name}: capacitance to nets other than A, AGG and VSS: {sorted(strange)}")
        self.line_ohms = {port: wiring.Network(resistors[port], {"near": port, "far": self.far[port]}).ohms("near", "far")
                          for port in ("A", "AGG")}

    def between(self, first, second):
        return self.capacitance.get(frozenset((first, second)), 0.0)


def spice_value(text):
    """A SPICE number with an optional scale suffix."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise bench.BenchError(f"cannot read the value {text}") from None


def terminations(victim_near, victim_far, aggressor_near, aggressor_far):
    """Every line end in 50 ohm to ground, the aggressor driven at its near end."""
    return [
        f"Vsource source 0 dc 0 ac {SOURCE_V}",
        f"Rsource source {aggressor_near} {OHMS}",
        f"Raggressor {aggressor_far} 0 {OHMS}",
        f"Rnear {victim_near} 0 {OHMS}",
        f"Rfar {victim_far} 0 {OHMS}",
    ]


def measure():
    """One AC point, the victim's two ends and the aggressor's driven end."""
    return [".control", f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}", "let near = mag(v(vnear))", "let far = mag(v(vfar))",
            "let drive = mag(v(anear))", "print near", "print far", "print drive", ".endc", ".end", ""]


def taken_coupling(extracted, solved):
    """The larger of the extracted and the solved coupling (F). Magic couples a sidewall only to its
    nearest neighbour, so it reads almost nothing past a shield line."""
    for name, value in (("extracted", extracted), ("solved", solved)):
        if not (math.isfinite(value) and value >= 0):
            raise bench.BenchError(f"the {name} coupling {value} F is not a capacitance")
    return max(extracted, solved)


def extracted_deck(cell, header, coupling=None):
    """The extracted cell as signoff hands it, with both far ends brought out as pins. A coupling above
    the extracted one adds the difference, half at each end of the pair."""
    pins = list(cell.ports) + [cell.far["A"], cell.far["AGG"]]
    nodes = {"A": "vnear", "VSS": "0", "AGG": "anear", cell.far["A"]: "vfar", cell.far["AGG"]: "afar"}
    lines = [f"shield_isolation: {cell.name} as extracted", f'.include "{header}"',
             f".subckt {cell.name}_ends {' '.join(pins)}", *cell.body, ".ends",
             f"X{cell.name} {' '.join(nodes.get(pin, pin) for pin in pins)} {cell.name}_ends"]
    excess = 0.0 if coupling is None else coupling - cell.between("A", "AGG")
    if excess > 0:
        lines += [f"Csolved_near vnear anear {excess / 2:.6g}", f"Csolved_far vfar afar {excess / 2:.6g}"]
    return "\n".join(lines + terminations("vnear", "vfar", "anear", "afar") + measure())


def solved_coupling(name, path=None):
    """The cross-section solve of a built cell at the middle of its lines, over their length."""
    path = ROOT / LAYOUT.format(cell=name) if path is None else path
    try:
        return xsection.coupling(path, sizes.SHIELDED_LINES[name]["length"], "A", "AGG", ground="VSS")
    except xsection.CrossSectionError as error:
        raise bench.BenchError(str(error)) from None


def ground_network(name, wiring_corner, path=None):
    """Resistors of the VSS metal from the layout, with a node on each side line at the middle of every
    section. Returns the resistors and {(side, section): node}, the VSS label being node 0."""
    asked = sizes.SHIELDED_LINES[name]
    layer, length = asked["layer"], asked["length"]
    shield_width = shielded_line.check(layer, asked["width"], length, asked["gap"], asked.get("shield_width"),
                                       asked.get("aggressor", False), asked.get("shield", True))
    found = shielded_line.rows(asked["width"], asked["gap"], shield_width)
    path = ROOT / LAYOUT.format(cell=name) if path is None else path
    layout, top = wiring.read(path)
    shapes = _net_shapes(path, "VSS")

    dbu = layout.dbu
    ports = {"VSS": wiring.pin_points(layout, top, ["VSS"])["VSS"]}
    for section in range(SECTIONS):
        x = round((section + 0.5) * length / SECTIONS / dbu)
        for side in ("low", "high"):
            ports[(side, section)] = (layer, db.Point(x, round(sum(found[side]) / 2 / dbu)))
    network = wiring.extract(layout, shapes, {}, ports, wiring_corner)
    for port in ports:
        if not network.joined("VSS", port):
            raise bench.BenchError(f"{name}: the side lines at {port} are not joined to the VSS label")

    names = {network.node("VSS"): "0"}
    for node in sorted({node for a, b, _ in network.resistors for node in (a, b)} - set(names), key=str):
        names[node] = f"g{len(names)}"
    resistors = [(names[a], names[b], ohms) for a, b, ohms in network.resistors]
    return resistors, {port: names[network.node(port)] for port in ports if port != "VSS"}


def _net_shapes(path, label):
    """{metal or via: region} of the net that carries the label, traced as the own checks trace it."""
    try:
        cell = Cell(path)
        nets = cell.nets(label)
    except CheckError as error:
        raise bench.BenchError(str(error)) from None
    if not nets:
        raise bench.BenchError(f"{path}: no net carries the label {label}")
    return {name: cell.net_region(nets, name) for name in wiring.CONDUCTORS + [via for via, _, _ in wiring.VIAS]}


def ladder_deck(cell, resistors, attach, header, coupling=None):
    """The cell as SECTIONS sections along its length: both lines with their extracted resistance, and
    their extracted capacitance to VSS tied to the side lines at each section, so that coupled current
    returns through the VSS metal to the label. The aggressor's share goes to the nearer (high) side line.
    The coupling between the lines is the given one, or else the extracted one."""
    count = SECTIONS
    lines = [f"shield_isolation: {cell.name} with the VSS metal's resistance", f'.include "{header}"']
    for port, prefix in (("A", "v"), ("AGG", "a")):
        ohms = cell.line_ohms[port] / count
        nodes = [f"{prefix}near"] + [f"{prefix}{index}" for index in range(count)] + [f"{prefix}far"]
        for index, (first, second) in enumerate(zip(nodes, nodes[1:])):
            share = ohms / 2 if index in (0, count) else ohms
            lines.append(f"R{prefix}{index} {first} {second} {max(share, 1e-6):.6g}")
    victim_ground, aggressor_ground = cell.between("A", "VSS"), cell.between("AGG", "VSS")
    direct = cell.between("A", "AGG") if coupling is None else coupling
    for index in range(count):
        low, high = attach[("low", index)], attach[("high", index)]
        shares = [("Cvl", f"v{index} {low}", victim_ground / 2), ("Cvh", f"v{index} {high}", victim_ground / 2),
                  ("Cah", f"a{index} {high}", aggressor_ground), ("Cva", f"v{index} a{index}", direct)]
        lines += [f"{kind}{index} {nodes} {farads / count:.6g}" for kind, nodes, farads in shares if farads > 0]
    lines += [f"Rg{index} {a} {b} {ohms:.6g}" for index, (a, b, ohms) in enumerate(resistors)]
    return "\n".join(lines + terminations("vnear", "vfar", "anear", "afar") + measure())


def simulate(text, path, spiceinit=None):
    """Run a deck; return the isolation and the victim's near and far voltages."""
    path.write_text(text)
    values = bench.printed(bench.run(path, path.with_suffix(".log"), spiceinit))
    near, far, drive = (bench.one(values, name) for name in ("near", "far", "drive"))
    if not 0.25 < drive / INCIDENT_V < 1.5:
        raise bench.BenchError(f"{path.name}: the aggressor's near end is at {drive:.3g} V, far from the {INCIDENT_V} V wave")
    return isolation_db(near, far), near, far


def main():
    files = bench.signoff_files()
    extracted = bench.subcircuits(files["netlist"].read_text())
    cells = [name for name in extracted if sizes.SHIELDED_LINES.get(name, {}).get("aggressor")]
    unknown = [name for name in extracted if name not in cells]
    if unknown or not cells:
        raise bench.BenchError(f"not shield test cells with an aggressor: {unknown}" if unknown else "the netlist holds no shield test cell")
    corner = wiring.corner(os.environ.get("SIGNOFF_RES"))

    # Signoff puts every capacitor to VSS, the substrate's net here, on the VSS pin itself. The second
    # deck returns that current through the VSS metal drawn in the layout, and the worse deck is judged.
    # Both take the larger of the extracted and the solved coupling between the lines.
    for name in cells:
        cell = Extracted(name, *extracted[name])
        solved = solved_coupling(name)
        coupling = taken_coupling(cell.between("A", "AGG"), solved.between)
        print(f"{name}: C(A, AGG) {cell.between('A', 'AGG') * 1e15:.4f} fF extracted, {solved.between * 1e15:.4f} fF solved; "
              f"C(A, VSS) {cell.between('A', 'VSS') * 1e15:.2f} fF extracted, {solved.first_to_ground * 1e15:.2f} fF solved; "
              f"C(AGG, VSS) {cell.between('AGG', 'VSS') * 1e15:.2f} fF extracted", flush=True)
        as_extracted, _, _ = simulate(extracted_deck(cell, files["header"], coupling), files["dir"] / f"{name}.extracted.sp")
        resistors, attach = ground_network(name, corner)
        with_ground, _, _ = simulate(ladder_deck(cell, resistors, attach, files["header"], coupling), files["dir"] / f"{name}.ground.sp")
        print(f"{name}: {as_extracted:.1f} dB as extracted, {with_ground:.1f} dB with the VSS metal's resistance ({corner} wiring), "
              f"both with {coupling * 1e15:.4f} fF between the lines", flush=True)
        bench.figure("isolation_10g_db", min(as_extracted, with_ground))


if __name__ == "__main__":
    bench.main("shield_isolation", main)
