"""The wideband amplifier cell in one of its supply forms"""

import pathlib
import sys

from acaprim.amp import core, filtered, regulator, sizing

PORTS = ["IN", "OUT", "VCC", "VSS", "VSSR"]
FORMS = {
    "regulated": ("wideband_regulator", regulator.netlist),
    "filtered": ("wideband_filtered", filtered.netlist),
}
CHOSEN = "regulated"
REFERENCE_AMPS = regulator.REFERENCE_AMPS


def netlist(form=CHOSEN, targets=None):
    """wideband_amp with its core sized from targets and the supply of the given form."""
    if form not in FORMS:
        raise ValueError(f"no supply form {form!r}; the forms are {', '.join(FORMS)}")
    supply, writer = FORMS[form]
    top = [f"* wideband_amp, supply form {form}; written by acaprim.amp.cell",
           f".subckt wideband_amp {' '.join(PORTS)}",
           "Xcore IN OUT VREG VSS NBIAS wideband_core",
           f"Xreg VCC VREG VSS VSSR NBIAS {supply}",
           ".ends", ""]
    return "\n".join(top) + core.netlist(sizing.size(targets)) + writer()


def write(path, form=CHOSEN):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(netlist(form))
    return path


def main(arguments):
    # python3 -m acaprim.amp.cell [FORM] [--write PATH]
    if "--write" in arguments:
        index = arguments.index("--write")
        if index + 1 >= len(arguments):
            raise SystemExit("--write needs a path")
        path = arguments[index + 1]
        form = (arguments[:index] + arguments[index + 2:] or [CHOSEN])[0]
        print(f"wideband_amp ({form}) written to {write(path, form)}")
    else:
        print(netlist(*arguments[:1]), end="")


if __name__ == "__main__":
    main(sys.argv[1:])
