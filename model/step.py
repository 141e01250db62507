#==============================================================================
# step.py: figures of the step bench from its waveforms
#==============================================================================

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.spice import ROOT, SimulationError, corner_deck, deck_body, simulate_shared

CONTROLS_FILE = ROOT / "benches" / "step" / "step_controls.inc"
DECK = ROOT / "benches" / "step.sp"
WAVES = "step_waves.txt"
COLUMNS = ["out", "vcm", "vin", "vrefp", "vg", "g", "mid", "inn",
           "top_a", "bottom_a", "top_b", "bottom_b", "top_c", "bottom_c", "top_d", "bottom_d",
           "top_1", "bottom_1"]
BITS = 10
PAIR_CAPACITANCE = 2.0e-12

# About 15 minutes of one core alone, but more than 30 with the conversions
# beside it, where a shorter limit ended the run and the next bench ran it
# again from the start.
STEP_TIMEOUT = 5400

# Times against the strobe (c3b) of a bit, in seconds
READ_START = -355e-9      # just before c0a, with mid still reset
SHORT_OPEN = 225e-9       # after c5a, the short of S(k) open and the share not yet closed
NEXT_READ = 245e-9        # just before c0a of the next bit
SAMPLE_SETTLE = -5e-9     # just before sample_top opens


#------------------------------------------------------------------------------
# Schedule
#------------------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    decisions: str
    sample:    float
    strobes:   np.ndarray


def read_schedule(text):
    """Decisions, sample time and strobe times from the controls file's header."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\*\s*(decisions|sample_ns|strobes_ns)\s*=\s*(.+)$", line)
        if match:
            found[match.group(1)] = match.group(2).split()
    if set(found) != {"decisions", "sample_ns", "strobes_ns"}:
        raise SimulationError("the step controls file lacks decisions, sample_ns or strobes_ns")
    try:
        decisions = found["decisions"][0]
        sample = float(found["sample_ns"][0]) * 1e-9
        strobes = np.array([float(word) for word in found["strobes_ns"]]) * 1e-9
    except (IndexError, ValueError) as error:
        raise SimulationError(f"unreadable step controls header: {error}") from error
    if len(decisions) != 2 * BITS or set(decisions) - {"0", "1"} or strobes.size != 2 * BITS:
        raise SimulationError("the step controls file needs 20 decisions and 20 strobes")
    return Schedule(decisions, sample, strobes)


def read_capacitor(decisions, passes, bit):
    """Letter of S(bit), the capacitor read in that bit, as the sequencer picks it."""
    earlier = decisions[passes * BITS + bit - 2] if bit > 1 else "1"
    negative = earlier == "1"
    first = (bit % 2 == 1) != (passes == 1)
    return ("c" if first else "d") if negative else ("a" if first else "b")


#------------------------------------------------------------------------------
# Waveforms
#------------------------------------------------------------------------------

def read_waves(path):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"unreadable waveform file {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS) or data.shape[0] < 100:
        raise SimulationError(f"waveform file {path} has an unexpected shape")
    time = data[:, 0]
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(COLUMNS)}


def at(time, wave, moment):
    if moment < time[0] or moment > time[-1]:
        raise SimulationError(f"the waveforms end before {moment * 1e9:.0f} ns")
    return float(np.interp(moment, time, wave))


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def figures(time, waves, schedule):
    """d, read gains, residue gain, reference gain, first-read offset and pair loss.

    Vt(k)   = out - vcm at the strobe of bit k
    R(k)    = top - bottom of S(k) just before its read, signed
    Vt(k+1) = gain_res Vt(k) + gain_pos R+ + gain_neg R- + d
    Vt(1)   = Va + gain_neg R-(1) + first_read
    R(k)    = ref_gain Vr / 2^k + c (1 - 2^(1-k)) on the positive pair,
              the same with -ref_gain_negative on the negative pair

    c is the level that the halvings in the bits leave on a pair at zero R,
    of one sign on both pairs, so every read carries it like d. step_uv is
    the whole constant per read against the halved references, d + g c.
    """
    def value(name, moment):
        return at(time, waves[name], moment)

    def across(letter, moment):
        return value(f"top_{letter}", moment) - value(f"bottom_{letter}", moment)

    sample = schedule.sample + SAMPLE_SETTLE
    va = value("vin", sample) - value("vcm", sample)
    vr = value("vrefp", sample) - value("vcm", sample)

    rows, targets, firsts, halvings, levels = [], [], [], [], []
    losses = {letter: [] for letter in "abcd"}
    for passes in range(2):
        strobes = schedule.strobes[passes * BITS:(passes + 1) * BITS]
        residue = [value("out", moment) - value("vcm", moment) for moment in strobes]
        for bit in range(1, BITS + 1):
            letter = read_capacitor(schedule.decisions, passes, bit)
            reference = across(letter, strobes[bit - 1] + READ_START)
            positive = letter in "ab"
            ideal = vr / 2 ** bit
            halvings.append([ideal if positive else 0.0, 0.0 if positive else -ideal,
                             1 - 2.0 ** (1 - bit)])
            levels.append(reference)
            if bit == 1:
                firsts.append((residue[0] - va, reference))
                continue
            rows.append([residue[bit - 2], reference if positive else 0.0,
                         0.0 if positive else reference, 1.0])
            targets.append(residue[bit - 1])

        # Halving bit + 1 follows the read of bit; S(bit + 1) is its source
        for bit in range(1, BITS):
            moment = strobes[bit - 1]
            for pair, sign in (("ab", 1.0), ("cd", -1.0)):
                source = pair[0] if (bit + 1 + passes) % 2 == 1 else pair[1]
                before = sum(across(letter, moment + SHORT_OPEN) for letter in pair)
                after = sum(across(letter, moment + NEXT_READ) for letter in pair)
                losses[source].append(sign * PAIR_CAPACITANCE * (before - after))

    solution, _, _, _ = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)
    gain_res, gain_pos, gain_neg, step = solution
    fit = np.array(rows) @ solution - np.array(targets)
    first_reads = [read - gain_neg * reference for read, reference in firsts]

    halvings = np.array(halvings)
    if not (np.any(halvings[:, 0]) and np.any(halvings[:, 1])):
        raise SimulationError("the decisions read only one of the pairs")
    (ref_gain, ref_gain_negative, offset), _, _, _ = np.linalg.lstsq(
        halvings, np.array(levels), rcond=None)
    first_level = levels[0]
    loss_by_source = {letter: float(np.mean(values)) for letter, values in losses.items()}
    worst_loss = max(loss_by_source.values(), key=abs)
    result = {
        "step_uv":        (step + (gain_pos + gain_neg) / 2 * offset) * 1e6,
        "read_step_uv":   step * 1e6,
        "halving_offset_uv": offset * 1e6,
        "gain_pos":       gain_pos,
        "gain_neg":       gain_neg,
        "gain_difference_ppm": (gain_pos - gain_neg) * 1e6,
        "gain_res":       gain_res,
        "fit_rms_uv":     float(np.sqrt(np.mean(fit ** 2))) * 1e6,
        "ref_gain":       ref_gain,
        "ref_gain_negative": ref_gain_negative,
        "ref_gain_first": abs(first_level) / (vr / 2),
        "first_read_a_mv": first_reads[0] * 1e3,
        "first_read_b_mv": first_reads[1] * 1e3,
        "first_read_mv":  float(np.mean(first_reads)) * 1e3,
        "pair_loss_ac":   worst_loss * 1e18,
    }
    for letter, loss in loss_by_source.items():
        result[f"pair_loss_{letter}_ac"] = loss * 1e18
    return result


def seconds_of(log):
    match = re.search(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise SimulationError("the ngspice log gives no analysis time")
    return float(match.group(1))


def print_figures(result, seconds):
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    print(f"step_bench_s = {seconds:.1f}")


#------------------------------------------------------------------------------
# Running
#------------------------------------------------------------------------------

def run_step_bench(directory):
    """The step bench at the corner that signoff describes, as the model reads it.

    Every model bench at one corner shares one run of it.
    """
    body = deck_body(DECK).replace("$ROOT/", f"{ROOT}/")
    log, folder = simulate_shared(corner_deck("step bench for the model", body), directory, "step",
                                  timeout=STEP_TIMEOUT)
    schedule = read_schedule(CONTROLS_FILE.read_text())
    time, waves = read_waves(folder / WAVES)
    result = figures(time, waves, schedule)
    result["step_bench_s"] = seconds_of(log)
    return result


def main(arguments):
    """The step bench as signoff's command, in the run folder that it names."""
    if arguments != ["bench"]:
        print("usage: python3 -m model.step bench", file=sys.stderr)
        return 2
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "step"))
    try:
        result = run_step_bench(directory)
    except (SimulationError, KeyError, OSError) as error:
        print(f"step figures failed: {error}", file=sys.stderr)
        return 1
    seconds = result.pop("step_bench_s")
    print_figures(result, seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
