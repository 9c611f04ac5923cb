"""Coherent tone analysis"""

import math

import numpy as np
import pytest

from acaprim.rf import tones

LOAD = 50.0
WINDOW = (0.0, 100e-9)
POINTS = 4096
F1, F2 = 1.00e9, 1.01e9
LOWER, UPPER = 2 * F1 - F2, 2 * F2 - F1

# memoryless cubic y = a1 x + a3 x^3
A1, A3 = 4.0, -40.0


def cubic(x):
    return A1 * x + A3 * x**3


def samples(components, window=WINDOW, points=POINTS):
    """time and voltage of a sum of cosines {frequency: amplitude}, sampled uniformly up to and including stop."""
    start, stop = window
    time = start + (stop - start) * np.arange(points + 1) / points
    voltage = sum(amplitude * np.cos(2 * math.pi * frequency * time) for frequency, amplitude in components.items())
    return time, voltage


def amplitude_of(power_dbm, load=LOAD):
    return math.sqrt(2 * load * 1e-3 * 10 ** (power_dbm / 10))


# power of one tone

def test_power_of_a_known_tone():
    time, voltage = samples({F1: 1.0})
    power = tones.tone_power(time, voltage, WINDOW, LOAD, F1)
    print(f"1 V peak into 50 ohm: {power:.9f} dBm, 10 dBm expected")
    assert power == pytest.approx(10.0, abs=1e-9)


def test_power_after_resampling_uneven_steps():
    # draw steps between 1/200 and 1/100 of a period, as ngspice's transient would give
    generator = np.random.default_rng(7)
    steps = generator.uniform(0.5e-11, 1e-11, size=16000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    voltage = 0.3 * np.cos(2 * math.pi * F1 * time)
    power = tones.tone_power(time, voltage, WINDOW, LOAD, F1, points=POINTS)
    expected = tones.dbm(0.3, LOAD)
    print(f"uneven steps, {time.size} samples: {power:.5f} dBm against {expected:.5f} dBm")
    assert power == pytest.approx(expected, abs=0.005)


# closed forms of the cubic

def test_cubic_closed_forms_hold():
    # check the quoted constant 0.145 and the 1 dB drop itself on sampled data
    exact = 4 / 3 * (1 - 10 ** (-1 / 20))
    print(f"4/3 (1 - 10^(-1/20)) = {exact:.6f}, quoted 0.145")
    assert exact == pytest.approx(0.145, rel=1e-4)

    level = math.sqrt(exact * abs(A1 / A3))
    time, voltage = samples({F1: level})
    gain = tones.tone_power(time, cubic(voltage), WINDOW, LOAD, F1) - tones.dbm(level, LOAD)
    drop = 20 * math.log10(A1) - gain
    print(f"sampled cubic at {level:.5f} V: gain drop {drop:.6f} dB")
    assert drop == pytest.approx(1.0, abs=1e-6)

    # IM3 equals the linear fundamental at sqrt(4/3 |a1/a3|)
    crossing = math.sqrt(4 / 3 * abs(A1 / A3))
    print(f"a1 A = {A1 * crossing:.6f} V and 3/4 |a3| A^3 = {0.75 * abs(A3) * crossing**3:.6f} V at A = {crossing:.5f} V")
    assert A1 * crossing == pytest.approx(0.75 * abs(A3) * crossing**3, rel=1e-12)


def test_oip3_of_a_cubic():
    crossing = math.sqrt(4 / 3 * abs(A1 / A3))
    expected_oip3, expected_iip3 = tones.dbm(A1 * crossing, LOAD), tones.dbm(crossing, LOAD)

    # drive each tone 30 dB below the intercept, where the fundamental has compressed by under 0.03 dB
    level = crossing * 10 ** (-30 / 20)
    time, voltage = samples({F1: level, F2: level})
    found = tones.two_tone(time, cubic(voltage), WINDOW, LOAD, F1, F2, input_dbm=tones.dbm(level, LOAD))
    print(f"cubic: OIP3 {found.intercept.oip3_dbm:.3f} dBm against {expected_oip3:.3f} dBm, "
          f"IIP3 {found.intercept.iip3_dbm:.3f} dBm against {expected_iip3:.3f} dBm")
    assert found.intercept.oip3_dbm == pytest.approx(expected_oip3, abs=0.1)
    assert found.intercept.iip3_dbm == pytest.approx(expected_iip3, abs=0.1)


def test_op1db_of_a_cubic():
    level = math.sqrt(0.145 * abs(A1 / A3))
    expected = tones.dbm(A1 * level * 10 ** (-1 / 20), LOAD)

    # sweep the input in 0.5 dB steps well past compression, but short of the cubic's peak
    sweep = []
    for power in np.arange(-30.0, -3.9, 0.5):
        time, voltage = samples({F1: amplitude_of(power)})
        sweep.append((power, tones.tone_power(time, cubic(voltage), WINDOW, LOAD, F1)))
    found = tones.op1db(sweep)
    print(f"cubic: OP1dB {found.output_dbm:.3f} dBm against {expected:.3f} dBm, "
          f"input {found.input_dbm:.3f} dBm against {tones.dbm(level, LOAD):.3f} dBm")
    assert found.output_dbm == pytest.approx(expected, abs=0.1)
    assert found.input_dbm == pytest.approx(tones.dbm(level, LOAD), abs=0.1)


# worse side of the IM3 verdict

SIDES = {
    "lower product larger": ((0.5, 0.5), (4e-3, 1e-3)),
    "upper product larger": ((0.5, 0.5), (1e-3, 4e-3)),
    "f1 larger": ((0.5, 0.25), (2e-3, 2e-3)),
    "f2 larger": ((0.25, 0.5), (2e-3, 2e-3)),
}


@pytest.mark.parametrize("case", SIDES)
def test_verdict_takes_the_worse_side(case):
    (first, second), (lower, upper) = SIDES[case]
    time, voltage = samples({F1: first, F2: second, LOWER: lower, UPPER: upper})
    found = tones.two_tone(time, voltage, WINDOW, LOAD, F1, F2)

    worse = [tones.dbm(min(first, second), LOAD), tones.dbm(max(lower, upper), LOAD)]
    better = [tones.dbm(max(first, second), LOAD), tones.dbm(min(lower, upper), LOAD)]
    expected = worse[0] + (worse[0] - worse[1]) / 2
    other = better[0] + (better[0] - better[1]) / 2
    print(f"{case}: OIP3 {found.intercept.oip3_dbm:.4f} dBm, worse side {expected:.4f} dBm, better side {other:.4f} dBm")
    print(f"{case}: {found.f1_dbm:.3f} and {found.f2_dbm:.3f} dBm at f1 and f2, {found.lower_dbm:.3f} dBm at 2f1-f2 "
          f"and {found.upper_dbm:.3f} dBm at 2f2-f1")

    # each power under its own frequency
    assert found.f1_dbm == pytest.approx(tones.dbm(first, LOAD), abs=1e-6)
    assert found.f2_dbm == pytest.approx(tones.dbm(second, LOAD), abs=1e-6)
    assert found.lower_dbm == pytest.approx(tones.dbm(lower, LOAD), abs=1e-6)
    assert found.upper_dbm == pytest.approx(tones.dbm(upper, LOAD), abs=1e-6)

    # the verdict on the worse side
    assert found.intercept.fundamental_dbm == pytest.approx(worse[0], abs=1e-6)
    assert found.intercept.product_dbm == pytest.approx(worse[1], abs=1e-6)
    assert found.intercept.oip3_dbm == pytest.approx(expected, abs=1e-6)
    assert abs(expected - other) > 1


@pytest.mark.parametrize("fundamentals, products", [((0.0, -3.0), (-40.0, -43.0)), ((-3.0, 0.0), (-43.0, -40.0)),
                                                    ((0.0, -3.0), (-43.0, -40.0)), ((-3.0, 0.0), (-40.0, -43.0))])
def test_intercept_from_powers_in_both_orders(fundamentals, products):
    found = tones.intercept(fundamentals, products, input_dbm=-20.0)
    print(f"fundamentals {fundamentals}, products {products}: OIP3 {found.oip3_dbm} dBm, IIP3 {found.iip3_dbm} dBm")
    assert found.fundamental_dbm == -3.0 and found.product_dbm == -40.0
    assert found.oip3_dbm == pytest.approx(-3.0 + 37.0 / 2)
    assert found.iip3_dbm == pytest.approx(-20.0 + 37.0 / 2)


@pytest.mark.parametrize("products", [(-3.0, -50.0), (-50.0, -2.0)])
def test_intercept_refuses_products_at_or_above_the_fundamental(products):
    print(f"products {products} against fundamentals (0, -3) dBm must fail")
    with pytest.raises(tones.ToneError, match="not below the fundamental"):
        tones.intercept((0.0, -3.0), products)


def test_intercept_refuses_nan():
    print("NaN product must fail")
    with pytest.raises(tones.ToneError, match="2f2-f1"):
        tones.intercept((0.0, -3.0), (-40.0, math.nan))


# coherence and bad input

def test_tone_off_its_bin_fails():
    # 0.3 of a bin is 3 MHz in a 100 ns window
    stray = F2 + 0.3 / (WINDOW[1] - WINDOW[0])
    time, voltage = samples({F1: 0.5, stray: 0.5})
    print(f"tone at {stray:.9g} Hz, 0.3 bins off, must fail")
    with pytest.raises(tones.ToneError, match=r"1013000000 Hz falls at bin 101\.3"):
        tones.two_tone(time, voltage, WINDOW, LOAD, F1, stray)


@pytest.mark.parametrize("share, coherent", [(2.0, False), (0.5, True)])
def test_coherence_tolerance(share, coherent):
    stray = F1 + share * tones.COHERENT_BINS / (WINDOW[1] - WINDOW[0])
    time, voltage = samples({F1: 0.5})
    print(f"tone {share} x {tones.COHERENT_BINS:g} bins off its bin: coherent {coherent}")
    if coherent:
        assert tones.tone_power(time, voltage, WINDOW, LOAD, stray) == pytest.approx(tones.dbm(0.5, LOAD), abs=1e-6)
    else:
        with pytest.raises(tones.ToneError, match="bins from bin 100"):
            tones.tone_power(time, voltage, WINDOW, LOAD, stray)


@pytest.mark.parametrize("periods, enough", [(0.99, False), (1.0, True)])
def test_window_of_less_than_one_period_fails(periods, enough):
    window = (0.0, periods / F1)
    time, voltage = samples({F1: 0.5}, window=window, points=64)
    print(f"window of {periods} periods: enough {enough}")
    if enough:
        assert tones.tone_power(time, voltage, window, LOAD, F1) == pytest.approx(tones.dbm(0.5, LOAD), abs=1e-9)
    else:
        with pytest.raises(tones.ToneError, match="less than one"):
            tones.tone_power(time, voltage, window, LOAD, F1)


@pytest.mark.parametrize("where", ["voltage", "time"])
def test_nan_sample_fails(where):
    time, voltage = samples({F1: 0.5})
    (voltage if where == "voltage" else time)[1234] = math.nan
    print(f"NaN in {where} sample 1234 must fail")
    with pytest.raises(tones.ToneError, match=f"{where} sample 1234 is nan"):
        tones.tone_power(time, voltage, WINDOW, LOAD, F1)


def test_infinite_sample_fails():
    time, voltage = samples({F1: 0.5})
    voltage[10] = math.inf
    print("infinite voltage sample must fail")
    with pytest.raises(tones.ToneError, match="voltage sample 10 is inf"):
        tones.tone_power(time, voltage, WINDOW, LOAD, F1)


def test_time_that_does_not_rise_fails():
    time, voltage = samples({F1: 0.5})
    time[501] = time[500]
    print("repeated time at sample 501 must fail")
    with pytest.raises(tones.ToneError, match="does not rise at sample 501"):
        tones.tone_power(time, voltage, WINDOW, LOAD, F1)


@pytest.mark.parametrize("window", [(-10e-9, 90e-9), (10e-9, 110e-9)])
def test_window_outside_the_samples_fails(window):
    time, voltage = samples({F1: 0.5})
    print(f"window {window} beyond samples from 0 to 100 ns must fail")
    with pytest.raises(tones.ToneError, match="reaches outside"):
        tones.tone_power(time, voltage, window, LOAD, F1)


def test_tone_above_nyquist_fails():
    time, voltage = samples({F1: 0.5}, points=128)
    print("bin 100 of 128 points must fail")
    with pytest.raises(tones.ToneError, match="Nyquist"):
        tones.tone_power(time, voltage, WINDOW, LOAD, F1)


def test_empty_bin_fails():
    time, voltage = samples({F1: 0.0})
    print("silent bin must fail")
    with pytest.raises(tones.ToneError, match="holds no signal"):
        tones.tone_power(time, voltage, WINDOW, LOAD, F1)


@pytest.mark.parametrize("load", [0.0, -50.0, math.nan])
def test_bad_load_fails(load):
    time, voltage = samples({F1: 0.5})
    print(f"load {load} must fail")
    with pytest.raises(tones.ToneError, match="load"):
        tones.tone_power(time, voltage, WINDOW, load, F1)


# compression sweep limits

def sweep_with_drop(final_drop, first_step=0.0, gain=12.0):
    """A sweep whose gain moves by first_step at the second point and falls to final_drop at the last."""
    inputs = np.arange(-30.0, -9.9, 1.0)
    drops = final_drop * ((inputs - inputs[0]) / (inputs[-1] - inputs[0])) ** 2
    drops[1] = -first_step
    return [(level, level + gain - drop) for level, drop in zip(inputs, drops)]


@pytest.mark.parametrize("final_drop, compresses", [(0.99, False), (1.01, True)])
def test_sweep_that_never_compresses_fails(final_drop, compresses):
    print(f"sweep falling {final_drop} dB: compresses {compresses}")
    if compresses:
        found = tones.op1db(sweep_with_drop(final_drop))
        assert -11.0 < found.input_dbm < -10.0
        assert found.output_dbm == pytest.approx(found.input_dbm + 11.0)
    else:
        with pytest.raises(tones.ToneError, match="never compresses"):
            tones.op1db(sweep_with_drop(final_drop))


@pytest.mark.parametrize("first_step, linear", [(0.06, False), (-0.06, False), (0.04, True)])
def test_sweep_that_starts_compressed_fails(first_step, linear):
    print(f"gain moving {first_step} dB between the first two points: small-signal {linear}")
    if linear:
        assert tones.op1db(sweep_with_drop(2.0, first_step)).gain_db == pytest.approx(12.0)
    else:
        with pytest.raises(tones.ToneError, match="already compressed"):
            tones.op1db(sweep_with_drop(2.0, first_step))


@pytest.mark.parametrize("sweep, message", [
    ([(-30.0, -18.0), (-29.0, -17.0)], "at least 3"),
    ([(-30.0, -18.0), (-29.0, math.nan), (-28.0, -17.5)], "point 1"),
    ([(-30.0, -18.0), (-28.0, -16.0), (-29.0, -18.0)], "does not rise"),
])
def test_bad_sweep_fails(sweep, message):
    print(f"sweep {sweep} must fail with '{message}'")
    with pytest.raises(tones.ToneError, match=message):
        tones.op1db(sweep)
