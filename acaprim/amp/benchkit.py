"""Shared parts of the amplifier's command benches"""

import dataclasses
import fcntl
import hashlib
import json
import math
import os
import pathlib
import re

import numpy as np

from acaprim import bench
from acaprim.bench import BenchError

ROOT = pathlib.Path(__file__).resolve().parents[2]
CELL = "wideband_amp"
DUT = f"Xdut IN OUT VCC VSS VSSR {CELL}"
PORTS = ("IN", "OUT", "VCC", "VSS", "VSSR")

# reference: the diode-connected PMOS of the regulator, on the net P from VCC. An extracted netlist is flat, with
# its devices renumbered finger by finger, so the reference is found by its nets rather than by its name.
REFERENCE_NET = "xreg_p"
REFERENCE_FLOOR = 0.5

# ideal parts of the testbench
PORT_OHMS = 50.0
BLOCK_FARADS = 1e-6

# supply ramps: (name, ramp time, largest step, hold after the ramp)
RAMPS = (("ramp_10ns", 10e-9, 1e-9, 2e-6), ("ramp_1ms", 1e-3, 1e-6, 2e-6))
# The ramps' RF ports are blocked by 10 pF. The sp bench's 1 uF blocks charge through 50 ohm for about
# 50 us and hold Q1 off meanwhile, so the end of a ramp would measure the blocks, not the amplifier.
RAMP_BLOCK_FARADS = 10e-12
# The ramps' waveforms are kept here unless AMP_RAMP_CACHE names another folder.
CACHE = "build/amp_ramps"
CACHE_VERSION = 1

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
KIT_TERMINALS = {"npn13g2": ("c", "b", "e", "bn"), "rppd": ("a", "b", "bulk"), "cap_cmim": ("plus", "minus"),
                 "sg13_lv_nmos": ("d", "g", "s", "b"), "sg13_lv_pmos": ("d", "g", "s", "b"),
                 "sg13_hv_nmos": ("d", "g", "s", "b"), "sg13_hv_pmos": ("d", "g", "s", "b")}


def spice_number(text):
    """A SPICE value such as 2.5, 1e-6, 10u or 1.5meg as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", str(text).strip().lower())
    if not match:
        raise BenchError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


# environment

@dataclasses.dataclass
class Setup:
    folder: pathlib.Path
    header: pathlib.Path
    netlist: pathlib.Path
    corner: str
    vdd: float
    temp: str

    @property
    def spiceinit(self):
        return self.folder


def header_vdd(text):
    """The value of .param vdd in a corner header."""
    found = []
    for line in text.splitlines():
        words = line.strip()
        if words.lower().startswith(".param"):
            found += re.findall(r"(?i)(?<![\w])vdd\s*=\s*([^\s{}]+)", words[6:])
    if len(found) != 1:
        raise BenchError(f"the header sets vdd {len(found)} times, not once")
    return spice_number(found[0])


def setup():
    """The run folder, header, netlist and corner that signoff hands the bench, with VDD checked."""
    files = bench.signoff_files()
    files["dir"].mkdir(parents=True, exist_ok=True)
    vdd = header_vdd(files["header"].read_text())
    given = os.environ.get("SIGNOFF_VDD")
    if not given:
        raise BenchError("SIGNOFF_VDD is not set: run this bench from signoff")
    if abs(spice_number(given) - vdd) > 1e-9:
        raise BenchError(f"the header's vdd of {vdd} V differs from SIGNOFF_VDD = {given}")
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    found = Setup(files["dir"], files["header"], files["netlist"], corner, vdd, os.environ.get("SIGNOFF_TEMP", "?"))
    bench.kit_spiceinit(found.folder)
    print(f"{corner}: VCC {vdd} V, {found.temp} C, netlist {found.netlist}", flush=True)
    return found


# decks

# Without a floor on gmin the packaged operating point at bcs_cold failed every stepping method and ngspice fell
# back to a transient op that left Q2 at 13.9 mA. 1e-10 S adds at most a fraction of a nA at any node.
GMIN_OPTION = ".options gmin=1e-10"
# KLU solves the extracted netlist's matrix 3 to 5 times faster than ngspice's default sparse solver (sp at tt: 24 s
# against 109 s on one core). ngspice 45 refuses noise analysis under it, and on the extracted netlist of mismatch
# sample 2 at tt its operating point failed on a singular matrix where the sparse solver's converged, and the
# rejection bench, with its bond wires, failed on a singular matrix at tt on the schematic. The noise and rejection
# benches keep the default solver, and the others fall back to it (run_deck).
KLU_OPTION = ".options klu"


def deck(setup, title, lines, control, klu=True):
    """A deck around the corner header, the netlist and the DUT line; klu=False keeps ngspice's sparse solver."""
    options = [GMIN_OPTION, KLU_OPTION] if klu else [GMIN_OPTION]
    text = [title, f'.include "{setup.header}"', f'.include "{setup.netlist}"', *options, "", DUT, *lines, "",
            ".control", "set wr_vecnames", *control, ".endc", ".end", ""]
    return "\n".join(text)


def run_deck(setup, stem, title, lines, control):
    """Write and run a deck under KLU; if ngspice fails there, run it again under the sparse solver, whose failure
    fails the bench. KLU found no operating point for some extracted netlists where the sparse solver did (design
    review L7). Returns ngspice's output."""
    try:
        return simulate(setup, stem, deck(setup, title, lines, control))
    except BenchError as error:
        print(f"{stem}: {error}; the deck is run again under the sparse solver", flush=True)
        return simulate(setup, f"{stem}_sparse", deck(setup, title, lines, control, klu=False))


def supplies(vcc="dc {vdd}"):
    """VCC from the corner's vdd, VSS and VSSR on ground."""
    return [f"Vvcc VCC 0 {vcc}", "Vvss VSS 0 0", "Vvssr VSSR 0 0"]


def terminations(prefix="", source="dc 0", quiet=False, block=BLOCK_FARADS):
    """A 50 ohm source on IN and a 50 ohm load on OUT, each through a DC block; quiet ones add no noise."""
    noisy = " noisy=0" if quiet else ""
    return [f"Vsig{prefix} sig{prefix} 0 {source}", f"Rsig{prefix} sig{prefix} src{prefix} {PORT_OHMS:g}{noisy}",
            f"Cblock_in{prefix} src{prefix} IN{prefix} {block:g}",
            f"Cblock_out{prefix} OUT{prefix} load{prefix} {block:g}",
            f"Rload{prefix} load{prefix} 0 {PORT_OHMS:g}{noisy}"]


def simulate(setup, stem, text):
    """Write a deck into the run folder, run it with one thread and return ngspice's output."""
    path = setup.folder / f"{stem}.sp"
    path.write_text(text)
    print(f"running {path.name}", flush=True)
    return bench.run(path, setup.folder / f"{stem}.ngspice.log", setup.spiceinit, setup.folder)


# devices

@dataclasses.dataclass
class Device:
    path: str
    model: str
    nets: list
    parameters: dict

    @property
    def kind(self):
        if self.model == "npn13g2":
            return "hbt"
        if self.model.startswith("sg13_lv_"):
            return "lv"
        if self.model.startswith("sg13_hv_"):
            return "hv"
        return self.model

    @property
    def current(self):
        """The ngspice vector of the device's current: Ic, the rppd body current or the MOS drain current."""
        inner = {"hbt": "q.{}.qnpn13g2[ic]", "rppd": "n.{}.nr1[ibody]", "lv": "n.{}.n" + self.model + "[ids]",
                 "hv": "n.{}.n" + self.model + "[ids]"}
        if self.kind not in inner:
            raise BenchError(f"{self.path}: no current is read from a {self.model}")
        return "@" + inner[self.kind].format(self.path)

    def value(self, name, default):
        return spice_number(self.parameters.get(name, default))

    @property
    def emitters(self):
        count = self.value("nx", "1")
        if count < 1 or count != int(count):
            raise BenchError(f"{self.path}: Nx = {count} is no whole number of emitters")
        return int(count)

    @property
    def width_um(self):
        width = self.value("w", "0.5e-6")
        if not width > 0:
            raise BenchError(f"{self.path}: w = {width}")
        return width * 1e6


def instance(line):
    """(name, nets, model, parameters) of an X line."""
    words = re.sub(r"\s*=\s*", "=", line.strip()).split()
    plain = [word for word in words if "=" not in word]
    if words[:len(plain)] != plain:
        raise BenchError(f"'{line.strip()}': a net follows the parameters")
    if len(plain) < 2:
        raise BenchError(f"'{line.strip()}' names no subcircuit")
    parameters = dict(word.lower().split("=", 1) for word in words[len(plain):])
    return plain[0], plain[1:-1], plain[-1], parameters


def devices(text, top=CELL):
    """Every kit device under the top cell, its nets named as ngspice names them in a deck with the DUT line."""
    cells = {name.lower(): body for name, body in bench.subcircuits(text).items()}
    if top.lower() not in cells:
        raise BenchError(f"the netlist holds no subcircuit {top}")
    ports, _ = cells[top.lower()]
    if [port.upper() for port in ports] != list(PORTS):
        raise BenchError(f"{top} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")
    found = []

    def walk(cell, path, mapping, depth):
        if depth > 20:
            raise BenchError(f"{cell} nests too deeply")
        _, body = cells[cell]
        for line in body:
            if not line.strip() or line.lstrip()[0] in "*.$":
                continue
            name = line.split()[0].lower()
            if name[0] != "x":
                continue
            _, nets, model, parameters = instance(line)
            nets = [mapping.get(net.lower(), net.lower() if net == "0" else f"{path}.{net.lower()}") for net in nets]
            model = model.lower()
            where = f"{path}.{name}"
            if model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(nets):
                    raise BenchError(f"{where}: {len(nets)} nets for the {len(inner_ports)} ports of {model}")
                walk(model, where, dict(zip((port.lower() for port in inner_ports), nets)), depth + 1)
            elif model in KIT_TERMINALS:
                if len(nets) != len(KIT_TERMINALS[model]):
                    raise BenchError(f"{where}: {len(nets)} nets for the {len(KIT_TERMINALS[model])} terminals of {model}")
                found.append(Device(where, model, nets, parameters))
            else:
                raise BenchError(f"{where}: {model} is neither a subcircuit of the netlist nor a kit device")

    walk(top.lower(), "xdut", {port.lower(): port.lower() for port in ports}, 0)
    return found


def plain(name):
    """A device path or net as the schematic names it below the DUT, the same for the schematic and an extraction:
    xdut.xreg.p and xdut.xreg_p__a_3898_35012t12 are both xreg_p."""
    name = name.lower().removeprefix("xdut.").replace(".", "_")
    return name.split("__", 1)[0]


def reference_devices(found):
    """The reference's diode PMOS: every sg13_hv_pmos finger between VCC and P. Extraction names either end of a
    finger its drain; the PSP model's ids keeps its sign either way, so the fingers simply add.

    Where the netlist does not name P, as in the extraction of a layout that fails LVS (the planted faults), P is
    the gate of the diode-connected sg13_hv_pmos on VCC that drives the most sg13_hv_pmos gates: the reference and
    its five mirrored copies, where the regulator's other diode drives one."""
    matches = [device for device in found if device.model == "sg13_hv_pmos"
               and {plain(device.nets[0]), plain(device.nets[2])} == {REFERENCE_NET, "vcc"}]
    if matches:
        return matches
    if any(plain(net) == REFERENCE_NET for device in found for net in device.nets):
        raise BenchError(f"the netlist holds no sg13_hv_pmos between VCC and {REFERENCE_NET}, the reference")
    pmos = [device for device in found if device.model == "sg13_hv_pmos"]
    diodes = {}
    for device in pmos:
        ends = {plain(device.nets[0]), plain(device.nets[2])}
        gate = plain(device.nets[1])
        if ends == {gate, "vcc"}:
            diodes.setdefault(gate, []).append(device)
    fanout = {gate: sum(plain(device.nets[1]) == gate for device in pmos) for gate in diodes}
    ranked = sorted(fanout.items(), key=lambda item: -item[1])
    if not ranked or (len(ranked) > 1 and ranked[0][1] == ranked[1][1]):
        raise BenchError(f"the netlist holds no sg13_hv_pmos between VCC and {REFERENCE_NET}, the reference, and no "
                         f"one diode on VCC drives the most PMOS gates ({dict(ranked)})")
    return diodes[ranked[0][0]]


def reference_current(found):
    """The ngspice expression of the reference current, summed over its fingers."""
    return " + ".join(device.current for device in reference_devices(found))


def reference_total(values, found):
    """The reference current from the values (numbers or waveforms) of each finger's current."""
    return sum(values[device.current.lower()] for device in reference_devices(found))


def device_named(found, path, kind):
    """The one device of a kind whose schematic path (xdut.xcore.xq2) survives extraction."""
    matches = [device for device in found if plain(device.path) == plain(path) and device.kind == kind]
    if len(matches) != 1:
        raise BenchError(f"the netlist holds {len(matches)} {kind} devices named {plain(path).upper()}, not one")
    return matches[0]


def reference_amps(netlist_text):
    """The reference current's typical design value: the netlist's '* reference_amps' note, else
    acaprim.amp.regulator.REFERENCE_AMPS."""
    noted = [spice_number(value) for value in re.findall(r"(?im)^\*\s*reference_amps\s+(\S+)\s*$", netlist_text)]
    if len(set(noted)) > 1:
        raise BenchError(f"the netlist notes more than one reference current: {noted}")
    try:
        from acaprim.amp import regulator
        designed = float(regulator.REFERENCE_AMPS)
    except (ImportError, AttributeError, TypeError, ValueError):
        designed = None
    if noted:
        value, source = noted[0], "the netlist's note"
        if designed is not None and abs(designed - value) > 1e-6 * value:
            print(f"note: the netlist's reference current of {value:g} A differs from the regulator's {designed:g} A, "
                  "so the netlist's is used", flush=True)
    elif designed is not None:
        value, source = designed, "acaprim.amp.regulator"
    else:
        raise BenchError("no typical reference current: the netlist has no '* reference_amps' line and "
                         "acaprim.amp.regulator no REFERENCE_AMPS")
    if not (math.isfinite(value) and value > 0):
        raise BenchError(f"typical reference current {value} A from {source} is not above 0")
    return value


def reference_ratio(amps, typical):
    """The reference current against its typical value."""
    amps, typical = float(amps), float(typical)
    if not (math.isfinite(amps) and math.isfinite(typical)) or not typical > 0:
        raise BenchError(f"reference current {amps} A against a typical {typical} A")
    return abs(amps) / typical


def check_reference(amps, typical, where="the operating point"):
    """Fail when the reference current is below half its typical value."""
    ratio = reference_ratio(amps, typical)
    print(f"reference current at {where}: {1e6 * abs(amps):.4g} uA, {ratio:.3f} of the typical {1e6 * typical:.4g} uA",
          flush=True)
    if not ratio >= REFERENCE_FLOOR:
        raise BenchError(f"the reference is dead: {1e6 * abs(amps):.4g} uA at {where} is below "
                         f"{REFERENCE_FLOOR:g} of its typical {1e6 * typical:.4g} uA")
    return ratio



@dataclasses.dataclass
class Dut:
    setup: Setup
    text: str
    devices: list
    typical: float
    reference: str


def dut():
    """What every bench starts from: the run's set-up, the netlist's devices, and the reference current's
    vector and typical value."""
    found_setup = setup()
    text = found_setup.netlist.read_text()
    found = devices(text)
    return Dut(found_setup, text, found, reference_amps(text), reference_current(found))


# operating point

def op_control(vectors, prefix="op"):
    """Control lines that print each vector of an operating point under its own name."""
    lines = ["op"]
    for number, vector in enumerate(vectors):
        lines += [f"let {prefix}{number} = {vector}", f"print {prefix}{number}"]
    return lines


def op_values(output, vectors, prefix="op"):
    """{vector: value} from the lines that op_control printed."""
    printed = bench.printed(output)
    return {vector: bench.one(printed, f"{prefix}{number}") for number, vector in enumerate(vectors)}


# ngspice raw files

def read_raw(path):
    """{name: array} of a binary ngspice raw file of one real plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise BenchError(f"{path} is no binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading:
            words = line.split()
            if len(words) < 3:
                raise BenchError(f"{path}: garbled variable line '{line}'")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            reading = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", "").lower():
        raise BenchError(f"{path} holds a complex plot")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: the header gives no variable or point count") from None
    if count != len(names) or points < 1:
        raise BenchError(f"{path}: {len(names)} variables listed for {count}, {points} points")
    values = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if values.size != count * points:
        raise BenchError(f"{path} holds {values.size} values, not {count} x {points}")
    table = values.reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def raw_vector(raw, vector, what):
    """A vector of a raw file; ngspice writes a device current @x[i] as i(@x[i])."""
    vector = vector.lower()
    for name in (vector, f"i({vector})"):
        if name in raw:
            return raw[name]
    raise BenchError(f"{what} lacks {vector}")


# supply ramps

def ramp_deck(setup, ramp, vectors):
    """A deck that ramps VCC from 0 to vdd and holds it, the RF ports terminated."""
    name, rise, step, hold = ramp
    lines = [*supplies(f"pwl(0 0 {rise:g} {{vdd}})"), *terminations(block=RAMP_BLOCK_FARADS)]
    control = ["set filetype=binary", f"save {' '.join(vectors)}", f"tran {step:g} {rise + hold:g} 0 {step:g}",
               f"write {name}.raw {' '.join(vectors)}"]
    return deck(setup, f"{name}: VCC from 0 to vdd in {rise:g} s, held {hold:g} s", lines, control)


def operating_point(setup, stem, vectors, lines=None):
    """{vector: value} at the operating point with VCC at vdd and the RF ports terminated."""
    lines = [*supplies(), *terminations()] if lines is None else lines
    output = run_deck(setup, stem, f"{stem}: operating point", lines, op_control(vectors))
    return op_values(output, vectors)


def ramp_vectors(found):
    """Every node voltage that the soa figures read, and the startup figures' vectors."""
    nodes = set()
    for device in found:
        if device.kind == "hbt":
            nodes.update(device.nets[:3])
        elif device.kind == "lv":
            nodes.update(device.nets)
    nodes.update(("vcc", "xdut.vreg"))
    nodes.discard("0")
    voltages = [f"v({node})" for node in sorted(nodes)]
    return voltages + ["i(vvcc)"] + [device.current for device in reference_devices(found)]


def cache_folder(setup):
    """The ramps' cache for this netlist and header: a different netlist or corner never shares one."""
    digest = hashlib.sha256()
    # signoff heads each bench's copy of the netlist with a comment naming the bench, so comments are left out
    for path in (setup.header, setup.netlist):
        lines = [line.rstrip() for line in path.read_text(errors="replace").splitlines()]
        digest.update("\n".join(line for line in lines if line and not line.lstrip().startswith("*")).encode())
        digest.update(b"\0")
    # the ramp decks themselves, with the run's own paths left out so that startup and soa share one folder
    placeholder = dataclasses.replace(setup, header=pathlib.Path("HEADER"), netlist=pathlib.Path("NETLIST"))
    for ramp in RAMPS:
        digest.update(ramp_deck(placeholder, ramp, ["VECTORS"]).encode())
    digest.update(repr((CACHE_VERSION, RAMPS, RAMP_BLOCK_FARADS)).encode())
    root = pathlib.Path(os.environ.get("AMP_RAMP_CACHE") or ROOT / CACHE)
    return root / digest.hexdigest()[:20]


def write_atomic(path, write):
    """Write a file through a temporary name in its own folder, so that a reader never sees half of it."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.part")
    try:
        with open(temporary, "wb") as stream:
            write(stream)
        os.replace(temporary, path)
    finally:
        temporary.unlink(missing_ok=True)


def store_ramps(folder, ramps, ops):
    """Write each ramp's waveforms, then the manifest that marks the cache complete."""
    folder = pathlib.Path(folder)
    for name, waveforms in ramps.items():
        # float32 keeps about 7 significant digits, enough for every figure read from the ramps, at half the size
        stored = {key: value if key == "time" else np.asarray(value, dtype=np.float32) for key, value in waveforms.items()}
        write_atomic(folder / f"{name}.npz", lambda stream, stored=stored: np.savez(stream, **stored))
    manifest = {"version": CACHE_VERSION, "ramps": {name: sorted(waveforms) for name, waveforms in ramps.items()},
                "op": ops}
    write_atomic(folder / "manifest.json", lambda stream: stream.write(json.dumps(manifest, indent=1).encode()))


def load_ramps(folder, vectors):
    """(ramps, op values) from the cache, or None when it is absent or lacks a ramp or a vector."""
    folder = pathlib.Path(folder)
    try:
        manifest = json.loads((folder / "manifest.json").read_text())
    except (OSError, ValueError):
        return None
    if manifest.get("version") != CACHE_VERSION:
        return None
    needed = {"time", *(vector.lower() for vector in vectors)}
    ramps = {}
    for name, *_ in RAMPS:
        if not needed <= set(manifest.get("ramps", {}).get(name, [])):
            return None
        try:
            with np.load(folder / f"{name}.npz") as stored:
                ramps[name] = {key: stored[key].astype(float) for key in needed}
        except (OSError, KeyError, ValueError):
            return None
    ops = manifest.get("op", {})
    if not needed - {"time"} <= set(ops):
        return None
    return ramps, ops


def run_ramps(setup, found, ops):
    """Run both ramps, store them with the operating point in the cache, and return (ramps, cache folder)."""
    vectors = ramp_vectors(found)
    ramps = {}
    for ramp in RAMPS:
        name = ramp[0]
        simulate(setup, name, ramp_deck(setup, ramp, vectors))
        raw = read_raw(setup.folder / f"{name}.raw")
        ramps[name] = {"time": raw_vector(raw, "time", name)}
        ramps[name].update({vector.lower(): raw_vector(raw, vector, name) for vector in vectors})
        print(f"{name}: {raw['time'].size} time points to {raw['time'][-1]:.6g} s", flush=True)
        # drop the large raw file, which the cache now holds
        (setup.folder / f"{name}.raw").unlink()
    folder = cache_folder(setup)
    store_ramps(folder, ramps, {vector.lower(): float(value) for vector, value in ops.items()})
    print(f"ramps stored in {folder}", flush=True)
    return ramps, folder


def shared_ramps(setup, found, ops, who):
    """Both ramps from the cache, or run and stored here when it is absent or incomplete.

    signoff runs startup and soa of one corner at once. The first to take the cache's lock runs the ramps and the
    other waits and reads them, so the ramps run once a corner.
    """
    vectors = ramp_vectors(found)
    folder = cache_folder(setup)
    folder.parent.mkdir(parents=True, exist_ok=True)
    with open(folder.with_name(folder.name + ".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        cached = load_ramps(folder, vectors)
        if cached is not None:
            print(f"{who}: ramps read from the cache {folder}", flush=True)
            return cached[0]
        print(f"{who}: no complete cache in {folder}, so the ramps are run here", flush=True)
        ramps, _ = run_ramps(setup, found, {vector: ops[vector.lower()] for vector in vectors})
        return ramps
