"""Checks on the committed gm/ID tables in tools/gmid."""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

FOLDER = Path(__file__).resolve().parents[1] / "tools" / "gmid"

spec = importlib.util.spec_from_file_location("gmid_tables", FOLDER / "gmid_tables.py")
gmid_tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmid_tables)


def nmos_curve(length):
    table = gmid_tables.read_table(FOLDER / "gmid_tt.csv")
    chosen = (table["device"] == "sg13_lv_nmos") & (table["L_um"] == length)
    order = np.argsort(table["vgs"][chosen])
    return table["vgs"][chosen][order], table["id_per_um"][chosen][order], table["gm_id"][chosen][order]


def test_nmos_gm_id_at_tt():
    vgs, current, gm_id = nmos_curve(0.5)
    thresholds = gmid_tables.read_table(FOLDER / "vth.csv", gmid_tables.VTH_COLUMNS)
    vth = thresholds["vth"][(thresholds["device"] == "sg13_lv_nmos") & (thresholds["corner"] == "tt")
                            & (thresholds["L_um"] == 0.5)][0]

    # weak inversion sits near 1 / (n UT), n between 1.1 and 1.8
    assert 20 < gm_id[np.argmin(current)] < 35
    assert np.all(np.diff(gm_id[vgs >= vth]) < 0)


@pytest.mark.parametrize("damage", ["drop_column", "bad_cell"])
def test_reader_rejects_broken_table(tmp_path, damage):
    lines = (FOLDER / "gmid_tt.csv").read_text().splitlines()
    header = next(number for number, line in enumerate(lines) if not line.startswith("#"))
    if damage == "drop_column":
        lines = [",".join(line.split(",")[:-1]) if number >= header else line for number, line in enumerate(lines)]
    else:
        cells = lines[header + 3].split(",")
        cells[6] = "n/a"
        lines[header + 3] = ",".join(cells)
    broken = tmp_path / "broken.csv"
    broken.write_text("\n".join(lines) + "\n")

    gmid_tables.read_table(FOLDER / "gmid_tt.csv")
    with pytest.raises(ValueError):
        gmid_tables.read_table(broken)
