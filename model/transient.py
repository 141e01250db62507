#==============================================================================
# transient.py: top-level conversions on transistors
#==============================================================================

import os
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.controls import CONTROLS
from model.spice import ROOT, SimulationError, read_figures, simulate_shared

CLOCK_PERIOD = 100e-9
CONVERSION_CYCLES = 140
VCM = 0.5
VREFP = 0.9

# 1/3 is always converted twice back to back from 1 us after release, so that
# one run gives the wake code and the steady-state code and serves every bench.
THIRD = 1 / 3
THIRD_CONVERSIONS = 2

#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

BENCH = """top-level conversion
.include {header}
.include {netlist}
.include {root}/cells/adc.spice
.include cosim_instance.inc

* supplies and references through their source impedance
Vdd    vdd     0       {{vdd}}
Vrp    vrp_src 0       {vrefp}
Rrp    vrp_src vrefp   100
Crp    vrefp   0       20p
Vcm    vcm_src 0       {vcm}
Rcm    vcm_src vcm     100
Ccm    vcm     0       20p

* column input, 1 kOhm and 1 pF of column line
Vin    vin_src 0       {vin}
Rin    vin_src vin     1k
Cin    vin     0       1p

* clock, power-down and start with 1 ns edges
Vclk   clk     0       pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Vpd    pd      0       pwl(0 {{vdd}} {pd_release} {{vdd}} {pd_edge} 0)
Vstart start   0       pwl({start_pulses})

Xadc vdd 0 vddd vin vcm vrefp pd released d
{controls}
+ adc_core

* The operating point needs more than the default 100 iterations of each
* gmin step, because the holders float behind open switches in power-down.
.options gear reltol=1e-4 method=gear itl1=1000 itl6=500 srcsteps=100
.control
set num_threads=1
save v(d) v(controls_36) v(done) v(xadc.out) v(vcm) i(Vdd) {dout_nodes}
tran 1n {stop}{start_mode}
meas tran supply_average avg i(Vdd) from={first_start} to={stop}
let supply_ua = -1e6 * supply_average
echo "supply_ua = $&supply_ua"
wrdata {data} v(d) v(controls_36) v(done) v(xadc.out) v(vcm) {dout_nodes}
rusage all
.endc
.end
"""


@dataclass
class Conversion:
    fraction:   float
    code:       int
    dout:       int
    code_a:     int
    code_b:     int
    residues:   np.ndarray
    seconds:    float
    supply_ua:  float


def cosim_include():
    """The sequencer's d_cosim lines with the compiled RTL found from any folder."""
    text = (ROOT / "benches" / "seq" / "cosim_instance.inc").read_text()
    if "$ROOT/" not in text:
        raise SimulationError("cosim_instance.inc does not name the project root as $ROOT")
    return text.replace("$ROOT/", f"{ROOT}/")


def control_ports():
    nodes = [f"controls_{index}" for index in range(len(CONTROLS))]
    return "\n".join("+ " + " ".join(nodes[i:i + 8]) for i in range(0, len(nodes), 8))


def start_pulses(starts):
    """A start pulse of 150 ns around each start time, with 1 ns edges."""
    points = ["0 0"]
    for start in starts:
        points += [f"{start - 25e-9:.4e} 0", f"{start - 24e-9:.4e} {{vdd}}",
                   f"{start + 125e-9:.4e} {{vdd}}", f"{start + 126e-9:.4e} 0"]
    return " ".join(points)


def deck(fraction, header, netlist, conversions=1, delay=1e-6, pd_release=200e-9, power_up=False):
    """Releases pd, starts a conversion after the delay and the next ones back to back.

    With power_up the transient starts from every node at 0 V with pd high, as
    after a supply ramp, instead of from an operating point.
    """
    starts = [pd_release + delay + index * CONVERSION_CYCLES * CLOCK_PERIOD
              for index in range(conversions)]
    stop = starts[-1] + CONVERSION_CYCLES * CLOCK_PERIOD
    return BENCH.format(
        header=header, netlist=netlist, root=ROOT, controls=control_ports(),
        vrefp=VREFP, vcm=VCM, vin=VCM + fraction * (VREFP - VCM),
        pd_release=pd_release, pd_edge=pd_release + 1e-9,
        start_pulses=start_pulses(starts), first_start=starts[0],
        stop=stop, start_mode=" uic" if power_up else "", data="waves.txt",
        dout_nodes=" ".join(f"v(dout_{bit})" for bit in range(11)))


#------------------------------------------------------------------------------
# Reading the waveforms
#------------------------------------------------------------------------------

def strobe_ends(time, strobe, threshold):
    """Times where the strobe falls through the threshold."""
    above = strobe > threshold
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    return time[falls]


def decode(time, columns, vdd, conversions=1):
    """Pass codes, dout and code of each conversion from the waveforms."""
    decision, strobe, done, out, vcm = columns[:5]
    dout_bits = columns[5:16]
    ends = strobe_ends(time, strobe, vdd / 2)
    if ends.size != 20 * conversions:
        raise SimulationError(f"{ends.size} strobes seen, {20 * conversions} expected")
    sample = ends - 2e-9
    bits = np.interp(sample, time, decision) > vdd / 2
    residues = np.interp(sample, time, out) - np.interp(sample, time, vcm)
    weights = 1 << np.arange(9, -1, -1)
    results = []
    for index in range(conversions):
        first = 20 * index
        # done rises three cycles after the last strobe and holds until the next start
        moment = min(ends[first + 19] + 500e-9, time[-1])
        if np.interp(moment, time, done) < vdd / 2:
            raise SimulationError(f"done did not rise after conversion {index}")
        dout = sum(1 << bit for bit in range(11)
                   if np.interp(moment, time, dout_bits[bit]) > vdd / 2)
        results.append((int(weights @ bits[first:first + 10]),
                        int(weights @ bits[first + 10:first + 20]),
                        int(dout), min(1023, (int(dout) + 1) >> 1),
                        residues[first:first + 20]))
    return results


def read_waves(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise SimulationError(f"waveform file {path} has an unexpected shape")
    return data[:, 0], [data[:, 2 * i + 1] for i in range(columns)]


#------------------------------------------------------------------------------
# Per-read constant
#------------------------------------------------------------------------------

@dataclass
class ReadFit:
    gain_add:      float
    gain_subtract: float
    add:           float
    subtract:      float
    rms:           float
    reads:         int


def read_constants(conversions, vr=VREFP - VCM):
    """Read gains and constants fitted to the residues at the strobes.

    Vt(k) - Vt(k-1) =  gain_add Vr / 2^k + add                 after a 0
    Vt(k) - Vt(k-1) = -gain_subtract Vr / 2^k + subtract       after a 1

    A parked residue comes back whole here. The step bench puts its residue
    gain within 1e-4 of one, which moves a constant by a few uV at most on
    the residues of a conversion. Each constant holds every charge that a
    read of its sign leaves on the network, with the offset of the pair that
    it reads, where the step bench's step_uv takes one offset for both pairs.
    """
    rows, targets = [], []
    for conversion in conversions:
        for passes, code in enumerate((conversion.code_a, conversion.code_b)):
            bits = [(code >> (9 - index)) & 1 for index in range(10)]
            residues = conversion.residues[10 * passes:10 * passes + 10]
            for bit in range(2, 11):
                subtract = bits[bit - 2] == 1
                share = vr / 2 ** bit
                rows.append([0.0 if subtract else share, -share if subtract else 0.0,
                             0.0 if subtract else 1.0, 1.0 if subtract else 0.0])
                targets.append(residues[bit - 1] - residues[bit - 2])
    rows, targets = np.array(rows), np.array(targets)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise SimulationError("the decisions hold too few adds or subtracts to fit the reads")
    solution, _, _, _ = np.linalg.lstsq(rows, targets, rcond=None)
    fit = rows @ solution - targets
    return ReadFit(*solution, float(np.sqrt(np.mean(fit ** 2))), len(targets))


#------------------------------------------------------------------------------
# Running
#------------------------------------------------------------------------------

def convert(fraction, directory, header, netlist, vdd, conversions=1, delay=1e-6, timeout=None):
    """Conversions of one input on transistors, back to back after a wake-up.

    The run is shared with every other bench that asks for the same
    conversions at the same corner.
    """
    files = {"cosim_instance.inc": cosim_include()}
    timeout = timeout or 3600 * conversions

    # At ss_cold ngspice finds no operating point of the whole converter. The
    # run then starts from a power-up in power-down and says so.
    try:
        log, folder = simulate_shared(deck(fraction, header, netlist, conversions, delay),
                                      directory, "convert", timeout, files)
    except SimulationError as error:
        if "operating point could not be simulated" not in error.log:
            raise
        print(f"* input {fraction:.6f}: no operating point, started from a power-up in power-down")
        log, folder = simulate_shared(deck(fraction, header, netlist, conversions, delay,
                                           power_up=True), directory, "convert", timeout, files)
    time, columns = read_waves(folder / "waves.txt", 16)
    seconds = next((float(line.split("=")[1]) for line in log.splitlines()
                    if "Total analysis time" in line), float("nan"))
    supply_ua = read_figures(log, ["supply_ua"])["supply_ua"]
    return [Conversion(fraction, code, dout, code_a, code_b, residues, seconds, supply_ua)
            for code_a, code_b, dout, code, residues in decode(time, columns, vdd, conversions)]


def convert_all(fractions, directory, header, netlist, vdd, conversions=None, workers=None):
    """One ngspice run for each input, at most `workers` at a time.

    conversions maps an input to the number of its conversions back to back,
    one where it is not given. Returns every conversion of every input.
    """
    conversions = conversions or {}
    workers = workers or min(len(fractions), int(os.environ.get("CONVERT_WORKERS", "7")))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(convert, fraction, Path(directory) / f"input{index}",
                            header, netlist, vdd, conversions.get(fraction, 1))
                for index, fraction in enumerate(fractions)]
        return [result for job in jobs for result in job.result()]
