"""whole refuses a cells' netlist that does not hold the extracted biquad."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402

EXTRACTED = """* biquad, extracted by Magic
.subckt biquad inp inn outp outn vcm vbn vbcn vbcp vbp vdd vss
Cw0 inn inp 1.2e-14
.ends
"""

SCHEMATIC = """* biquad: two-integrator loop of four gm cells
.subckt biquad inp inn outp outn vcm vbn vbcn vbcp vbp vdd vss
.ends
"""


def test_an_extracted_biquad_is_taken(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    whole.extracted_biquad(netlist)


def test_a_schematic_biquad_fails_with_the_reason(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    with pytest.raises(SystemExit, match="holds no extracted biquad"):
        whole.extracted_biquad(netlist)


def test_a_missing_netlist_fails_with_the_reason(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the cells' netlist"):
        whole.extracted_biquad(tmp_path / "absent.spice")
