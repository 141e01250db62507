#==============================================================================
# test_transient.py: reading conversions from waveforms
#==============================================================================

import numpy as np
import pytest

from model.spice import SimulationError
from model.transient import Conversion, decode, read_constants, start_pulses, strobe_ends

VDD = 1.2
STEP = 1e-9


def waves(codes, dout, done=True, strobes=None):
    """Synthetic waveforms: one strobe every 500 ns, decisions from the codes."""
    bits = [int(b) for code in codes for b in format(code, "010b")]
    count = len(bits) if strobes is None else strobes
    time = np.arange(0, (count + 3) * 500e-9, STEP)
    strobe = np.zeros_like(time)
    decision = np.zeros_like(time)
    for index in range(count):
        rise = (index + 1) * 500e-9
        strobe[(time >= rise) & (time < rise + 50e-9)] = VDD
        decision[(time >= rise + 2e-9) & (time < rise + 400e-9)] = VDD * bits[index % len(bits)]
    done_wave = np.full_like(time, VDD if done else 0.0)
    dout_waves = [np.full_like(time, VDD * ((dout >> bit) & 1)) for bit in range(11)]
    out = np.full_like(time, 0.5)
    vcm = np.full_like(time, 0.5)
    return time, [decision, strobe, done_wave, out, vcm] + dout_waves


def test_codes_of_both_passes():
    time, columns = waves([341, 342], 683)
    [(code_a, code_b, dout, code, residues)] = decode(time, columns, VDD)
    assert (code_a, code_b, dout, code) == (341, 342, 683, 342)
    assert residues.shape == (20,)


def test_pass_order_is_kept():
    time, columns = waves([600, 5], 605)
    [(code_a, code_b, _, _, _)] = decode(time, columns, VDD)
    assert (code_a, code_b) == (600, 5)


def test_missing_strobe_fails():
    time, columns = waves([341, 341], 682, strobes=19)
    with pytest.raises(SimulationError):
        decode(time, columns, VDD)


def test_done_low_fails():
    time, columns = waves([341, 341], 682, done=False)
    with pytest.raises(SimulationError):
        decode(time, columns, VDD)


def test_strobe_ends_are_falling_edges():
    time = np.arange(0, 10e-9, STEP)
    strobe = np.array([0, 1, 1, 0, 0, 1, 0, 0, 1, 1]) * VDD
    assert np.allclose(strobe_ends(time, strobe, VDD / 2), [2e-9, 5e-9])


def test_start_pulses_rise_before_each_start():
    text = start_pulses([1e-6, 3e-6])
    assert text.count("{vdd}") == 4
    assert "9.7500e-07 0" in text and "2.9760e-06 {vdd}" in text


#------------------------------------------------------------------------------
# Per-read constant
#------------------------------------------------------------------------------

def converted(fraction, gain_add, gain_subtract, add, subtract, vr=0.4):
    """Both passes of one input with the given read gains and constants."""
    residues, codes = [], []
    for _ in range(2):
        residue, code = fraction * vr - vr / 2, 0
        for bit in range(1, 11):
            residues.append(residue)
            decision = int(residue > 0)
            code = (code << 1) | decision
            if bit < 10:
                share = vr / 2 ** (bit + 1)
                residue += (-gain_subtract * share + subtract) if decision else (gain_add * share + add)
        codes.append(code)
    return Conversion(fraction, codes[0], 0, codes[0], codes[1], np.array(residues), 0.0, 0.0)


def test_read_constants_are_recovered():
    conversions = [converted(fraction, 0.999, 1.002, -31e-6, -49e-6)
                   for fraction in (1 / 3, 0.75)]
    reads = read_constants(conversions)
    assert reads.reads == 36
    assert reads.gain_add == pytest.approx(0.999, abs=1e-9)
    assert reads.gain_subtract == pytest.approx(1.002, abs=1e-9)
    assert reads.add == pytest.approx(-31e-6, abs=1e-12)
    assert reads.subtract == pytest.approx(-49e-6, abs=1e-12)


def test_reads_of_one_sign_fail():
    with pytest.raises(SimulationError):
        read_constants([converted(0.999, 1.0, 1.0, 0.0, 0.0)])
