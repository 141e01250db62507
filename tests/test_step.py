#==============================================================================
# test_step.py: step bench figures from synthetic waveforms
#==============================================================================

import numpy as np
import pytest

from model import step
from model.spice import SimulationError
from model.step import COLUMNS, figures, read_schedule, read_waves

STEP        = 1e-9
STOP        = 14.4e-6
CAPACITANCE = 2.0e-12
VCM         = 0.51
VREFP       = 0.905
SAMPLE_NS   = 1300
STROBES_NS  = [2100 + 600 * bit for bit in range(10)] + [8500 + 600 * bit for bit in range(10)]
PATTERN     = "1010101010" + "0101010101"
BOTTOMS     = {"a": 0.70, "b": 0.69, "c": 0.50, "d": 0.52}


#------------------------------------------------------------------------------
# Synthetic bench
#------------------------------------------------------------------------------

def header(decisions=PATTERN, sample=f"{SAMPLE_NS}",
           strobes=" ".join(str(time) for time in STROBES_NS)):
    return ("*" + "=" * 78 + "\n* step_controls.inc: controls of the step bench\n"
            f"* decisions = {decisions}\n* sample_ns = {sample}\n* strobes_ns = {strobes}\n"
            "Vpd pd 0 pwl(0 1.2 200n 1.2 201n 0)\n")


def source_is_first(halving, passes):
    # Pass A starts each pair with its first capacitor, pass B with its second
    return (halving % 2 == 1) != (passes == 1)


def bench(d=0.0, gain_pos=1.0, gain_neg=1.0, gain_res=1.0, first_read=0.0, va=0.23,
          ref_gain=1.0, losses=None, decisions=PATTERN, first_read_b=None, offset=0.0):
    """Time, waveforms and schedule of a read network that follows the recursion.

    Vt(1)   = Va - gain_neg R-(1) + first_read, or first_read_b in pass B if given
    Vt(k+1) = gain_res Vt(k) + gain_pos R+(k+1) or - gain_neg R-(k+1), then + d
    R(k+1)  = (R(k) - loss of the source / C) / 2 on each pair, and
              (R(k) + offset) / 2 signed, the same sign on both pairs
    """
    losses = losses or {}
    offsets = (first_read, first_read if first_read_b is None else first_read_b)
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    vr = VREFP - VCM
    waves = {name: np.zeros_like(time) for name in COLUMNS}
    waves["vcm"][:] = VCM
    waves["vrefp"][:] = VREFP
    waves["vin"][:] = VCM + va
    waves["vg"][:] = 0.7
    across = {letter: np.zeros_like(time) for letter in "abcd"}

    def hold(wave, start_ns, stop_ns, value):
        wave[(time >= start_ns * 1e-9 - STEP / 2) & (time < stop_ns * 1e-9 - STEP / 2)] = value

    for passes in range(2):
        positive = negative = ref_gain * vr / 2
        vt = None
        for bit in range(1, 11):
            strobe = STROBES_NS[passes * 10 + bit - 1]
            for pair, sign, value in (("ab", 1.0, positive), ("cd", -1.0, negative)):
                for letter in pair:
                    hold(across[letter], strobe - 365, strobe + 100, sign * value)
                source = pair[0] if source_is_first(bit + 1, passes) else pair[1]
                hold(across[source], strobe + 100, strobe + 235, sign * value)

            subtract = bit == 1 or decisions[passes * 10 + bit - 2] == "1"
            if bit == 1:
                vt = va - gain_neg * negative + offsets[passes]
            elif subtract:
                vt = gain_res * vt - gain_neg * negative + d
            else:
                vt = gain_res * vt + gain_pos * positive + d
            hold(waves["out"], strobe - 100, strobe + 100, VCM + vt)

            halving = bit + 1
            first = source_is_first(halving, passes)
            positive = (positive - losses.get("a" if first else "b", 0.0) / CAPACITANCE
                        + offset) / 2
            negative = (negative - losses.get("c" if first else "d", 0.0) / CAPACITANCE
                        - offset) / 2

    for letter in "abcd":
        waves[f"bottom_{letter}"][:] = BOTTOMS[letter]
        waves[f"top_{letter}"] = BOTTOMS[letter] + across[letter]
    return time, waves, read_schedule(header(decisions))


#------------------------------------------------------------------------------
# Known answers
#------------------------------------------------------------------------------

def test_ideal_network_gives_unit_gains():
    time, waves, schedule = bench()
    result = figures(time, waves, schedule)
    assert result["step_uv"] == pytest.approx(0.0, abs=1e-3)
    for name in ("gain_pos", "gain_neg", "gain_res", "ref_gain", "ref_gain_first"):
        assert result[name] == pytest.approx(1.0, abs=1e-9)
    assert result["first_read_mv"] == pytest.approx(0.0, abs=1e-6)
    assert result["fit_rms_uv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("d", [37e-6, -19e-6, 1.9e-3])
def test_step_constant(d):
    time, waves, schedule = bench(d=d, gain_res=0.9991)
    result = figures(time, waves, schedule)
    assert result["step_uv"] == pytest.approx(d * 1e6, abs=1e-3)
    assert result["gain_res"] == pytest.approx(0.9991, abs=1e-9)


@pytest.mark.parametrize("gain_pos, gain_neg", [(1.0010, 0.9985), (0.9985, 1.0010)])
def test_add_and_subtract_gains_apart(gain_pos, gain_neg):
    time, waves, schedule = bench(d=25e-6, gain_pos=gain_pos, gain_neg=gain_neg,
                                     gain_res=1.0004, first_read=1.7e-3)
    result = figures(time, waves, schedule)
    assert result["gain_pos"] == pytest.approx(gain_pos, abs=1e-9)
    assert result["gain_neg"] == pytest.approx(gain_neg, abs=1e-9)
    assert result["gain_difference_ppm"] == pytest.approx((gain_pos - gain_neg) * 1e6, abs=1e-3)
    assert result["gain_res"] == pytest.approx(1.0004, abs=1e-9)
    assert result["step_uv"] == pytest.approx(25.0, abs=1e-3)
    assert result["fit_rms_uv"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("first_read", [6.4e-3, -0.5e-3])
def test_first_read_offset(first_read):
    time, waves, schedule = bench(d=40e-6, first_read=first_read)
    result = figures(time, waves, schedule)
    assert result["first_read_a_mv"] == pytest.approx(first_read * 1e3, abs=1e-6)
    assert result["first_read_b_mv"] == pytest.approx(first_read * 1e3, abs=1e-6)
    assert result["first_read_mv"] == pytest.approx(first_read * 1e3, abs=1e-6)
    assert result["step_uv"] == pytest.approx(40.0, abs=1e-3)


@pytest.mark.parametrize("first_a, first_b", [(6.4e-3, 7.2e-3), (7.2e-3, 6.4e-3)])
def test_first_read_of_each_pass(first_a, first_b):
    time, waves, schedule = bench(d=40e-6, first_read=first_a, first_read_b=first_b)
    result = figures(time, waves, schedule)
    assert result["first_read_a_mv"] == pytest.approx(first_a * 1e3, abs=1e-6)
    assert result["first_read_b_mv"] == pytest.approx(first_b * 1e3, abs=1e-6)
    assert result["first_read_mv"] == pytest.approx(6.8, abs=1e-6)


def test_first_read_against_input():
    # An input away from Vr/2 moves Vt(1) by itself, which is no offset
    time, waves, schedule = bench(first_read=1e-3, va=0.31)
    assert figures(time, waves, schedule)["first_read_mv"] == pytest.approx(1.0, abs=1e-6)


def test_reference_shortfall():
    time, waves, schedule = bench(ref_gain=0.9765)
    result = figures(time, waves, schedule)
    assert result["ref_gain"] == pytest.approx(0.9765, abs=1e-9)
    assert result["ref_gain_first"] == pytest.approx(0.9765, abs=1e-9)
    assert result["gain_pos"] == pytest.approx(1.0, abs=1e-9)


def test_decisions_pick_the_pair():
    # Pass A now adds where the default pattern subtracts, and the other way
    decisions = "0101010101" + "1010101010"
    time, waves, schedule = bench(gain_pos=1.002, gain_neg=0.999, decisions=decisions)
    result = figures(time, waves, schedule)
    assert result["gain_pos"] == pytest.approx(1.002, abs=1e-9)
    assert result["gain_neg"] == pytest.approx(0.999, abs=1e-9)


#------------------------------------------------------------------------------
# Pair loss
#------------------------------------------------------------------------------

@pytest.mark.parametrize("losses, worst", [
    ({"a": 5e-18, "b": -12e-18, "c": 3e-18, "d": 7e-18}, -12.0),
    ({"a": -12e-18, "b": 5e-18, "c": 7e-18, "d": 3e-18}, -12.0),
    ({"a": 3e-18, "b": 5e-18, "c": 15e-18, "d": -4e-18}, 15.0),
    ({"a": 3e-18, "b": 5e-18, "c": -4e-18, "d": 15e-18}, 15.0),
])
def test_pair_loss_per_source(losses, worst):
    time, waves, schedule = bench(d=10e-6, gain_pos=1.001, losses=losses)
    result = figures(time, waves, schedule)
    for letter, loss in losses.items():
        assert result[f"pair_loss_{letter}_ac"] == pytest.approx(loss * 1e18, abs=1e-3)
    assert result["pair_loss_ac"] == pytest.approx(worst, abs=1e-3)
    assert result["read_step_uv"] == pytest.approx(10.0, abs=1e-3)
    assert result["gain_pos"] == pytest.approx(1.001, abs=1e-9)


#------------------------------------------------------------------------------
# Halving offset
#------------------------------------------------------------------------------

@pytest.mark.parametrize("offset", [-12e-6, 20e-6])
def test_halving_offset_joins_the_step(offset):
    time, waves, schedule = bench(d=5e-6, gain_pos=1.02, gain_neg=1.03, offset=offset,
                                     ref_gain=0.976)
    result = figures(time, waves, schedule)
    assert result["halving_offset_uv"] == pytest.approx(offset * 1e6, abs=1e-3)
    assert result["read_step_uv"] == pytest.approx(5.0, abs=1e-3)
    assert result["step_uv"] == pytest.approx(5.0 + 1.025 * offset * 1e6, abs=1e-3)
    assert result["ref_gain"] == pytest.approx(0.976, abs=1e-9)
    assert result["ref_gain_negative"] == pytest.approx(0.976, abs=1e-9)


#------------------------------------------------------------------------------
# Broken inputs
#------------------------------------------------------------------------------

def test_schedule_reads_header():
    schedule = read_schedule(header())
    assert schedule.decisions == PATTERN
    assert schedule.sample == pytest.approx(1.3e-6)
    assert schedule.strobes[10] == pytest.approx(8.5e-6)


@pytest.mark.parametrize("text", [
    "",
    header().replace("* strobes_ns", "* strobe_times"),
    header().replace("* decisions", "* decision"),
    header().replace("* sample_ns", "* sampled"),
])
def test_missing_header_fails(text):
    with pytest.raises(SimulationError):
        read_schedule(text)


@pytest.mark.parametrize("text", [
    header(decisions=PATTERN[:-1] + "2"),
    header(decisions=PATTERN[:-1]),
    header(strobes=" ".join(str(time) for time in STROBES_NS[:-1])),
    header(strobes=" ".join(str(time) for time in STROBES_NS[:-1]) + " late"),
    header(sample="soon"),
    header(decisions=" "),
])
def test_garbled_header_fails(text):
    with pytest.raises(SimulationError):
        read_schedule(text)


def write_waves(path, rows, columns):
    np.savetxt(path, np.arange(rows * columns, dtype=float).reshape(rows, columns))


def test_waveform_file_reads(tmp_path):
    path = tmp_path / "step_waves.txt"
    write_waves(path, 200, 2 * len(COLUMNS))
    time, waves = read_waves(path)
    assert time.size == 200
    assert waves["out"][0] == 1.0
    assert waves["bottom_1"][0] == 2 * len(COLUMNS) - 1


@pytest.mark.parametrize("rows, columns", [(200, 2 * len(COLUMNS) - 2), (200, 2),
                                           (20, 2 * len(COLUMNS))])
def test_waveform_file_of_wrong_shape_fails(tmp_path, rows, columns):
    path = tmp_path / "step_waves.txt"
    write_waves(path, rows, columns)
    with pytest.raises(SimulationError):
        read_waves(path)


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_waves(tmp_path / "step_waves.txt")


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "step_waves.txt"
    path.write_text("0 0.5 0.5\n1e-9 0.5\n")
    with pytest.raises(SimulationError):
        read_waves(path)


def test_waveforms_ending_early_fail():
    time, waves, schedule = bench()
    end = np.searchsorted(time, 12e-6)
    with pytest.raises(SimulationError):
        figures(time[:end], {name: wave[:end] for name, wave in waves.items()}, schedule)


#------------------------------------------------------------------------------
# Command
#------------------------------------------------------------------------------

def test_command_prints_figures_and_time(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(step, "run_step_bench",
                        lambda directory: {"step_uv": 8.5, "gain_res": 1.0001, "step_bench_s": 891.5})
    assert step.main(["bench"]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["step_uv = 8.5", "gain_res = 1.0001", "step_bench_s = 891.5"]


def test_command_fails_when_the_bench_fails(monkeypatch, tmp_path):
    def failing(directory):
        raise SimulationError("ngspice exited with 1")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(step, "run_step_bench", failing)
    assert step.main(["bench"]) == 1


def test_command_needs_its_argument():
    assert step.main([]) == 2
