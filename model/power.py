#==============================================================================
# power.py: supply current of the converter with its gate-level sequencer
#==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from model import transient
from model.controls import CONTROLS
from model.spice import ROOT, SimulationError, command, run

SEQUENCER = ROOT / "build" / "synth" / "sequencer.spice"
LOGIC_WINDOW = 1.2e-6
LOGIC_START = 0.5e-6

#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def sequencer_instance(always_on="vdd", logic="vddd"):
    controls = " ".join(f"controls_{index}" for index in range(len(CONTROLS)))
    dout = " ".join(f"dout_{bit}" for bit in range(11))
    code = " ".join(f"code_{bit}" for bit in range(10))
    return (f"Xseq clk pd start d {controls}\n+ released done {dout}\n+ {code}\n"
            f"+ {always_on} {logic} 0 sequencer")


def core_instance():
    controls = " ".join(f"controls_{index}" for index in range(len(CONTROLS)))
    return f"Xadc vdd 0 vddd vin vcm vrefp pd released d\n+ {controls}\n+ adc_core"


def sensed_core(path):
    """adc_core with the vdd pin of each cell behind a 0 V source of its own.

    Returns the netlist text and the instance names, lower case, without X.
    """
    lines = Path(path).read_text().splitlines()
    inside = False
    cells = []
    text = []
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == "adc_core"
        elif fields and fields[0].lower().startswith(".ends") and inside:
            text += [f"Vsense_{cell} vdd vdd_{cell} 0" for cell in cells]
            inside = False
        elif inside and len(fields) > 1 and fields[0][0] in "Xx" and fields[1] == "vdd":
            cell = fields[0][1:].lower()
            cells.append(cell)
            line = line.replace(" vdd ", f" vdd_{cell} ", 1)
        text.append(line)
    if not cells:
        raise SimulationError(f"no cell of adc_core in {path} has a vdd pin")
    return "\n".join(text) + "\n", cells


POWER_DOWN = """power-down current with the gate-level sequencer
.include {header}
.include {netlist}
.include {core_netlist}
.include {sequencer}

Vdd    vdd     0       {{vdd}}
Vrp    vrp_src 0       0.9
Rrp    vrp_src vrefp   100
Vcm    vcm_src 0       0.5
Rcm    vcm_src vcm     100
Vin    vin_src 0       0.7
Rin    vin_src vin     1k
Vclk   clk     0       pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Vpd    pd      0       {{vdd}}
Vstart start   0       0
Vseq   vdd     vdd_seq 0
Vlogic vddd    vddd_seq 0
{bypass}
{core}
{sequencer_line}

.options gear reltol=1e-4 itl1=1000 itl6=500 srcsteps=100
.control
set num_threads=1
tran 1n 1u
meas tran supply_average avg i(Vdd) from=600n to=1u
let idd_ua = -1e6 * supply_average
echo "idd_ua = $&idd_ua"
{breakdown}
.endc
.end
"""

# Sources whose current the bench prints, with the sign of a supply
SOURCES = {"vddd": ("Vlogic", 1), "always_on": ("Vseq", 1), "vrefp": ("Vrp", -1),
           "vcm": ("Vcm", -1), "vin": ("Vin", -1), "clk": ("Vclk", -1), "pd": ("Vpd", -1)}

LOGIC = """logic power of the gate-level sequencer
.include {header}
.include {sequencer}

Vdd    vdd     0       {{vdd}}
Vddd   vddd    0       {{vdd}}
Vclk   clk     0       pulse(0 {{vdd}} 0 1n 1n 49n 100n)
Vpd    pd      0       pwl(0 {{vdd}} 100n {{vdd}} 101n 0)
Vstart start   0       pwl(0 0 475n 0 476n {{vdd}} 625n {{vdd}} 626n 0)
Vd     d       0       pulse(0 {{vdd}} 0 1n 1n 599n 1200n)
{sequencer_line}

.options gear reltol=1e-4 itl1=1000 itl6=500 srcsteps=100
.control
set num_threads=1
tran 1n {stop}
meas tran supply_average avg i(Vdd) from={start} to={stop}
meas tran core_average avg i(Vddd) from={start} to={stop}
let logic_ua = -1e6 * (supply_average + core_average)
echo "logic_ua = $&logic_ua"
.endc
.end
"""


def environment_paths():
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SimulationError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not SEQUENCER.exists():
        raise SimulationError(f"{SEQUENCER} is missing; run make synth")
    return header, netlist


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

def breakdown_lines(cells):
    """Measures of each source and cell supply, in uA drawn."""
    probes = [(name, source, sign) for name, (source, sign) in SOURCES.items()]
    probes += [(cell, f"v.xadc.vsense_{cell}", 1) for cell in cells]
    lines = []
    for name, source, sign in probes:
        lines.append(f"meas tran average_{name} avg i({source}) from=600n to=1u")
        lines.append(f"let idd_{name}_ua = {sign}e6 * average_{name}")
        lines.append(f'echo "idd_{name}_ua = $&idd_{name}_ua"')
    return "\n".join(lines)


def power_down(directory):
    """Supply current in power-down, with the logic header and with vddd tied to vdd.

    The run with the header also prints the current of every source and of
    each cell's vdd pin. The drivers' figure leaves out the logic behind the
    header, which idd_vddd_ua gives.
    """
    header, netlist = environment_paths()
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    text, cells = sensed_core(ROOT / "cells" / "adc.spice")
    core_netlist = directory / "adc_sensed.spice"
    core_netlist.write_text(text)
    sequencer_line = sequencer_instance(always_on="vdd_seq", logic="vddd_seq")

    names = [f"idd_{name}_ua" for name in list(SOURCES) + cells]
    figures = {}
    for name, bypass, breakdown in (("idd_ua", "", breakdown_lines(cells)),
                                    ("idd_no_header_ua", "Rbypass vdd vddd 1", "")):
        deck = POWER_DOWN.format(header=header, netlist=netlist, core_netlist=core_netlist,
                                 sequencer=SEQUENCER, bypass=bypass, core=core_instance(),
                                 sequencer_line=sequencer_line, breakdown=breakdown)
        wanted = ["idd_ua"] + (names if breakdown else [])
        found = run(deck, directory / name, wanted)
        if breakdown:
            figures.update(found)
        else:
            figures[name] = found["idd_ua"]

    figures["idd_drivers_ua"] -= figures["idd_vddd_ua"]
    print(f"idd_ua = {figures['idd_ua']:.4f}")
    print(f"idd_no_header_ua = {figures['idd_no_header_ua']:.4f}")
    for name in names:
        print(f"{name} = {figures[name]:.4f}")


def active(directory):
    """Converter supply over two conversions of 1/3 plus the logic over its first 1.2 us.

    The gate-level sequencer runs alone over its start, setup and first bit,
    because a whole conversion of it takes the better part of an hour. Its
    run and the conversions go on side by side.
    """
    header, netlist = environment_paths()
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = LOGIC_START + LOGIC_WINDOW
    logic_deck = LOGIC.format(header=header, sequencer=SEQUENCER, start=f"{LOGIC_START:.3e}",
                              stop=f"{stop:.3e}", sequencer_line=sequencer_instance())
    with ThreadPoolExecutor(max_workers=2) as pool:
        logic_job = pool.submit(run, logic_deck, Path(directory) / "logic", ["logic_ua"], 3000)
        analog_job = pool.submit(transient.convert, transient.THIRD, Path(directory) / "analog",
                                 header, netlist, vdd, transient.THIRD_CONVERSIONS)
        logic_ua = logic_job.result()["logic_ua"]
        analog_ua = analog_job.result()[0].supply_ua
    print(f"analog_ua = {analog_ua:.3f}")
    print(f"logic_ua = {logic_ua:.3f}")
    print(f"active_mw = {vdd * (analog_ua + logic_ua) * 1e-3:.4f}")


BENCHES = {"active": active, "powerdown": power_down}


def main(arguments):
    return command(BENCHES, arguments, "model.power", "power")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
