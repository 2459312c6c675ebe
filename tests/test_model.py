import re

import numpy as np
import pytest

from argot import decks, model

LSB = model.LSB_V


def ideal():
    return model.Converter(model.ideal_weights(), model.ideal_weights())


def dc_codes(converter, inputs, rng=None):
    inputs = np.asarray(inputs, dtype=float)
    return model.convert(converter, 0.6 + inputs / 2, 0.6 - inputs / 2, rng)


def with_msb_error(units):
    weights = model.ideal_weights()
    weights[0] += units / 1024
    return model.Converter(weights, weights.copy())


def test_ideal_codes_are_floor_of_input():
    inputs = (np.arange(-512, 512) + 0.37) * LSB
    assert list(dc_codes(ideal(), inputs)) == list(range(1024))


def test_attenuation_alone_moves_no_code():
    inputs = (np.arange(-512, 512) + 0.5) * LSB
    weights = model.ideal_weights(0.95)
    assert list(dc_codes(model.Converter(weights, weights.copy()), inputs)) == list(range(1024))


@pytest.mark.parametrize("offset_lsb, expected", [(0.3, [511, 512]), (-0.3, [512, 513])])
def test_comparator_trip_shifts_codes_with_its_sign(offset_lsb, expected):
    # the trip is v(inp) - v(inn) at the comparator, inp the N-side top plate, so a positive
    # trip needs a higher input to keep a bit
    converter = ideal()
    converter.offset_v = offset_lsb * LSB
    assert list(dc_codes(converter, [0.1 * LSB, 1.1 * LSB])) == expected


@pytest.mark.parametrize("units, inputs_lsb, expected", [
    # two units too many in each MSB: the MSB trips at 0.8 V x 2/1026, about 1 LSB up
    (2, [0.5, 1.5, -11.5], [511, 512, 501]),
    # two too few: about 1 LSB down
    (-2, [-0.5, -1.5, 11.5], [512, 509, 524]),
])
def test_msb_weight_error_gives_its_code_error(units, inputs_lsb, expected):
    assert list(dc_codes(with_msb_error(units), np.array(inputs_lsb) * LSB)) == expected


def test_ideal_sndr_is_that_of_quantisation():
    vin = model.sine()
    codes = model.convert(ideal(), 0.6 + vin / 2, 0.6 - vin / 2)
    assert model.sndr_db(codes, model.CYCLES) == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)


def noisy_sndr(**noise):
    converter = ideal()
    for name, value in noise.items():
        setattr(converter, name, value)
    vin = model.sine()
    codes = model.convert(converter, 0.6 + vin / 2, 0.6 - vin / 2, np.random.default_rng(1))
    return model.sndr_db(codes, model.CYCLES)


def sndr_of_input_noise(noise_v):
    total = np.sqrt(LSB ** 2 / 12 + noise_v ** 2)
    return 20 * np.log10(0.8 * 10 ** (-1 / 20) / np.sqrt(2) / total)


@pytest.mark.parametrize("noise_mv", [1.0, 2.0])
def test_sndr_follows_sampled_noise(noise_mv):
    # kT/C of both plates adds as input noise
    side = 1e-3 * noise_mv / np.sqrt(2)
    assert noisy_sndr(ktc_p_v=side, ktc_n_v=side) == pytest.approx(sndr_of_input_noise(1e-3 * noise_mv), abs=0.3)


@pytest.mark.parametrize("noise_mv", [0.25, 0.5])
def test_sndr_follows_comparator_noise(noise_mv):
    # below an LSB each decision's noise reads as input noise
    assert noisy_sndr(noise_v=1e-3 * noise_mv) == pytest.approx(sndr_of_input_noise(1e-3 * noise_mv), abs=0.3)


def test_frozen_error_stays_for_a_refresh_period():
    converter = ideal()
    converter.frozen_v = 2 * LSB
    inputs = np.full(3 * model.REFRESH_PERIOD, 0.5 * LSB)
    codes = dc_codes(converter, inputs, np.random.default_rng(3))
    blocks = codes.reshape(3, model.REFRESH_PERIOD)
    assert np.all(blocks == blocks[:, :1])
    assert len(set(blocks[:, 0])) > 1


def test_ktc_of_one_picofarad():
    assert model.ktc_v(1e-12, 27) == pytest.approx(64.36e-6, rel=1e-3)


def test_convergence_against_iteration():
    gains = model.cycle_gains(0.9)
    raw = 3e-3
    correction = 0.0
    for gain in gains:
        correction += gain * (raw - correction)
    assert model.converged(raw, gains) == pytest.approx(raw - correction, rel=1e-12)
    assert model.converged(raw, gains) == pytest.approx(raw * 0.1 ** 3 * 0.55 * 0.7 * 0.775, rel=1e-9)


def test_frozen_sigma_against_iteration():
    gains = np.array([1.2, 0.8, 1.0, 0.5, 0.3, 0.25])
    rng = np.random.default_rng(5)
    noise = rng.standard_normal((200000, len(gains)))
    correction = np.zeros(len(noise))
    for cycle, gain in enumerate(gains):
        correction += gain * (noise[:, cycle] - correction)
    assert model.frozen_sigma(1.0, gains) == pytest.approx(np.std(correction), rel=0.01)


@pytest.mark.parametrize("gain", [0.5, 0.9, 1.3])
def test_constant_pump_stores_the_plan_figure(gain):
    gains = np.full(80, gain)
    assert model.frozen_sigma(1.0, gains) == pytest.approx(np.sqrt(gain / (2 - gain)), rel=1e-9)


def test_stepped_pump_stores_about_half():
    assert model.frozen_sigma(1.0, model.cycle_gains(1.0)) == pytest.approx(0.5, abs=0.05)


def oc_log(**changes):
    figures = {"noise_mv": "0.3", "gain": "0.95", "trip_mv": "-0.05", "raw_offset_mv": "2.0",
               "residual_mv": "0.05", "frozen_sigma_mv": "0.15"} | changes
    return "\n".join("%s = %s" % item for item in figures.items() if item[1] is not None)


def cdac_log(**changes):
    weights = model.ideal_weights(0.98)
    # code 511 on both sides' bits with VIN at mid-scale: the P top plate sits one dummy unit below VCM
    figures = {"ctop_p_ff": "6590", "ctop_n_ff": "6590", "top_p_hold": "%.9f" % (0.3 - 0.98 * 0.8 / 1024),
               "top_n_hold": "0.3", "sampled_v": "0.6"}
    for side in "pn":
        for group, weight in zip(model.GROUPS, weights):
            figures["weight_%s_%s" % (side, group)] = "%.9g" % weight
    figures |= changes
    return "\n".join("%s = %s" % item for item in figures.items() if item[1] is not None)


def test_decks_give_the_converter():
    converter, parameters = model.from_decks(oc_log(), cdac_log(), 1.0, 0.2, 0.3, 27)
    assert converter.offset_v == pytest.approx(-0.05e-3)
    assert converter.noise_v == pytest.approx(0.3e-3)
    assert parameters["attenuation"] == pytest.approx(0.98)
    assert parameters["msb_error_lsb"] == pytest.approx(0, abs=1e-6)
    assert converter.injection_p == pytest.approx(0, abs=1e-9)
    assert converter.injection_n == pytest.approx(0, abs=1e-9)
    assert parameters["ktc_uv"] == pytest.approx(np.sqrt(2) * 25.07 / 0.98, rel=1e-2)
    assert parameters["converged_mv"] == pytest.approx(2.0 * np.prod(1 - model.cycle_gains(0.95)), rel=1e-6)


def test_hold_voltage_gives_the_injection():
    converter, parameters = model.from_decks(oc_log(), cdac_log(top_p_hold="%.9f" % (0.301 - 0.98 * 0.8 / 1024), top_n_hold="0.2995"), 1.0, 0.2, 0.3, 27)
    assert converter.injection_p == pytest.approx(1e-3, abs=1e-9)
    assert parameters["injection_mv"] == pytest.approx(-1.5, abs=1e-6)


@pytest.mark.parametrize("log", [oc_log(noise_mv=None), oc_log(gain="x"), oc_log(trip_mv="nan"), ""])
def test_missing_or_garbled_oc_figure_fails(log):
    with pytest.raises(decks.DeckError):
        model.from_decks(log, cdac_log(), 1.0, 0.2, 0.3, 27)


@pytest.mark.parametrize("log", [cdac_log(weight_n_dummy=None), cdac_log(weight_p_512="0.49x"), cdac_log(ctop_p_ff="")])
def test_missing_or_garbled_cdac_figure_fails(log):
    with pytest.raises(decks.DeckError):
        model.from_decks(oc_log(), log, 1.0, 0.2, 0.3, 27)


def test_negative_weight_fails():
    with pytest.raises(ValueError, match="weight"):
        model.from_decks(oc_log(), cdac_log(weight_p_8="-0.0077"), 1.0, 0.2, 0.3, 27)


def test_signal_bin_outside_the_spectrum_fails():
    with pytest.raises(ValueError):
        model.sndr_db(np.zeros(64), 40)


# each side's kT/C from its own top plate: 64.36 uV rms at 1 pF and 27 C, half that at 4 pF;
# the two sides unequal in both orders
@pytest.mark.parametrize("ctop_p_ff, ctop_n_ff, ktc_p_uv, ktc_n_uv",
                         [("1000", "4000", 64.36, 32.18), ("4000", "1000", 32.18, 64.36)])
def test_each_side_takes_its_own_ktc(ctop_p_ff, ctop_n_ff, ktc_p_uv, ktc_n_uv):
    converter, parameters = model.from_decks(oc_log(), cdac_log(ctop_p_ff=ctop_p_ff, ctop_n_ff=ctop_n_ff),
                                             1.0, 0.2, 0.3, 27)
    assert 1e6 * converter.ktc_p_v == pytest.approx(ktc_p_uv, rel=1e-3)
    assert 1e6 * converter.ktc_n_v == pytest.approx(ktc_n_uv, rel=1e-3)
    assert parameters["ktc_uv"] == pytest.approx(np.hypot(64.36, 32.18) / 0.98, rel=1e-3)


def test_model_oc_deck_prints_every_figure_the_model_reads():
    text = decks.project_text(decks.ROOT / "benches" / "oc_model.sp", set())
    printed = {name for line in re.findall(r"(?im)^\s*print\s+(.*)$", text) for name in line.split()}
    assert set(model.OC_FIGURES) <= printed, sorted(set(model.OC_FIGURES) - printed)
