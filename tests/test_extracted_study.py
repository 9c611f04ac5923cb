"""The extracted-layout study's rows and tables"""

import importlib.util

import pytest

from conftest import ROOT


def load():
    spec = importlib.util.spec_from_file_location("extracted_study", ROOT / "study" / "extracted" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


study = load()
forms = study.forms
CORNER = next(corner for corner in forms.corners_of(forms.load_limits()) if corner.name == "tt")


def result(view, bench, figures, status=0, error=""):
    return forms.Result(view, "tt", bench, f"python3 benches/amp/{bench}.py", 1.0, status, figures, error)


def row(name):
    return next(found for found in study.rows() if found.name == name)


def test_rows_hold_every_bench_figure():
    names = [found.name for found in study.rows()]
    print(f"rows: {names}")
    assert {"s21_1g", "nf_5g", "hbt_vce", "startup", "op1db", "oip3", "amp_psrr_ac", "amp_psrr_tone"} <= set(names)
    assert not {"pm_deg", "ac_min_db", "i_q2_ma"} & set(names)
    assert row("op1db").stretch and not row("amp_psrr_ac").stretch


@pytest.mark.parametrize("value, missed", [(11.99, True), (12.01, False)])
def test_s21_just_past_and_inside(value, missed):
    results = [result("extracted", "sp", {"s21_1g_db": [value]}), result("schematic", "sp", {"s21_1g_db": [13.0]})]
    lines = study.rst_table(results, ["extracted", "schematic"], [CORNER], [row("s21_1g")], "t")
    print(lines[-1])
    assert lines[-1].startswith("     - **") == missed
    assert f"({value - 12:+.3g})" in lines[-1]


def test_worst_sample_in_both_orders():
    for values in ([4.9, 5.2], [5.2, 4.9]):
        results = [result("extracted", "noise", {"nf_5g_db": values}), result("schematic", "noise", {"nf_5g_db": [4.0]})]
        lines = study.rst_table(results, ["extracted", "schematic"], [CORNER], [row("nf_5g")], "t")
        print(values, lines[-1])
        assert "**5.2 (-0.2)**" in lines[-1]


def test_failed_and_missing_runs_show():
    results = [result("extracted", "sp", {}, status=1, error="ngspice exited with 1")]
    lines = study.rst_table(results, ["extracted", "schematic"], [CORNER], [row("s21_1g")], "t")
    print(lines[-1])
    assert lines[-1] == "     - failed | not run"
    markdown = study.table(results, ["extracted", "schematic"], [CORNER], [row("s21_1g")])
    assert "failed<br>not run" in markdown[-1]


def test_unknown_bench_is_refused():
    with pytest.raises(SystemExit):
        study.main(["--benches", "nosuchbench", "--stored"])
