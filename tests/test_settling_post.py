import numpy as np
import pytest

from araqsel import pairing, settling_post

TICK = 6.25e-9
STEP = 0.05e-9
VDD = 1.8
FULL_SCALE = 0.38
TAU = 5e-9
PAUSE = 40 * TICK
START = 100e-9


def make_table(error_i=0.0, error_q=0.0, preset_i=-FULL_SCALE, tick7_i=-0.016, tick7_q=0.0004,
               drift=0.0, windows=(1, 2)):
    """One I slot and one Q slot, each followed by a pause in which the output settles.

    error_i and error_q are the settling errors, as fractions of the final value, at 1 ns
    before the next stage opens. The pause after each slot holds the clock low.
    """
    time = np.arange(0, START + 30 * TICK + 2 * PAUSE, STEP)
    tick = (time - START) / TICK
    columns = {name: np.zeros_like(time) for name in settling_post.NAMES.values()}
    columns["time"] = time

    # ticks run to 12, pause, 12 to 20, pause; the next stage is closed in ticks -1 to 3, 7 to 11 and 15 to 19
    pause_i = START + 12 * TICK
    pause_q = START + 20 * TICK + PAUSE
    running = np.where(time < pause_i, tick, np.where(time < pause_i + PAUSE, 12.0, tick - PAUSE / TICK))
    clock_high = (running >= -1) & (running < 4)
    clock_high |= ((running >= 7) & (running < 12)) | ((running >= 15) & (running < 20))
    clock_high &= time < pause_q
    columns["v(sclk)"] = np.where(clock_high, VDD, 0.0)

    final_i, final_q = FULL_SCALE, -FULL_SCALE
    edge_i = pause_i
    edge_q = START + 20 * TICK + PAUSE
    output = columns["v(outp)-v(outn)"]
    held = columns["v(sp)-v(sn)"]

    # held value before the slot, then the slot's exponential approach to its final value
    output[running < 7] = preset_i
    held[:] = preset_i
    slot_i = running >= 7
    read_i = edge_i - 1e-9
    span_i = np.exp(-(read_i - (START + 7 * TICK)) / TAU)
    start_i = final_i + error_i * final_i / span_i
    output[slot_i] = final_i + (start_i - final_i) * np.exp(-(time[slot_i] - (START + 7 * TICK)) / TAU)
    held[time > edge_i + 0.5e-9] = output[np.searchsorted(time, edge_i)]

    slot_q = running >= 15
    begin_q = START + 15 * TICK + PAUSE
    read_q = edge_q - 1e-9
    span_q = np.exp(-(read_q - begin_q) / TAU)
    start_q = final_q + error_q * final_q / span_q
    output[slot_q] = final_q + (start_q - final_q) * np.exp(-(time[slot_q] - begin_q) / TAU)
    output[time > pause_q + 10e-9] += drift * (time[time > pause_q + 10e-9] - pause_q) / PAUSE

    hold = START + 7 * TICK
    columns["v(xanalog.aop)-v(xanalog.aon)"] = np.where(time < hold + 2e-9, tick7_i, final_i)
    columns["v(xanalog.bop)-v(xanalog.bon)"] = np.where(time < hold + 2e-9, tick7_q, final_q)

    window = columns["v(window)"]
    window[(time >= pause_i + PAUSE - 51e-9) & (time < pause_i + PAUSE - 1e-9)] = windows[0]
    window[(time >= pause_q + PAUSE - 51e-9) & (time < pause_q + PAUSE - 1e-9)] = windows[1]
    return columns


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    return path


def figures(tmp_path, **options):
    return settling_post.figures(write_table(tmp_path / "settling.dat", make_table(**options)))


@pytest.mark.parametrize("error_i, error_q", [(-1e-4, -5e-4), (-5e-4, -1e-4)])
def test_known_errors_land_on_their_slots(tmp_path, error_i, error_q):
    values = figures(tmp_path, error_i=error_i, error_q=error_q)
    assert values["settle_i_pct"] == pytest.approx(100 * error_i, abs=1e-3)
    assert values["settle_q_pct"] == pytest.approx(100 * error_q, abs=1e-3)


def test_overshoot_keeps_its_sign(tmp_path):
    values = figures(tmp_path, error_i=3e-4, error_q=-2e-4)
    assert values["settle_i_pct"] == pytest.approx(0.03, abs=1e-3)
    assert values["settle_q_pct"] == pytest.approx(-0.02, abs=1e-3)


def test_settled_slots_read_zero(tmp_path):
    values = figures(tmp_path)
    assert values["settle_i_pct"] == pytest.approx(0, abs=1e-3)
    assert values["settle_q_pct"] == pytest.approx(0, abs=1e-3)


def test_steps_and_hold_start(tmp_path):
    values = figures(tmp_path, tick7_i=-0.016, tick7_q=0.0004)
    assert values["step_i_v"] == pytest.approx(2 * FULL_SCALE, abs=1e-3)
    assert values["step_q_v"] == pytest.approx(-2 * FULL_SCALE, abs=1e-3)
    assert values["ota_i_tick7_mv"] == pytest.approx(-16.0, abs=1e-6)
    assert values["ota_q_tick7_mv"] == pytest.approx(0.4, abs=1e-6)


def test_no_full_scale_step_fails(tmp_path):
    with pytest.raises(settling_post.SettlingError):
        figures(tmp_path, preset_i=FULL_SCALE)


def test_output_still_moving_fails(tmp_path):
    with pytest.raises(settling_post.SettlingError):
        figures(tmp_path, drift=1e-4)


def test_missing_window_fails(tmp_path):
    with pytest.raises(settling_post.SettlingError):
        figures(tmp_path, windows=(1, 0))


def test_slots_in_the_wrong_order_fail(tmp_path):
    with pytest.raises(settling_post.SettlingError):
        figures(tmp_path, windows=(2, 1))


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = write_table(tmp_path / "settling.dat", make_table())
    lines = path.read_text().splitlines()
    lines[100] = lines[100].split()[0] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(pairing.PairingError):
        settling_post.figures(path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling_post.main() == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling_post.main() == 1


def test_directory_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert settling_post.main() == 2


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "settling.dat", make_table(error_i=-2e-4, error_q=-4e-4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settling_post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["settle_i_pct"]) == pytest.approx(-0.02, abs=1e-3)
    assert float(printed["settle_q_pct"]) == pytest.approx(-0.04, abs=1e-3)
    assert {"ota_i_tick7_mv", "ota_q_tick7_mv", "step_i_v", "step_q_v"} <= set(printed)
