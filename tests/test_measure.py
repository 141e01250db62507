#==============================================================================
# test_measure.py: figure reading and netlist measurement
#==============================================================================

import pytest

from model.bench import capacitor_areas, pair_epsilon
from model.spice import SimulationError, read_figures, run

NETLIST = """
.subckt halver a b
XCA top_a bottom_a cap_cmim w=10u l=10u
XCB top_b bottom_b cap_cmim w=10u l=9u
X12 top_b bottom_b cap_cmim w=1u l=2u
XMN a g b vss sg13_lv_nmos w=1u l=0.13u
.ends halver
.subckt holders a b
XCA top_a b cap_cmim w=50u l=50u
.ends holders
"""


def test_reads_last_value_of_each_name():
    text = "gain_db = 81.5\nnoise\nx = 2\ngain_db = 82.25\n"
    assert read_figures(text, ["gain_db", "x"]) == {"gain_db": 82.25, "x": 2.0}


def test_missing_figure_fails():
    with pytest.raises(SimulationError):
        read_figures("gain_db = 80\n", ["gain_db", "pm_deg"])


def test_garbled_figure_fails():
    with pytest.raises(SimulationError):
        read_figures("gain_db = 8.0.1\n", ["gain_db"])


def test_areas_of_one_subcircuit_only_by_top_plate():
    areas = capacitor_areas(NETLIST, "halver")
    assert areas == {"top_a": 100.0, "top_b": 92.0}


def test_epsilon_sign_follows_order():
    areas = {"top_a": 110.0, "top_b": 90.0}
    assert pair_epsilon(areas, "top_a", "top_b") == pytest.approx(0.1)
    assert pair_epsilon(areas, "top_b", "top_a") == pytest.approx(-0.1)


def test_missing_capacitor_fails():
    with pytest.raises(SimulationError):
        pair_epsilon({"top_a": 1.0}, "top_a", "top_b")


def test_capacitor_without_size_fails():
    with pytest.raises(SimulationError):
        capacitor_areas(".subckt halver a\nXCA a b cap_cmim w=3u\n.ends\n", "halver")


def test_ngspice_divider_known_answer(tmp_path):
    deck = """divider
V1 a 0 1.2
R1 a b 3k
R2 b 0 1k
.control
op
echo "tap = $&v(b)"
.endc
.end
"""
    assert run(deck, tmp_path, ["tap"])["tap"] == pytest.approx(0.3, rel=1e-6)


def test_ngspice_error_fails(tmp_path):
    with pytest.raises(SimulationError):
        run("broken\nR1 a\n.control\nop\n.endc\n.end\n", tmp_path, ["tap"])
