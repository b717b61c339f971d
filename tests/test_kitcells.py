"""The kit's cells taken from their extracted layouts in place of the plain netlists."""

import pytest

from nowlip.kitcells import KitCellError, _merged_fingers, extracted_kit_cells

PLAIN = """* The cells of bench whole
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
* phase_gen
.subckt phase_gen clk y vddd vss
Xi clk vss vss vddd vddd y sky130_fd_sc_hd__inv_1
.ends phase_gen
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""

EXTRACTED = """* sky130_fd_sc_hd__inv_1, extracted by Magic
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
Cw0 A Y 4.76e-17
.ends sky130_fd_sc_hd__inv_1
"""


def write(tmp_path, extracted=EXTRACTED):
    (tmp_path / "cells.spice").write_text(PLAIN)
    folder = tmp_path / "extracted"
    folder.mkdir()
    if extracted is not None:
        (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(extracted)
    return tmp_path / "cells.spice", folder, tmp_path / "out.spice"


def test_every_copy_of_a_kit_cell_is_the_extracted_one(tmp_path):
    netlist, folder, out = write(tmp_path)
    assert extracted_kit_cells(netlist, folder, out) == ["sky130_fd_sc_hd__inv_1"]
    text = out.read_text()
    assert text.count("Cw0 A Y 4.76e-17") == 2
    assert "w=650000u" not in text


def test_the_project_cells_are_kept(tmp_path):
    netlist, folder, out = write(tmp_path)
    extracted_kit_cells(netlist, folder, out)
    assert "Xi clk vss vss vddd vddd y sky130_fd_sc_hd__inv_1" in out.read_text()
    assert ".ends phase_gen" in out.read_text()


def test_a_missing_extraction_fails(tmp_path):
    netlist, folder, out = write(tmp_path, extracted=None)
    with pytest.raises(KitCellError, match="missing; run make extract"):
        extracted_kit_cells(netlist, folder, out)


def test_other_ports_fail(tmp_path):
    netlist, folder, out = write(tmp_path, extracted=EXTRACTED.replace("A VGND VNB VPB VPWR Y", "A VGND VPWR Y"))
    with pytest.raises(KitCellError, match="ports"):
        extracted_kit_cells(netlist, folder, out)


def test_a_file_without_the_cell_fails(tmp_path):
    netlist, folder, out = write(tmp_path, extracted="* empty\n")
    with pytest.raises(KitCellError, match="holds no subcircuit"):
        extracted_kit_cells(netlist, folder, out)


WIDE = """.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.088 ps=0.92 w=0.65 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.088 ps=0.92 w=0.65 l=0.15
X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.088 ps=0.92 w=0.65 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X4 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.135 ps=1.27 w=1 l=0.15
Cw0 A Y 4.76e-17
.ends sky130_fd_sc_hd__inv_4
"""


def test_parallel_fingers_become_one_device_with_their_count():
    merged = _merged_fingers(WIDE).splitlines()
    devices = [line for line in merged if line.startswith("X")]
    assert devices == [
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.088 pd=0.92 as=0.088 ps=0.92 w=0.65 l=0.15 m=2 mult=2",
        "X2 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.088 ps=0.92 w=0.65 l=0.15",
        "X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15 m=2 mult=2",
    ]
    assert "Cw0 A Y 4.76e-17" in merged


def test_a_cell_without_parallel_fingers_is_unchanged():
    assert _merged_fingers(EXTRACTED) == EXTRACTED


def test_merged_fingers_carry_the_fingers_current_in_ngspice(tmp_path):
    import shutil
    import subprocess

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    model = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    deck = f"""* fingers against their merged device
.lib {model} tt
Vdd vdd 0 1.8
Vg g 0 0.9
Va a 0 0.9
Vb b 0 0.9
XA1 a g vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
XA2 vdd g a vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
XA3 a g vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15
XB b g vdd vdd sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.135 ps=1.27 w=1 l=0.15 m=3 mult=3
.control
op
print i(Va) i(Vb)
.endc
.end
"""
    (tmp_path / "deck.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    currents = dict(line.replace(" ", "").split("=") for line in done.stdout.splitlines() if line.startswith("i("))
    assert float(currents["i(va)"]) == pytest.approx(float(currents["i(vb)"]), rel=1e-6)
