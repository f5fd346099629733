from benches.budget import group_of, masked

CELLS = """.subckt cgen_core vdd vss g1 g3 d1 d3 gp i5
xm1a d1 g1 m1s1 vss sg13_lv_nmos w=4u l=8u   ; stack
xm2 d1 gp vdd vdd sg13_lv_pmos w=10u l=20u
xr1a g3 r1n1 vss rppd w=0.5u l=110u
.ends cgen_core
.subckt ptat vdd vss
xq1 va va vss vss npn13G2
xpa va gp vdd vdd sg13_lv_pmos w=2u l=8u
xcore a b c cgen_core
.ends ptat
"""


def lines_with(text, name):
    return [line for line in text.splitlines() if line.startswith(name + " ")]


def test_groups_follow_cells_and_names():
    assert group_of("cgen_core", "xm1a", "sg13_lv_nmos") == "pair"
    assert group_of("cgen_core", "xr1a", "rppd") == "pair"
    assert group_of("cgen_core", "xm4b", "sg13_lv_pmos") == "mirror"
    assert group_of("cgen", "xdo", "sg13_lv_nmos") == "mirror"
    assert group_of("ptat", "xq2a", "npn13G2") == "npn"
    assert group_of("ptat", "xpa", "sg13_lv_pmos") == "ptat"
    assert group_of("cgen", "xotam", "ota_mirror") == "loops"


def test_only_the_kept_group_keeps_its_mismatch():
    text = masked(CELLS, {"pair"})
    assert "mm_ok" not in lines_with(text, "xm1a")[0]
    assert "mm_ok" not in lines_with(text, "xr1a")[0]
    assert lines_with(text, "xm2")[0].endswith("l=20u mm_ok=0")
    assert lines_with(text, "xq1")[0].endswith("mm_ok=0")
    assert lines_with(text, "xpa")[0].endswith("mm_ok=0")


def test_comments_and_subcircuit_calls_are_left_alone():
    text = masked(CELLS, {"npn"})
    assert lines_with(text, "xm1a")[0] == "xm1a d1 g1 m1s1 vss sg13_lv_nmos w=4u l=8u mm_ok=0 ; stack"
    assert lines_with(text, "xcore")[0] == "xcore a b c cgen_core"
    assert text.count("mm_ok=0") == 4
