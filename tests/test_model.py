import math

import numpy as np
import pytest

from camis import MeasurementError
from camis import model

IDEAL = model.Parameters(
    transconductance=50e-6, cubic=0.0, window=40e-9, close_loss=0.0, hold_capacitance=2e-12, follower_gain=1.0,
    pedestal=0.0, droop=0.0, trim_current=0.0, current_noise=0.0, follower_noise=0.0, temperature=27.0)


def with_changes(**changes):
    values = {name: getattr(IDEAL, name) for name in IDEAL.__dataclass_fields__}
    values.update(changes)
    return model.Parameters(**values)


# TRANSFER

def test_charge_gain_known_answer():
    assert model.charge_gain(IDEAL) == pytest.approx(1.0, rel=1e-12)
    assert model.charge_gain(with_changes(transconductance=25e-6)) == pytest.approx(0.5, rel=1e-12)
    assert model.charge_gain(with_changes(hold_capacitance=4e-12)) == pytest.approx(0.5, rel=1e-12)
    assert model.charge_gain(with_changes(close_loss=0.02)) == pytest.approx(0.98, rel=1e-12)


def test_output_sign_pedestal_and_droop():
    assert model.held_output(IDEAL, 0.1) == pytest.approx(0.1)
    assert model.held_output(IDEAL, -0.1) == pytest.approx(-0.1)
    shifted = with_changes(pedestal=2e-3, droop=0.01)
    assert model.held_output(shifted, 0.0) == pytest.approx(2e-3)
    assert model.held_output(shifted, 0.1) == pytest.approx(0.1 * 0.99 + 2e-3)
    follower = with_changes(follower_gain=0.95)
    assert model.gain(follower) == pytest.approx(0.95, rel=1e-12)
    assert model.held_output(follower, -0.2) == pytest.approx(-0.19)


def test_trim_step_known_answer():
    # 100 nA over 40 ns on 2 pF is 2 mV on the hold nodes
    assert model.trim_step(with_changes(trim_current=100e-9)) == pytest.approx(2e-3, rel=1e-12)
    assert model.trim_step(with_changes(trim_current=100e-9, follower_gain=0.5)) == pytest.approx(1e-3, rel=1e-12)


def test_window_average_sinc():
    assert model.window_average(1.0, 0.0, 40e-9) == 1.0
    assert model.window_average(1.0, 1 / 40e-9, 40e-9) == pytest.approx(0.0, abs=1e-12)
    assert model.window_average(1.0, 12.5e6, 40e-9) == pytest.approx(2 / math.pi, rel=1e-12)


def cubic_inl(cubic):
    # 11 levels of 80 mV: the fitted slope is 1 + 0.11392 a3 and the largest
    # residual sits at the ends, 0.018432 |a3|
    return 0.018432 * abs(cubic) / ((1 + 0.11392 * cubic) * 0.8) * 100


def test_model_inl_known_answer():
    assert model.inl_pct(with_changes(cubic=-0.2)) == pytest.approx(0.471544, rel=1e-5)
    assert model.inl_pct(with_changes(cubic=-0.2)) == pytest.approx(cubic_inl(-0.2), rel=1e-9)
    assert model.inl_pct(with_changes(cubic=0.2)) == pytest.approx(cubic_inl(0.2), rel=1e-9)
    assert model.inl_pct(with_changes(cubic=-0.1)) == pytest.approx(cubic_inl(-0.1), rel=1e-9)
    assert model.inl_pct(IDEAL) == pytest.approx(0.0, abs=1e-12)


def test_model_inl_is_in_full_scale_of_the_fitted_slope():
    # gain, follower gain, droop and pedestal scale or shift the line and leave the INL
    reference = model.inl_pct(with_changes(cubic=-0.2))
    scaled = with_changes(cubic=-0.2, transconductance=20e-6, follower_gain=0.9, droop=0.01, pedestal=-5e-3)
    assert model.inl_pct(scaled) == pytest.approx(reference, rel=1e-9)
    reversed_gain = with_changes(cubic=-0.2, follower_gain=-1.0)
    assert model.inl_pct(reversed_gain) == pytest.approx(reference, rel=1e-9)


def test_model_inl_uses_the_inl_bench_levels():
    # A +/-200 mV sweep of the same cubic leaves an eighth of the residual, and the
    # full scale is still the slope times 800 mV.
    narrow = np.linspace(-0.2, 0.2, 11)
    assert model.inl_pct(with_changes(cubic=-0.2), narrow) == pytest.approx(
        0.018432 * 0.2 / 8 / ((1 - 0.11392 * 0.2 / 4) * 0.8) * 100, rel=1e-9)


# NOISE

def test_noise_breakdown_known_answers():
    parameters = with_changes(current_noise=1e-24, follower_noise=50e-6)
    breakdown = model.noise_breakdown(parameters)
    assert breakdown.clamp_ktc == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12), rel=1e-9)
    assert breakdown.clamp_ktc == pytest.approx(64.4e-6, rel=2e-3)
    assert breakdown.window == pytest.approx(100e-6, rel=1e-9)
    assert breakdown.follower == pytest.approx(50e-6, rel=1e-9)
    total = math.sqrt(breakdown.clamp_ktc ** 2 + 100e-6 ** 2 + 50e-6 ** 2)
    assert breakdown.total == pytest.approx(total, rel=1e-12)


# TONE

def test_ideal_record_has_no_error():
    tone = model.tone_record(IDEAL, seed=1, noise=False)
    assert tone.frequency == pytest.approx(1.921e6, rel=1e-3)
    assert model.sndr_db(tone.samples, model.TONE_BIN) > 200


def test_cubic_third_harmonic_known_answer():
    # u + a3 u^3 turns a tone of amplitude A into a fundamental of A (1 + 3 a3 A^2 / 4)
    # and a third harmonic of a3 A^3 / 4; the third harmonic of bin 787 folds to
    # bin 4096 - 3 * 787 = 1735 and is the only error.
    cubic = -0.2
    tone = model.tone_record(with_changes(cubic=cubic), seed=1, noise=False)
    average = model.window_average(tone.input_amplitude, tone.frequency, IDEAL.window)
    fundamental = average * (1 + 3 * cubic * average ** 2 / 4)
    third = abs(cubic) * average ** 3 / 4
    expected = 20 * math.log10(fundamental / third)
    assert model.sndr_db(tone.samples, model.TONE_BIN) == pytest.approx(expected, abs=0.01)


def test_noise_known_snr():
    # A white 1 mV rms error with a gain of 1, and no kT/C at 0 K
    current = (1e-3 * IDEAL.hold_capacitance) ** 2 / IDEAL.window
    parameters = with_changes(current_noise=current, temperature=-model.ZERO_CELSIUS)
    tone = model.tone_record(parameters, seed=7)
    average = model.window_average(tone.input_amplitude, tone.frequency, IDEAL.window)
    expected = 20 * math.log10(average / math.sqrt(2) / 1e-3)
    assert model.sndr_db(tone.samples, model.TONE_BIN) == pytest.approx(expected, abs=0.3)



def test_seed_fixes_the_record():
    parameters = with_changes(current_noise=1e-22)
    first = model.tone_record(parameters, seed=3).samples
    again = model.tone_record(parameters, seed=3).samples
    other = model.tone_record(parameters, seed=4).samples
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_sndr_rejects_a_bin_outside_the_record():
    with pytest.raises(MeasurementError):
        model.sndr_db(np.ones(16), 9)


# AGREEMENT AND WORST CORNER

def test_gain_error_catches_a_halved_gain():
    assert model.gain_error_pct(0.75, 0.75) == pytest.approx(0.0)
    assert model.gain_error_pct(0.375, 0.75) == pytest.approx(50.0)
    assert model.gain_error_pct(0.7575, 0.75) == pytest.approx(1.0)
    with pytest.raises(MeasurementError):
        model.gain_error_pct(0.75, 0.0)
    with pytest.raises(MeasurementError):
        model.gain_error_pct(math.nan, 0.75)


def test_inl_error_is_a_magnitude_in_points_of_full_scale():
    assert model.inl_error_pct(0.47, 0.48) == pytest.approx(0.01)
    assert model.inl_error_pct(0.48, 0.47) == pytest.approx(0.01)
    assert model.inl_error_pct(0.24, 0.48) == pytest.approx(0.24)
    with pytest.raises(MeasurementError):
        model.inl_error_pct(math.nan, 0.48)
    with pytest.raises(MeasurementError):
        model.inl_error_pct(0.47, math.inf)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_of_unequal_corners_in_both_orders(order):
    sndr = {"tt": 52.0, "ss": 48.5}
    errors = {"tt": 0.4, "ss": 1.7}
    assert model.worst({name: sndr[name] for name in order}, larger_is_worse=False) == ("ss", 48.5)
    assert model.worst({name: errors[name] for name in order}, larger_is_worse=True) == ("ss", 1.7)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        model.worst({}, larger_is_worse=True)


# BLOCK RESULTS

NAMES = ["transconductance", "hold_capacitance"]


def test_block_figures_read():
    text = "Circuit: transfer\ntransconductance = 5.26e-05\nnoise line\nhold_capacitance = 2.03e-12\n"
    assert model.read_block_figures(text, NAMES, "transfer") == {
        "transconductance": 5.26e-05, "hold_capacitance": 2.03e-12}


@pytest.mark.parametrize("text, fragment", [
    ("transconductance = 5.26e-05\n", "missing hold_capacitance"),
    ("", "missing transconductance"),
    ("transconductance = 5.26e-05\nhold_capacitance = abc\n", "not a number"),
    ("transconductance = nan\nhold_capacitance = 2e-12\n", "not finite"),
    ("transconductance = 1\ntransconductance = 2\nhold_capacitance = 2e-12\n", "printed twice"),
])
def test_block_figures_missing_or_garbled_fail(text, fragment):
    with pytest.raises(MeasurementError, match=fragment):
        model.read_block_figures(text, NAMES, "transfer")


def test_parameters_need_every_figure():
    figures = {name: 1.0 for name in IDEAL.__dataclass_fields__}
    assert model.parameters_from(figures).window == 1.0
    del figures["droop"]
    with pytest.raises(MeasurementError, match="droop"):
        model.parameters_from(figures)


def test_sndr_of_a_record_without_tone_fails():
    with pytest.raises(MeasurementError, match="no tone"):
        model.sndr_db(np.zeros(4096), model.TONE_BIN)


# BLOCK TRANSFER

def transfer_text(rows):
    return "\n".join(f"current {index} {start:.6e} {end:.6e}" for index, (start, end) in enumerate(rows))


def test_transfer_fit_known_cubic():
    inputs = model.TRANSFER_LEVELS
    currents = 1e-7 + 40e-6 * (inputs - 0.1 * inputs ** 3) + 2e-6 * inputs ** 2
    transconductance, cubic = model.fit_transfer(inputs, currents)
    assert transconductance == pytest.approx(40e-6, rel=1e-9)
    assert cubic == pytest.approx(-0.1, rel=1e-9)
    # a halved slope is seen as such
    assert model.fit_transfer(inputs, currents / 2)[0] == pytest.approx(20e-6, rel=1e-9)


def test_transfer_fit_sign_follows_the_current():
    inputs = model.TRANSFER_LEVELS
    assert model.fit_transfer(inputs, -40e-6 * inputs)[0] == pytest.approx(-40e-6, rel=1e-9)


def test_transfer_currents_read_in_order():
    rows = [(1e-6 * index, 2e-6 * index) for index in range(11)]
    text = transfer_text(rows)
    currents = model.read_transfer_currents("noise line\n" + text, "bench")
    assert currents.shape == (11, 2)
    assert currents[3, 1] == pytest.approx(6e-6)


@pytest.mark.parametrize("text, fragment", [
    (transfer_text([(1e-6, 1e-6)] * 10), "expected currents"),
    (transfer_text([(1e-6, 1e-6)] * 11).replace("current 4 1.000000e-06", "current 4 one"), "garbled"),
    (transfer_text([(1e-6, 1e-6)] * 11) + "\ncurrent 2 1e-6 1e-6", "twice"),
    (transfer_text([(1e-6, 1e-6)] * 11).replace("current 7 1.000000e-06 1.000000e-06", "current 7 1e-6"), "garbled"),
    ("", "expected currents"),
])
def test_transfer_currents_missing_or_garbled_fail(text, fragment):
    with pytest.raises(MeasurementError, match=fragment):
        model.read_transfer_currents(text, "bench")


def test_window_current_noise_of_a_white_density():
    # A one-sided white differential density D over a window T gives a charge
    # variance of D T / 2, which is S T with S = D / 2 on each node.
    frequency = np.geomspace(1e3, 1e11, 200)
    density = np.full(frequency.size, 4e-24)
    assert model.window_current_noise(frequency, density, 40e-9) == pytest.approx(2e-24, rel=5e-3)


def test_step_gain_known_answers():
    assert model.step_gain(IDEAL) == pytest.approx(1.0, rel=1e-12)
    # +/-200 mV holds carry the cubic as 1 + a3 (0.2 V)^2, and the pedestal cancels
    assert model.step_gain(with_changes(cubic=-0.5, pedestal=5e-3)) == pytest.approx(0.98, rel=1e-12)
    assert model.step_gain(with_changes(follower_gain=0.5, droop=0.1)) == pytest.approx(0.45, rel=1e-12)


def test_noise_breakdown_follows_the_follower_gain():
    parameters = with_changes(current_noise=1e-24, follower_noise=50e-6, follower_gain=0.5)
    breakdown = model.noise_breakdown(parameters)
    assert breakdown.window == pytest.approx(50e-6, rel=1e-9)
    assert breakdown.clamp_ktc == pytest.approx(0.5 * math.sqrt(2 * 1.380649e-23 * 300.15 / 2e-12), rel=1e-9)
    assert breakdown.follower == pytest.approx(50e-6, rel=1e-9)


# WINDOWED LEVELS

def window_hold(cubic):
    # hold differential of a window gain of 1.08 and an offset of 1 mV
    return lambda vin: 1.08 * (vin + cubic * vin ** 3) + 1e-3


def test_window_levels_read_after_the_window(tmp_path, write_window_levels):
    folder = write_window_levels(tmp_path, window_hold(-0.2), lambda vin: 0.0)
    inputs, holds = model.read_window_levels(folder)
    assert inputs == pytest.approx(model.TRANSFER_LEVELS, abs=1e-12)
    assert holds[0] == pytest.approx(1.08 * (-0.4 + 0.2 * 0.064) + 1e-3, rel=1e-9)
    assert holds[10] == pytest.approx(1.08 * (0.4 - 0.2 * 0.064) + 1e-3, rel=1e-9)
    gain, cubic = model.fit_transfer(inputs, holds)
    assert gain == pytest.approx(1.08, rel=1e-9)
    assert cubic == pytest.approx(-0.2, rel=1e-9)


def test_window_levels_give_the_sign_of_the_cubic(tmp_path, write_window_levels):
    folder = write_window_levels(tmp_path, window_hold(0.2), lambda vin: 0.0)
    assert model.fit_transfer(*model.read_window_levels(folder))[1] == pytest.approx(0.2, rel=1e-9)


def test_window_levels_read_before_the_clamp(tmp_path, write_window_levels):
    # A reading at the window's closing edge or at the clamp would see half the hold.
    folder = write_window_levels(tmp_path, lambda vin: vin, lambda vin: 0.0)
    assert model.read_window_levels(folder)[1] == pytest.approx(model.TRANSFER_LEVELS, abs=1e-12)


def test_fewer_window_levels_fail(tmp_path, write_window_levels):
    folder = write_window_levels(tmp_path, window_hold(-0.2), lambda vin: 0.0, levels=model.TRANSFER_LEVELS[:10])
    with pytest.raises(MeasurementError, match="missing inl_10.raw"):
        model.read_window_levels(folder)


def test_missing_window_level_fails(tmp_path, write_window_levels):
    folder = write_window_levels(tmp_path, window_hold(-0.2), lambda vin: 0.0)
    (folder / "inl_04.raw").unlink()
    with pytest.raises(MeasurementError, match="missing inl_04.raw"):
        model.read_window_levels(folder)


def test_garbled_window_level_fails(tmp_path, write_window_levels):
    folder = write_window_levels(tmp_path, lambda vin: math.nan if vin > 0.35 else vin, lambda vin: 0.0)
    with pytest.raises(MeasurementError, match="inl_10.raw: v\\(xdut.holdp\\) holds values that are not finite"):
        model.read_window_levels(folder)


def test_window_level_at_a_wrong_input_fails(tmp_path, write_window_levels):
    levels = model.TRANSFER_LEVELS.copy()
    levels[3] += 0.01
    folder = write_window_levels(tmp_path, window_hold(-0.2), lambda vin: 0.0, levels=levels)
    with pytest.raises(MeasurementError, match="input level 3"):
        model.read_window_levels(folder)


@pytest.mark.parametrize("window_end, fragment", [
    (200.0, "INT_N never falls"), (134.5, "ends 0.500 ns before the hold is read")])
def test_window_level_without_a_window_end_fails(tmp_path, write_window_levels, window_end, fragment):
    folder = write_window_levels(tmp_path, window_hold(-0.2), lambda vin: 0.0, window_end=window_end)
    with pytest.raises(MeasurementError, match=fragment):
        model.read_window_levels(folder)
