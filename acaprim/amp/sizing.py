"""Sizing of the wideband amplifier core"""

import dataclasses
import math
import pathlib
import re
import sys
import tomllib

import numpy as np
from scipy import optimize

from acaprim import corners as limit_corners
from acaprim import tech
from acaprim.amp import card, parts
from acaprim.rf import hybrid

ROOT = pathlib.Path(__file__).resolve().parents[2]
LIMITS_FILE = ROOT / "signoff" / "receive_path.limits.toml"

# rppd segments shorter than this are avoided, because their heads dominate the tolerance
SHORTEST_SEGMENT_UM = 1.0
SMALLEST_RE1_OHM = 1.0

# The sink's sg13_lv_nmos unit at L 0.5 um. On this machine (ngspice op, mos_tt) one unit at 100 uA
# sat at Vgs 0.44 V, and its drain current rose 8.5 % from Vds 0.4 to 0.6 V and kept 93 % at 0.3 V.
SINK_UNIT = dict(width_um=10.0, length_um=0.5, fingers=2)
SINK_UNIT_VGS = 0.44
SINK_SLOPE_PER_V = 0.43
SINK_UNITS_PER_INSTANCE = 10


class SizingError(RuntimeError):
    """A target that cannot be met, or a device outside its limit at a corner."""


@dataclasses.dataclass
class Targets:
    # The schematic's S21 stands 0.5 dB above what the extracted layout keeps at wcs_hot (12.25 dB there): extraction
    # adds about 3 ohm of emitter resistance to RE1 (design review L8, L11).
    s21_db: float = 14.8
    q1_ma_per_emitter: float = 0.55
    q2_ma_per_emitter: float = 1.1
    # Nx 8 halved Q1's base resistance, which held NF at 5 GHz above 5 dB at wcs_hot with Nx 4; after extraction Nx 8
    # still read 5.27 dB there, and Nx 10 reads 4.71 dB (design review L11)
    q1_nx: int = 10
    q2_nx: int = 4
    vcc: float = 2.5
    # VREG = vreg_per_vbe times the Vbe of an Nx=1 npn13G2 at the reference current. The regulator's
    # Vbe multipliers run their HBTs at about 31 uA of the 50 uA reference.
    vreg_per_vbe: float = 2.5
    reference_amps: float = 31e-6
    nbias_amps: float = 100e-6
    # RF times the level-shift current, in Vbe of Q1
    shift_per_vbe: float = 0.6
    q2_vce_centre: float = 1.05
    out_floor: float = 0.3
    dropout: float = 0.28
    z0: float = 50.0
    # Q2's collector must be a low impedance down to about 50 MHz, or K falls below 1 there
    cb2_farads: float = 70e-12
    cg_farads: float = 2e-12
    rg_ohm: float = 10e3
    # RF is drawn in series segments, so that one segment fewer or one via short shows in S21
    rf_segments: int = 2
    widths_um: dict = dataclasses.field(default_factory=lambda: {"RF": 4.0, "RL": 8.0, "RE1": 10.0, "RP": 4.0,
                                                                 "RC2": 8.0, "RG": 0.5, "RREF": 1.0})
    limits_file: pathlib.Path = LIMITS_FILE
    models: pathlib.Path = None


@dataclasses.dataclass
class Resistor:
    name: str
    asked_ohm: float
    width_um: float
    segments: list
    connection: str

    def ohm(self, rppd, celsius):
        values = [rppd.segment_ohm(self.width_um, length, celsius) for length in self.segments]
        return sum(values) if self.connection == "series" else 1 / sum(1 / value for value in values)

    def lines(self, plus, minus):
        if self.connection == "series":
            return parts.rppd(self.name, plus, minus, self.asked_ohm, self.width_um, least=len(self.segments))
        return parts.rppd_parallel(self.name, plus, minus, self.asked_ohm, self.width_um, len(self.segments))


@dataclasses.dataclass
class Prediction:
    corner: str
    celsius: float
    vcc: float
    vreg: float
    reference_amps: float
    nbias_amps: float
    sink_amps: float
    shift_amps: float
    ic1: float
    ic2: float
    vce1: float
    vce2: float
    v_in: float
    v_c1: float
    out: float
    gm1: float
    gm1_eff: float
    open_loop: float
    s21_db: float
    s11_db: float
    supply_amps: float
    kelvin1: float
    kelvin2: float
    rppd_ma_per_um: float

    def ma_per_emitter(self, device, nx):
        return 1e3 * (self.ic1 if device == "Q1" else self.ic2) / nx


@dataclasses.dataclass
class Sizing:
    targets: Targets
    resistors: dict
    reference: Resistor
    sink_amps: float
    shift_amps: float
    nbias_amps: float
    mirror_ratio: int
    vreg: float
    predictions: list
    limits: dict
    reference_amps: float
    typical_rppd: card.RppdCard

    def ohm(self, name):
        """Schematic value at typical and 27 C."""
        return self.resistors[name].ohm(self.typical_rppd, 27.0)

    def prediction(self, corner):
        for found in self.predictions:
            if found.corner == corner:
                return found
        raise KeyError(corner)


# locked limits file

def read_limits(path=LIMITS_FILE):
    path = pathlib.Path(path)
    if not path.is_file():
        raise SizingError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: {error}") from None
    try:
        found = limit_corners.of_table(data, path)
    except limit_corners.CornerError as error:
        raise SizingError(str(error)) from None
    if found[0].name != "tt":
        raise SizingError(f"{path}: the first corner must be tt")
    limits = {}
    for name in ("hbt_vce", "hbt_current"):
        rows = [row for row in data.get("spec", []) if row.get("name") == name]
        if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
            raise SizingError(f"{path}: expected one {name} row with a max")
        limits[name] = float(rows[0]["max"])
    return found, limits


# resistors as rppd segments

def segment_lengths(lines):
    return [float(re.search(r"\bl=([0-9.]+)u", line)[1]) for line in lines]


def resistor(name, ohm, width_um, series=1):
    """The fewest parallel segments no shorter than SHORTEST_SEGMENT_UM, or at least series segments in series."""
    if not ohm > 0 or not math.isfinite(ohm):
        raise SizingError(f"{name} of {ohm} ohm cannot be drawn")
    if tech.rppd_segment_length(width_um, ohm / series) >= SHORTEST_SEGMENT_UM:
        try:
            lines = parts.rppd(name, "A", "B", ohm, width_um, least=series)
        except ValueError as error:
            raise SizingError(str(error)) from None
        return Resistor(name, ohm, width_um, segment_lengths(lines), "series")
    for count in range(2, 65):
        if tech.rppd_segment_length(width_um, ohm * count) >= SHORTEST_SEGMENT_UM:
            try:
                lines = parts.rppd_parallel(name, "A", "B", ohm, width_um, count)
            except ValueError as error:
                raise SizingError(str(error)) from None
            return Resistor(name, ohm, width_um, segment_lengths(lines), "parallel")
    raise SizingError(f"{name} of {ohm:.3g} ohm needs more than 64 parallel segments of w = {width_um} um")


# operating point

@dataclasses.dataclass
class Devices:
    q1: card.Npn
    q2: card.Npn
    reference: card.Npn
    rppd: card.RppdCard


def devices(targets, corner):
    hbt = card.read_hbt(corner.hbt, targets.models)
    return Devices(hbt.npn(targets.q1_nx), hbt.npn(targets.q2_nx), hbt.npn(1), card.read_rppd(corner.res, targets.models))


def reference_point(parts_, reference, celsius, start_amps):
    """Current of the Vbe/R reference and the Vbe that VREG is made from."""
    amps = start_amps
    for _ in range(50):
        vbe = parts_.reference.point(amps, celsius, 0.8).vbe
        # the diode-connected HBT's own Vce is its Vbe
        vbe = parts_.reference.point(amps, celsius, vbe).vbe
        settled = vbe / reference.ohm(parts_.rppd, celsius)
        if abs(settled - amps) < 1e-6 * amps:
            return settled, vbe
        amps = settled
    raise SizingError("the Vbe/R reference did not settle")


def follower(npn, emitter_amps, celsius, vce):
    collector = emitter_amps
    for _ in range(30):
        point = npn.point(collector, celsius, vce)
        updated = emitter_amps - point.base_amps
        if abs(updated - collector) < 1e-12:
            break
        collector = updated
    return point


def small_signal(values, q1, q2, z0):
    """S21, S11 and Q1's loop figures of the core between z0 ports, quasi-static (hybrid-pi, eq. 17)."""
    nodes = {name: index for index, name in enumerate(("IN", "B1", "X1", "E1", "C1", "B2", "X2", "OUT"))}
    matrix = np.zeros((len(nodes), len(nodes)))

    def conductance(a, b, siemens):
        for first, second in ((a, b), (b, a)):
            if first is not None:
                matrix[nodes[first], nodes[first]] += siemens
                if second is not None:
                    matrix[nodes[first], nodes[second]] -= siemens

    def transistor(base, inner, emitter_inner, emitter, collector, point, gm):
        conductance(base, inner, 1 / point.base_ohms)
        conductance(inner, emitter_inner, 1 / hybrid.r_pi(point.beta, gm))
        conductance(emitter_inner, emitter, 1 / point.emitter_ohms)
        if collector is not None:
            conductance(collector, emitter_inner, 1 / hybrid.r_o(values["vef"], point.collector_amps))
        for node, sign in ((collector, 1), (emitter_inner, -1)):
            if node is not None:
                matrix[nodes[node], nodes[inner]] += sign * gm
                matrix[nodes[node], nodes[emitter_inner]] -= sign * gm

    gm1 = hybrid.transconductance(q1.collector_amps, q1.kelvin, knee_amps=values["ikf1"])
    gm2 = hybrid.transconductance(q2.collector_amps, q2.kelvin, knee_amps=values["ikf2"])
    transistor("IN", "B1", "X1", "E1", "C1", q1, gm1)
    transistor("C1", "B2", "X2", "OUT", None, q2, gm2)
    conductance("E1", None, 1 / values["RE1"])
    conductance("C1", None, 1 / values["RL"])
    conductance("IN", None, 1 / values["RP"])
    conductance("IN", "OUT", 1 / values["RF"])
    conductance("IN", None, 1 / z0)
    conductance("OUT", None, 1 / z0)
    drive = np.zeros(len(nodes))
    drive[nodes["IN"]] = 1 / z0
    voltages = np.linalg.solve(matrix, drive)
    s21 = 2 * voltages[nodes["OUT"]]
    s11 = 2 * voltages[nodes["IN"]] - 1
    gm1_eff = hybrid.transconductance(q1.collector_amps, q1.kelvin, emitter_ohms=q1.emitter_ohms,
                                      base_ohms=q1.base_ohms, beta=q1.beta, knee_amps=values["ikf1"])
    return dict(gm1=gm1, gm1_eff=gm1_eff, open_loop=values["RL"] / (values["RE1"] + 1 / gm1_eff), s21=s21, s11=s11,
                s21_db=20 * math.log10(abs(s21)), s11_db=20 * math.log10(max(abs(s11), 1e-12)))


def operate(targets, sized, corner, found=None):
    """Operating point and small-signal figures of the sized core at one corner."""
    found = found or devices(targets, corner)
    celsius = corner.temp
    reference_amps, vbe_reference = reference_point(found, sized["reference"], celsius, targets.reference_amps)
    vreg = targets.vreg_per_vbe * vbe_reference
    nbias = sized["nbias_amps"] * reference_amps / sized["reference_amps"]
    ohm = {name: item.ohm(found.rppd, celsius) for name, item in sized["resistors"].items()}
    state = {"vce1": 1.2, "vce2": 1.0, "out": 0.4}

    def settle(ic1):
        q1 = found.q1.point(ic1, celsius, state["vce1"])
        v_in = q1.vbe + (ic1 + q1.base_amps) * ohm["RE1"]
        shift = (vreg - v_in) / ohm["RP"]
        feedback = shift - q1.base_amps
        out = v_in - ohm["RF"] * feedback
        sink = sized["mirror_ratio"] * nbias * (1 + SINK_SLOPE_PER_V * (out - SINK_UNIT_VGS))
        emitter2 = max(sink - feedback, 1e-9)
        q2 = follower(found.q2, emitter2, celsius, state["vce2"])
        c1 = out + q2.vbe
        return (vreg - c1) / ohm["RL"] - q2.base_amps - ic1, dict(q1=q1, q2=q2, v_in=v_in, shift=shift, out=out,
                                                                  c1=c1, sink=sink, emitter2=emitter2)

    for _ in range(30):
        upper = vreg / ohm["RL"]
        if settle(1e-7)[0] <= 0 or settle(upper)[0] >= 0:
            raise SizingError(f"no operating point of Q1 at {corner.name}")
        ic1 = optimize.brentq(lambda amps: settle(amps)[0], 1e-7, upper, xtol=1e-12)
        point = settle(ic1)[1]
        if point["emitter2"] <= 1e-9:
            raise SizingError(f"Q2 carries no current at {corner.name}: the feedback current exceeds the sink")
        vce1 = point["c1"] - (ic1 + point["q1"].base_amps) * ohm["RE1"]
        vce2 = vreg - ohm["RC2"] * point["q2"].collector_amps - point["out"]
        moved = max(abs(vce1 - state["vce1"]), abs(vce2 - state["vce2"]))
        state.update(vce1=vce1, vce2=vce2)
        if moved < 1e-6:
            break
    q1, q2 = point["q1"], point["q2"]
    values = dict(ohm, ikf1=found.q1["ikf"], ikf2=found.q2["ikf"], vef=found.q1["vef"])
    figures = small_signal(values, q1, q2, targets.z0)
    currents = {"RF": point["shift"] - q1.base_amps, "RL": ic1 + q2.base_amps, "RE1": ic1 + q1.base_amps,
                "RP": point["shift"], "RC2": q2.collector_amps}
    density = max(1e3 * amps / (sized["resistors"][name].width_um
                                * (len(sized["resistors"][name].segments)
                                   if sized["resistors"][name].connection == "parallel" else 1))
                  for name, amps in currents.items())
    supply = currents["RL"] + currents["RP"] + currents["RC2"]
    return Prediction(corner.name, celsius, corner.vdd, vreg, reference_amps, nbias, point["sink"], point["shift"], ic1,
                      q2.collector_amps, vce1, vce2, point["v_in"], point["c1"], point["out"], figures["gm1"], figures["gm1_eff"],
                      figures["open_loop"], figures["s21_db"], figures["s11_db"], supply, q1.kelvin, q2.kelvin, density)


# design at tt

def design(targets=None):
    """Resistors and currents for the targets at tt, and the predictions at every corner of the limits file."""
    targets = targets or Targets()
    corners, limits = read_limits(targets.limits_file)
    typical = corners[0]
    found = devices(targets, typical)
    celsius = typical.temp
    ic1 = 1e-3 * targets.q1_ma_per_emitter * targets.q1_nx
    ic2 = 1e-3 * targets.q2_ma_per_emitter * targets.q2_nx
    if not ic1 > 0 or not ic2 > 0:
        raise SizingError("collector currents must be above 0")

    # reference and rail
    vbe_reference = found.reference.point(targets.reference_amps, celsius, 0.8).vbe
    vbe_reference = found.reference.point(targets.reference_amps, celsius, vbe_reference).vbe
    reference = resistor("RREF", vbe_reference / targets.reference_amps, targets.widths_um["RREF"])
    reference_amps, vbe_reference = reference_point(found, reference, celsius, targets.reference_amps)
    vreg = targets.vreg_per_vbe * vbe_reference

    def loop(rf, rl, vce=(1.25, 1.0)):
        """RE1, RP and the sink for RF and RL that put Q1 and Q2 at their currents."""
        q1 = found.q1.point(ic1, celsius, vce[0])
        q2 = found.q2.point(ic2, celsius, vce[1])
        shift_volts = targets.shift_per_vbe * q1.vbe
        feedback = shift_volts / rf
        c1 = vreg - rl * (ic1 + q2.base_amps)
        out = c1 - q2.vbe
        v_in = out + shift_volts
        re1 = (v_in - q1.vbe) / (ic1 + q1.base_amps)
        rp = (vreg - v_in) / (feedback + q1.base_amps)
        return dict(q1=q1, q2=q2, RE1=re1, RP=rp, feedback=feedback, sink=ic2 + q2.base_amps + feedback, out=out,
                    c1=c1, vce1=c1 - v_in + q1.vbe)

    def matched(rf, rl):
        state = loop(rf, rl)
        state = loop(rf, rl, (state["vce1"], 1.0))
        if state["RE1"] < SMALLEST_RE1_OHM or state["RP"] <= 0:
            return None, state
        values = dict(RF=rf, RL=rl, RE1=state["RE1"], RP=state["RP"], ikf1=found.q1["ikf"], ikf2=found.q2["ikf"],
                      vef=found.q1["vef"])
        return small_signal(values, state["q1"], state["q2"], targets.z0), state

    def load_for(rf):
        """RL that matches the input (Zin = z0 at low frequency)."""
        def mismatch(rl):
            figures, _ = matched(rf, rl)
            return math.nan if figures is None else figures["s11"]
        # RE1 falls as RL rises, so the search ends where RE1 reaches its smallest value
        def spare(rl):
            state = loop(rf, rl)
            return loop(rf, rl, (state["vce1"], 1.0))["RE1"] - SMALLEST_RE1_OHM

        lowest = 1.0
        if spare(lowest) <= 0:
            raise SizingError(f"RE1 falls below {SMALLEST_RE1_OHM} ohm with RF of {rf:.1f} ohm at VREG {vreg:.3f} V")
        highest = vreg / ic1
        if spare(highest) < 0:
            highest = optimize.brentq(spare, lowest, highest, xtol=1e-9)
        highest *= 1 - 1e-9
        if not mismatch(lowest) * mismatch(highest) <= 0:
            raise SizingError(f"no RL matches the input with RF of {rf:.1f} ohm at VREG {vreg:.3f} V "
                              f"before RE1 falls below {SMALLEST_RE1_OHM} ohm")
        return optimize.brentq(mismatch, lowest, highest, xtol=1e-6)

    def gain_error(rf):
        figures, _ = matched(rf, load_for(rf))
        return figures["s21_db"] - targets.s21_db

    # the lowest RF that reaches the gain, on a coarse grid first
    rf = None
    below = None
    for candidate in np.geomspace(2 * targets.z0, 30 * targets.z0, 40):
        try:
            error = gain_error(candidate)
        except SizingError:
            continue
        if error >= 0 and below is not None:
            rf = optimize.brentq(gain_error, below, candidate, xtol=1e-4)
            break
        below = candidate if error < 0 else None
    if rf is None:
        raise SizingError(f"S21 of {targets.s21_db} dB cannot be reached with a matched input at VREG {vreg:.3f} V")
    rl = load_for(rf)
    state = loop(rf, rl)
    state = loop(rf, rl, (state["vce1"], 1.0))

    # rppd segments, then the sink mirror
    widths = targets.widths_um
    resistors = {name: resistor(name, value, widths[name], targets.rf_segments if name == "RF" else 1)
                 for name, value in (("RF", rf), ("RL", rl), ("RE1", state["RE1"]), ("RP", state["RP"]))}
    resistors["RC2"] = resistor("RC2", 100.0, widths["RC2"])
    ratio = max(1, round(state["sink"] / targets.nbias_amps))
    nbias = state["sink"] / ratio / (1 + SINK_SLOPE_PER_V * (state["out"] - SINK_UNIT_VGS))
    sized = dict(resistors=resistors, reference=reference, nbias_amps=nbias, reference_amps=reference_amps,
                 mirror_ratio=ratio)

    # RC2 centres Q2's Vce over the corners
    every = [(corner, devices(targets, corner)) for corner in corners]
    first = [operate(targets, sized, corner, parts_) for corner, parts_ in every]
    spans = []
    for prediction, (corner, parts_) in zip(first, every):
        scale = resistors["RC2"].ohm(parts_.rppd, corner.temp) / resistors["RC2"].asked_ohm
        spans.append((prediction.vce2 + resistors["RC2"].ohm(parts_.rppd, corner.temp) * prediction.ic2,
                      scale * prediction.ic2))

    def centre_error(ohm):
        vce = [free - ohm * slope for free, slope in spans]
        return (max(vce) + min(vce)) / 2 - targets.q2_vce_centre

    if centre_error(1.0) <= 0:
        raise SizingError(f"Q2's Vce cannot be centred at {targets.q2_vce_centre} V: even a 1 ohm RC2 leaves "
                          f"{centre_error(1.0) + targets.q2_vce_centre:.3f} V")
    rc2 = optimize.brentq(centre_error, 1.0, 1e4, xtol=1e-6)
    resistors["RC2"] = resistor("RC2", rc2, widths["RC2"])
    predictions = [operate(targets, sized, corner, parts_) for corner, parts_ in every]
    return Sizing(targets, resistors, reference, predictions[0].sink_amps, predictions[0].shift_amps, nbias, ratio,
                  predictions[0].vreg, predictions, limits, reference_amps, every[0][1].rppd)


# limits

def check(result):
    """SizingError naming the device, the corner and the value of the first figure outside its limit."""
    targets = result.targets
    vce_limit, current_limit = result.limits["hbt_vce"], result.limits["hbt_current"]
    for prediction in result.predictions:
        for device, vce, nx in (("Q1", prediction.vce1, targets.q1_nx), ("Q2", prediction.vce2, targets.q2_nx)):
            if vce > vce_limit:
                raise SizingError(f"{device} Vce of {vce:.4f} V exceeds {vce_limit} V at {prediction.corner}")
            per_emitter = prediction.ma_per_emitter(device, nx)
            if per_emitter > current_limit:
                raise SizingError(f"{device} collector current of {per_emitter:.4f} mA per emitter exceeds "
                                  f"{current_limit} mA at {prediction.corner}")
        if prediction.out < targets.out_floor:
            raise SizingError(f"OUT of {prediction.out:.4f} V is below {targets.out_floor} V at {prediction.corner}")
        if prediction.vreg > prediction.vcc - targets.dropout:
            raise SizingError(f"VREG of {prediction.vreg:.4f} V leaves less than {targets.dropout} V below VCC of "
                              f"{prediction.vcc} V at {prediction.corner}")
    return result


def size(targets=None):
    return check(design(targets))


# table

def table(result):
    lines = []
    add = lines.append
    add("resistor  asked ohm  at tt ohm  w um  segments")
    for name, item in result.resistors.items():
        add(f"{name:8s} {item.asked_ohm:10.2f} {result.ohm(name):10.2f} {item.width_um:5.1f}  "
            f"{len(item.segments)} {item.connection} of l = {item.segments[0]:g} um")
    add(f"sink {1e3 * result.sink_amps:.3f} mA from {result.mirror_ratio} units of the NBIAS current "
        f"{1e6 * result.nbias_amps:.1f} uA; level shift {1e3 * result.shift_amps:.3f} mA; VREG {result.vreg:.4f} V")
    columns = [("VCC V", "vcc", 1, ".3f"), ("VREG V", "vreg", 1, ".4f"), ("Iref uA", "reference_amps", 1e6, ".1f"),
               ("sink mA", "sink_amps", 1e3, ".3f"), ("shift mA", "shift_amps", 1e3, ".3f"),
               ("Ic1 mA", "ic1", 1e3, ".3f"), ("Ic2 mA", "ic2", 1e3, ".3f"), ("Vce1 V", "vce1", 1, ".4f"),
               ("Vce2 V", "vce2", 1, ".4f"), ("OUT V", "out", 1, ".4f"), ("gm1 S", "gm1", 1, ".4f"),
               ("A'", "open_loop", 1, ".3f"), ("S21 dB", "s21_db", 1, ".3f"), ("S11 dB", "s11_db", 1, ".2f"),
               ("IVREG mA", "supply_amps", 1e3, ".3f"), ("rppd mA/um", "rppd_ma_per_um", 1, ".3f")]
    add(f"{'':12s}" + "".join(f"{prediction.corner:>11s}" for prediction in result.predictions))
    for label, field, scale, form in columns:
        add(f"{label:12s}" + "".join(f"{scale * getattr(prediction, field):>11{form}}"
                                       for prediction in result.predictions))
    nx = {"Q1": result.targets.q1_nx, "Q2": result.targets.q2_nx}
    for device in ("Q1", "Q2"):
        add(f"{device + ' mA/em':12s}" + "".join(f"{prediction.ma_per_emitter(device, nx[device]):>11.3f}"
                                                 for prediction in result.predictions))
    return "\n".join(lines)


def main():
    try:
        result = size()
    except (SizingError, card.CardError) as error:
        sys.exit(f"sizing: {error}")
    print(table(result))


if __name__ == "__main__":
    main()
