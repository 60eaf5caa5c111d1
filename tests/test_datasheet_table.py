"""The datasheet's results tables, generated from a small typed signoff report."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
REPORT = CASES / "datasheet_report"


def generate(tmp_path, pll=REPORT / "pll", pumps=REPORT / "pll_cp"):
    document = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_doc.md", document)
    code = datasheet_table.main([str(pll), str(pumps), "--run", "the test run", "--doc", str(document)])
    return code, document.read_text()


def row(text, name):
    found = [line for line in text.splitlines() if line.startswith(f"| {name} |")]
    assert len(found) == 1, name
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_figures_land_in_their_corner(tmp_path):
    code, text = generate(tmp_path)
    assert code == 0
    name, limit, tt, ss, ff, bench, run, netlist, status = row(text, "range_low")
    assert (limit, tt, ss, ff) == ("≤ 300 MHz", "180.8", "140.2", "not run")
    assert (bench, run, netlist, status) == ("`vco`", "tuning", "schematic", "met")
    assert row(text, "cp_charge")[2:5] == ["0.3323", "0.37", "0.2298"]
    assert row(text, "cp_charge")[7] == "extracted layout"
    assert row(text, "cp_charge_hot_low")[2:5] == ["–", "–", "0.287 at 125 °C, 1.14 V"]


def test_rows_of_one_corner_leave_the_others_empty(tmp_path):
    _, text = generate(tmp_path)
    assert row(text, "lock_tt")[2:5] == ["44", "–", "–"]
    assert row(text, "lock_tt")[6:] == ["settling", "schematic, pumps extracted", "met"]


def test_a_row_missing_from_the_report_shows_as_not_run(tmp_path):
    _, text = generate(tmp_path)
    assert row(text, "peaking_300")[2:5] == ["not run"] * 3
    assert row(text, "peaking_300")[8] == "not run"
    assert row(text, "reference_spur")[2:5] == ["–", "not run", "–"]


def test_open_and_stretch_rows_keep_their_status(tmp_path):
    _, text = generate(tmp_path)
    assert row(text, "logic_bench")[8] == "open"
    assert "- logic_bench: the logic bench is not built yet" in text
    assert row(text, "jitter_stretch")[8] == "stretch, met on the schematic"


def test_own_rows_come_after_the_specification(tmp_path):
    _, text = generate(tmp_path)
    assert text.index("| range_low |") < text.index("### The project's own rows") < text.index("| fit_error_300 |")
    assert "the test run (`pll` OPEN, `pll_cp` PASS)" in text
    assert text.startswith("# Datasheet") and text.rstrip().endswith("## Next section")


def test_a_second_run_replaces_the_table(tmp_path):
    generate(tmp_path)
    document = tmp_path / "datasheet.md"
    before = document.read_text()
    datasheet_table.main([str(REPORT / "pll"), str(REPORT / "pll_cp"), "--run", "the test run", "--doc", str(document)])
    assert document.read_text() == before


@pytest.mark.parametrize("pll", [CASES / "datasheet_garbled/pll", CASES / "datasheet_bad_value/pll", CASES / "no_such_report"])
def test_a_garbled_or_missing_report_fails_and_leaves_the_document(tmp_path, pll):
    code, text = generate(tmp_path, pll=pll)
    assert code == 1
    assert text == (CASES / "datasheet_doc.md").read_text()


def test_a_document_without_markers_fails(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text("# Datasheet\n")
    assert datasheet_table.main([str(REPORT / "pll"), str(REPORT / "pll_cp"), "--run", "x", "--doc", str(document)]) == 1


def test_a_samples_row_shows_its_spread_at_the_typical_corner():
    row = next(row for row in datasheet_table.config_rows(datasheet_table.CONFIGS[0], "pll") if row.name == "duty_cycle")
    values = {"duty_cycle": {"tt sample 1": (51.2, "schematic"), "tt sample 2": (48.5, "schematic"),
                             "tt sample 3": (49.9, "schematic")}}
    assert datasheet_table.cells(row, values) == ["48.5 to 51.2 (3 samples)", "–", "–"]
