#==============================================================================
# test_ratios.py: mismatch header of the sampled pair ratios
#==============================================================================

import pytest

from model.bench import mismatch_header
from model.spice import SimulationError

HEADER = """* ss_cold
.lib /kit/models/cornerMOSlv.lib mos_ss
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerDIO.lib dio_ss
.option seed=1
.temp -20
"""


def test_capacitor_section_and_seed_change():
    text = mismatch_header(HEADER, 17)
    assert ".lib /kit/models/cornerCAP.lib cap_wcs_mismatch\n" in text
    assert ".option seed=17\n" in text
    assert "mos_ss\n" in text
    assert "seed=1\n" not in text


def test_header_without_capacitor_section_fails():
    with pytest.raises(SimulationError):
        mismatch_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_wcs\n", ""), 3)


def test_header_without_seed_fails():
    with pytest.raises(SimulationError):
        mismatch_header(HEADER.replace(".option seed=1\n", ""), 3)
