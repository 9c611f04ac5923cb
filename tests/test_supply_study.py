"""Supply-form study"""

import importlib.util
import math
import sys

import numpy as np
import pytest

from acaprim.amp import cell
from acaprim.bench import BenchError
from conftest import ROOT

HERE = ROOT / "study" / "supply_forms"
sys.path.insert(0, str(HERE))


def load(name):
    spec = importlib.util.spec_from_file_location(f"supply_study_{name}", HERE / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load("run")
loop = load("loop")
faults = load("faults")

GAIN = study.Row("s21_1g", "sp.s21_1g_db", minimum=12, unit="dB")
CURRENT = study.Row("supply_current", "supply.ivcc_ma", maximum=20, unit="mA")
WINDOW = study.Row("startup_state", "startup.op_ratio", minimum=0.98, maximum=1.02)
ROWS = [GAIN, CURRENT, WINDOW]


def result(form, corner, name, figures, status=0, error=""):
    return study.Result(form, corner, name, f"python3 benches/amp/{name}.py", 1.0, status, figures, error)


def results_of(gains, currents=None, ratios=None):
    """Results of sp, supply and startup at tt for each form, from {form: value}."""
    found = []
    for form, gain in gains.items():
        found.append(result(form, "tt", "sp", {"s21_1g_db": [gain]}))
        found.append(result(form, "tt", "supply", {"ivcc_ma": [(currents or {}).get(form, 10.0)]}))
        found.append(result(form, "tt", "startup", {"op_ratio": (ratios or {}).get(form, [1.0, 0.999])}))
    return found


# specification and header

def test_rows_follow_the_limits_file():
    rows = study.rows_of(study.load_limits())
    names = [row.name for row in rows]
    print(f"rows: {names}")
    assert names[0] == "s21_1g" and "s11_8g" in names and "psrr_ac" not in names
    assert "op1db" not in names and "comparator_delay" not in names
    assert names.index("s11_8g") > names.index("startup")
    assert {"pm_deg", "ac_min_db", "i_q2_ma"} <= set(names)
    assert names.index("i_q2_ma") == names.index("ac_min_10ohm_db") + 1


def test_header_of_a_worst_case_corner():
    corners = {corner.name: corner for corner in study.corners_of(study.load_limits())}
    text = study.header_text(corners["wcs_cold"], "/kit")
    print(text)
    assert text.startswith("* wcs_cold\n")
    for section in ("cornerMOSlv.lib mos_ss", "cornerMOShv.lib mos_ss", "cornerRES.lib res_wcs", "cornerCAP.lib cap_wcs",
                    "cornerHBT.lib hbt_wcs", "cornerDIO.lib dio_ss"):
        assert section in text
    assert text.endswith(".option seed=1\n.temp -20\n.param vdd=2.375\n.param vdd12=1.14\n")
    assert "res_typ" in study.header_text(corners["tt"], "/kit")


# margins

def test_margin_just_past_each_limit():
    assert GAIN.missed(11.99) == "min 12" and GAIN.missed(12.0) == ""
    assert CURRENT.missed(20.01) == "max 20" and CURRENT.missed(19.99) == ""
    assert WINDOW.missed(1.021) == "max 1.02" and WINDOW.missed(0.979) == "min 0.98"
    assert GAIN.fraction(13.2) == pytest.approx(0.1)
    assert CURRENT.fraction(22) == pytest.approx(-0.1)
    with pytest.raises(study.StudyError):
        study.Row("pm_deg", "loop.pm_deg").margin(60)


def test_worst_value_in_both_orders():
    for values in ([0.99, 1.015], [1.015, 0.99]):
        assert study.worst(WINDOW, values) == 1.015
    for values in ([14.0, 12.5], [12.5, 14.0]):
        assert study.worst(GAIN, values) == 12.5
    with pytest.raises(study.StudyError):
        study.worst(GAIN, [])


# table

def test_table_marks_a_missed_limit():
    found = results_of({"regulated": 14.2, "filtered": 11.3})
    lines = study.build_table(found, ["regulated", "filtered"], ["tt"], ROWS)
    print("\n".join(lines))
    assert lines[0].startswith("| form | corner | s21_1g | supply_current | startup_state |")
    assert "min 12 dB" in lines[2]
    assert lines[3].startswith("| regulated | tt | 14.2 | 10 | 0.999 |")
    assert lines[4].startswith("| filtered | tt | 11.3 (fails min 12) |")


def test_failed_bench_is_never_a_number():
    output = "s21_1g_db = 14.2\nTraceback (most recent call last):\nBenchError: ngspice exited with 1\n"
    judged = study.judge("regulated", "tt", "sp", "python3 benches/amp/sp.py", 2.0, 1, "s21_1g_db = 14.2\n", output)
    print(judged)
    assert judged.failed and judged.figures == {} and judged.error == "BenchError: ngspice exited with 1"
    found = [judged, *results_of({"filtered": 13.0})]
    lines = study.build_table(found, ["regulated", "filtered"], ["tt"], [GAIN])
    assert lines[3] == "| regulated | tt | failed |"
    standings = study.rank(found, ["regulated", "filtered"], ["tt"], [GAIN])
    assert not standings[0].meets and standings[1].meets
    assert study.best_form(standings) == "filtered"


def test_csv_keeps_a_failure_as_text(tmp_path):
    judged = study.judge("regulated", "tt", "soa", "python3 benches/amp/soa.py", 2.0, 1, "", "soa: the reference is dead")
    path = tmp_path / "results.csv"
    study.write_csv(path, [judged, *results_of({"filtered": 13.0})])
    lines = path.read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("# written by study/supply_forms/run.py")
    assert lines[2] == "regulated,tt,soa,,failed: soa: the reference is dead,python3 benches/amp/soa.py,2.0"
    assert "filtered,tt,sp,s21_1g_db,13,python3 benches/amp/sp.py,1.0" in lines


def test_missing_or_garbled_results_line_fails():
    garbled = study.judge("regulated", "tt", "sp", "c", 1.0, 0, "s21_1g_db = nan dB\n", "")
    assert garbled.failed and "garbled" in garbled.error
    silent = study.judge("regulated", "tt", "sp", "c", 1.0, 0, "sp: 1.0 s of wall time\n", "")
    assert silent.failed and silent.error == "printed no figure"
    found = [result("regulated", "tt", "sp", {"bw3db_ghz": [30.0]}), *results_of({"filtered": 13.0})[:1]]
    values, error = study.figure_values(found, "regulated", "tt", GAIN)
    print(error)
    assert values == [] and "printed no s21_1g_db" in error
    standings = study.rank(found, ["regulated", "filtered"], ["tt"], [GAIN])
    assert not standings[0].meets
    not_run = study.rank([], ["regulated"], ["tt"], [GAIN])
    assert not not_run[0].meets and study.best_form(not_run) is None


def test_ranking_with_unequal_margins_in_both_orders():
    for first, second in ((13.0, 14.0), (14.0, 13.0)):
        found = results_of({"regulated": first, "filtered": second})
        standings = study.rank(found, ["regulated", "filtered"], ["tt"], [GAIN, CURRENT])
        for standing in standings:
            print(f"{standing.form}: {standing.least:.4f} at {standing.where}")
        assert [standing.meets for standing in standings] == [True, True]
        assert standings[0].least == pytest.approx(min(first / 12 - 1, 0.5))
        assert study.best_form(standings) == ("filtered" if second > first else "regulated")

    # the smaller margin comes from another row at one form
    found = results_of({"regulated": 14.0, "filtered": 14.0}, currents={"regulated": 19.0, "filtered": 5.0})
    standings = study.rank(found, ["regulated", "filtered"], ["tt"], [GAIN, CURRENT])
    assert standings[0].where.startswith("supply_current") and study.best_form(standings) == "filtered"


def test_phase_margin_is_left_out_of_a_form_without_a_loop():
    row = study.Row("pm_deg", "loop.pm_deg")
    found = [result("regulated", "tt", "loop", {"pm_deg": [62.0]})]
    lines = study.build_table(found, ["regulated", "filtered"], ["tt"], [row])
    assert lines[3] == "| regulated | tt | 62 |" and lines[4] == "| filtered | tt | n/a |"


# loop gain

def sweep():
    return np.logspace(3, 11, 321)


def test_phase_margin_of_one_pole():
    frequency = sweep()
    dc, pole = 1000.0, 1e5
    gain = dc / (1 + 1j * frequency / pole)
    pm, ugf, gm, gm_at = loop.margins(frequency, gain)
    expected_ugf = pole * math.sqrt(dc**2 - 1)
    print(f"one pole: PM {pm:.3f} deg at {ugf:.4g} Hz, GM {gm:.2f} dB")
    assert ugf == pytest.approx(expected_ugf, rel=0.01)
    assert pm == pytest.approx(180 - math.degrees(math.atan(expected_ugf / pole)), abs=0.2)
    assert gm_at is None and gm == pytest.approx(-20 * math.log10(abs(gain[-1])))


def test_phase_margin_of_two_poles():
    frequency = sweep()
    dc, first, second = 1000.0, 1e5, 1e8
    gain = dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    pm, ugf, _, _ = loop.margins(frequency, gain)
    # the crossing solved on a fine grid
    fine = np.logspace(7, 9, 200001)
    level = np.abs(dc / ((1 + 1j * fine / first) * (1 + 1j * fine / second)))
    cross = fine[np.argmin(np.abs(level - 1))]
    expected = 180 - math.degrees(math.atan(cross / first) + math.atan(cross / second))
    print(f"two poles: PM {pm:.3f} deg (expected {expected:.3f}) at {ugf:.4g} Hz")
    assert 40 < expected < 60
    assert pm == pytest.approx(expected, abs=0.5)
    assert ugf == pytest.approx(cross, rel=0.02)


def test_gain_margin_of_three_poles():
    frequency = sweep()
    dc, pole = 4.0, 1e7
    gain = dc / (1 + 1j * frequency / pole) ** 3
    pm, _, gm, gm_at = loop.margins(frequency, gain)
    # the phase reaches -180 degrees where each pole gives 60, and |T| is then dc / 8
    print(f"three poles: PM {pm:.2f} deg, GM {gm:.3f} dB at {gm_at:.4g} Hz")
    assert gm_at == pytest.approx(pole * math.sqrt(3), rel=0.01)
    assert gm == pytest.approx(20 * math.log10(8 / dc), abs=0.05)
    unstable = 16.0 / (1 + 1j * frequency / pole) ** 3
    pm, _, gm, _ = loop.margins(frequency, unstable)
    assert pm < 0 and gm < 0


def test_loop_gain_without_a_crossing_fails():
    frequency = sweep()
    with pytest.raises(BenchError, match="never crosses"):
        loop.margins(frequency, 0.5 / (1 + 1j * frequency / 1e6))
    with pytest.raises(BenchError, match="not negative"):
        loop.margins(frequency, -100 / (1 + 1j * frequency / 1e6))
    with pytest.raises(BenchError):
        loop.margins(frequency[:-1], 100 / (1 + 1j * frequency / 1e6))
    gain = 100 / (1 + 1j * frequency / 1e6)
    gain[10] = np.nan
    with pytest.raises(BenchError):
        loop.margins(frequency, gain)


def test_unreadable_loop_gain_file_fails(tmp_path):
    with pytest.raises(BenchError):
        loop.read_loop_gain(tmp_path / "absent.txt")
    good = tmp_path / "good.txt"
    good.write_text(" frequency v(vreg) v(vreg) frequency v(vsense) v(vsense)\n"
                    " 1e3 -50 0 1e3 1 0\n 1e4 -40 -5 1e4 1 0\n")
    frequency, gain = loop.read_loop_gain(good)
    assert gain[0] == pytest.approx(50)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency v(vreg) v(vreg) frequency v(vsense) v(vsense)\n 1e3 -50 x 1e3 1 0\n")
    truncated = tmp_path / "truncated.txt"
    truncated.write_text(" frequency v(vreg) v(vreg) frequency v(vsense) v(vsense)\n 1e3 -50 0 1e3 1\n")
    real = tmp_path / "real.txt"
    real.write_text(" time v(vreg) time v(vsense)\n 0 1 0 1\n 1 1 1 1\n")
    for path in (garbled, truncated, real):
        with pytest.raises(BenchError):
            loop.read_loop_gain(path)
        print(f"{path.name} refused")


def test_step_response_of_a_ringing_rail():
    time = np.linspace(0, 200e-9, 40001)
    start, rate, ring = 20e-9, 5e7, 1e9
    after = np.clip(time - start, 0, None)
    droop = -4e-3 * (1 - np.exp(-rate * after) * np.cos(2 * np.pi * ring * after))
    overshoot, periods, settle = loop.step_response(time, 1.9 + droop, start)
    # the first peak past the final value is half a period after the step
    expected = 100 * math.exp(-rate * 0.5 / ring)
    print(f"step: overshoot {overshoot:.2f} % (expected {expected:.2f}), {periods} periods, settles in {settle * 1e9:.1f} ns")
    assert overshoot == pytest.approx(expected, rel=0.02)
    assert settle == pytest.approx(math.log(50) / rate, rel=0.05)
    assert periods == pytest.approx(settle * ring, abs=1)
    # a rail that returns to its set point swings past it by as much
    recovering = 1.9 - 4e-3 * np.exp(-rate * after) * np.cos(2 * np.pi * ring * after) * (time > start)
    assert loop.step_response(time, recovering, start)[0] == pytest.approx(expected, rel=0.02)
    quiet = 1.9 - 4e-3 * (1 - np.exp(-rate * after))
    overshoot, periods, _ = loop.step_response(time, quiet, start)
    assert overshoot < 0.5 and periods == 0


def test_step_response_that_never_settles_fails():
    time = np.linspace(0, 200e-9, 4001)
    after = np.clip(time - 20e-9, 0, None)
    with pytest.raises(BenchError, match="not settled"):
        loop.step_response(time, 1.9 - 4e-3 * np.cos(2 * np.pi * 1e9 * after) - 1e-3 * (after > 0), 20e-9)
    with pytest.raises(BenchError):
        loop.step_response(time, np.full(time.size, 1.9), 20e-9)
    with pytest.raises(BenchError):
        loop.step_response(time, 1.9 + 0 * time, 300e-9)


# netlist copies

def test_sense_opened_at_both_gates():
    text = loop.open_netlist(cell.netlist("regulated"))
    lines = text.splitlines()
    assert "not a cell" in lines[0]
    assert any(line.startswith("XME1 NA VSENSE T VSS") for line in lines)
    assert any(line.startswith("XMS1 SM VSENSE TS VSS") for line in lines)
    assert ".subckt wideband_regulator VCC VREG VSS VSSR NBIAS VSENSE" in lines
    assert ".subckt wideband_amp_loop IN OUT VCC VSS VSSR VREG VSENSE" in lines
    assert "Xreg VCC VREG VSS VSSR NBIAS VSENSE wideband_regulator" in lines
    assert "XME2 EO VR T VSS" in text


def test_sense_that_cannot_be_opened_fails():
    with pytest.raises(BenchError):
        loop.open_netlist(cell.netlist("filtered"))
    broken = cell.netlist("regulated").replace("XMS1 SM VREG", "XMS1 SM VR")
    with pytest.raises(BenchError, match="gate on VREG"):
        loop.open_netlist(broken)


def test_fault_netlists():
    text = cell.netlist(cell.CHOSEN)
    segments = faults.feedback_segments(text)
    halved = faults.halved(text)
    assert halved.splitlines()[0].startswith("* deliberate test bug")
    for _, words in segments:
        assert " ".join([f"{words[0]}H", *words[1:]]) in halved
    opened = faults.opened(text)
    assert opened.splitlines()[0].startswith("* deliberate test bug")
    assert any(line.startswith("XRF") and faults.OPEN_NET in line.split()[1:3] for line in opened.splitlines())
    assert not any(line.startswith("XRF") and " OUT " in line for line in opened.splitlines())
    with pytest.raises(BenchError):
        faults.feedback_segments(text.replace("XRF", "XRX"))


def test_fault_verdicts():
    design = ({"s21_1g_db": [14.0], "k_min": [1.1]}, "")
    caught = {"design": design, "halved_rf": ({"s21_1g_db": [10.8], "k_min": [1.3]}, ""), "open_rf": ({}, "sp: failed")}
    assert faults.verdicts(caught) == []
    missed = dict(caught, halved_rf=({"s21_1g_db": [12.0], "k_min": [1.3]}, ""))
    assert len(faults.verdicts(missed)) == 1
    garbled = dict(caught, open_rf=({"k_min": [2.0]}, ""))
    with pytest.raises(BenchError):
        faults.verdicts(garbled)


def test_settling_just_inside_and_past_the_record_window():
    time = np.linspace(0, 100e-9, 10001)
    start = 10e-9

    def rail(settle_at):
        # a 4 mV droop held until settle_at, then gone
        return 1.9 - 4e-3 * ((time >= start) & (time < settle_at))

    inside = start + 0.74 * (time[-1] - start)
    _, _, settle = loop.step_response(time, rail(inside), start)
    assert settle == pytest.approx(inside - start, abs=0.02e-9)
    with pytest.raises(BenchError, match="not settled"):
        loop.step_response(time, rail(start + 0.76 * (time[-1] - start)), start)


def test_fault_verdict_just_past_the_gain_floor():
    design = ({"s21_1g_db": [12.0], "k_min": [0.9]}, "")
    for halved, problems in ((11.99, 0), (12.0, 1)):
        found = {"design": design, "halved_rf": ({"s21_1g_db": [halved], "k_min": [1.0]}, ""),
                 "open_rf": ({"s21_1g_db": [-40.0], "k_min": [5.0]}, "")}
        assert len(faults.verdicts(found)) == problems
    low = {"design": ({"s21_1g_db": [11.99], "k_min": [1.1]}, ""), "halved_rf": ({"s21_1g_db": [9.0]}, ""),
           "open_rf": ({}, "sp: failed")}
    assert faults.verdicts(low) == ["the design itself misses S21: 11.99 dB"]


def test_sources_changed_during_the_run():
    before = {"benches/amp/sp.py": "a", "acaprim/amp/benchkit.py": "b"}
    assert study.changed_sources(before, dict(before)) == []
    after = {"benches/amp/sp.py": "a", "acaprim/amp/benchkit.py": "c", "benches/amp/new.py": "d"}
    assert study.changed_sources(before, after) == ["acaprim/amp/benchkit.py", "benches/amp/new.py"]
    assert study.changed_sources(after, before) == ["acaprim/amp/benchkit.py", "benches/amp/new.py"]
    lines = study.versions_lines({"regulated": ("f" * 64, "written from committed sources")}, ["benches/amp/sp.py"])
    assert lines[-1].startswith("These sources changed while the study ran")


def test_stored_run_that_is_absent_is_a_failure(tmp_path):
    corner = study.corners_of(study.load_limits())[0]
    job = study.Job("regulated", corner, "sp", ROOT / "benches" / "amp" / "sp.py", tmp_path / "sp")
    found = study.stored(job)
    assert found.failed and found.figures == {} and "no stored run" in found.error
    (tmp_path / "sp").mkdir()
    kept = result("regulated", "tt", "sp", {"s21_1g_db": [14.0]})
    (tmp_path / "sp" / "result.json").write_text(study.json.dumps(study.dataclasses.asdict(kept)))
    assert study.stored(job) == kept


def test_failure_names_paths_inside_the_project():
    error = f"ngspice exited with 1 on {ROOT}/build/study/x/sp.sp; see {ROOT}/build/study/x/sp.log"
    found = study.judge("regulated", "tt", "sp", "python3 benches/amp/sp.py", 1.0, 1, "", error)
    print(found.error)
    assert found.failed and not found.figures
    assert found.error == "ngspice exited with 1 on build/study/x/sp.sp; see build/study/x/sp.log"
