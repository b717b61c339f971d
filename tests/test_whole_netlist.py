"""whole: the cells' netlist it takes and the timing of its transient decks."""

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


ENV = {"header": "header.spice", "netlist": "cells.spice", "corner": "ss", "dir": "."}


def deck_times(deck):
    """The supply ramp's end, the clock's first edge and rst_n's release in a transient deck."""
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip() and not line.startswith("*")}
    ramp = float(lines["vsupply"].split("pwl(")[1].rstrip(")").split()[2])
    clock = float(lines["vclock"].split("pulse(")[1].split()[2])
    reset = [float(value) for value in lines["vreset"].split("pwl(")[1].rstrip(")").split()]
    released = next(time for time, level in zip(reset[2::2], reset[3::2]) if level > 0)
    return ramp, clock, released


@pytest.mark.parametrize("ramp", [whole.RAMP, whole.SLOW_RAMP])
def test_reset_is_released_500_ns_after_either_ramp(monkeypatch, ramp):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    supply, clock, released = deck_times(whole.transient_deck(ENV, 1.7, 1.7, 2e-6, ramp=ramp))
    assert supply == pytest.approx(ramp)
    assert ramp < clock < ramp + whole.PERIOD
    assert released - ramp == pytest.approx(500e-9, abs=10e-9)


def test_a_calibration_run_carries_no_tone(monkeypatch):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    deck = whole.transient_deck(ENV, 1.7, 1.7, 2e-6, tone=False)
    assert f"sin({whole.VCM} 0 " in deck
    assert f"sin({whole.VCM} {whole.TONE_PEAK_PER_SIDE} " in whole.transient_deck(ENV, 1.7, 1.7, 2e-6)


def test_an_unknown_mode_fails(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["whole.py", "fastramp"])
    with pytest.raises(SystemExit, match="usage"):
        whole.main()


def test_the_tone_is_set_at_the_output_before_its_window(monkeypatch):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    adjusts = whole.tone_adjust_times(1.8e-6)
    deck = whole.transient_deck(ENV, 1.7, 1.7, adjusts[-1] + 100e-9, adjust_times=adjusts)
    control = deck[deck.index(".control"):]
    assert control.count("resume") == whole.ADJUSTS
    assert control.index("stop when time") < control.index("tran ")
    assert all(f"stop when time = {at:.6g}" in control for at in adjusts)
    assert f"tone_amp * {whole.OUTPUT_PEAK:g} / tone_peak" in control
    assert "alter @vinn[sin] = [ 1.05 $&tone_ampn" in control


def test_a_calibration_run_is_not_paused(monkeypatch):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    deck = whole.transient_deck(ENV, 1.7, 1.7, 2e-6, tone=False, adjust_times=whole.tone_adjust_times(1.8e-6))
    assert "resume" not in deck and "stop when" not in deck


def test_a_kit_cell_without_its_extraction_fails(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(whole, "EXTRACTED_KIT_CELLS", tmp_path / "absent")
    with pytest.raises(SystemExit, match="missing; run make extract"):
        whole.kit_cells_extracted({"netlist": str(netlist), "dir": str(tmp_path)})


def test_a_netlist_without_kit_cells_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(SystemExit, match="holds no kit cell"):
        whole.kit_cells_extracted({"netlist": str(netlist), "dir": str(tmp_path)})


def test_the_second_calibration_follows_the_tone_with_a_500_ns_pulse(monkeypatch):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    adjusts = whole.tone_adjust_times(1.8e-6)
    window_stop = adjusts[-1] + whole.ADJUST_SETTLE + whole.TONE_PERIODS / whole.TONE
    second = window_stop + whole.SECOND_RESET_AFTER_TONE
    deck = whole.transient_deck(ENV, 1.7, 1.7, 4e-6, adjust_times=adjusts, tone_off=window_stop, second_reset=second)
    control = deck[deck.index(".control"):]
    assert control.count("resume") == whole.ADJUSTS + 1
    assert f"stop when time = {window_stop:.9g}" in control
    assert "alter @vinp[sin] = [ 1.05 0 " in control and "alter @vinn[sin] = [ 1.05 0 " in control
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip() and not line.startswith("*")}
    reset = [float(value) for value in lines["vreset"].split("pwl(")[1].rstrip(")").split()]
    falls = [time for time, level, after in zip(reset[0::2], reset[1::2], reset[3::2]) if level > 0 and after == 0]
    rises = [time for time, level, after in zip(reset[2::2], reset[3::2], reset[5::2]) if level == 0 and after > 0]
    assert falls == [pytest.approx(second)]
    assert rises[-1] - falls[0] == pytest.approx(whole.SECOND_RESET_LOW, abs=1e-9)
    mark = [float(value) for value in lines["vwindow"].split("pwl(")[1].rstrip(")").split()]
    assert mark[2] == pytest.approx(window_stop, abs=1e-15)


def test_a_run_without_a_second_calibration_has_one_release(monkeypatch):
    monkeypatch.setattr(whole, "includes", lambda env: "* includes")
    deck = whole.transient_deck(ENV, 1.7, 1.7, 2e-6, adjust_times=whole.tone_adjust_times(1.8e-6))
    lines = {line.split()[0]: line for line in deck.splitlines() if line.strip() and not line.startswith("*")}
    reset = [float(value) for value in lines["vreset"].split("pwl(")[1].rstrip(")").split()]
    assert len(reset) == 6 and "tone off" not in deck


@pytest.mark.parametrize("switch, sample", [(0, False), (1, True)])
def test_a_mismatch_sample_is_told_by_its_header(tmp_path, switch, sample):
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.param MC_MM_SWITCH={switch}\n.param MC_PR_SWITCH=0\n")
    assert whole.mismatch_sample({"header": str(header)}) is sample


def test_an_unreadable_header_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read the run's header"):
        whole.mismatch_sample({"header": str(tmp_path / "absent.spice")})


def test_the_tone_window_ends_on_the_point_that_the_run_wrote():
    np = pytest.importorskip("numpy")
    from nowlip import measure
    # the slow ramp's window end, which the simulator writes one step of the float below
    released = whole.SLOW_RAMP + whole.RESET_AFTER_RAMP
    adjusts = whole.tone_adjust_times(released + whole.CYCLE_BUDGET * whole.PERIOD + whole.SETTLE_AFTER_DONE)
    window_stop = adjusts[-1] + whole.ADJUST_SETTLE + whole.TONE_PERIODS / whole.TONE
    written = float(f"{window_stop:.10e}")
    assert written < window_stop
    time_axis = np.array([0.0, 1e-6, written - 1e-11, written, written + 5e-10])
    kept, end = whole.tone_window(time_axis, window_stop)
    assert end == written and kept.tolist() == [True, True, True, True, False]
    samples = np.ones_like(time_axis[kept])
    assert measure.power_mw(time_axis[kept], [(samples, 1.0)], end - 1e-6, end) == pytest.approx(1e3)


def test_a_run_without_the_window_mark_fails():
    np = pytest.importorskip("numpy")
    with pytest.raises(whole.MeasureError, match="no time point at the tone window's end"):
        whole.tone_window(np.array([0.0, 1e-6, 2e-6]), 1.5e-6)
