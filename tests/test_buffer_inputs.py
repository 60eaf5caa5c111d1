import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import pll_bench  # noqa: E402

CELL = """* buffer
.subckt pll_obuf inp inn out_en en clk_out clk_loc vdd vss
Xm39 rtop en_n vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ switch
Xrb rtop nbias vss rhigh w=0.5e-6 l=4.5e-6
Xmb nbias nbias vss vss sg13_lv_nmos w=2u l=0.5u
Xmt tail nbias vss vss sg13_lv_nmos w=16u l=0.5u ng=8
Xm1 dl inp tail vss sg13_lv_nmos w=4u l=0.26u ng=2      $ pair
Xm2 dr inn tail vss sg13_lv_nmos w=4u l=0.26u ng=2
Xm3 dl dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm4 dr dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm5 nl dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm6 o1 dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm7 nl nl vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xm8 o1 nl vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xm9 nr dr vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm10 o2 dl vdd vdd sg13_lv_pmos w=16u l=0.26u ng=4
Xm11 nr nr vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xm12 o2 nr vss vss sg13_lv_nmos w=8u l=0.26u ng=4
Xm13 i1 o1 vdd vdd sg13_lv_pmos w=2.2u l=0.13u
.ends pll_obuf
"""


def test_the_pair_lands_on_the_ring_with_the_switch_closed(tmp_path):
    cell = tmp_path / "pll_obuf.spice"
    cell.write_text(CELL)
    lines = pll_bench.buffer_inputs("2", "outp2", "outn2", cell=cell)
    assert len(lines) == len(pll_bench.BUFFER_INPUT_DEVICES)
    assert "Xm1_2 dl_2 outp2 tail_2 0 sg13_lv_nmos w=4u l=0.26u ng=2" in lines
    assert "Xm2_2 dr_2 outn2 tail_2 0 sg13_lv_nmos w=4u l=0.26u ng=2" in lines
    assert "Xrb_2 vdd nbias_2 0 rhigh w=0.5e-6 l=4.5e-6" in lines
    assert not any(line.startswith(("Xm39", "Xm13")) for line in lines)


def test_the_real_cell_gives_every_device():
    lines = pll_bench.buffer_inputs("0", "outp", "outn")
    assert sorted(line.split()[0] for line in lines) == sorted(f"{name}_0" for name in pll_bench.BUFFER_INPUT_DEVICES)


@pytest.mark.parametrize("change", ["no mirror", "no subcircuit", "no model"])
def test_a_cell_that_lacks_a_part_fails(tmp_path, change):
    text = CELL
    if change == "no mirror":
        text = text.replace("Xm12 o2 nr vss vss sg13_lv_nmos w=8u l=0.26u ng=4\n", "")
    elif change == "no subcircuit":
        text = text.replace(".subckt pll_obuf", ".subckt pll_other")
    else:
        text = text.replace("Xm7 nl nl vss vss sg13_lv_nmos", "Xm7 nl nl vss vss nmos_typo")
    cell = tmp_path / "pll_obuf.spice"
    cell.write_text(text)
    with pytest.raises(pll_bench.BenchError):
        pll_bench.buffer_inputs("0", "outp", "outn", cell=cell)


def test_a_missing_cell_fails(tmp_path):
    with pytest.raises(pll_bench.BenchError):
        pll_bench.buffer_inputs("0", "outp", "outn", cell=tmp_path / "none.spice")
