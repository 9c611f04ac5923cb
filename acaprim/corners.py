"""Corners of a limits file, and the header that signoff writes for each"""

import dataclasses
import os
import pathlib
import tomllib

MODELS = pathlib.Path("ihp-sg13g2", "libs.tech", "ngspice", "models")


class CornerError(ValueError):
    """A limits file whose corners cannot be read."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = dataclasses.field(default_factory=dict)


def of_table(data, where="the limits file"):
    """The corners of a parsed limits file, in its order."""
    found = []
    for entry in data.get("corner", []):
        try:
            params = {key: float(value) for key, value in entry.get("params", {}).items()}
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ"), params))
        except (KeyError, TypeError, ValueError, AttributeError) as error:
            raise CornerError(f"{where}: corner {entry.get('name')} lacks or garbles {error}") from None
    if not found:
        raise CornerError(f"{where} names no corner")
    return found


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise CornerError(f"{path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    return of_table(data, path)


def header(corner, pdk_root=None, seed=1):
    """The corner's model sections, seed, temperature and parameters, as signoff writes them."""
    root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError("PDK_ROOT is not set")
    models = pathlib.Path(root, MODELS)
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}")]
    lines = [f"* {corner.name}", *(f".lib {models}/corner{file}.lib {section}" for file, section in sections),
             f".include {models}/sg13g2_bondpad.lib", f".option seed={seed}", f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:g}", *(f".param {key}={value:g}" for key, value in corner.params.items())]
    return "\n".join(lines) + "\n"
