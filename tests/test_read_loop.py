#==============================================================================
# test_read_loop.py: loop break and margin of the read-loop bench
#==============================================================================

import numpy as np
import pytest

from model import read_loop
from model.read_loop import CORE, LOGIC, broken_core, deck, margin, read_state
from model.spice import SimulationError

GAIN      = 1000.0
POLE_LOW  = 1e4
POLE_HIGH = 1e7


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def subcircuit_ports(text, name):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    ports = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        ports += line[1:].split()
    return ports


def test_logic_pins_follow_the_core_ports():
    ports = subcircuit_ports(CORE.read_text(), "adc_core")
    logic = [port for port in ports if port.startswith("logic_")]
    assert logic == [f"logic_{name}" for name in LOGIC]


def test_broken_core_cuts_only_the_opamp_input():
    original = CORE.read_text()
    broken = broken_core(original)
    ports = subcircuit_ports(broken, "adc_core_read_loop")
    assert ports == subcircuit_ports(original, "adc_core") + read_loop.EXPOSED.split()
    opamp = [line.split() for line in broken.splitlines() if line.startswith("Xopamp")]
    assert len(opamp) == 1 and opamp[0][3] == "loop_amplifier"
    assert opamp[0].count("inn") == 0
    holders = next(line for line in broken.splitlines() if line.startswith("Xholders"))
    assert holders.split()[-1] == "inn"
    assert broken.rstrip().endswith(".ends adc_core_read_loop")


def test_broken_core_refuses_a_core_without_the_opamp_on_inn():
    text = CORE.read_text().replace("Xopamp   vdd vss inn", "Xopamp   vdd vss innx")
    with pytest.raises(SimulationError):
        broken_core(text)
    with pytest.raises(SimulationError):
        broken_core(CORE.read_text().replace("Xopamp", "Xamplifier"))


def test_read_state_parks_the_other_plates_on_vg():
    state = read_state("b")
    assert {"read_b", "mid_b", "read_top_c4", "out_c4", "park_top_c5", "out_c5"} <= state
    assert {"vgbottom_a", "vgbottom_c", "vgbottom_d"} <= state
    assert "vgbottom_b" not in state and "comp_zero" not in state
    assert state <= set(LOGIC)


def test_deck_drives_every_logic_pin_once():
    text = deck(-0.1, 0.55, "core.spice")
    sources = [line.split() for line in text.splitlines() if line.startswith("Vlogic_")]
    assert sorted(fields[1] for fields in sources) == sorted(f"logic_{name}" for name in LOGIC)
    high = {fields[1][len("logic_"):] for fields in sources if fields[3] == "{vdd}"}
    assert high == read_state("d")


#------------------------------------------------------------------------------
# Margin
#------------------------------------------------------------------------------

def two_pole(frequency):
    return GAIN / ((1 + 1j * frequency / POLE_LOW) * (1 + 1j * frequency / POLE_HIGH))


def injections(loop, frequency):
    """Network and amplifier voltages and the break current of an ideal break.

    With no load at the amplifier's side the voltage injection alone gives
    the loop, and the current injection sees a return ratio without bound.
    """
    amplifier = -1 / (1 + loop)
    network = -loop * amplifier
    current = np.full(frequency.shape, -1 + 1e-12, dtype=complex)
    return network, amplifier, current


def test_margin_of_a_two_pole_loop():
    frequency = np.logspace(4, 10, 241)
    network, amplifier, current = injections(two_pole(frequency), frequency)
    crossover, phase_margin = margin(frequency, network, amplifier, current)

    fine = np.logspace(6, 8, 200001)
    loop = two_pole(fine)
    index = np.argmin(np.abs(np.abs(loop) - 1))
    assert crossover == pytest.approx(fine[index], rel=2e-3)
    assert phase_margin == pytest.approx(180 + np.degrees(np.angle(loop[index])), abs=0.2)


def test_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(4, 10, 241)
    network, amplifier, current = injections(np.full(frequency.shape, 10.0 + 0j), frequency)
    with pytest.raises(SimulationError):
        margin(frequency, network, amplifier, current)


def test_margin_refuses_positive_feedback():
    frequency = np.logspace(4, 10, 241)
    network, amplifier, current = injections(-two_pole(frequency), frequency)
    with pytest.raises(SimulationError):
        margin(frequency, network, amplifier, current)


def test_deck_sets_out_on_its_level_with_mid_held():
    text = deck(0.1, 0.35, "core.spice")
    assert "Vlevel   setpoint  0        0.35" in text
    assert "V = v(out) - v(setpoint) + v(vbcm)" in text
    assert "V = v(vg) + 0.1" in text
    assert "foreach" not in text
    assert read_state(read_loop.MID_OFFSETS[0.1]) >= {"read_b", "mid_b"}


def test_point_runs_again_with_the_next_shunt(monkeypatch):
    tried = []

    def attempt(mid_offset, level, directory, netlist, shunt):
        tried.append(shunt)
        if len(tried) == 1:
            raise SimulationError("out reached 1.08 V")
        return (1e7, 61.0)

    monkeypatch.setattr(read_loop, "attempt", attempt)
    assert read_loop.point(0.0, 0.55, "unused", "") == (1e7, 61.0)
    assert tried == list(read_loop.SHUNTS[:2])


def test_point_fails_when_every_shunt_fails(monkeypatch):
    def attempt(mid_offset, level, directory, netlist, shunt):
        raise SimulationError("no operating point")

    monkeypatch.setattr(read_loop, "attempt", attempt)
    with pytest.raises(SimulationError, match="rshunt 3e10"):
        read_loop.point(0.0, 0.55, "unused", "")


def test_read_loop_measures_every_level_at_every_mid(monkeypatch, tmp_path):
    asked = []

    def point(mid_offset, level, directory, netlist):
        asked.append((mid_offset, level))
        return (1e7, 60.0 + level)

    monkeypatch.setattr(read_loop, "point", point)
    read_loop.read_loop(tmp_path)
    assert sorted(asked) == sorted((offset, level) for offset in read_loop.MID_OFFSETS
                                   for level in read_loop.LEVELS)
    assert len(read_loop.LEVELS) == 6 and min(read_loop.LEVELS) == 0.25 and max(read_loop.LEVELS) == 0.75
