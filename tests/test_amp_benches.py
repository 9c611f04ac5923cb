"""Amplifier command benches"""

import importlib.util
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from acaprim import bench
from acaprim import corners as limit_corners
from acaprim.amp import sizing, benchkit
from conftest import ROOT, kit_environment

CASES = ROOT / "tests" / "cases"
BENCHES = ROOT / "benches" / "amp"
FALLBACK = CASES / "amp_bench_netlist.spice"
DIVIDER = CASES / "amp_bench_divider.spice"
# the tt header as signoff writes it, from the kit under PDK_ROOT
HEADER = limit_corners.header(limit_corners.read(ROOT / "signoff" / "receive_path.limits.toml")[0])


def load(name):
    spec = importlib.util.spec_from_file_location(f"amp_bench_{name}", BENCHES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


startup = load("startup")
soa = load("soa")
sp = load("sp")
amp_psrr = load("amp_psrr")
noise_bench = load("noise")


# environment

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """The chosen form's netlist from acaprim.amp.cell, or the lead's first cut kept in tests/cases."""
    path = tmp_path_factory.mktemp("amp_netlist") / "wideband_amp.spice"
    try:
        from acaprim.amp import cell
        writer = cell.write
    except (ImportError, AttributeError):
        writer = None
    if writer is None:
        shutil.copy(FALLBACK, path)
        print(f"netlist: acaprim.amp.cell.write is not there yet, so {FALLBACK.name} is used")
    else:
        writer(path)
        print(f"netlist: written by acaprim.amp.cell.write to {path}")
    return path


@pytest.fixture(scope="module")
def header(tmp_path_factory):
    path = tmp_path_factory.mktemp("amp_header") / "tt.spice"
    path.write_text(HEADER)
    return path


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("amp_ramps")


def run_bench(name, netlist, header, folder, cache, vdd="2.5"):
    """(exit code, output, figures) of one bench under a signoff-like environment."""
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit_environment() | {
        "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
        "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": "27",
        "SIGNOFF_SEED": "1", "SIGNOFF_VDD12": "1.2", "AMP_RAMP_CACHE": str(cache)}
    print(f"running {name} on {netlist.name} in {folder}")
    done = subprocess.run([sys.executable, str(BENCHES / f"{name}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    output = done.stdout + done.stderr
    print(output)
    return done.returncode, output, bench.printed(done.stdout)


# sane ranges at tt: far wider than the specification, they catch a dead or broken measurement
RANGES = {
    "sp": {"s21_1g_db": (5, 25), "bw3db_ghz": (1, 100), "s21_xcheck_db": (0, 0.1), "k_min": (0.05, 100),
           "det_max": (0, 2), "s11_max_8g_db": (-60, 0)},
    "noise": {"nf_5g_db": (0.5, 15)},
    "supply": {"ivcc_ma": (1, 40)},
    "startup": {"op_ratio": (0.9, 1.1), "settle_ns": (0, 2000)},
    "soa": {"ref_ratio": (0.5, 2), "vce_max_v": (0.3, 3), "vce_min_v": (0.1, 2), "lv_max_v": (0.05, 2.5),
            "ic_per_emitter_ma": (0.01, 5), "rppd_ma_per_um": (0.001, 2)},
    "amp_psrr": {"ac_min_db": (0, 80), "tone_db": (0, 80), "ac_min_10ohm_db": (0, 80), "i_q2_ma": (0.5, 10),
                 "s21_1g_db": (5, 25)},
}
COUNTS = {"op_ratio": 6}


def check_figures(name, figures):
    expected = RANGES[name]
    assert set(figures) == set(expected), f"{name} printed {sorted(figures)}"
    for figure, (low, high) in expected.items():
        values = figures[figure]
        assert len(values) == COUNTS.get(figure, 1), f"{figure}: {values}"
        for value in values:
            print(f"{name}.{figure} = {value:.6g}, sane from {low} to {high}")
            assert low <= value <= high


@pytest.fixture(scope="module")
def startup_run(netlist, header, cache, tmp_path_factory):
    return run_bench("startup", netlist, header, tmp_path_factory.mktemp("startup"), cache)


@pytest.mark.parametrize("name", ["sp", "noise", "supply", "amp_psrr"])
def test_bench_at_tt(name, netlist, header, cache, tmp_path):
    code, output, figures = run_bench(name, netlist, header, tmp_path, cache)
    assert code == 0, output
    check_figures(name, figures)


def test_startup_at_tt(startup_run, cache):
    code, output, figures = startup_run
    assert code == 0, output
    check_figures("startup", figures)
    assert len(list(cache.glob("*/manifest.json"))) == 1


def test_soa_reads_startup_cache(startup_run, netlist, header, cache, tmp_path):
    # startup stores the ramps before it judges them, so its own result does not matter here
    assert len(list(cache.glob("*/manifest.json"))) == 1
    code, output, figures = run_bench("soa", netlist, header, tmp_path, cache)
    assert code == 0, output
    assert "ramps read from the cache" in output
    check_figures("soa", figures)
    for device in ("XCORE.XMS", "XCORE.XQ1", "XCORE.XQ2"):
        assert re.search(rf"^\s+{re.escape(device)}\d*\s", output, re.M), f"{device} is not listed"


def test_soa_runs_the_ramps_without_a_cache(header, tmp_path):
    # the stand-in keeps this short: one device of each kind
    cache = tmp_path / "cache"
    code, output, figures = run_bench("soa", DIVIDER, header, tmp_path / "first", cache)
    assert code == 0, output
    assert "so the ramps are run here" in output
    assert set(figures) == set(RANGES["soa"])
    code, again, second = run_bench("soa", DIVIDER, header, tmp_path / "second", cache)
    assert code == 0, again
    assert "ramps read from the cache" in again
    assert set(second) == set(figures)
    for name, values in figures.items():
        assert second[name] == pytest.approx(values, rel=1e-5)


def test_two_benches_at_once_run_the_ramps_once(header, tmp_path):
    # signoff starts startup and soa of a corner together; the second waits on the cache's lock and reads
    cache = tmp_path / "cache"
    environment = kit_environment() | {
        "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(DIVIDER), "SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt",
        "SIGNOFF_VDD": "2.5", "SIGNOFF_TEMP": "27", "SIGNOFF_SEED": "1", "AMP_RAMP_CACHE": str(cache)}
    runs = []
    for index in range(2):
        folder = tmp_path / f"run{index}"
        folder.mkdir()
        runs.append(subprocess.Popen([sys.executable, str(BENCHES / "soa.py")], cwd=ROOT, env=environment | {
            "SIGNOFF_DIR": str(folder)}, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    outputs = [run.communicate()[0] for run in runs]
    for run, output in zip(runs, outputs):
        print(output[-600:])
        assert run.returncode == 0, output
    ran = [output for output in outputs if "so the ramps are run here" in output]
    read = [output for output in outputs if "ramps read from the cache" in output]
    print(f"{len(ran)} run ran the ramps, {len(read)} read them")
    assert len(ran) == 1 and len(read) == 1


def test_cache_follows_netlist_and_header(tmp_path):
    header, netlist, other = tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "o.spice"
    header.write_text(HEADER)
    netlist.write_text(FALLBACK.read_text())
    other.write_text(FALLBACK.read_text() + ".param unused=1\n")
    named = tmp_path / "named.spice"
    named.write_text("* The cells of bench soa\n" + FALLBACK.read_text())
    first = benchkit.Setup(tmp_path, header, netlist, "tt", 2.5, "27")
    print(f"cache folders: {benchkit.cache_folder(first).name}")
    assert benchkit.cache_folder(first) == benchkit.cache_folder(benchkit.Setup(tmp_path, header, netlist, "x", 2.5, "27"))
    assert benchkit.cache_folder(first) != benchkit.cache_folder(benchkit.Setup(tmp_path, header, other, "tt", 2.5, "27"))
    print("a comment naming the bench, as signoff writes it, leads to the same folder")
    assert benchkit.cache_folder(first) == benchkit.cache_folder(benchkit.Setup(tmp_path, header, named, "tt", 2.5, "27"))
    hot = tmp_path / "hot.spice"
    hot.write_text(HEADER.replace(".temp 27", ".temp 85"))
    assert benchkit.cache_folder(first) != benchkit.cache_folder(benchkit.Setup(tmp_path, hot, netlist, "tt", 2.5, "27"))


def test_cache_follows_the_ramp_deck(tmp_path, monkeypatch):
    header, netlist = tmp_path / "h.spice", tmp_path / "n.spice"
    header.write_text(HEADER)
    netlist.write_text(FALLBACK.read_text())
    setup = benchkit.Setup(tmp_path, header, netlist, "tt", 2.5, "27")
    first = benchkit.cache_folder(setup)
    moved = benchkit.Setup(tmp_path / "elsewhere", tmp_path / "h.spice", netlist, "tt", 2.5, "27")
    assert benchkit.cache_folder(moved) == first
    monkeypatch.setattr(benchkit, "GMIN_OPTION", ".options gmin=1e-11")
    print("a change to the ramps' deck leads to another cache folder")
    assert benchkit.cache_folder(setup) != first


def test_solver_choice(tmp_path):
    setup = benchkit.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt", 2.5, "27")
    default = benchkit.deck(setup, "t", [], ["op"])
    sparse = benchkit.deck(setup, "t", [], ["op"], klu=False)
    print("KLU unless asked not to; gmin either way")
    assert benchkit.KLU_OPTION in default.splitlines() and benchkit.KLU_OPTION not in sparse.splitlines()
    assert benchkit.GMIN_OPTION in default.splitlines() and benchkit.GMIN_OPTION in sparse.splitlines()


@pytest.mark.parametrize("failing, calls", [((True,), [True, False]), ((True, False), [True, False]), ((), [True])])
def test_supply_falls_back_to_the_sparse_solver(monkeypatch, capsys, failing, calls):
    """KLU's failure runs the operating point again under the sparse solver; a failure under both fails the bench."""
    supply = load("supply")
    seen = []

    def simulate(setup, stem, text):
        klu = benchkit.KLU_OPTION in text.splitlines()
        seen.append(klu)
        if klu in failing:
            raise bench.BenchError(f"ngspice exited with 1 on {stem}.sp")
        return "op0 = -5e-05\nop1 = -0.011\nop2 = 1.9"

    setup = benchkit.Setup(pathlib.Path("."), None, None, "tt", 2.5, "27")
    monkeypatch.setattr(supply.benchkit, "dut", lambda: benchkit.Dut(setup, "", [], 5e-5, "@ref"))
    monkeypatch.setattr(supply.benchkit, "simulate", simulate)
    if failing == (True, False):
        with pytest.raises(bench.BenchError):
            supply.main()
    else:
        supply.main()
        assert "ivcc_ma = 11" in capsys.readouterr().out
    print(f"KLU fails: {True in failing}, sparse fails: {False in failing}; solvers tried {seen}")
    assert seen == calls


@pytest.mark.parametrize("klu_fails, sparse_fails", [(False, False), (True, False), (True, True)])
def test_deck_falls_back_to_the_sparse_solver(monkeypatch, tmp_path, capsys, klu_fails, sparse_fails):
    setup = benchkit.Setup(tmp_path, tmp_path / "h.spice", tmp_path / "n.spice", "tt", 2.5, "27")
    runs = []

    def simulate(setup, stem, text):
        klu = benchkit.KLU_OPTION in text.splitlines()
        runs.append((stem, klu))
        if (klu and klu_fails) or (not klu and sparse_fails):
            raise bench.BenchError(f"ngspice exited with 1 on {stem}.sp")
        return "op0 = 1"

    monkeypatch.setattr(benchkit, "simulate", simulate)
    print(f"KLU fails: {klu_fails}, sparse fails: {sparse_fails}")
    if sparse_fails:
        with pytest.raises(bench.BenchError):
            benchkit.run_deck(setup, "sp", "t", [], ["op"])
    else:
        assert benchkit.run_deck(setup, "sp", "t", [], ["op"]) == "op0 = 1"
    print(f"runs: {runs}")
    assert runs == ([("sp", True)] + ([("sp_sparse", False)] if klu_fails else []))


def test_incomplete_cache_is_not_read(tmp_path):
    vectors = ["v(a)", "i(vvcc)"]
    ramps = {name: {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 1.0]), "i(vvcc)": np.array([0.0, -1.0])}
             for name, *_ in benchkit.RAMPS}
    benchkit.store_ramps(tmp_path, ramps, {"v(a)": 1.0, "i(vvcc)": -1.0})
    assert benchkit.load_ramps(tmp_path, vectors) is not None
    assert benchkit.load_ramps(tmp_path, vectors + ["v(b)"]) is None
    (tmp_path / f"{benchkit.RAMPS[1][0]}.npz").write_bytes(b"garbled")
    print("a cache that lacks a vector or holds a garbled ramp is run again")
    assert benchkit.load_ramps(tmp_path, vectors) is None
    assert benchkit.load_ramps(tmp_path / "absent", vectors) is None


# broken inputs

def undefined_width(text):
    return text.replace("rppd w=", "rppd w={wgarbled} l0=", 1)


def no_amplifier(text):
    return text.replace(".subckt wideband_amp", ".subckt wideband_amplifier", 1)


GARBLES = {"undefined parameter": undefined_width, "no wideband_amp": no_amplifier}


@pytest.mark.parametrize("garble", GARBLES)
@pytest.mark.parametrize("name", ["sp", "noise", "supply", "startup", "soa", "amp_psrr"])
def test_garbled_netlist_fails(name, garble, netlist, header, tmp_path):
    broken = tmp_path / "garbled.spice"
    broken.write_text(GARBLES[garble](netlist.read_text()))
    assert broken.read_text() != netlist.read_text()
    code, output, figures = run_bench(name, broken, header, tmp_path / "run", tmp_path / "cache")
    assert code != 0
    assert not figures


def test_open_feedback_leaves_out_the_bandwidth(netlist, header, tmp_path):
    # the copy is written with RF cut from OUT; its gain never falls 3 dB within the sweep
    sys.path.insert(0, str(ROOT / "study" / "supply_forms"))
    import faults
    opened = tmp_path / "opened.spice"
    opened.write_text(faults.opened(netlist.read_text()))
    code, output, figures = run_bench("sp", opened, header, tmp_path / "run", tmp_path / "cache")
    assert code == 0, output
    assert "bw3db_ghz" not in figures and "no bandwidth" in output
    print(f"RF open: S21 {figures['s21_1g_db'][0]:.2f} dB at 1 GHz, no bandwidth printed")
    assert figures["s21_1g_db"][0] < 12


def test_vdd_that_disagrees_with_the_header_fails(netlist, header, tmp_path):
    code, output, figures = run_bench("supply", netlist, header, tmp_path, tmp_path / "cache", vdd="2.375")
    assert code != 0 and "SIGNOFF_VDD" in output
    assert not figures


def dead_reference(text):
    """Tie to VCC the gates of the reference's PMOS mirror, which stops every mirror of the reference."""
    cells = bench.subcircuits(text)
    ports, body = cells["wideband_regulator"]
    diode = [line for line in body if line.split()[0].upper() == "XMR1"]
    assert len(diode) == 1
    gate, supply = diode[0].split()[2], ports[0]
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "wideband_regulator"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and len(words) > 5 and words[5] == "sg13_hv_pmos" and words[2] == gate:
            line = " ".join([*words[:2], supply, *words[3:]])
        lines.append(line)
    heading = ["* DELIBERATE TEST BUG: the gates of the reference's PMOS mirror are tied to VCC, so the reference",
               "* carries no current. This netlist must fail the reference check (design review R8)."]
    return "\n".join(heading + lines) + "\n"


def test_dead_reference_fails(netlist, header, tmp_path):
    broken = tmp_path / "dead_reference.spice"
    broken.write_text(dead_reference(netlist.read_text()))
    for name in ("supply", "soa"):
        code, output, figures = run_bench(name, broken, header, tmp_path / name, tmp_path / "cache")
        assert code != 0
        assert "reference is dead" in output
        assert all(value < benchkit.REFERENCE_FLOOR for value in figures.get("ref_ratio", []))
        assert set(figures) <= {"ref_ratio"}
    assert figures["ref_ratio"][0] < benchkit.REFERENCE_FLOOR


# hand check of the rejection on a resistive stand-in

def divider_rejection_db(frequency):
    """20 log |Vboard / Vload| of amp_bench_divider.spice, bond wires and the PMOS left out."""
    block = 1 / (2j * math.pi * frequency * benchkit.BLOCK_FARADS)
    feed, top, bottom, couple = 1.0, 1e3, 1e3, 10e3
    # IN sees RIN against the source through its block
    inside = 1 / (1 / 50 + 1 / (50 + block))
    load = 1 / (50 + block)
    # nodes VREG and OUT with 1 V on VCC
    matrix = np.array([[1 / feed + 1 / top, -1 / top],
                       [-1 / top, 1 / top + 1 / bottom + 1 / (couple + inside) + load]])
    vreg, out = np.linalg.solve(matrix, np.array([1 / feed, 0]))
    return -20 * math.log10(abs(out * 50 * load))


def test_rejection_against_hand_calculation(header, tmp_path):
    code, output, figures = run_bench("amp_psrr", DIVIDER, header, tmp_path, tmp_path / "cache")
    assert code == 0, output
    expected = {"ac_min_db": divider_rejection_db(amp_psrr.HIGH), "tone_db": divider_rejection_db(amp_psrr.TONE_HZ)}
    for name, value in expected.items():
        found = bench.one(figures, name)
        print(f"divider: {name} {found:.4f} dB, {value:.4f} dB by hand")
        assert found == pytest.approx(value, abs=0.05)


# settling time

def ramp_waveforms(bumps=()):
    time = np.linspace(0, 200e-9, 2001)
    vcc = np.minimum(time / 10e-9, 1.0) * 2.5
    current = np.full_like(time, 10e-3)
    current[time < 9.5e-9] = 0.0
    for start, stop, share in bumps:
        current[(time >= start) & (time < stop)] = 10e-3 * (1 + share)
    return time, vcc, current


def test_settle_time_just_past_band():
    time, vcc, current = ramp_waveforms([(50e-9, 60e-9, 0.0201)])
    inside = ramp_waveforms([(50e-9, 60e-9, 0.0199)])
    settled = startup.settle_time(time, vcc, current, 10e-3, 2.5)
    quiet = startup.settle_time(*inside[:3], 10e-3, 2.5)
    print(f"settling: {1e9 * settled:.3f} ns with a 2.01 % step, {1e9 * quiet:.3f} ns with 1.99 %")
    assert settled == pytest.approx(60e-9 - 9.5e-9, abs=0.2e-9)
    assert quiet == pytest.approx(0.0, abs=0.2e-9)


def test_settle_time_takes_the_last_excursion_in_either_order():
    early_large = ramp_waveforms([(20e-9, 30e-9, 0.5), (80e-9, 90e-9, -0.05)])
    early_small = ramp_waveforms([(20e-9, 30e-9, -0.05), (80e-9, 90e-9, 0.5)])
    for waveforms in (early_large, early_small):
        value = startup.settle_time(*waveforms, 10e-3, 2.5)
        print(f"settling with two excursions: {1e9 * value:.3f} ns")
        assert value == pytest.approx(90e-9 - 9.5e-9, abs=0.2e-9)


@pytest.mark.parametrize("case", ["never settles", "VCC short of 95 %", "NaN", "lengths", "zero target"])
def test_settle_time_refuses(case):
    time, vcc, current = ramp_waveforms()
    target = 10e-3
    if case == "never settles":
        current[-1] *= 1.05
    elif case == "VCC short of 95 %":
        vcc = np.minimum(vcc, 0.949 * 2.5)
    elif case == "NaN":
        current[100] = math.nan
    elif case == "lengths":
        current = current[:-1]
    else:
        target = 0.0
    with pytest.raises(bench.BenchError) as error:
        startup.settle_time(time, vcc, current, target, 2.5)
    print(f"{case}: {error.value}")


def test_op_ratio():
    assert startup.op_ratio(1.0201, 1.0) == pytest.approx(1.0201)
    assert startup.op_ratio(-10.3e-3, -10e-3) == pytest.approx(1.03)
    for end, op in ((1.0, 0.0), (math.nan, 1.0), (1.0, math.inf)):
        with pytest.raises(bench.BenchError):
            startup.op_ratio(end, op)


# soa pieces

def test_largest_difference_in_either_order():
    first = {"d": 2.0, "g": 0.7, "s": 0.0, "b": 0.0}
    second = dict(reversed(list(first.items())))
    for terminals in (first, second):
        value, pair, index = soa.largest_difference(terminals, "m")
        assert value == pytest.approx(2.0)
        assert set(pair) in ({"d", "s"}, {"d", "b"})
    value, _, _ = soa.largest_difference({"d": 1.3201, "g": 0.0, "s": 0.0, "b": 0.0}, "m")
    print(f"just past 1.32 V: {value}")
    assert value > 1.32


def test_largest_difference_over_a_waveform():
    drain = np.array([0.1, 0.2, 1.5, 0.3])
    gate = np.array([0.0, 0.0, 0.0, 1.0])
    value, pair, index = soa.largest_difference({"d": drain, "g": gate, "s": 0.0, "b": 0.0}, "m")
    assert (value, index) == (pytest.approx(1.5), 2) and pair[0] == "d"
    value, pair, index = soa.largest_difference({"d": gate, "g": drain, "s": 0.0, "b": 0.0}, "m")
    assert (value, index) == (pytest.approx(1.5), 2) and pair[0] == "d" and pair[1] == "g"


@pytest.mark.parametrize("terminals", [{"d": 1.0}, {"d": math.nan, "s": 0.0}, {"d": np.ones(3), "s": np.ones(4)},
                                       {"d": np.array([]), "s": 0.0}])
def test_largest_difference_refuses(terminals):
    with pytest.raises(bench.BenchError):
        soa.largest_difference(terminals, "m")


def test_per_emitter_and_density():
    assert soa.per_emitter_ma(12.04e-3, 4) == pytest.approx(3.01)
    assert soa.per_emitter_ma(2.99e-3, 1) == pytest.approx(2.99)
    assert soa.density_ma_per_um(1.2012e-3, 1.0) == pytest.approx(1.2012)
    assert soa.density_ma_per_um(-2.4e-3, 2.0) == pytest.approx(1.2)
    for amps, count in ((math.nan, 4), (1e-3, 0), (1e-3, 1.5)):
        with pytest.raises(bench.BenchError):
            soa.per_emitter_ma(amps, count)
    for amps, width in ((math.nan, 1.0), (1e-3, 0.0), (1e-3, math.nan)):
        with pytest.raises(bench.BenchError):
            soa.density_ma_per_um(amps, width)


def test_soa_maxima_in_either_order():
    for values in ({"a": 1.41, "b": 1.39}, {"b": 1.39, "a": 1.41}):
        assert soa.greatest(values, "Vce") == ("a", 1.41)
        assert soa.least(values, "Vce") == ("b", 1.39)
    for values in ({}, {"a": math.nan}):
        with pytest.raises(bench.BenchError):
            soa.greatest(values, "Vce")
        with pytest.raises(bench.BenchError):
            soa.least(values, "Vce")


# the netlist walk and the reference

def test_devices_of_the_fixture(netlist):
    found = benchkit.devices(netlist.read_text())
    kinds = {}
    for device in found:
        kinds[device.kind] = kinds.get(device.kind, 0) + 1
    print(f"devices under wideband_amp: {kinds}")
    paths = {device.path: device for device in found}
    assert paths["xdut.xcore.xq1"].nets[:3] == ["xdut.xcore.c1", "in", "xdut.xcore.e1"]
    expected = 4 if "tests/cases" in str(netlist) else sizing.Targets().q1_nx
    assert paths["xdut.xcore.xq1"].emitters == expected
    assert benchkit.reference_current(found) == "@n.xdut.xreg.xmr1.nsg13_hv_pmos[ids]"
    assert all(device.width_um > 0 for device in found if device.kind == "rppd")


def test_devices_of_a_flat_extraction():
    # the reference's fingers are found by their nets, and X0 (drain on D) and X3 (another diode) are not among them
    found = benchkit.devices((CASES / "amp_bench_flat.spice").read_text())
    fingers = [device.path for device in benchkit.reference_devices(found)]
    print(f"reference fingers: {fingers}")
    assert fingers == ["xdut.x1", "xdut.x2", "xdut.x5", "xdut.x6"]
    assert benchkit.reference_current(found).count(" + ") == 3
    values = {device.current.lower(): amps for device, amps in zip(benchkit.reference_devices(found), (1e-5, 2e-5, 3e-5, 4e-5))}
    assert benchkit.reference_total(values, found) == pytest.approx(10e-5)
    assert benchkit.device_named(found, "xdut.xcore.xq2", "hbt").emitters == 4
    with pytest.raises(bench.BenchError):
        benchkit.device_named(found, "xdut.xcore.xq1", "hbt")
    with pytest.raises(bench.BenchError):
        benchkit.reference_devices([device for device in found if device.path not in fingers])


def test_reference_of_an_unnamed_extraction():
    # a layout that fails LVS keeps only its ports' names: P is the diode on VCC that drives the most PMOS gates
    text = (CASES / "amp_bench_unnamed.spice").read_text()
    fingers = [device.path for device in benchkit.reference_devices(benchkit.devices(text))]
    print(f"reference fingers: {fingers}")
    assert fingers == ["xdut.x0", "xdut.x1"]
    # the other diode's gate net given as many PMOS gates as the reference's (five), and one more; in either order
    extra = [f"X{8 + index} net_{index} net_108_88 VCC VCC sg13_hv_pmos w=8u l=4u" for index in range(4)]
    for count, chosen in ((3, None), (4, ["xdut.x5"])):
        for lines in (extra[:count], extra[:count][::-1]):
            found = benchkit.devices(text.replace(".ends", "\n".join(lines) + "\n.ends"))
            print(f"the other diode's net with {count + 2} gates against the reference's 5")
            if chosen is None:
                with pytest.raises(bench.BenchError):
                    benchkit.reference_devices(found)
            else:
                assert [device.path for device in benchkit.reference_devices(found)] == chosen
    # no diode on VCC at all
    with pytest.raises(bench.BenchError):
        benchkit.reference_devices([device for device in benchkit.devices(text) if device.path not in ("xdut.x0", "xdut.x1", "xdut.x5")])


@pytest.mark.parametrize("text", [
    ".subckt wideband_amp IN OUT VCC VSS\n.ends\n",
    ".subckt wideband_amp IN OUT VCC VSS VSSR\nX1 a b c nosuchcell\n.ends\n",
    ".subckt wideband_amp IN OUT VCC VSS VSSR\nXQ1 a b c npn13G2 Nx=1\n.ends\n",
    ".subckt other A\n.ends\n"])
def test_devices_refuse_garbled_netlists(text):
    with pytest.raises(bench.BenchError):
        benchkit.devices(text)


def test_reference_check():
    assert benchkit.check_reference(-0.51e-4, 1e-4) == pytest.approx(0.51)
    for amps in (0.49e-4, 0.0, math.nan):
        with pytest.raises(bench.BenchError):
            benchkit.check_reference(amps, 1e-4)
    assert benchkit.reference_amps("* reference_amps 5e-05\n") == pytest.approx(5e-5)
    with pytest.raises(bench.BenchError):
        benchkit.reference_amps("* reference_amps 5e-05\n* reference_amps 6e-05\n")
    with pytest.raises(bench.BenchError):
        benchkit.reference_amps("* reference_amps 0\n")


def test_reference_amps_missing(monkeypatch):
    from acaprim.amp import regulator
    monkeypatch.delattr(regulator, "REFERENCE_AMPS", raising=False)
    with pytest.raises(bench.BenchError):
        benchkit.reference_amps(".subckt wideband_amp IN OUT VCC VSS VSSR\n.ends\n")


def test_header_vdd():
    assert benchkit.header_vdd(HEADER) == pytest.approx(2.5)
    assert benchkit.header_vdd(".param vdd = 2375m\n") == pytest.approx(2.375)
    for text in ("* no vdd\n", ".param vdd=2.5\n.param vdd=2.6\n", ".param vdd=abc\n"):
        with pytest.raises(bench.BenchError):
            benchkit.header_vdd(text)


def test_read_raw_refuses_garbled(tmp_path):
    path = tmp_path / "bad.raw"
    head = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n" \
           "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n"
    path.write_bytes(head.encode() + np.arange(6, dtype="<f8").tobytes())
    raw = benchkit.read_raw(path)
    assert list(raw["v(a)"]) == [1.0, 3.0, 5.0]
    path.write_bytes(head.encode() + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(bench.BenchError):
        benchkit.read_raw(path)
    with pytest.raises(bench.BenchError):
        benchkit.read_raw(tmp_path / "absent.raw")


# frequency-domain pieces

def test_crosscheck_in_either_order():
    frequency = np.array([1e7, 1e9, 4e10])
    s21 = np.array([5.0, 5.0, 5.0], dtype=complex)
    vout = np.array([2.5, 2.5 * 10 ** (0.2 / 20), 2.5 * 10 ** (-0.1 / 20)])
    worst, where = sp.crosscheck_db(frequency, s21, vout)
    assert (worst, where) == (pytest.approx(0.2), 1e9)
    worst, where = sp.crosscheck_db(frequency, s21, vout[[0, 2, 1]])
    assert (worst, where) == (pytest.approx(0.2), 4e10)
    # Vout alone, without the factor 2, is off by 6.02 dB
    assert sp.crosscheck_db(frequency, s21, 2.5 * np.ones(3) / 2)[0] == pytest.approx(20 * math.log10(2))
    with pytest.raises(bench.BenchError):
        sp.crosscheck_db(frequency, s21, vout[:2])
    with pytest.raises(bench.BenchError):
        sp.crosscheck_db(frequency, s21, np.array([2.5, math.nan, 2.5]))


def test_least_rejection_in_either_order():
    frequency = np.array([1e3, 1e6, 1e9])
    ripple = np.ones(3)
    output = np.array([0.01, 0.1, 0.001])
    assert amp_psrr.least_rejection(frequency, ripple, output) == (pytest.approx(20.0), 1e6)
    assert amp_psrr.least_rejection(frequency, ripple, output[::-1]) == (pytest.approx(20.0), 1e6)
    assert amp_psrr.least_rejection(frequency, ripple, np.array([0.01, 0.1, 0.1001]))[1] == 1e9
    for bad in (np.array([0.01, math.nan, 0.1]), np.array([0.01, 0.1])):
        with pytest.raises(bench.BenchError):
            amp_psrr.least_rejection(frequency, ripple, bad)


def test_tone_rejection_sense():
    time = np.linspace(0, 120e-9, 12001)
    ripple = 2.5 + 0.02 * np.sin(2 * np.pi * amp_psrr.TONE_HZ * time)
    output = 0.7 + 0.002 * np.sin(2 * np.pi * amp_psrr.TONE_HZ * time + 1.0)
    value, amplitudes = amp_psrr.tone_rejection_db(time, ripple, output)
    print(f"tone: {value:.4f} dB from {amplitudes}")
    assert value == pytest.approx(20.0, abs=0.01)
    with pytest.raises(bench.BenchError):
        amp_psrr.tone_rejection_db(time, ripple, output, frequency=0.975e9)


def test_pullup_share():
    k_t0_r = 4 * 1.380649e-23 * 290 * 50
    # input noise equal to the source's gives F = 2; without the pull-up's half of the output power F = 1.5
    gain = 4.0
    total = math.sqrt(k_t0_r)
    share = noise_bench.pullup_share_db(total, gain * total, [gain * total / math.sqrt(2)])
    print(f"pull-up share: {share:.4f} dB")
    assert share == pytest.approx(10 * math.log10(2 / 1.5), abs=1e-9)
    for pullup in ([gain * total * 1.01], [math.nan], []):
        with pytest.raises(bench.BenchError):
            noise_bench.pullup_share_db(total, gain * total, pullup)


def test_transient_op_is_a_failed_run():
    """ngspice's fallback after every stepping method failed, as the packaged bench at bcs_cold printed it."""
    log = "Note: Starting source stepping\nWarning: source stepping failed\nNote: Transient op started\n" \
          "Note: Transient op finished successfully\n"
    assert bench.ERRORS.search(log)
    assert not bench.ERRORS.search("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
