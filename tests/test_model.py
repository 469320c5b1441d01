import json
import math

import numpy as np
import pytest

from araqsel import model, spectrum

TONE = model.TONE_HZ


def ideal():
    parameters = model.nominal()
    parameters["noise_vrms"] = {"i": 0.0, "q": 0.0}
    return parameters


def with_paths(changes, parameters=None):
    parameters = parameters or ideal()
    for name, values in changes.items():
        parameters["paths"][name].update(values)
    return parameters


def complex_gain(parameters, letter, frequency):
    """Complex gain of a path pair at frequency, plus and minus sides alike."""
    path = parameters["paths"][f"{letter}_plus"]
    assert path == parameters["paths"][f"{letter}_minus"]
    return path["gain"] * np.exp(-2j * np.pi * frequency * path["delay_s"])


def closed_form_db(parameters, tone=TONE):
    # y = P x + M x* per sample pair, with P and M alternating between even and odd samples.
    # the image products are the mean of M, ((a - b) - (c - d))/4, at the wanted bin and the
    # alternating part of P, ((a + c) - (b + d))/4, at its mirror
    def gains(frequency):
        return {letter: complex_gain(parameters, letter, frequency) for letter in "abcd"}

    wanted = gains(tone)
    a, b, c, d = (wanted[letter] for letter in "abcd")
    tone_term = (a + b + c + d) / 4
    leak = ((a - b) - (c - d)) / 4
    a, b, c, d = (gains(-tone)[letter] for letter in "abcd")
    mirror = ((a + c) - (b + d)) / 4
    return 10 * math.log10(abs(tone_term) ** 2 / (abs(leak) ** 2 + abs(mirror) ** 2))


@pytest.mark.parametrize("sel", [0, 1])
def test_ideal_paths_leave_no_image(sel):
    assert model.image_rejection_db(ideal(), sel) > 200
    assert model.image_leak_v(ideal(), sel) < 1e-12


@pytest.mark.parametrize("sel", [0, 1])
def test_wanted_tone_lands_at_its_bin(sel):
    wanted, image = model.records(ideal(), sel)
    index = spectrum.wanted_bin(sel)
    assert spectrum.bin_power(wanted, index) == pytest.approx(0.4 ** 2)
    assert spectrum.bin_power(image, -11 if sel == 0 else 11) == pytest.approx(0.4 ** 2)


@pytest.mark.parametrize("sel", [0, 1])
def test_gain_error_on_bank_b(sel):
    step = 0.01
    parameters = with_paths({"d_plus": {"gain": 1 + step}, "d_minus": {"gain": 1 + step}})
    expected = 10 * math.log10((1 + step / 4) ** 2 / (2 * (step / 4) ** 2))
    assert expected == pytest.approx(20 * math.log10(4 / step) - 3.01, abs=0.05)
    assert closed_form_db(parameters) == pytest.approx(expected)
    assert model.image_rejection_db(parameters, sel) == pytest.approx(expected, abs=0.1)
    assert model.image_leak_v(parameters, sel) == pytest.approx(0.4 * math.sqrt(2) * step / 4, rel=1e-6)


@pytest.mark.parametrize("sel", [0, 1])
def test_delay_on_the_b_paths(sel):
    delay = 1e-9
    parameters = with_paths({"b_plus": {"delay_s": delay}, "b_minus": {"delay_s": delay}})
    angle = 2 * np.pi * TONE * delay
    expected = 10 * math.log10(abs(3 + np.exp(-1j * angle)) ** 2 / (2 * abs(1 - np.exp(-1j * angle)) ** 2))
    assert closed_form_db(parameters) == pytest.approx(expected)
    assert model.image_rejection_db(parameters, sel) == pytest.approx(expected, abs=0.1)
    # a delay of the opposite sign gives the same rejection, and ten times the delay 20 dB less
    early = with_paths({"b_plus": {"delay_s": -delay}, "b_minus": {"delay_s": -delay}})
    assert model.image_rejection_db(early, sel) == pytest.approx(expected, abs=0.1)
    later = with_paths({"b_plus": {"delay_s": 10 * delay}, "b_minus": {"delay_s": 10 * delay}})
    assert model.image_rejection_db(later, sel) == pytest.approx(expected - 20, abs=0.1)


def test_delay_moves_the_sample_earlier():
    parameters = with_paths({"a_plus": {"delay_s": 10e-9}})
    samples = model.outputs(parameters, 0, 1e6, 1.0, 1)
    assert samples[0].real == pytest.approx(math.cos(2 * math.pi * 1e6 * -10e-9))
    quarter = with_paths({"a_plus": {"delay_s": 250e-9}})
    assert model.outputs(quarter, 0, 1e6, 1.0, 1)[0].real == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("sel", [0, 1])
def test_both_image_products_count(sel):
    step = 0.05
    amplitude = 0.4
    single = 20 * math.log10((1 + step / 2) / (step / 2))
    # a and c together give the mirror product alone, a against c the product at the wanted bin alone
    together = with_paths({f"{letter}_{side}": {"gain": 1 + step} for letter in "ac" for side in ("plus", "minus")})
    assert model.image_rejection_db(together, sel) == pytest.approx(single, abs=0.01)
    assert model.image_leak_v(together, sel) == pytest.approx(amplitude * step / 2, rel=1e-6)
    against = with_paths({"a_plus": {"gain": 1 + step}, "a_minus": {"gain": 1 + step},
                          "c_plus": {"gain": 1 - step}, "c_minus": {"gain": 1 - step}})
    assert model.image_rejection_db(against, sel) == pytest.approx(20 * math.log10(1 / (step / 2)), abs=0.01)

    wanted, image = model.records(together, sel)
    index = spectrum.wanted_bin(sel)
    assert spectrum.bin_power(image, -index) == pytest.approx((amplitude * step / 2) ** 2)
    assert spectrum.bin_power(image, index) == pytest.approx(0, abs=1e-20)
    wanted, image = model.records(against, sel)
    assert spectrum.bin_power(image, index) == pytest.approx((amplitude * step / 2) ** 2)
    assert spectrum.bin_power(image, -index) == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("sel", [0, 1])
@pytest.mark.parametrize("channel", ["ab", "cd"])
def test_channel_gain_error_gives_self_image_only(sel, channel):
    step = 0.1
    parameters = with_paths({f"{letter}_{side}": {"gain": 1 + step}
                             for letter in channel for side in ("plus", "minus")})
    assert model.image_rejection_db(parameters, sel) > 200
    wanted, _ = model.records(parameters, sel)
    assert spectrum.self_image_dbc(wanted, sel) == pytest.approx(
        20 * math.log10((step / 2) / (1 + step / 2)), abs=0.01)


@pytest.mark.parametrize("sel", [0, 1])
def test_offsets_land_at_dc_and_half_rate(sel):
    parameters = ideal()
    parameters["offset_v"] = {"i_dc": 1e-3, "i_alt": -2e-3, "q_dc": 3e-3, "q_alt": 4e-3}
    samples = model.outputs(parameters, sel, TONE, 0.0, 32)
    power = np.abs(np.fft.fft(samples) / 32) ** 2
    assert power[0] == pytest.approx(abs(1e-3 + 3e-3j) ** 2)
    assert power[16] == pytest.approx(abs(-2e-3 + 4e-3j) ** 2)
    assert np.delete(power, [0, 16]).max() < 1e-30
    # bank A carries q_dc + q_alt on even samples, bank B q_dc - q_alt on odd ones
    assert samples[0].imag == pytest.approx(7e-3)
    assert samples[1].imag == pytest.approx(-1e-3)
    assert model.image_rejection_db(parameters, sel) > 200


def test_noise_is_seeded_and_sized():
    parameters = ideal()
    parameters["noise_vrms"] = {"i": 200e-6, "q": 100e-6}
    first = model.outputs(parameters, 0, TONE, 0.0, 20000, noise_seed=3)
    again = model.outputs(parameters, 0, TONE, 0.0, 20000, noise_seed=3)
    assert np.array_equal(first, again)
    assert np.std(first.real) == pytest.approx(200e-6, rel=0.03)
    assert np.std(first.imag) == pytest.approx(100e-6, rel=0.03)
    assert not np.any(model.outputs(parameters, 0, TONE, 0.0, 100).imag)
    wanted, image = model.records(parameters, 0, amplitude_v=0.0, noise_seed=3)
    assert not np.allclose(wanted, image)


def test_noise_lowers_the_rejection():
    parameters = ideal()
    parameters["noise_vrms"] = {"i": 200e-6, "q": 200e-6}
    figures = [model.image_rejection_db(parameters, 0, noise_seed=seed) for seed in range(20)]
    # each image bin holds 2 sigma^2 / 32 of noise power on average
    expected = 10 * math.log10(0.4 ** 2 / (2 * 2 * 200e-6 ** 2 / 32))
    assert np.median(figures) == pytest.approx(expected, abs=3)


@pytest.mark.parametrize("sel", [0, 1])
def test_tone_off_the_record_grid(sel):
    delay = 1e-9
    parameters = with_paths({"b_plus": {"delay_s": delay}, "b_minus": {"delay_s": delay}})
    for tone in (78.125e3, 1.5625e6, 2.109375e6):
        expected = closed_form_db(parameters, tone)
        assert model.image_rejection_db(parameters, sel, tone_hz=tone) == pytest.approx(expected, abs=0.1)
    assert model.coherent_record(parameters, 78.125e3) == (128, 1)
    assert model.image_rejection_db(parameters, sel) == pytest.approx(
        spectrum.image_rejection_at_db(*model.records(parameters, sel), spectrum.wanted_bin(sel)))


@pytest.mark.parametrize("tone", [0.0, 2.5e6, 5e6, 1234.5678])
def test_tones_that_cannot_be_measured(tone):
    with pytest.raises(model.ModelError):
        model.image_rejection_db(ideal(), 0, tone_hz=tone)


@pytest.mark.parametrize("figures, worse", [({0: 41.0, 1: 47.0}, 0), ({0: 47.0, 1: 41.0}, 1)])
def test_worst_selection_in_both_orders(monkeypatch, figures, worse):
    monkeypatch.setattr(model, "image_rejection_db", lambda parameters, sel, noise_seed=None: figures[sel])
    assert model.worst_image_rejection_db(ideal()) == (41.0, worse)


def test_selections_agree_without_noise():
    # SEL 1 is SEL 0 conjugated with the odd slots swapped, which leaves every image power alike
    generator = np.random.default_rng(5)
    parameters = ideal()
    for name in model.PATHS:
        parameters["paths"][name] = {"gain": 1 + 0.02 * generator.standard_normal(),
                                     "delay_s": 1e-9 * generator.standard_normal()}
    irr, _ = model.worst_image_rejection_db(parameters)
    assert irr == pytest.approx(model.image_rejection_db(parameters, 0))
    assert irr == pytest.approx(model.image_rejection_db(parameters, 1))
    assert irr < 60


def test_slots_follow_the_sampling_table():
    assert model.slots(0)[2] == (1, "i", "b_plus", 1, "Q")
    assert model.slots(0)[3] == (1, "q", "d_minus", -1, "I")
    assert model.slots(1)[2] == (1, "i", "b_minus", -1, "Q")
    assert sorted({name for _, _, name, _, _ in model.slots(0)}) == sorted(model.PATHS)
    with pytest.raises(model.ModelError):
        model.slots(2)


def test_sampled_noise_closed_form():
    assert model.sampled_noise_vrms(0.5e-12, 300.0) == pytest.approx(
        math.sqrt(2 * 1.380649e-23 * 300.0 / 0.5e-12))
    assert model.sampled_noise_vrms(0.5e-12, 300.0) == pytest.approx(128.7e-6, rel=1e-3)
    assert model.sampled_noise_vrms(2e-12, 300.0) == pytest.approx(64.35e-6, rel=1e-3)
    assert model.channel_noise_vrms(100e-6, 0.5e-12, 300.0) == pytest.approx(
        math.hypot(128.7e-6, 100e-6), rel=1e-3)
    with pytest.raises(model.ModelError):
        model.sampled_noise_vrms(0.0, 300.0)


def test_nominal_holds_the_noise_estimate():
    parameters = model.nominal()
    model.check(parameters)
    for channel in "iq":
        assert parameters["noise_vrms"][channel] == pytest.approx(
            model.channel_noise_vrms(model.OTA_NOISE_VRMS[channel]))
        assert 129e-6 < parameters["noise_vrms"][channel] < 400e-6


def test_dump_and_load(tmp_path):
    parameters = with_paths({"c_minus": {"gain": 0.99, "delay_s": 2e-12}})
    path = tmp_path / "parameters.json"
    model.dump(parameters, path)
    assert model.load(path) == parameters


def damaged(change):
    parameters = ideal()
    change(parameters)
    return parameters


@pytest.mark.parametrize("parameters", [
    damaged(lambda p: p["paths"].pop("b_minus")),
    damaged(lambda p: p["paths"]["c_plus"].pop("delay_s")),
    damaged(lambda p: p["offset_v"].pop("q_alt")),
    damaged(lambda p: p.pop("noise_vrms")),
    damaged(lambda p: p["paths"]["a_plus"].update(gain="1.0")),
    damaged(lambda p: p["paths"]["a_plus"].update(gain=float("nan"))),
    damaged(lambda p: p["paths"]["d_minus"].update(delay_s=float("inf"))),
    damaged(lambda p: p["offset_v"].update(i_dc=None)),
    damaged(lambda p: p["paths"]["a_plus"].update(gain=True)),
    damaged(lambda p: p.update(sample_rate_hz=0.0)),
    damaged(lambda p: p.update(sample_rate_hz=-10e6)),
    damaged(lambda p: p.update(sample_rate_hz="10e6")),
    damaged(lambda p: p["noise_vrms"].update(q=-1e-6)),
    damaged(lambda p: p["paths"].update(e_plus={"gain": 1.0, "delay_s": 0.0})),
    damaged(lambda p: p.update(paths=[])),
])
def test_check_fails_on_damaged_parameters(parameters):
    with pytest.raises(model.ModelError):
        model.check(parameters)
    with pytest.raises(model.ModelError):
        model.image_rejection_db(parameters, 0)
    with pytest.raises(model.ModelError):
        model.outputs(parameters, 0, TONE, 0.4, 32)


def test_load_fails_on_garbled_json(tmp_path):
    path = tmp_path / "parameters.json"
    text = json.dumps(ideal())
    path.write_text(text[: len(text) // 2])
    with pytest.raises(model.ModelError):
        model.load(path)
    path.write_text(text.replace('"gain": 1.0', '"gain": NaN', 1))
    with pytest.raises(model.ModelError):
        model.load(path)
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "missing.json")


def test_bad_selection_fails():
    with pytest.raises(model.ModelError):
        model.records(ideal(), 2)
    with pytest.raises(model.ModelError):
        model.outputs(ideal(), 0, TONE, 0.4, 32, direction=0)
