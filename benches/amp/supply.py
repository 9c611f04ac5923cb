"""Wideband amplifier supply current"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402


def main():
    setup = benchkit.setup()
    text = setup.netlist.read_text()
    found = benchkit.devices(text)
    typical = benchkit.reference_amps(text)
    reference = benchkit.reference_device(found).current

    # check the reference before the current is reported
    values = benchkit.operating_point(setup, "supply", [reference, "i(vvcc)", "v(xdut.vreg)"])
    benchkit.check_reference(values[reference], typical)
    print(f"supply: VREG {values['v(xdut.vreg)']:.4f} V", flush=True)
    bench.figure("ivcc_ma", -1e3 * values["i(vvcc)"])


if __name__ == "__main__":
    bench.main("supply", main)
