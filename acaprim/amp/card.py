"""npn13G2 and rppd model cards of the kit"""

import ast
import dataclasses
import math
import os
import pathlib
import re

from acaprim import tech

# constants as the kit's VBIC code uses them
BOLTZMANN = 1.380662e-23
CHARGE = 1.602189e-19
ZERO_CELSIUS = 273.15

HBT_FILE = "sg13g2_hbt_mod.lib"
HBT_CORNER_FILE = "cornerHBT.lib"
RES_FILE = "resistors_mod.lib"
RES_CORNER_FILE = "cornerRES.lib"
CORNERS = ("typ", "wcs", "bcs")

# model parameters that the Vbe, gm and self-heating figures need
NPN_PARAMETERS = ("is", "nf", "ikf", "ver", "vef", "re", "rbx", "rbi", "rcx", "rci", "ibei", "nei", "iben", "nen",
                  "ea", "eaie", "eaic", "eane", "xis", "xii", "xin", "xre", "xrb", "tnf", "tnom", "rth", "pe", "me",
                  "pc", "mc", "fc")
RPPD_PARAMETERS = ("tc1", "tc2", "tc1rc", "xw")


class CardError(RuntimeError):
    """A model file, section, parameter or expression that cannot be read."""


def models_folder(folder=None):
    if folder is not None:
        return pathlib.Path(folder)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CardError("PDK_ROOT is not set")
    return pathlib.Path(root, "ihp-sg13g2/libs.tech/ngspice/models")


def read_text(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CardError(f"{path} does not exist")
    return path.read_text(errors="replace")


# arithmetic on card expressions

OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(text, names, where="expression"):
    """Value of an expression of numbers, names, + - * / ** and parentheses; anything else is refused."""
    source = text.strip().strip("'\"{}").strip()
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError as error:
        raise CardError(f"{where}: cannot parse '{text}' ({error.msg})") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise CardError(f"{where}: '{text}' uses {node.id}, which is not defined")
            return float(names[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = walk(node.operand)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            try:
                return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
            except (ZeroDivisionError, OverflowError) as error:
                raise CardError(f"{where}: '{text}' fails: {error}") from None
        raise CardError(f"{where}: '{text}' holds {type(node).__name__}, which a card expression may not")

    value = walk(tree)
    if isinstance(value, complex) or not math.isfinite(value):
        raise CardError(f"{where}: '{text}' gives {value}")
    return value


# SPICE text

def joined_lines(text):
    """Lines with their '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def assignments(text):
    """{name: value text} of 'name = value' pairs, values quoted or free of spaces."""
    pattern = re.compile(r"([A-Za-z_]\w*)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
    return {name.lower(): value for name, value in pattern.findall(text)}


def library_section(path, section):
    """The .param values of one .LIB section of a corner file."""
    text = read_text(path)
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.I | re.M | re.S)
    if not match:
        raise CardError(f"{path} has no section {section}")
    found = {}
    for line in joined_lines(match[1]):
        if line.lower().startswith(".param"):
            for name, value in assignments(line[6:]).items():
                found[name] = evaluate(value, found, f"{path.name} {section} {name}")
    return found


def subcircuit_text(path, name):
    text = read_text(path)
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", text, re.I | re.M | re.S)
    if not match:
        raise CardError(f"{path} has no subcircuit {name}")
    return match[0]


def model_parameters(block, model, where):
    """{name: value text} of a .model inside a subcircuit, and the subcircuit's own .param defaults."""
    lines = joined_lines(block)
    defaults = {}
    for line in lines:
        if line.lower().startswith(".param"):
            defaults.update(assignments(line[6:]))
    for line in lines:
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == model.lower():
            return assignments(" ".join(words[3:])), defaults
    raise CardError(f"{where} has no model {model}")


def corner_name(corner, kind):
    name = corner.lower().removeprefix(f"{kind}_")
    if name not in CORNERS:
        raise CardError(f"{kind} corner {corner!r} is not one of {', '.join(CORNERS)}")
    return f"{kind}_{name}"


# npn13G2

@dataclasses.dataclass
class NpnPoint:
    """Operating point of one npn13G2 from the card."""
    collector_amps: float
    base_amps: float
    vbe: float
    vbe_internal: float
    kelvin: float
    rise_kelvin: float
    qb: float
    emitter_ohms: float
    base_ohms: float

    @property
    def beta(self):
        return self.collector_amps / self.base_amps


@dataclasses.dataclass
class Npn:
    """Card values of one npn13G2 of nx emitters at one corner, at the card's TNOM."""
    nx: int
    corner: str
    values: dict

    def __getitem__(self, name):
        return self.values[name]

    @property
    def rb(self):
        return self.values["rbx"] + self.values["rbi"]

    def at(self, kelvin):
        """Temperature-mapped values, as the VBIC code maps them."""
        p = self.values
        nominal = p["tnom"] + ZERO_CELSIUS
        thermal = BOLTZMANN * kelvin / CHARGE
        ratio, rise = kelvin / nominal, kelvin - nominal

        def saturation(current, exponent, energy, emission):
            return current * (ratio ** exponent * math.exp(-energy * (1 - ratio) / thermal)) ** (1 / emission)

        def potential(volts, energy):
            inner = 2 * (thermal / ratio) * math.log(math.exp(0.5 * volts * ratio / thermal)
                                                      - math.exp(-0.5 * volts * ratio / thermal))
            inner = inner * ratio - 3 * thermal * math.log(ratio) - energy * (ratio - 1)
            return inner + 2 * thermal * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-inner / thermal))))

        return {"thermal": thermal, "is": saturation(p["is"], p["xis"], p["ea"], p["nf"]),
                "nf": p["nf"] * (1 + rise * p["tnf"]),
                "ibei": saturation(p["ibei"], p["xii"], p["eaie"], p["nei"]),
                "iben": saturation(p["iben"], p["xin"], p["eane"], p["nen"]),
                "re": p["re"] * ratio ** p["xre"], "rbx": p["rbx"] * ratio ** p["xrb"],
                "rbi": p["rbi"] * ratio ** p["xrb"], "pe": potential(p["pe"], p["eaie"]),
                "pc": potential(p["pc"], p["eaic"])}

    def point(self, collector_amps, celsius, vce, self_heating=True):
        """Terminal Vbe, base current and device temperature at a collector current and Vce."""
        if not collector_amps > 0 or not math.isfinite(collector_amps):
            raise CardError(f"collector current of {collector_amps} A is not above 0")
        ambient = celsius + ZERO_CELSIUS
        rise = 0.0
        for _ in range(40):
            found = self._isothermal(collector_amps, ambient + rise, vce)
            power = collector_amps * vce + found.base_amps * found.vbe
            settled = self.values["rth"] * power if self_heating else 0.0
            if abs(settled - rise) < 1e-6:
                break
            rise = settled
        else:
            raise CardError(f"self-heating of npn13G2 Nx={self.nx} at {collector_amps} A did not settle")
        found.rise_kelvin = rise
        return found

    def _isothermal(self, collector_amps, kelvin, vce):
        p, t = self.values, self.at(kelvin)
        thermal = t["thermal"]
        vbei, q1, qb = 0.9, 1.0, 1.0
        for _ in range(20):
            # Ic = Ifi/qb with qb = (q1 + sqrt(q1^2 + 4 Ifi/IKF))/2 gives Ifi = Ic (q1 + Ic/IKF)
            forward = collector_amps * (q1 + collector_amps / p["ikf"])
            qb = 0.5 * (q1 + math.sqrt(q1 * q1 + 4 * forward / p["ikf"]))
            vbei = t["nf"] * thermal * math.log(forward / t["is"] + 1)
            base = (t["ibei"] * math.expm1(vbei / (p["nei"] * thermal))
                    + t["iben"] * math.expm1(vbei / (p["nen"] * thermal)))
            vbe = vbei + (collector_amps + base) * t["re"] + base * (t["rbx"] + t["rbi"] / qb)
            vbci = vbe - vce + collector_amps * (p["rcx"] + p["rci"])
            ratio = 1 + depletion_charge(vbei, t["pe"], p["me"], p["fc"]) / p["ver"] \
                + depletion_charge(vbci, t["pc"], p["mc"], p["fc"]) / p["vef"]
            if abs(ratio - q1) < 1e-9:
                break
            q1 = ratio
        return NpnPoint(collector_amps, base, vbe, vbei, kelvin, 0.0, qb, t["re"], t["rbx"] + t["rbi"] / qb)


def depletion_charge(volts, potential, exponent, limit):
    """Normalised junction charge with the forward linearisation above limit * potential (AJE, AJC at or below 0)."""
    excess = volts - potential * limit
    if excess > 0:
        power = (1 - limit) ** (-1 - exponent)
        low = potential * (1 - power * (1 - limit) ** 2) / (1 - exponent)
        return low + excess * (1 - limit + 0.5 * exponent * excess / potential) * power
    return potential * (1 - (1 - volts / potential) ** (1 - exponent)) / (1 - exponent)


@dataclasses.dataclass
class HbtCard:
    path: pathlib.Path
    corner: str
    parameters: dict
    defaults: dict
    corner_values: dict

    def value(self, name, nx, celsius=27.0):
        name = name.lower()
        if name not in self.parameters:
            raise CardError(f"{self.path}: npn13G2 has no parameter {name}")
        names = dict(self.corner_values)
        for key, text in self.defaults.items():
            names[key] = evaluate(text, names, f"{self.path.name} npn13G2 .param {key}")
        names.update({"Nx": nx, "nx": nx, "temper": celsius})
        return evaluate(self.parameters[name], names, f"{self.path.name} npn13G2 {name}")

    def npn(self, nx):
        if not isinstance(nx, int) or not tech.NPN_NX_RANGE[0] <= nx <= tech.NPN_NX_RANGE[1]:
            raise CardError(f"Nx = {nx!r} is outside the card's range of {tech.NPN_NX_RANGE}")
        return Npn(nx, self.corner, {name: self.value(name, nx) for name in NPN_PARAMETERS})


def read_hbt(corner="typ", folder=None, card_file=None, corner_file=None):
    """The npn13G2 VBIC card with the corner's factors."""
    folder = models_folder(folder)
    card_path = pathlib.Path(card_file) if card_file else folder / HBT_FILE
    corner_path = pathlib.Path(corner_file) if corner_file else folder / HBT_CORNER_FILE
    section = corner_name(corner, "hbt")
    block = subcircuit_text(card_path, "npn13G2")
    parameters, defaults = model_parameters(block, "npn13G2_NX_vbic", f"{card_path} npn13G2")
    card = HbtCard(card_path, section, parameters, defaults, library_section(corner_path, section))
    card.npn(4)
    return card


# rppd

@dataclasses.dataclass
class RppdCard:
    corner: str
    sheet_ohm: float
    typical_sheet_ohm: float
    values: dict

    def segment_ohm(self, width_um, length_um, celsius=27.0):
        """One schematic segment at the corner and temperature: the body scales with the sheet and tc1, tc2,
        the heads with tc1rc."""
        rise = celsius - 27.0
        body = tech.rppd_body_ohm(width_um, length_um) * self.sheet_ohm / self.typical_sheet_ohm
        heads = 2 * tech.rppd_head_ohm(width_um, extracted=False)
        return (body * (1 + self.values["tc1"] * rise + self.values["tc2"] * rise * rise)
                + heads * (1 + self.values["tc1rc"] * rise))


def read_rppd(corner="typ", folder=None, card_file=None, corner_file=None):
    folder = models_folder(folder)
    card_path = pathlib.Path(card_file) if card_file else folder / RES_FILE
    corner_path = pathlib.Path(corner_file) if corner_file else folder / RES_CORNER_FILE
    block = subcircuit_text(card_path, "rppd")
    parameters, _ = model_parameters(block, "res_rppd", f"{card_path} rppd")
    values = {}
    for name in RPPD_PARAMETERS:
        if name not in parameters:
            raise CardError(f"{card_path}: rppd has no parameter {name}")
        values[name] = evaluate(parameters[name], {}, f"{card_path.name} rppd {name}")
    sheets = {}
    for name in ("typ", corner_name(corner, "res").removeprefix("res_")):
        section = library_section(corner_path, f"res_{name}")
        if "rsh_rppd" not in section:
            raise CardError(f"{corner_path} res_{name} has no rsh_rppd")
        sheets[name] = section["rsh_rppd"]
    name = corner_name(corner, "res").removeprefix("res_")
    return RppdCard(f"res_{name}", sheets[name], sheets["typ"], values)
