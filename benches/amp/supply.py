"""Wideband amplifier supply current"""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402


def main():
    dut = benchkit.dut()
    setup, typical = dut.setup, dut.typical
    reference = dut.reference

    # check the reference before the current is reported
    vectors = [reference, "i(vvcc)", "v(xdut.vreg)"]
    try:
        values = benchkit.operating_point(setup, "supply", vectors)
    except BenchError as error:
        # KLU found no operating point for one mismatch sample of the extracted netlist where the sparse solver
        # did (design review L7); a failure under both solvers fails the bench
        print(f"supply: {error}; the operating point is run again under the sparse solver", flush=True)
        values = benchkit.operating_point(setup, "supply_sparse", vectors, klu=False)
    benchkit.check_reference(values[reference], typical)
    print(f"supply: VREG {values['v(xdut.vreg)']:.4f} V, {setup.vdd - values['v(xdut.vreg)']:.4f} V below VCC", flush=True)
    bench.figure("ivcc_ma", -1e3 * values["i(vvcc)"])


if __name__ == "__main__":
    bench.main("supply", main)
