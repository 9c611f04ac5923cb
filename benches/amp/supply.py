"""Wideband amplifier supply current"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402


def main():
    dut = benchkit.dut()
    setup, typical = dut.setup, dut.typical
    reference = dut.reference

    # check the reference before the current is reported
    values = benchkit.operating_point(setup, "supply", [reference, "i(vvcc)", "v(xdut.vreg)"])
    benchkit.check_reference(values[reference], typical)
    print(f"supply: VREG {values['v(xdut.vreg)']:.4f} V, {setup.vdd - values['v(xdut.vreg)']:.4f} V below VCC", flush=True)
    bench.figure("ivcc_ma", -1e3 * values["i(vvcc)"])


if __name__ == "__main__":
    bench.main("supply", main)
