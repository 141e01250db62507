#==============================================================================
# read_loop.py: read-loop margin inside the converter's own network
#==============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.spice import ROOT, SimulationError, corner_deck, simulate

CORE = ROOT / "cells" / "adc.spice"
LEVELS = (0.25, 0.35, 0.45, 0.55, 0.65, 0.75)
LEVEL_TOLERANCE = 5e-3
MID_TOLERANCE = 10e-3
FREQUENCIES = "dec 40 1e5 1e10"
WORKERS = 3

# Some points settle away from their level or from mid's, or find no
# operating point. Such a point runs again with the next shunt, which takes
# ngspice's stepping along another path.
SHUNTS = (1e10, 3e10)
EXPOSED = "inn loop_amplifier g mid out vg vbcm"

# mid sits at vg plus the reference on the read capacitor, Vr/2^k on the
# positive pair and -Vr/2^k on the negative one, within 0.1 V of vg from the
# second bit on. Each level is read from a capacitor of the pair that holds
# it.
MID_OFFSETS = {-0.1: "d", 0.0: "b", 0.1: "b"}

LOGIC = ["load_a", "refbottom_a", "vgbottom_a", "short_a", "read_a",
         "load_b", "refbottom_b", "vgbottom_b", "short_b", "read_b",
         "load_c", "refbottom_c", "vgbottom_c", "short_c", "read_c",
         "load_d", "refbottom_d", "vgbottom_d", "short_d", "read_d",
         "share_pos", "share_neg", "sample_top", "sample_bottom", "read_c1",
         "park_top_c4", "read_top_c4", "out_c4", "park_top_c5", "read_top_c5",
         "out_c5", "mid_reset", "zero_g", "zero_loop", "shift_charge",
         "comp_zero", "comp_strobe", "zero_inn",
         "mid_a", "mid_b", "mid_c", "mid_d"]


#------------------------------------------------------------------------------
# Switch state
#------------------------------------------------------------------------------

def read_state(letter):
    """Controls high in the read of bit 2 of pass A, with the pair capacitor letter read.

    These are the step bench's controls 100 ns before that bit's strobe: the
    read capacitor on G and mid, C4 taking the residue, C5 parked on vg with
    its bottom plate on out, shift_charge on and the other three reference
    capacitors' bottom plates on vg.
    """
    high = {f"read_{letter}", f"mid_{letter}", "read_top_c4", "out_c4",
            "park_top_c5", "out_c5", "shift_charge"}
    high |= {f"vgbottom_{other}" for other in "abcd" if other != letter}
    return high


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def broken_core(text):
    """adc_core as adc_core_read_loop, its op-amp's inverting input cut from inn.

    The network's inn and the op-amp's input become the ports inn and
    loop_amplifier, and g, mid, out, vg and vbcm are brought out for the
    operating point.
    """
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.split()[:2] == [".subckt", "adc_core"]]
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "adc_core"]]
    if len(starts) != 1 or len(ends) != 1:
        raise SimulationError(f"{CORE} does not hold one adc_core")
    start, end = starts[0], ends[0]
    header_end = start + 1
    while header_end < end and lines[header_end].startswith("+"):
        header_end += 1

    body = []
    cut = 0
    for line in lines[header_end:end]:
        fields = line.split()
        if fields and fields[0] == "Xopamp":
            if len(fields) < 4 or fields[3] != "inn":
                raise SimulationError("the op-amp of adc_core does not take inn as its third pin")
            line = re.sub(r"(\S+\s+\S+\s+\S+\s+)inn(\s)", r"\1loop_amplifier\2", line, count=1)
            cut += 1
        body.append(line)
    if cut != 1:
        raise SimulationError("adc_core holds no single op-amp instance Xopamp")

    header = [lines[start].replace("adc_core", "adc_core_read_loop", 1)] + lines[start + 1:header_end]
    return "\n".join(header + [f"+ {EXPOSED}"] + body + [".ends adc_core_read_loop"]) + "\n"


def deck(mid_offset, level, netlist_name, shunt=SHUNTS[0]):
    high = read_state(MID_OFFSETS[mid_offset])
    sources = []
    for name in LOGIC:
        state = "{vdd}" if name in high else "0"
        sources.append(f"Vlogic_{name:<14} logic_{name:<14} 0 {state}")
    logic_pins = " ".join(f"logic_{name}" for name in LOGIC)
    return f"""
*------------------------------------------------------------------------------
* Supplies, references and input
*------------------------------------------------------------------------------
Vdd      vdd       0        {{vdd}}
Vrp      vrp_src   0        0.9
Rrp      vrp_src   vrefp    100
Vcm      vcm_src   0        0.5
Rcm      vcm_src   vcm      100
Vin      vin_src   0        0.7
Rin      vin_src   vin      1k
Vpd      pd        0        0
Vrelease released  0        {{vdd}}

*------------------------------------------------------------------------------
* Controls of the read
*------------------------------------------------------------------------------
{chr(10).join(sources)}

*------------------------------------------------------------------------------
* Converter with the loop broken at the op-amp's input
*------------------------------------------------------------------------------
.include {netlist_name}
Xadc vdd 0 vddd vin vcm vrefp pd released decision
+ {logic_pins}
+ network amplifier g mid out vg vbcm
+ adc_core_read_loop

* Vbreak carries the voltage injection and Ibreak the current injection.
Vbreak   network   amplifier dc 0 ac 1
Ibreak   0         amplifier dc 0 ac 0

*------------------------------------------------------------------------------
* Operating point
*------------------------------------------------------------------------------
* G and mid float in the read. 10 MOhm resistors hold them at their levels
* against the switches' leakage at 85 C, with a corner near 10 kHz against
* 2 pF, a decade under the sweep.
Rgdc     g         vg       10meg
Bmid     middc     0        V = v(vg) + {mid_offset}
Rmiddc   mid       middc    10meg

* At DC the inductor makes the op-amp a follower of vbcm shifted by Vlevel,
* so out settles on it less the op-amp's input offset, under 1 mV at tt, 4
* mV at tt, 1.08 V, -20 C and 21 mV at ff_hot. A second operating point with
* Vlevel moved by that miss brings out onto the level. From the
* sweep's start the inductor is over 0.6 TOhm, open against the network. A
* servo of gain 100 through 2 MOhm and 1 F in its place made the operating
* point fall back to a transient, which cannot charge 1 F and ended with out
* at a rail, and a gain of 10 through the inductor failed every stepping at
* the one ff_hot point where it was tried.
Vlevel   setpoint  0        {level}
Bservo   shifted   0        V = v(out) - v(setpoint) + v(vbcm)
Lservo   shifted   network  1e6

* The other plates of the network float as well, and without a path to
* ground the operating point fails every stepping and falls back to a
* transient. rshunt gives every node 10 to 30 GOhm, a corner under 100 Hz
* against the smallest plate, and moves mid by about 3 mV. With 1 TOhm the
* stepping still failed at some levels.
.control
set num_threads=1
option gmin=1e-15 rshunt={shunt_name(shunt)}
op
let corrected = {level} - (v(out) - {level})
alter vlevel dc = $&corrected
op
let reached = v(out)
let middle = v(mid) - v(vg)
echo "reached = $&reached"
echo "middle = $&middle"
alter @vbreak[acmag] = 1
alter @ibreak[acmag] = 0
ac {FREQUENCIES}
wrdata voltage v(network) v(amplifier)
alter @vbreak[acmag] = 0
alter @ibreak[acmag] = 1
ac {FREQUENCIES}
wrdata current i(vbreak)
.endc
"""


#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------

def complex_columns(path, count):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise SimulationError(f"unreadable AC file {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 3 * count or data.shape[0] < 100:
        raise SimulationError(f"AC file {path} has an unexpected shape")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def margin(frequency, network, amplifier, current):
    """Crossover and phase margin of the loop gain from the two injections.

    T_v = -v(network)/v(amplifier) with the voltage injected, T_i = -i/(1 + i)
    with the current injected, and T = (T_v T_i - 1)/(T_v + T_i + 2).
    """
    voltage_ratio = -network / amplifier
    current_ratio = -current / (current + 1)
    loop = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude[0] <= 1 or abs(phase[0]) > 90:
        raise SimulationError("the loop gain at the sweep's start is not a large negative feedback")
    falling = np.where((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if falling.size == 0:
        raise SimulationError("the loop gain does not cross 1 in the sweep")
    index = falling[0]
    fraction = np.log(magnitude[index]) / (np.log(magnitude[index]) - np.log(magnitude[index + 1]))
    crossover = np.exp(np.log(frequency[index])
                       + fraction * (np.log(frequency[index + 1]) - np.log(frequency[index])))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])
    return crossover, 180.0 + phase_at


def shunt_name(shunt):
    return f"{shunt:.0e}".replace("e+", "e")


def offset_name(mid_offset):
    millivolts = round(mid_offset * 1000)
    return f"m{-millivolts}" if millivolts < 0 else f"p{millivolts}"


def point(mid_offset, level, directory, netlist):
    """Crossover and margin with mid at vg + mid_offset and out at level."""
    failures = []
    for shunt in SHUNTS:
        try:
            return attempt(mid_offset, level, directory, netlist, shunt)
        except SimulationError as error:
            failures.append(f"rshunt {shunt_name(shunt)}: {error}")
    raise SimulationError("; ".join(failures))


def attempt(mid_offset, level, directory, netlist, shunt):
    folder = Path(directory) / f"mid_{offset_name(mid_offset)}_out_{round(level * 1000)}_shunt_{shunt_name(shunt)}"
    title = f"read loop, mid at vg {mid_offset:+.1f} V, out at {level:.2f} V"
    log = simulate(corner_deck(title, deck(mid_offset, level, "adc_core_read_loop.spice", shunt)), folder,
                   "read_loop", timeout=1200, files={"adc_core_read_loop.spice": netlist})
    found = {match.group(1): float(match.group(2)) for match in
             re.finditer(r"^(reached|middle) = ([-+0-9.eE]+)\s*$", log, re.M)}
    if "reached" not in found or "middle" not in found:
        raise SimulationError(f"no operating point at out = {level:.2f} V, mid at vg {mid_offset:+.1f} V", log)
    if abs(found["reached"] - level) > LEVEL_TOLERANCE:
        raise SimulationError(f"out reached {found['reached']:.4f} V, not {level:.2f} V, "
                              f"with mid at vg {mid_offset:+.1f} V")
    if abs(found["middle"] - mid_offset) > MID_TOLERANCE:
        raise SimulationError(f"mid reached vg {found['middle']:+.4f} V, not vg "
                              f"{mid_offset:+.1f} V, at out = {level:.2f} V")
    frequency, (network, amplifier) = complex_columns(folder / "voltage", 2)
    same, (current,) = complex_columns(folder / "current", 1)
    if not np.array_equal(frequency, same):
        raise SimulationError("the two injections were swept at different frequencies")
    return margin(frequency, network, amplifier, current)


def read_loop(directory):
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    netlist = broken_core(CORE.read_text())
    points = [(offset, level) for offset in MID_OFFSETS for level in LEVELS]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {key: pool.submit(point, *key, directory, netlist) for key in points}
        results = {key: job.result() for key, job in jobs.items()}

    worst = None
    for (offset, level), (crossover, phase_margin) in results.items():
        tag = f"mid_{offset_name(offset)}_out_{round(level * 1000)}"
        print(f"crossover_{tag}_mhz = {crossover / 1e6:.4g}")
        print(f"pm_{tag}_deg = {phase_margin:.4g}")
        if worst is None or phase_margin < worst[0]:
            worst = (phase_margin, crossover)
    print(f"pm_deg = {worst[0]:.4g}")
    print(f"crossover_mhz = {worst[1] / 1e6:.4g}")


def main(arguments):
    if arguments:
        print("usage: python3 -m model.read_loop", file=sys.stderr)
        return 2
    directory = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "read_loop"))
    try:
        read_loop(directory)
    except (SimulationError, OSError) as error:
        print(f"read loop failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
