import math

import numpy as np
import pytest

from araqsel import core_post, pairing

TICK = 6.25e-9
PERIOD = 16 * TICK
TICK0 = 33.25e-9
STEP = 0.25e-9
VDD = 1.8
LEVEL = 0.3
PERIODS = 18
FRAME_STARTS = (3, 8, 13)
VCM = 0.99
IDEAL = dict.fromkeys(core_post.GAIN_NAMES, 1.0)


def slot_outputs(sel, gains, i_level, q_level):
    """I and Q outputs of samples n mod 4 = 0..3, written out from the sampling table."""
    g = gains
    if sel == 0:
        return [
            (g["gain_a_plus"] * i_level, g["gain_c_plus"] * q_level),
            (g["gain_b_plus"] * q_level, -g["gain_d_minus"] * i_level),
            (-g["gain_a_minus"] * i_level, -g["gain_c_minus"] * q_level),
            (-g["gain_b_minus"] * q_level, g["gain_d_plus"] * i_level),
        ]
    return [
        (g["gain_a_plus"] * i_level, g["gain_c_plus"] * q_level),
        (-g["gain_b_minus"] * q_level, g["gain_d_plus"] * i_level),
        (-g["gain_a_minus"] * i_level, -g["gain_c_minus"] * q_level),
        (g["gain_b_plus"] * q_level, -g["gain_d_minus"] * i_level),
    ]


def make_table(sel=0, gains=None, offsets=None, levels=((LEVEL, 0.0), (0.0, LEVEL), (0.0, 0.0)),
               periods=PERIODS, vcm_drift=0.0):
    """The core testbench's record for a macro with chosen per-slot gains and offsets.

    Period k holds sample k + 1 mod 4, and the frames start at periods 3, 8 and 13, with an
    idle period between them. offsets maps n mod 4 to the I and Q offsets of that sample.
    """
    gains = dict(IDEAL, **(gains or {}))
    offsets = offsets or {}
    time = np.arange(0, TICK0 + periods * PERIOD + 6 * TICK, STEP)
    columns = {name: np.zeros_like(time) for name in core_post.NAMES.values()}
    columns["time"] = time
    columns["v(vcm)"] = VCM + vcm_drift * time / time[-1]

    def frame_of(period):
        for window, start in enumerate(FRAME_STARTS, start=1):
            if start <= period < start + 4:
                return window
        return 0

    outputs = []
    for period in range(periods):
        phase = (period + 1) % 4
        window = frame_of(period)
        i_level, q_level = levels[window - 1] if window else (0.0, 0.0)
        i_out, q_out = slot_outputs(sel, gains, i_level, q_level)[phase]
        i_offset, q_offset = offsets.get(phase, (0.0, 0.0))
        outputs.append((i_out + i_offset, q_out + q_offset))

    for period in range(periods):
        start = TICK0 + period * PERIOD
        tick = (time - start) / TICK
        inside = (tick >= 0) & (tick < 16)
        phase = (period + 1) % 4
        window = frame_of(period)
        # inputs move in tick 6 of the period before each frame
        moving = (time >= start + 6 * TICK) & (time < start + PERIOD + 6 * TICK)
        next_window = frame_of(period + 1)
        if next_window:
            columns["v(ind)"][moving] = levels[next_window - 1][0]
            columns["v(qnd)"][moving] = levels[next_window - 1][1]
        columns["v(window)"][(time >= start) & (time < start + PERIOD)] = window
        columns["v(sclk)"][inside & (((tick >= 7) & (tick < 12)) | (tick >= 15) | (tick < 4))] = VDD
        columns["v(iq)"][inside & (tick >= 7) & (tick < 15)] = VDD
        if phase == 0:
            columns["v(frame)"][inside & (tick >= 7) & (tick < 15)] = VDD
        output = columns["v(outp)-v(outn)"]
        output[inside & (tick >= 7) & (tick < 15)] = outputs[period][0]
        output[inside & (tick >= 15)] = outputs[period][1]
        if period:
            output[inside & (tick < 7)] = outputs[period - 1][1]
    return columns


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path


def figures(tmp_path, sel=0, **options):
    path = write_table(tmp_path / "core.dat", make_table(sel=sel, **options))
    return core_post.figures(path, sel)


def one_product_db(step):
    # a step on one slot leaks step/8 into each image product and adds step/8 to the wanted tone
    return 10 * math.log10((1 + step / 8) ** 2 / (2 * (step / 8) ** 2))


@pytest.mark.parametrize("sel", [0, 1])
def test_distinct_gains_are_recovered(tmp_path, sel):
    gains = {name: 0.90 + 0.01 * index for index, name in enumerate(core_post.GAIN_NAMES)}
    values = figures(tmp_path, sel, gains=gains)
    for name, gain in gains.items():
        assert values[name] == pytest.approx(gain, abs=1e-9)


@pytest.mark.parametrize("sel", [0, 1])
def test_ideal_paths_leave_no_image(tmp_path, sel):
    values = figures(tmp_path, sel)
    assert values["irr_db"] > 200
    assert values["idle_slot_pct"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sel", [0, 1])
@pytest.mark.parametrize("name", ["gain_a_plus", "gain_b_minus", "gain_c_plus", "gain_d_minus"])
def test_step_on_one_slot(tmp_path, sel, name):
    values = figures(tmp_path, sel, gains={name: 1.05})
    assert values[name] == pytest.approx(1.05, abs=1e-9)
    assert values["irr_db"] == pytest.approx(one_product_db(0.05), abs=0.01)


@pytest.mark.parametrize("sel", [0, 1])
def test_factor_of_two_on_one_slot(tmp_path, sel):
    values = figures(tmp_path, sel, gains={"gain_a_plus": 2.0})
    assert values["gain_a_plus"] == pytest.approx(2.0, abs=1e-9)
    assert values["irr_db"] == pytest.approx(one_product_db(1.0), abs=0.01)


@pytest.mark.parametrize("sel", [0, 1])
def test_swapped_sign_on_one_slot(tmp_path, sel):
    values = figures(tmp_path, sel, gains={"gain_d_minus": -1.0})
    assert values["gain_d_minus"] == pytest.approx(-1.0, abs=1e-9)
    assert values["irr_db"] < 12


@pytest.mark.parametrize("sel", [0, 1])
def test_leak_in_either_product_counts(tmp_path, sel):
    step = 0.05
    # equal steps on a+ and c+ scale the whole sample 0, which leaks into one product only
    alike = figures(tmp_path, sel, gains={"gain_a_plus": 1 + step, "gain_c_plus": 1 + step})
    assert alike["irr_db"] == pytest.approx(20 * math.log10((1 + step / 4) / (step / 4)), abs=0.01)
    # opposite steps conjugate it, which leaks into the other product and leaves the tone alone
    opposite = figures(tmp_path, sel, gains={"gain_a_plus": 1 + step, "gain_c_plus": 1 - step})
    assert opposite["irr_db"] == pytest.approx(20 * math.log10(4 / step), abs=0.01)


def test_differences_that_cancel(tmp_path):
    # the image follows (a - b) - (c - d), so b raised with a cancels it and d raised with a doubles it
    step = 0.05
    raised_a = {"gain_a_plus": 1 + step, "gain_a_minus": 1 + step}
    alone = figures(tmp_path, gains=raised_a)
    assert alone["irr_db"] == pytest.approx(
        10 * math.log10((1 + step / 4) ** 2 / (2 * (step / 4) ** 2)), abs=0.01)
    with_b = figures(tmp_path, gains=dict(raised_a, gain_b_plus=1 + step, gain_b_minus=1 + step))
    assert with_b["irr_db"] > 200
    with_d = figures(tmp_path, gains=dict(raised_a, gain_d_plus=1 + step, gain_d_minus=1 + step))
    assert with_d["irr_db"] == pytest.approx(20 * math.log10((1 + step / 2) / (step / 2)), abs=0.01)


@pytest.mark.parametrize("sel", [0, 1])
def test_offsets_are_removed(tmp_path, sel):
    offsets = {0: (3e-3, -1e-3), 1: (-2e-3, 4e-3), 2: (1e-3, 1e-3), 3: (0.5e-3, -4e-3)}
    values = figures(tmp_path, sel, offsets=offsets, gains={"gain_b_plus": 1.02})
    assert values["gain_b_plus"] == pytest.approx(1.02, abs=1e-9)
    assert values["gain_a_plus"] == pytest.approx(1.0, abs=1e-9)


def test_level_is_read_from_the_record(tmp_path):
    values = figures(tmp_path, levels=((0.15, 0.0), (0.0, 0.15), (0.0, 0.0)),
                     gains={"gain_c_minus": 0.98})
    assert values["gain_c_minus"] == pytest.approx(0.98, abs=1e-9)
    assert values["gain_a_plus"] == pytest.approx(1.0, abs=1e-9)


def test_signs_of_the_level_cancel(tmp_path):
    values = figures(tmp_path, levels=((-LEVEL, 0.0), (0.0, -LEVEL), (0.0, 0.0)),
                     gains={"gain_a_minus": 1.01})
    assert values["gain_a_minus"] == pytest.approx(1.01, abs=1e-9)
    assert values["gain_a_plus"] == pytest.approx(1.0, abs=1e-9)


def test_frames_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(core_post.CoreError):
        figures(tmp_path, levels=((0.0, LEVEL), (LEVEL, 0.0), (0.0, 0.0)))


def test_frame_without_its_level_fails(tmp_path):
    with pytest.raises(core_post.CoreError):
        figures(tmp_path, levels=((0.0, 0.0), (0.0, LEVEL), (0.0, 0.0)))


def test_level_left_on_in_the_last_frame_fails(tmp_path):
    with pytest.raises(core_post.CoreError):
        figures(tmp_path, levels=((LEVEL, 0.0), (0.0, LEVEL), (0.0, LEVEL)))


def test_short_record_fails(tmp_path):
    with pytest.raises(core_post.CoreError):
        figures(tmp_path, periods=16)


def test_frames_before_vcm_settles_fail(tmp_path):
    assert figures(tmp_path, vcm_drift=0.5e-3)["irr_db"] > 200
    with pytest.raises(core_post.CoreError):
        figures(tmp_path, vcm_drift=3e-3)


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = write_table(tmp_path / "core.dat", make_table())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pairing.PairingError):
        core_post.figures(path, 0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEL", "0")
    assert core_post.main() == 1


def test_missing_column_fails(tmp_path):
    columns = make_table()
    del columns["v(qnd)"]
    with pytest.raises(pairing.PairingError):
        core_post.figures(write_table(tmp_path / "core.dat", columns), 0)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEL", "1")
    assert core_post.main() == 1


def test_environment_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_SEL", raising=False)
    assert core_post.main() == 2


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "core.dat", make_table(sel=1, gains={"gain_b_plus": 1.05}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEL", "1.0")
    assert core_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["gain_b_plus"]) == pytest.approx(1.05, abs=1e-6)
    assert float(printed["irr_db"]) == pytest.approx(one_product_db(0.05), abs=0.01)
    assert set(core_post.GAIN_NAMES) <= set(printed)
