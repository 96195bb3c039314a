import pytest

from mestrack import model_bench
from mestrack.model_bench import BenchError

EXTRACTED = """* extracted sampler
.subckt sampler vdd vss inp inn xp xn sp sn p1 p1b
X0 xp a_1_2 inp w_3_4 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X1 inp a_1_2 xp w_3_4 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X2 inn a_5_6 xn w_7_8 sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u
X3 a_1_2 vdd w_9_9 w_9_9 sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.2u
.ends
.subckt ota vdd vss inp inn outp outn
.ends
"""

SCHEMATIC = """.subckt sampler vdd vss inp inn xp xn sp sn p1 p1b
xswitchp vdd vss inp xp p1 p1b bootswitch
xswitchn vdd vss inn xn p1 p1b bootswitch
.ends sampler
"""


def test_boosted_gates_are_the_main_switch_gates_of_an_extracted_sampler(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    assert model_bench.boosted_gates(netlist) == {"xdut.xsampler.xswitchp.gate": "xdut.xsampler.a_1_2",
                                                  "xdut.xsampler.xswitchn.gate": "xdut.xsampler.a_5_6"}


def test_boosted_gates_keep_the_schematic_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    assert model_bench.boosted_gates(netlist) == {}


@pytest.mark.parametrize("text", [
    "* no sampler\n.subckt ota a b\n.ends\n",
    EXTRACTED.replace("X2 inn a_5_6 xn", "X2 inn a_5_6 xq"),
    EXTRACTED.replace("X1 inp a_1_2 xp", "X1 inp a_9_9 xp"),
])
def test_boosted_gates_fail_on_a_missing_sampler_or_switch(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    with pytest.raises(BenchError):
        model_bench.boosted_gates(netlist)


def test_compose_drops_cell_copies_and_renames_the_gates(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/mestrack.sp\n.include spice/sampler.sp\n"
                    ".include benches/lib/start.sp\nrtie xdut.xsampler.xswitchp.gate tie 1meg noisy=0\n")
    text = model_bench.compose(deck, "/run/header.spice", netlist, "model block trial at tt")
    lines = text.splitlines()
    assert lines[:3] == ["* model block trial at tt", ".include /run/header.spice", f".include {netlist}"]
    assert f".include {model_bench.ROOT / 'spice/mestrack.sp'}" in lines
    assert f".include {model_bench.ROOT / 'benches/lib/start.sp'}" in lines
    assert not any("sampler.sp" in line for line in lines)
    assert "rtie xdut.xsampler.a_1_2 tie 1meg noisy=0" in lines
    assert lines[-1] == ".end"
