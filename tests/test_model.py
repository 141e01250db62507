#==============================================================================
# test_model.py: codes, bounds, ramps and measured terms of the model
#==============================================================================

import math
from dataclasses import replace

import numpy as np
import pytest

from model import bench
from model.converter import (IDEAL, CODES, FULL_SCALE, code_of, combine, convert,
                             convert_many, ramp_linearity)
from model.spice import SimulationError

LSB = FULL_SCALE / CODES

#------------------------------------------------------------------------------
# Seven inputs of the reference paper
#------------------------------------------------------------------------------

# Top ten bits of 4000, 5555, 8000, AAAA, C000, D581 and F374 hex.
SEVEN = [(0.25, 0x4000), (1 / 3, 0x5555), (0.5, 0x8000), (2 / 3, 0xAAAA),
         (0.75, 0xC000), (0.834, 0xD581), (0.951, 0xF374)]


@pytest.mark.parametrize("fraction, sixteen_bits", SEVEN)
def test_seven_inputs_give_top_ten_bits(fraction, sixteen_bits):
    assert convert(fraction) == (sixteen_bits >> 6, sixteen_bits >> 6)
    assert code_of(fraction) == sixteen_bits >> 6


@pytest.mark.parametrize("fraction, code", [(0.25, 256), (0.5, 512), (0.75, 768)])
def test_zero_residue_counts_as_one(fraction, code):
    assert code_of(fraction) == code


@pytest.mark.parametrize("fraction, code", [(-0.01, 0), (-1.0, 0), (1.0, 1023), (1.2, 1023)])
def test_outside_range_saturates(fraction, code):
    assert code_of(fraction) == code


def test_averaging_rounds_and_clips():
    assert combine(500, 512)[1] == 506
    assert combine(500, 511)[1] == 506
    assert combine(1023, 1023)[1] == 1023
    assert combine(1023, 1022)[1] == 1023


#------------------------------------------------------------------------------
# Known answers with mismatch
#------------------------------------------------------------------------------

def test_passes_disagree_at_major_carry():
    # R1 of the design review: 507.5 LSB with e = 1% gives 500 and 512.
    assert convert(507.5 / CODES, epsilon=0.01) == (500, 512)


def test_passes_swap_sign_of_mismatch():
    code_a, code_b = convert(0.25, epsilon=0.01)
    assert code_a < 256 < code_b
    code_a, code_b = convert(0.25, epsilon=-0.01)
    assert code_b < 256 < code_a


def test_gain_error_grows_with_bits():
    low_gain = replace(IDEAL, gain=300.0)
    assert code_of(0.951, low_gain) < 973
    assert code_of(0.951, replace(IDEAL, gain=1e5)) == 973


def test_threshold_offset_moves_codes_one_way():
    shifted = replace(IDEAL, threshold=2 * 0.4 / CODES)
    assert code_of(0.5, shifted) < 512
    shifted = replace(IDEAL, threshold=-2 * 0.4 / CODES)
    assert code_of(0.5 - 0.5 / CODES, shifted) >= 512


#------------------------------------------------------------------------------
# Resolution bounds of the reference paper
#------------------------------------------------------------------------------

def resolves_ten_bits(parameters):
    linearity = ramp_linearity(parameters, points_per_code=32)
    return (linearity.missing_codes == 0 and linearity.worst_dnl < 0.5
            and linearity.worst_inl < 0.5)


def unswapped_limit(bits):
    # 2^(n+1) - n < 2 + 1/e
    return 1 / (2 ** (bits + 1) - bits - 2)


def swapped_limit(bits):
    # n < -6.644 log10(e)
    return 10 ** (-bits / 6.644)


def test_limits_follow_paper():
    assert math.isclose(unswapped_limit(10), 1 / 2036)
    assert 0.030 < swapped_limit(10) < 0.032


def test_unswapped_within_bound_resolves():
    assert resolves_ten_bits(replace(IDEAL, swap=False, epsilon=0.5 * unswapped_limit(10)))


def test_unswapped_beyond_bound_fails():
    assert not resolves_ten_bits(replace(IDEAL, swap=False, epsilon=4 * unswapped_limit(10)))


@pytest.mark.xfail(strict=True, reason="averaging two codes leaves the first-order pair "
                   "error, so the swapped datapath does not reach the paper's bound "
                   "(design review R1)")
def test_swapped_within_bound_resolves():
    assert resolves_ten_bits(replace(IDEAL, epsilon=0.9 * swapped_limit(10)))


#------------------------------------------------------------------------------
# Ramp measurement
#------------------------------------------------------------------------------

def test_ideal_ramp_is_flat():
    linearity = ramp_linearity(IDEAL, points_per_code=8)
    assert linearity.worst_dnl == 0
    assert linearity.missing_codes == 0


def test_ramp_counts_missing_codes():
    linearity = ramp_linearity(replace(IDEAL, epsilon=0.03), points_per_code=8)
    assert linearity.missing_codes > 0
    assert linearity.worst_dnl >= 1


def test_many_matches_single():
    fractions = [0.1, 0.37, 0.92]
    code_a, code_b = convert_many(fractions)
    assert [int(c) for c in code_a] == [convert(f)[0] for f in fractions]


#------------------------------------------------------------------------------
# Measured read terms
#------------------------------------------------------------------------------

@pytest.mark.parametrize("step_error", [100e-6, -100e-6])
def test_step_constant_of_100_uv_misses_codes(step_error):
    # Architecture section 2 gives 65 missing codes at 100 uV from a ramp that
    # ended at the input range, where one end code fell off the ramp
    linearity = ramp_linearity(replace(IDEAL, step_error=step_error), points_per_code=64)
    assert linearity.missing_codes == 64
    assert linearity.worst_dnl == pytest.approx(2.3, abs=0.05)


@pytest.mark.parametrize("step_error", [10e-6, 20e-6, 40e-6])
def test_step_constant_costs_0_023_lsb_per_uv(step_error):
    linearity = ramp_linearity(replace(IDEAL, step_error=step_error), points_per_code=64)
    assert linearity.worst_dnl == pytest.approx(0.023e6 * step_error, rel=0.05)
    assert linearity.missing_codes == 0


@pytest.mark.parametrize("step_error, code", [(-20e-6, 511), (-21e-6, 511),
                                              (-22.5e-6, 510), (-25e-6, 510)])
def test_last_decision_sees_nine_steps(step_error, code):
    # 511.5 LSB leaves 0.5 LSB for decision 10, which 9 d of more than 195 uV turns over
    assert code_of(511.5 / CODES, replace(IDEAL, step_error=step_error)) == code


@pytest.mark.parametrize("gain", [1.002, 0.997])
def test_equal_read_gains_only_scale_the_code(gain):
    fractions = (np.arange(CODES * 16) + 0.5) / (CODES * 16)
    code_a, code_b = convert_many(fractions, replace(IDEAL, gain_pos=gain, gain_neg=gain))
    scaled_a, scaled_b = convert_many(fractions / gain)
    assert np.array_equal(code_a, scaled_a)
    assert np.array_equal(code_b, scaled_b)


@pytest.mark.parametrize("lsb, gain_pos, gain_neg, code", [
    (0.75, 1.001, 1.0, 1), (0.75, 1.0, 1.001, 0),
    (1.25, 1.001, 1.0, 1), (1.25, 1.0, 1.001, 0),
    (0.25, 1.002, 1.0, 1), (0.25, 1.0, 1.002, 0),
])
def test_adds_and_subtracts_move_first_code_apart(lsb, gain_pos, gain_neg, code):
    # Code 1 begins where Va - gain_neg R(1) + gain_pos (R(1) - R(10)) reaches zero,
    # 0.489 LSB with gain_pos 1.001 and 1.512 LSB with gain_neg 1.001
    parameters = replace(IDEAL, gain_pos=gain_pos, gain_neg=gain_neg)
    assert code_of(lsb / CODES, parameters) == code


@pytest.mark.parametrize("gain_pos, gain_neg", [(1.0003, 1.0), (1.0, 1.0003)])
def test_unequal_read_gains_cost_linearity(gain_pos, gain_neg):
    parameters = replace(IDEAL, gain_pos=gain_pos, gain_neg=gain_neg)
    linearity = ramp_linearity(parameters, points_per_code=64)
    assert 0.05 < linearity.worst_dnl < 0.1
    assert linearity.missing_codes == 0


@pytest.mark.parametrize("gain_res", [0.9991, 1.0009])
def test_residue_gain_of_first_converter(gain_res):
    # Design review T12: 0.9991 alone costs 0.45 LSB
    linearity = ramp_linearity(replace(IDEAL, gain_res=gain_res), points_per_code=64)
    assert linearity.worst_dnl == pytest.approx(0.45, abs=0.03)
    assert linearity.missing_codes == 0


@pytest.mark.parametrize("fraction, gain_res, code", [
    (0.25, 0.9991, 256), (0.25, 1.0009, 255), (0.75, 0.9991, 767), (0.75, 1.0009, 768),
])
def test_residue_gain_acts_on_the_residue_alone(fraction, gain_res, code):
    # Vt(1) = -R(2) at 1/4 and +R(2) at 3/4, so Vt(2) = +-(1 - gain_res) R(2)
    assert code_of(fraction, replace(IDEAL, gain_res=gain_res)) == code


def test_reference_shortfall_scales_the_code():
    # Design review T5: references 2.35% short put 1/3 about 8 LSB high
    assert code_of(1 / 3, replace(IDEAL, ref_gain=0.9765)) == 349
    fractions = (np.arange(CODES * 4) + 0.5) / (CODES * 4)
    code_a, _ = convert_many(fractions, replace(IDEAL, ref_gain=0.9765))
    assert np.array_equal(code_a, convert_many(fractions / 0.9765)[0])


@pytest.mark.parametrize("lsb", [3, -5, 16.38])
def test_first_read_shifts_codes_by_its_size(lsb):
    parameters = replace(IDEAL, first_read=lsb * LSB)
    for code in (100, 341, 700):
        shifted = np.floor(code + 0.5 + lsb)
        assert code_of((code + 0.5) / CODES, parameters) == shifted


def test_first_read_costs_range_not_linearity():
    # 2 mV is 5.1 LSB, inside the ramp's overdrive of 8 codes
    linearity = ramp_linearity(replace(IDEAL, first_read=2e-3), points_per_code=16)
    assert linearity.missing_codes == 0
    assert np.all(linearity.dnl[20:1000] == 0)


def test_offset_past_the_overdrive_loses_end_codes():
    # 6.4 mV is 16.4 LSB, so input zero lands on code 16, and the ramp's
    # 8 codes of overdrive reach only down to code 8
    linearity = ramp_linearity(replace(IDEAL, first_read=6.4e-3), points_per_code=16)
    assert linearity.missing_codes == 7
    assert np.all(linearity.dnl[20:1000] == 0)


#------------------------------------------------------------------------------
# Parameters at a corner
#------------------------------------------------------------------------------

HALVER = """
.subckt halver a b
XCA top_a bottom_a cap_cmim w=36.5u l=36.5u
XCB top_b bottom_b cap_cmim w=36.5u l=36.5u
XCC top_c bottom_c cap_cmim w=36.5u l=36.5u
X40 top_d bottom_d cap_cmim w=36.5u l=36.5u
.ends halver
"""

STEP_FIGURES = {
    "step_uv": 2.5, "read_step_uv": 12.5, "halving_offset_uv": -10.0,
    "gain_pos": 1.0010, "gain_neg": 0.9990, "gain_res": 0.9995,
    "ref_gain": 0.98, "ref_gain_negative": 0.9802, "ref_gain_first": 0.981, "first_read_a_mv": 1.6,
    "first_read_b_mv": 1.8, "first_read_mv": 1.7, "fit_rms_uv": 1.1, "pair_loss_ac": 4.0,
    "pair_loss_a_ac": 4.0, "pair_loss_b_ac": 3.0, "pair_loss_c_ac": -2.0,
    "pair_loss_d_ac": 1.0, "step_bench_s": 200.0,
}


def corner(monkeypatch, tmp_path, figures):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(HALVER)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(bench, "run_step_bench", lambda directory: dict(figures))
    monkeypatch.setattr(bench, "opamp_gain", lambda directory: 84.0)
    monkeypatch.setattr(bench, "hold_drift", lambda directory: figures.get("hold_drift_d_uv", -3.0))
    return bench.corner_parameters(tmp_path)


def test_corner_takes_step_bench_terms(monkeypatch, tmp_path):
    parameters = corner(monkeypatch, tmp_path, STEP_FIGURES)
    assert parameters.step_error + parameters.leak_drift == pytest.approx(12.5e-6, rel=1e-12)
    assert parameters.gain_pos == 1.0010
    assert parameters.gain_neg == 0.9990
    assert parameters.gain_res == 0.9995
    assert parameters.halving_offset == pytest.approx(-10e-6, rel=1e-12)
    assert parameters.ref_gain == 0.98
    assert parameters.pair_asymmetry == pytest.approx(0.9802 / 0.98 - 1, rel=1e-9)
    assert parameters.gain == np.inf

    # The bench measures the first read against gain_neg R(1), as the model reads it
    assert parameters.first_read == pytest.approx(1.7e-3, abs=1e-12)

    # The step bench's d already holds the leakage, so the hold bench's drift
    # is split out of it and the two add up to the step bench's d
    assert parameters.leak_drift == pytest.approx(-3e-6, rel=1e-12)
    assert parameters.step_error == pytest.approx(15.5e-6, rel=1e-12)


def test_leak_drift_adds_to_the_step_constant():
    # A leak drift moves every later read as d does, so the two add
    leak = replace(IDEAL, step_error=15e-6, leak_drift=-40e-6)
    step = replace(IDEAL, step_error=-25e-6)
    fractions = np.linspace(0.0, 1.0, 2001)
    assert np.array_equal(np.array(convert_many(fractions, leak)), np.array(convert_many(fractions, step)))
    assert ramp_linearity(replace(IDEAL, leak_drift=20e-6), 64).worst_dnl == pytest.approx(
        ramp_linearity(replace(IDEAL, step_error=20e-6), 64).worst_dnl)


def test_corner_fails_on_unread_hold_drift(monkeypatch, tmp_path):
    with pytest.raises(SimulationError):
        corner(monkeypatch, tmp_path, dict(STEP_FIGURES, hold_drift_d_uv=float("nan")))


@pytest.mark.parametrize("name", ["read_step_uv", "halving_offset_uv", "gain_neg",
                                  "first_read_mv"])
def test_corner_fails_on_unread_step_figure(monkeypatch, tmp_path, name):
    with pytest.raises(SimulationError):
        corner(monkeypatch, tmp_path, dict(STEP_FIGURES, **{name: float("nan")}))


def test_dnl_takes_every_sampled_ratio(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(bench, "corner_parameters", lambda directory: IDEAL)
    monkeypatch.setattr(bench, "pair_ratios",
                        lambda directory, seed=None: (0.0, 0.0) if seed is None
                        else (1e-4 * seed, -1e-4 * seed))
    bench.dnl(tmp_path)
    printed = capsys.readouterr().out
    assert printed.count("* seed ") == bench.RATIO_SAMPLES
    assert "* seed 30: epsilon offsets +3.000e-03 and -3.000e-03" in printed
    assert "dnl_lsb = " in printed and "missing_codes = " in printed
