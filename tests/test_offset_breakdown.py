import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import offset_breakdown  # noqa: E402

PREAMP = """.subckt slice_preamp VDD VSS INP INN
XMA1 OUTN INP SA VSS sg13_lv_nmos w=24u l=0.2u ng=4 m=1
XMTA1 SA NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=1
XRLN VDD OUTN VSS rppd w=1u l=13.5u m=1 b=0
x1 SIGNN TRIM5 VDD VSS sg13g2_inv_1
.ends
"""


def lines_of(group):
    return offset_breakdown.filter_netlist(PREAMP, group).splitlines()


def test_pairs_keep_their_draws_and_others_get_twins():
    lines = lines_of("pairs")
    assert "XMA1 OUTN INP SA VSS sg13_lv_nmos w=24u l=0.2u ng=4 m=1" in lines
    assert "XMTA1 SA NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=1 mm_ok=0" in lines
    assert "XMTA1_draw 0 0 0 0 sg13_lv_nmos w=10u l=0.4u ng=2 m=1" in lines
    assert "XRLN_draw 0 0 0 rppd w=1u l=13.5u m=1 b=0" in lines
    # the twin follows its device, so later devices keep their draws
    assert lines.index("XMTA1_draw 0 0 0 0 sg13_lv_nmos w=10u l=0.4u ng=2 m=1") == \
        lines.index("XMTA1 SA NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=1 mm_ok=0") + 1


def test_kit_cells_are_left_alone():
    assert "x1 SIGNN TRIM5 VDD VSS sg13g2_inv_1" in lines_of("pairs")
    assert not any(line.startswith("x1_draw") for line in lines_of("loads"))


def test_groups_in_both_directions():
    assert "XMA1 OUTN INP SA VSS sg13_lv_nmos w=24u l=0.2u ng=4 m=1 mm_ok=0" in lines_of("tails")
    assert "XMTA1 SA NBIAS VSS VSS sg13_lv_nmos w=10u l=0.4u ng=2 m=1" in lines_of("tails")
    assert not any("mm_ok=0" in line for line in lines_of("all"))


def test_run_without_offset_line_fails(tmp_path):
    sample = tmp_path / "spec" / "offset" / "tt_1"
    sample.mkdir(parents=True)
    (sample / "run.log").write_text("offset = garbled\n")
    with pytest.raises(ValueError):
        offset_breakdown.offsets_of(str(tmp_path))


def test_offsets_read_per_sample(tmp_path):
    for name, value in (("tt_1", "1.5"), ("tt_2", "-2.25")):
        sample = tmp_path / "spec" / "offset" / name
        sample.mkdir(parents=True)
        (sample / "run.log").write_text(f"noise\noffset_mv = {value}\n")
    assert offset_breakdown.offsets_of(str(tmp_path)) == {"tt_1": 1.5, "tt_2": -2.25}


def test_table_fails_on_a_missing_group(tmp_path):
    with pytest.raises(FileNotFoundError):
        offset_breakdown.print_table(str(tmp_path))
