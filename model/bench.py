#==============================================================================
# bench.py: model benches that signoff runs as commands
#==============================================================================

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

from model import transient
from model.transient import THIRD, THIRD_CONVERSIONS
from model.converter import IDEAL, code_of, ramp_linearity
from model.spice import ROOT, SimulationError, command, corner_deck, deck_body, run
from model.step import run_step_bench

CAPACITOR = re.compile(r"^\s*X\S+\s+(\S+)\s+\S+\s+cap_cmim\s+(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.]+)u\b", re.IGNORECASE)
THRESHOLD = 0.2e-3
RATIO_SAMPLES = 30
RATIO_WORKERS = 3
CAP_SECTION = re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+cap_[a-z]+)\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"^\.option\s+seed\s*=\s*\d+\s*$", re.IGNORECASE | re.MULTILINE)
SEVEN = [0.25, THIRD, 0.5, 2 / 3, 0.75, 0.834, 0.951]
STEP_FIGURES = ["step_uv", "ref_gain_first", "first_read_a_mv", "first_read_b_mv", "first_read_mv",
                "fit_rms_uv", "pair_loss_ac"]


#------------------------------------------------------------------------------
# Figures from the netlist and from block simulations
#------------------------------------------------------------------------------

def capacitor_areas(netlist_text, subcircuit):
    """Area in um2 of the cap_cmim instances of one subcircuit, by top-plate net.

    Extraction renames the instances, so a capacitor is known by its top plate.
    """
    areas = {}
    inside = False
    for line in netlist_text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"] and len(words) > 1:
            inside = words[1] == subcircuit
        elif words[:1] == [".ends"]:
            inside = False
        elif inside:
            match = CAPACITOR.match(line)
            if match:
                sizes = dict((key.lower(), float(value)) for key, value in SIZE.findall(match.group(2)))
                if set(sizes) != {"w", "l"}:
                    raise SimulationError(f"capacitor without w and l: {line.strip()}")
                top = match.group(1).lower()
                areas[top] = areas.get(top, 0.0) + sizes["w"] * sizes["l"]
    return areas


def pair_epsilon(areas, first, second):
    if first not in areas or second not in areas:
        raise SimulationError(f"pair capacitors {first} and {second} not found")
    return (areas[first] - areas[second]) / (areas[first] + areas[second])


def mismatch_header(text, seed):
    """The corner's header with the MIM capacitors' mismatch on, at a fixed seed."""
    text, sections = CAP_SECTION.subn(lambda match: match.group(1) + "_mismatch", text)
    text, seeds = SEED.subn(f".option seed={seed}", text)
    if sections != 1 or seeds != 1:
        raise SimulationError("the corner header has no single cornerCAP.lib section and seed")
    return text


def pair_ratios(directory, seed=None):
    """epsilon_pos and epsilon_neg from the halving bench, nominal or at one seed."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if seed is not None:
        header = mismatch_header(header, seed)
    deck = (f"pair ratios from the halving bench\n{header}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n"
            f"{deck_body(ROOT / 'benches' / 'halving.sp')}\n.end\n")
    name = "nominal" if seed is None else f"seed_{seed}"
    figures = run(deck, Path(directory) / "ratios" / name, ["epsilon_pos", "epsilon_neg"])
    return figures["epsilon_pos"], figures["epsilon_neg"]


def sampled_ratios(directory, workers=2):
    """Pair ratio offsets from the kit's MIM mismatch, one per fixed seed."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        nominal = pool.submit(pair_ratios, directory)
        samples = [pool.submit(pair_ratios, directory, seed) for seed in range(1, RATIO_SAMPLES + 1)]
        nominal_pos, nominal_neg = nominal.result()
        return [(pos - nominal_pos, neg - nominal_neg) for pos, neg in (job.result() for job in samples)]


def opamp_gain(directory):
    deck = corner_deck("op-amp gain for the model", deck_body(ROOT / "benches" / "opamp_ac.sp"))
    return run(deck, Path(directory) / "opamp_ac", ["gain_db"])["gain_db"]


def hold_drift(directory):
    """Signed drift in uV that leakage into the held read nodes adds to every later read."""
    deck = corner_deck("hold leakage for the model", deck_body(ROOT / "benches" / "hold_leakage.sp"))
    return run(deck, Path(directory) / "hold_leakage", ["drift_d_uv"])["drift_d_uv"]


def corner_parameters(directory):
    """Model parameters from block simulations at this corner, noise off.

    The step bench's read gains are closed-loop figures that already hold the
    op-amp's finite gain and the settling of a read, so the model takes A as
    infinite and settling as zero here. The op-amp's gain is printed beside
    them for reference. The step bench's d holds the leakage over the real
    hold times too, so the hold bench's drift is split out of it rather than
    added to it.
    """
    directory = Path(directory)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    areas = capacitor_areas(netlist, "halver")

    # Two workers keep at most two ngspice runs at a time
    with ThreadPoolExecutor(max_workers=2) as pool:
        step_job = pool.submit(run_step_bench, directory / "step")
        gain_job = pool.submit(opamp_gain, directory)
        drift_job = pool.submit(hold_drift, directory)
        step, gain_db, drift_uv = step_job.result(), gain_job.result(), drift_job.result()
    unread = [name for name, value in step.items() if not math.isfinite(value)]
    if unread:
        raise SimulationError("step bench figures not finite: " + ", ".join(unread))
    if not math.isfinite(drift_uv):
        raise SimulationError("hold leakage drift not finite")

    parameters = replace(IDEAL,
                         epsilon=pair_epsilon(areas, "top_a", "top_b"),
                         epsilon_negative=pair_epsilon(areas, "top_c", "top_d"),
                         pair_asymmetry=step["ref_gain_negative"] / step["ref_gain"] - 1,
                         ref_gain=step["ref_gain"],
                         gain_pos=step["gain_pos"],
                         gain_neg=step["gain_neg"],
                         gain_res=step["gain_res"],
                         step_error=(step["read_step_uv"] - drift_uv) * 1e-6,
                         leak_drift=drift_uv * 1e-6,
                         halving_offset=step["halving_offset_uv"] * 1e-6,
                         first_read=step["first_read_mv"] * 1e-3)
    print(f"opamp_gain_db = {gain_db:.3f}")
    print(f"hold_drift_d_uv = {drift_uv:.6g}")
    for name in STEP_FIGURES:
        print(f"step_{name} = {step[name]:.6g}")
    print(f"step_bench_s = {step['step_bench_s']:.1f}")
    return parameters


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

def dnl(directory):
    """The ramp with the netlist's pair ratios, then with each sampled mismatch added.

    The halving runs of the sampled ratios go on beside the step bench,
    which is the longest run of the corner's parameters.
    """
    with ThreadPoolExecutor(max_workers=1) as pool:
        offsets_job = pool.submit(sampled_ratios, directory, RATIO_WORKERS)
        parameters = replace(corner_parameters(directory), threshold=THRESHOLD)
        offsets = offsets_job.result()
    print_parameters(parameters)
    netlist = ramp_linearity(parameters, points_per_code=64)
    print(f"dnl_netlist_lsb = {netlist.worst_dnl:.4f}")
    print(f"missing_codes_netlist = {netlist.missing_codes}")

    # Mismatch samples of the pair ratios
    worst = netlist
    for seed, (positive, negative) in enumerate(offsets, start=1):
        sample = replace(parameters, epsilon=parameters.epsilon + positive,
                         epsilon_negative=parameters.negative_epsilon() + negative)
        linearity = ramp_linearity(sample, points_per_code=64)
        print(f"* seed {seed}: epsilon offsets {positive:+.3e} and {negative:+.3e}, "
              f"DNL {linearity.worst_dnl:.4f} LSB, {linearity.missing_codes} missing")
        if (linearity.missing_codes, linearity.worst_dnl) > (worst.missing_codes, worst.worst_dnl):
            worst = linearity
    spread = np.array(offsets)
    print(f"epsilon_sigma_pos = {spread[:, 0].std(ddof=1):.4g}")
    print(f"epsilon_sigma_neg = {spread[:, 1].std(ddof=1):.4g}")
    print(f"dnl_lsb = {worst.worst_dnl:.4f}")
    print(f"inl_lsb = {worst.worst_inl:.4f}")
    print(f"missing_codes = {worst.missing_codes}")


def print_parameters(parameters):
    p = parameters
    if math.isinf(p.gain):
        print("* model op-amp gain infinite, held in the measured read gains")
    else:
        print(f"model_gain_db = {20 * math.log10(p.gain):.3f}")
    print(f"model_epsilon = {p.epsilon:.6g}")
    print(f"model_epsilon_negative = {p.negative_epsilon():.6g}")
    print(f"model_pair_asymmetry = {p.pair_asymmetry:.6g}")
    print(f"model_ref_gain = {p.ref_gain:.6g}")
    print(f"model_gain_pos = {p.gain_pos:.6g}")
    print(f"model_gain_neg = {p.gain_neg:.6g}")
    print(f"model_gain_res = {p.gain_res:.6g}")
    print(f"model_first_read_mv = {p.first_read * 1e3:.6g}")
    print(f"model_step_uv = {p.step_error * 1e6:.6g}")
    print(f"model_leak_drift_uv = {p.leak_drift * 1e6:.6g}")
    print(f"model_halving_offset_uv = {p.halving_offset * 1e6:.6g}")
    print(f"model_settling = {p.settling:.6g}")
    print(f"model_threshold_mv = {p.threshold * 1e3:.6g}")
    print(f"model_noise_uv = {p.noise * 1e6:.6g}")


def conversions(directory, fractions):
    """Transistor codes of the inputs against their ideal and model codes."""
    parameters = corner_parameters(directory)
    print_parameters(parameters)
    results = transient.convert_all(fractions, Path(directory) / "convert",
                                    os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                    float(os.environ["SIGNOFF_VDD"]), {THIRD: THIRD_CONVERSIONS})
    errors, differences = [], []
    for result in results:
        ideal = code_of(result.fraction)
        model = code_of(result.fraction, parameters)
        errors.append(abs(result.code - ideal))
        differences.append(abs(result.code - model))
        print(f"* input {result.fraction:.6f}: code {result.code} (passes {result.code_a} "
              f"and {result.code_b}), ideal {ideal}, model {model}, {result.seconds:.0f} s")
    print(f"error_lsb = {max(errors)}")
    print(f"model_diff_lsb = {max(differences)}")

    # Per-read constant of the conversions themselves
    reads = transient.read_constants(results)
    print(f"read_gain_add = {reads.gain_add:.6g}")
    print(f"read_gain_subtract = {reads.gain_subtract:.6g}")
    print(f"read_add_uv = {reads.add * 1e6:.4g}")
    print(f"read_subtract_uv = {reads.subtract * 1e6:.4g}")
    print(f"read_fit_rms_uv = {reads.rms * 1e6:.4g}")
    print(f"read_constant_uv = {max(reads.add, reads.subtract, key=abs) * 1e6:.4g}")
    print(f"transient_s = {max(result.seconds for result in results):.1f}")


def seven(directory):
    conversions(directory, SEVEN)


def third(directory):
    conversions(directory, [THIRD])


def wake(directory):
    """The first conversion of 1/3 after release against the one that follows it."""
    first, steady = transient.convert(THIRD, Path(directory) / "wake", os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"],
                                      float(os.environ["SIGNOFF_VDD"]), THIRD_CONVERSIONS)
    for name, result in (("begun 1 us after release", first), ("the next one", steady)):
        print(f"* {name}: code {result.code} (passes {result.code_a} and {result.code_b})")
    print(f"wake_code = {first.code}")
    print(f"steady_code = {steady.code}")
    print(f"error_lsb = {abs(first.code - steady.code)}")
    print(f"transient_s = {first.seconds:.1f}")


def eps3(directory):
    linearity = ramp_linearity(replace(IDEAL, epsilon=0.03), points_per_code=64)
    print(f"dnl_lsb = {linearity.worst_dnl:.4f}")
    print(f"missing_codes = {linearity.missing_codes}")


BENCHES = {"dnl": dnl, "eps3": eps3, "seven": seven, "third": third, "wake": wake}


def main(arguments):
    return command(BENCHES, arguments, "model.bench", "model")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
