"""Known answers of the model (nowlip/model.py) and of the model bench's readers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from nowlip import measure, model  # noqa: E402
from nowlip.measure import MeasureError  # noqa: E402
from nowlip.model import ModelError  # noqa: E402

import model as bench  # noqa: E402  (benches/model.py)

GM = 5.79e-3
C1 = 1.05e-12
C2 = 3.29e-12
FREQUENCY = np.logspace(5, 9.5, 2000)


def test_ideal_biquad_has_the_analytic_delay_f0_and_q():
    stage = model.Biquad(GM, C1, C2)
    # omega0 = gm / sqrt(C1 C2) and Q = sqrt(C1 / C2), so the delay at DC, 1 / (Q omega0), is C2 / gm
    delay = measure.group_delay(FREQUENCY, stage.response(FREQUENCY))
    assert delay[0] == pytest.approx(C2 / GM, rel=1e-4)
    assert stage.f0 == pytest.approx(GM / (2 * np.pi * np.sqrt(C1 * C2)))
    assert stage.q == pytest.approx(np.sqrt(C1 / C2))
    assert abs(stage.response(1e3)) == pytest.approx(1, rel=1e-9)


def test_a_second_order_low_pass_has_its_analytic_magnitude():
    stage = model.Biquad(GM, C1, C2)
    x = FREQUENCY / stage.f0
    expected = 1 / np.sqrt((1 - x**2) ** 2 + (x / stage.q) ** 2)
    assert np.allclose(np.abs(stage.response(FREQUENCY)), expected, rtol=1e-9)


def test_the_cascade_delay_is_the_sum_of_the_stages():
    first, second = model.Biquad(GM, C1, C2), model.Biquad(1.2 * GM, C1, C2)
    delay = measure.group_delay(FREQUENCY, model.cascade((first, second), FREQUENCY))
    assert delay[0] == pytest.approx(C2 / GM + C2 / (1.2 * GM), rel=1e-4)


def test_excess_delay_keeps_the_dc_delay_and_lowers_f0_as_its_expansion_says():
    tau = 10e-12
    plain = model.Biquad(GM, C1, C2)
    late = model.Biquad(GM, C1, C2, cx=tau * GM)
    # H = 1 / (1 + s C2 / G + s^2 C1 C2 / G^2) with 1/G = exp(s tau) / gm: the s term is C2/gm
    # whatever tau, and the s^2 term grows to C1 C2 / gm^2 + C2 tau / gm
    assert measure.group_delay(FREQUENCY, late.response(FREQUENCY))[0] == pytest.approx(C2 / GM, rel=1e-4)
    s = 2j * np.pi * FREQUENCY
    closed = 1 / (1 + s * C2 * np.exp(s * tau) / GM + s**2 * C1 * C2 * np.exp(2 * s * tau) / GM**2)
    assert np.allclose(late.response(FREQUENCY), closed, rtol=1e-9)
    # the delay turns the damping term's phase, so the peak rises and Q with it
    assert np.abs(late.response(FREQUENCY)).max() > np.abs(plain.response(FREQUENCY)).max()


def test_a_swapped_polarity_tone_flips_its_phase_not_its_gain():
    nowlip = linear_nowlip()
    time = np.arange(0, 80e-9, 5e-12)
    source = 0.05 * np.sin(2 * np.pi * 50e6 * time)
    straight = nowlip.tone(20, 50e6, 0.05, time)
    swapped = nowlip.tone(20, 50e6, -0.05, time)
    gain = measure.tone_gain_db(time, source, straight, 50e6, 4)
    assert measure.tone_gain_db(time, -source, swapped, 50e6, 4) == pytest.approx(gain, abs=1e-9)
    assert measure.tone_gain_db(time, source, swapped, 50e6, 4) == pytest.approx(gain, abs=1e-9)
    assert np.allclose(swapped, -straight)
    # the phase against the unswapped source moves by 180 degrees
    reference = np.exp(-2j * np.pi * 50e6 * time)
    turn = np.angle(np.sum(swapped * reference) / np.sum(straight * reference), deg=True)
    assert abs(turn) == pytest.approx(180, abs=1e-6)


def linear_nowlip(target_code=20.3, half_lsb=True, comparator_offset=0.0):
    """A model whose chord gm is exactly linear in the replica's leg current and whose loop balances at target_code."""
    lsb = 3.2e-6
    main = model.Dac(82e-6, tuple(lsb * 2**bit for bit in range(6)))
    replica = model.Dac(82e-6 - lsb / 2, main.bits)
    per_amp = 4.4                                  # chord gm per ampere of leg current
    law = model.GmLaw((np.log(per_amp), 1.0, 0.0))  # gm = per_amp * I exactly
    target = per_amp * float(main.current(0) + lsb * target_code)
    loop = model.Loop(cs=target / model.F_CLK, cint=0.82e-12, droop=0.0, remainder=0.0, comparator_offset=comparator_offset)
    return model.Nowlip(main_dac=main, replica_dac=replica, main_gm=model.GmLaw((np.log(8 * per_amp), 1.0, 0.0)),
                        replica_gm=law, chord=law, biquad=model.Biquad(1.0, C1, C2), loop=loop,
                        half_lsb=half_lsb)


@pytest.mark.parametrize("target_code", [0.2, 7.49, 7.51, 20.3, 31.6, 32.4, 47.5001, 62.9])
def test_the_search_lands_on_the_nearest_code(target_code):
    assert linear_nowlip(target_code).calibrate() == int(np.floor(target_code + 0.5))


@pytest.mark.parametrize("target_code", [7.6, 20.3, 31.9])
def test_without_the_half_lsb_the_search_truncates(target_code):
    assert linear_nowlip(target_code, half_lsb=False).calibrate() == int(np.floor(target_code))


def test_the_search_stays_within_the_codes():
    assert linear_nowlip(-3).calibrate() == 0
    assert linear_nowlip(80).calibrate() == 63


def test_a_comparator_offset_moves_the_landing_by_its_charge():
    # a plate offset worth 0.4 code pushes a landing at 20.3 over the half-code threshold
    nowlip = linear_nowlip(20.3)
    step = nowlip.loop.plate_voltage(float(nowlip.chord(nowlip.replica_leg(20)))) - \
        nowlip.loop.plate_voltage(float(nowlip.chord(nowlip.replica_leg(21))))
    assert linear_nowlip(20.3, comparator_offset=-0.4 * step).calibrate() == 21
    assert linear_nowlip(20.3, comparator_offset=+0.4 * step).calibrate() == 20
    assert linear_nowlip(20.3, comparator_offset=+0.9 * step).calibrate() == 19


def test_the_drive_order_cancels_the_replica_offset_to_first_order():
    loop = model.Loop(cs=7e-12, cint=0.82e-12, droop=0.0, remainder=0.0)
    offset = model.Loop(cs=7e-12, cint=0.82e-12, droop=0.0, remainder=0.0, replica_offset=6e-3)
    assert offset.plate_voltage(0.7e-3) == pytest.approx(loop.plate_voltage(0.7e-3), abs=1e-12)
    unbalanced = model.Loop(cs=7e-12, cint=0.82e-12, droop=0.0, remainder=0.0, replica_offset=6e-3, order=(1, 1, -1, 1))
    assert unbalanced.plate_voltage(0.7e-3) != pytest.approx(loop.plate_voltage(0.7e-3), abs=1e-6)


def test_a_dac_fit_recovers_its_bit_currents():
    dac = model.Dac(81e-6, (3.1e-6, 6.3e-6, 12.6e-6, 25.1e-6, 50.4e-6, 100.9e-6))
    codes = np.arange(64)
    fitted = model.Dac.fit(codes, dac.current(codes))
    assert fitted.base == pytest.approx(dac.base)
    assert np.allclose(fitted.bits, dac.bits)


def test_a_biquad_fit_recovers_its_parameters():
    truth = model.Biquad(1.0, 1.02e-12, 3.31e-12, 12e-6, 9e-6, 0.19e-12)
    gms = [5.1e-3, 6.6e-3]
    responses = [model.cascade([model.Biquad(gm, truth.c1, truth.c2, truth.go1, truth.go2, truth.cx)] * 2, FREQUENCY)
                 for gm in gms]
    fitted, residue = model.fit_biquad(FREQUENCY, responses, gms)
    assert fitted.c1 == pytest.approx(truth.c1, rel=1e-3)
    assert fitted.c2 == pytest.approx(truth.c2, rel=1e-3)
    assert fitted.go1 == pytest.approx(truth.go1, rel=1e-2)
    assert fitted.go2 == pytest.approx(truth.go2, rel=1e-2)
    assert fitted.cx == pytest.approx(truth.cx, rel=1e-2)
    assert residue < 1e-4


def test_each_cell_of_an_ideal_biquad_pair_reaches_the_output_with_unit_gain_at_low_frequency():
    # below f0 a node-1 cell's noise current gm vn leaves vn at the output (1/G from node 1), and
    # so does the node-2 cell's; eight cells in two biquads give 8 vn^2
    density = (4e-9) ** 2
    nowlip = model.Nowlip(**{**linear_nowlip().__dict__, "cell_noise": density})
    assert nowlip.output_noise(20, np.array([1e3]))[0] == pytest.approx(8 * density, rel=1e-6)


def test_integrated_noise_of_a_flat_density_is_its_root_times_the_band():
    frequency = np.linspace(0, 1e9, 1001)
    assert model.integrated_noise(frequency, np.full(frequency.size, 1e-16)) == pytest.approx(np.sqrt(1e-16 * 1e9))


def test_a_model_without_cell_noise_refuses_a_noise_figure():
    with pytest.raises(ModelError, match="no cell noise"):
        linear_nowlip().output_noise(20, FREQUENCY)


def test_garbled_block_results_fail_with_the_file_named(tmp_path):
    (tmp_path / "blocks.txt").write_text("0 1e-3 0 1e-4\nthis is not a number\n")
    with pytest.raises(MeasureError, match="blocks.txt"):
        bench.read_blocks(tmp_path)


def test_missing_block_results_fail_with_the_file_named(tmp_path):
    with pytest.raises(MeasureError, match="blocks.txt was not written"):
        bench.read_blocks(tmp_path)


def test_a_block_table_of_the_wrong_codes_fails(tmp_path):
    rows = "\n".join(" ".join(f"{code} 1e-3" for _ in range(5)) for code in range(10))
    (tmp_path / "blocks.txt").write_text(rows + "\n")
    with pytest.raises(MeasureError, match="one row a code"):
        bench.read_blocks(tmp_path)


def test_a_capacitance_far_from_cs_fails(tmp_path):
    (tmp_path / "cs.txt").write_text(" 1.0e+06 -6.9e-09\n")
    with pytest.raises(MeasureError, match="few picofarads"):
        bench.capacitance(tmp_path / "cs.txt")


def test_too_few_points_for_a_law_fail():
    with pytest.raises(ModelError, match="three points"):
        model.GmLaw.fit([1e-4, 2e-4], [1e-3, 1.4e-3])
    with pytest.raises(ModelError, match="seven codes"):
        model.Dac.fit([0, 1, 2], [1e-4, 1.1e-4, 1.2e-4])


def test_a_saved_model_loads_back_equal(tmp_path):
    nowlip = linear_nowlip()
    model.save(nowlip, tmp_path / "tt.json", corner="tt")
    loaded, about = model.load(tmp_path / "tt.json")
    assert loaded == nowlip
    assert about == {"corner": "tt"}


def test_a_missing_or_garbled_model_file_fails_with_its_name(tmp_path):
    with pytest.raises(ModelError, match="tt.json is missing"):
        model.load(tmp_path / "tt.json")
    (tmp_path / "tt.json").write_text('{"model": {"main_dac": 3}}')
    with pytest.raises(ModelError, match="does not hold a fitted model"):
        model.load(tmp_path / "tt.json")


def loop_waves(conductance_sc, conductance_rep, vdd=1.8):
    """Eight cycles of a drive reversed in the order + - - + + - - +, with the currents each conductance gives."""
    times = np.arange(0, 116e-9, 10e-12)
    cycle = np.clip(((times - 20e-9) // 10e-9).astype(int), 0, 7)
    drive = 0.05 * np.array(model.DRIVE_ORDER)[cycle]
    drive[times < 20e-9] = 0.05
    clock = ((times % 10e-9) < 5e-9).astype(float)
    phi1_b = vdd * (1 - clock)
    phi2_b = vdd * clock
    taps = 0.05 * (1 + 0.01 * (times % 5e-9) / 5e-9)
    rep = conductance_rep * drive
    sc = -conductance_sc * drive
    columns = [np.zeros_like(times), taps / 2 + 1.05, 1.05 - taps / 2, 1.05 + drive / 2, 1.05 - drive / 2,
               rep / 2, -rep / 2, sc / 2, -sc / 2, phi1_b, phi2_b]
    return times, columns


def test_the_loop_charges_return_each_conductance_and_the_droop():
    times, columns = loop_waves(0.705e-3, 0.701e-3)
    droop, sc, rep = bench.loop_charges(times, columns, 1.8)
    assert sc == pytest.approx(0.705e-3, rel=1e-3)
    assert rep == pytest.approx(0.701e-3, rel=1e-3)
    # the taps rise 1% over each half period, so the end is about 0.5% above the mean
    assert droop == pytest.approx(0.005, abs=1e-3)


def test_loop_charges_of_the_wrong_sign_fail():
    times, columns = loop_waves(-0.705e-3, 0.701e-3)
    with pytest.raises(MeasureError, match="expected signs"):
        bench.loop_charges(times, columns, 1.8)


def test_the_model_bench_takes_ratio_or_nothing(monkeypatch):
    monkeypatch.setattr(sys, "argv", ["model.py", "search"])
    with pytest.raises(SystemExit, match="usage"):
        bench.main()
