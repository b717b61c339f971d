import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402

OUTPUT = """whole ss vdd=1.9 temp=85: cal_cycles=75, code=48, f3db_mhz=290.8, hd3_dbc=-39.65, tone_gain_db=-1.1961, run_s=478.2
row bandwidth, met on the schematic: 290.8 MHz (at least 282, at most 318) at ss vdd=1.9 temp=85
row hd3, missed on the schematic: -30.2 dBc (at most -35) at ss vdd=1.9 temp=85
row hd3_tight, missed on the schematic: -30.2 dBc (at most -40) at ss vdd=1.9 temp=85
row tone_gain, missed on the schematic: -1.7 dB (at least -1.5, at most 0.5) at ss vdd=1.9 temp=85
"""


def test_figures_keep_their_sign_and_value():
    values = crossings.figures(OUTPUT)
    assert values["code"] == 48
    assert values["hd3_dbc"] == -39.65
    assert values["tone_gain_db"] == -1.1961


def test_missed_rows_leave_out_stretch_rows_and_met_rows():
    assert crossings.missed_rows(OUTPUT) == ["hd3 -30.2", "tone_gain -1.7"]


def test_a_failed_bench_gives_no_figures():
    assert crossings.figures("whole: ngspice failed in transient; see transient.log\n") == {}


def test_every_crossing_is_a_case_once():
    names = [case[0] for case in crossings.cases()]
    assert len(names) == len(set(names)) == 16
    assert {"ss_low_passives", "ff_high_passives", "tt_load_20f", "tt_load_40f", "ss_1.7v_-20c", "ff_1.7v_85c"} <= set(names)
