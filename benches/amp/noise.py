"""Wideband amplifier noise figure"""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from acaprim import bench  # noqa: E402
from acaprim.amp import benchkit  # noqa: E402
from acaprim.bench import BenchError  # noqa: E402
from acaprim.rf import noise, readers  # noqa: E402

SPOT = 5e9
# ngspice keeps no integrated plot for a one-point sweep, which would upset setplot previous. The
# trailing 1 of the spot run makes it keep every device's contribution.
SPOT_NEXT = 5.01e9
LOW, HIGH = 10e6, 40e9
BAND = "dec 10 10meg 100g"
SPOT_TABLE = "noise_5g.txt"
BAND_TABLE = "noise_band.txt"
# the core's level-shift pull-up, from VREG into IN
PULLUP = "xdut.xcore.xrp"


def pullup_share_db(input_density, output_density, pullup_densities, source_ohms=benchkit.PORT_OHMS):
    """NF with every noise source, less NF without the pull-up's output noise, in dB."""
    input_density = abs(float(input_density))
    output_density = abs(float(output_density))
    pullup = np.atleast_1d(np.abs(np.asarray(pullup_densities, dtype=float)))
    if not pullup.size or not (math.isfinite(input_density) and math.isfinite(output_density)) \
            or not np.all(np.isfinite(pullup)):
        raise BenchError(f"noise densities {input_density}, {output_density} and {pullup.tolist()} do not measure")
    if not (input_density > 0 and output_density > 0):
        raise BenchError("the amplifier adds no noise, so no share can be taken")
    rest = output_density**2 - np.sum(pullup**2)
    if rest < 0:
        raise BenchError(f"the pull-up's output noise exceeds the total of {output_density:.4g} V/sqrt(Hz)")
    gain = output_density / input_density
    total = noise.figure_db(noise.factor_from_input_noise(input_density, source_ohms))
    without = noise.figure_db(noise.factor_from_output_noise(math.sqrt(rest), gain, source_ohms))
    return total - without


def is_pullup(device):
    """A segment of RP: named so in the schematic, or in an extraction, whose devices are renumbered, between VREG
    and IN or on one of RP's own inner nets."""
    ends = {benchkit.plain(net) for net in device.nets[:2]}
    inner = benchkit.plain(PULLUP).removeprefix("xcore_x")
    return (benchkit.plain(device.path).startswith(benchkit.plain(PULLUP)) or ends == {"vreg", "in"}
            or any(end.startswith(f"xcore_{inner}_") for end in ends))


def main():
    dut = benchkit.dut()
    setup, found, typical = dut.setup, dut.devices, dut.typical
    reference = dut.reference
    pullups = [device for device in found if device.kind == "rppd" and is_pullup(device)]
    if not pullups:
        raise BenchError(f"the core holds no rppd {PULLUP.split('.')[-1].upper()}*, the level-shift pull-up")
    contributions = [f"onoise_n.{device.path}.nr1" for device in pullups]

    # run the noise at the spot, with each pull-up segment's contribution, and across the band
    lines = [*benchkit.supplies(), *benchkit.terminations(source="dc 0 ac 1", quiet=True)]
    control = [*benchkit.op_control([reference]),
               f"noise v(load) Vsig lin 2 {SPOT:g} {SPOT_NEXT:g} 1", "setplot previous",
               f"wrdata {SPOT_TABLE} inoise_spectrum onoise_spectrum {' '.join(contributions)}",
               f"noise v(load) Vsig {BAND}", "setplot previous", f"wrdata {BAND_TABLE} inoise_spectrum"]
    title = "noise: wideband amplifier from a 50 ohm source held at 290 K"
    output = benchkit.simulate(setup, "noise", benchkit.deck(setup, title, lines, control, klu=False))
    benchkit.check_reference(benchkit.op_values(output, [reference])[reference], typical)

    # read NF at the spot and its worst over the band
    spot = readers.read_wrdata(setup.folder / SPOT_TABLE)
    band = readers.read_wrdata(setup.folder / BAND_TABLE)
    worst, worst_at = noise.nf_max(band, LOW, HIGH, benchkit.PORT_OHMS, "inoise_spectrum")
    print(f"noise: NF at most {worst:.3f} dB from {LOW / 1e6:g} MHz to {HIGH / 1e9:g} GHz, at {worst_at / 1e9:.4g} GHz",
          flush=True)
    bench.figure("nf_5g_db", noise.nf_at(spot, SPOT, benchkit.PORT_OHMS, "inoise_spectrum"))

    # take the pull-up's share of NF at the spot
    share = pullup_share_db(spot.vector("inoise_spectrum")[0], spot.vector("onoise_spectrum")[0],
                            [spot.vector(name)[0] for name in contributions])
    names = ", ".join(device.path.split(".")[-1].upper() for device in pullups)
    print(f"noise: the level-shift pull-up ({names}) adds {share:.3f} dB of the NF at {SPOT / 1e9:g} GHz", flush=True)


if __name__ == "__main__":
    bench.main("noise", main)
