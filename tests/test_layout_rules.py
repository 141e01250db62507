#==============================================================================
# test_layout_rules.py: LU.b and wide-metal counts on small cells
#==============================================================================

import json
import os
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"

LAYERS = {
    "activ":  (1, 0),
    "psd":    (14, 0),
    "nwell":  (31, 0),
    "cont":   (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "top2":   (134, 0),
}


#------------------------------------------------------------------------------
# Cells
#------------------------------------------------------------------------------

def tie(x, y):
    return [("activ", (x, y, x + 1, y + 1)), ("psd", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            ("cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58)),
            ("metal1", (x + 0.2, y + 0.2, x + 0.8, y + 0.8))]


NPLUS = [("activ", (0, 0, 2, 2))]

# name: (shapes, LU.b count, wide-metal count)
CASES = {
    "tie_near":        (NPLUS + tie(15, 0), 0, 0),
    "tie_far":         (NPLUS + tie(30, 0), 1, 0),
    "stripe_past_tie": ([("activ", (0, 0, 60, 1))] + tie(-5, 0), 1, 0),
    "tie_uncontacted": (NPLUS + [shape for shape in tie(15, 0) if shape[0] != "cont"], 1, 0),
    "nplus_in_well":   (NPLUS + [("nwell", (-1, -1, 3, 3))], 0, 0),
    "metal1_close":    ([("metal1", (0, 0, 0.5, 5)), ("metal1", (0.7, 0, 1.0, 5))], 0, 1),
    "metal1_apart":    ([("metal1", (0, 0, 0.5, 5)), ("metal1", (0.72, 0, 1.02, 5))], 0, 0),
    "metal1_narrow":   ([("metal1", (0, 0, 0.3, 5)), ("metal1", (0.5, 0, 0.8, 5))], 0, 0),
    "metal1_short":    ([("metal1", (0, 0, 0.5, 5)), ("metal1", (0.7, 0, 1.0, 0.9))], 0, 0),
    "metal1_finger":   ([("metal1", (0, 0, 2, 5)), ("metal1", (2, 2, 4, 2.2)),
                         ("metal1", (2.2, 2.4, 4, 2.6))], 0, 0),
    "metal3_close":    ([("metal3", (0, 0, 0.4, 5)), ("metal3", (0.63, 0, 0.93, 5))], 0, 1),
    "metal3_apart":    ([("metal3", (0, 0, 0.4, 5)), ("metal3", (0.64, 0, 0.94, 5))], 0, 0),
    "metal2_wide":     ([("metal2", (0, 0, 12, 12)), ("metal2", (12.5, 0, 13, 12))], 0, 1),
    "metal2_spaced":   ([("metal2", (0, 0, 12, 12)), ("metal2", (12.6, 0, 13.1, 12))], 0, 0),
    "top2_close":      ([("top2", (0, 0, 6, 60)), ("top2", (10, 0, 12, 60))], 0, 1),
    "top2_apart":      ([("top2", (0, 0, 6, 60)), ("top2", (11, 0, 13, 60))], 0, 0),
}


# Runs in the Python that has the klayout module, which pytest's may lack
DRAW = """
import json, sys
import klayout.db as db
for name, shapes in json.load(sys.stdin).items():
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, datatype, box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(f"{sys.argv[1]}/{name}.gds")
"""


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def python_exe():
    assert os.environ.get("PYTHON_EXE"), "PYTHON_EXE must name a Python with the klayout module"
    return os.environ["PYTHON_EXE"]


@pytest.fixture(scope="module")
def cells(python_exe, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cells")
    shapes = {name: [(*LAYERS[layer], box) for layer, box in CASES[name][0]] for name in CASES}
    subprocess.run([python_exe, "-c", DRAW, str(folder)], input=json.dumps(shapes), text=True,
                   check=True)
    return folder


def run_rules(python_exe, *arguments, environment=None):
    return subprocess.run([python_exe, str(RULES), *map(str, arguments)], capture_output=True,
                          text=True, env=environment)


def figures(output):
    values = []
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values.append((name, int(value)))
    return values


#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CASES)
def test_counts(python_exe, cells, name):
    _, latchup, wide = CASES[name]
    result = run_rules(python_exe, cells / f"{name}.gds")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == [("latchup_b", latchup), ("wide_metal_space", wide)]


def test_every_cell_printed(python_exe, cells):
    result = run_rules(python_exe, cells / "tie_near.gds", cells / "tie_far.gds")
    assert result.returncode == 0, result.stderr
    assert [value for name, value in figures(result.stdout) if name == "latchup_b"] == [0, 1]


def test_unreadable_gds(python_exe, tmp_path):
    broken = tmp_path / "broken.gds"
    broken.write_bytes(b"not a stream file")
    result = run_rules(python_exe, broken)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_missing_gds(python_exe, tmp_path):
    result = run_rules(python_exe, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_no_gds(python_exe):
    assert run_rules(python_exe).returncode != 0


def test_missing_layer_map(python_exe, cells, tmp_path):
    result = run_rules(python_exe, cells / "tie_near.gds", "--layers", tmp_path / "absent.lyp")
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_layer_map_without_layer(python_exe, cells, tmp_path):
    layers = tmp_path / "short.lyp"
    layers.write_text("<layer-properties><properties><name>Activ.drawing</name>"
                      "<source>1/0@1</source></properties></layer-properties>")
    result = run_rules(python_exe, cells / "tie_near.gds", "--layers", layers)
    assert result.returncode != 0
    assert figures(result.stdout) == []


def test_unset_kit(python_exe, cells):
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_rules(python_exe, cells / "tie_near.gds", environment=environment)
    assert result.returncode != 0
    assert figures(result.stdout) == []
