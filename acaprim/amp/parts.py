"""Kit resistors and capacitors of a given value"""

import math

from acaprim import tech
from acaprim.layout import cmim_array

# rppd segments longer than this are split in series
LONGEST_SEGMENT_UM = 40.0
CMIM_LARGEST_UNIT_UM = 60.0


def rppd(name, plus, minus, ohm, width_um, bulk="VSS", least=1):
    """Series rppd segments of one width, at least least of them, that add up to ohm in the mean of the schematic
    and extracted views."""
    if not ohm > 0 or not width_um >= tech.RPPD_MIN_WIDTH_UM:
        raise ValueError(f"{name}: {ohm} ohm at w = {width_um} um cannot be drawn in rppd")
    if isinstance(least, bool) or not isinstance(least, int) or least < 1:
        raise ValueError(f"{name}: {least!r} is no count of segments")
    count = least
    while True:
        length = tech.rppd_segment_length(width_um, ohm / count)
        if length >= tech.RPPD_MIN_LENGTH_UM and length <= LONGEST_SEGMENT_UM:
            break
        if length < tech.RPPD_MIN_LENGTH_UM:
            raise ValueError(f"{name}: {ohm} ohm is too low for one segment of w = {width_um} um; use a wider one")
        count += 1
    nets = [plus, *(f"{name}_{index}" for index in range(1, count)), minus]
    return [f"X{name}{index + 1} {nets[index]} {nets[index + 1]} {bulk} rppd w={width_um:g}u l={length:g}u b=0"
            for index in range(count)]


def rppd_parallel(name, plus, minus, ohm, width_um, count, bulk="VSS"):
    """count equal rppd segments in parallel."""
    lines = []
    for index in range(count):
        segment = rppd(f"{name}{index + 1}_", plus, minus, ohm * count, width_um, bulk)
        if len(segment) != 1:
            raise ValueError(f"{name}: {ohm * count} ohm needs series segments; use fewer in parallel")
        lines.append(segment[0].replace(f"X{name}{index + 1}_1 ", f"X{name}{index + 1} ", 1))
    return lines


def cmim(name, plus, minus, farads):
    """Equal square cap_cmim units, as few as the largest unit allows."""
    if not farads > 0:
        raise ValueError(f"{name}: {farads} F cannot be drawn")
    count = max(1, math.ceil(farads / cmim_array.unit_farads(CMIM_LARGEST_UNIT_UM)))
    side = cmim_array.unit_for(farads, count)
    return [f"X{name}{index + 1} {plus} {minus} cap_cmim w={side:g}u l={side:g}u" for index in range(count)]
