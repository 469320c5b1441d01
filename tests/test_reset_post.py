import math

import numpy as np
import pytest

from araqsel import pairing, reset_post

TICK = reset_post.TICK
PERIOD = reset_post.PERIOD
RELEASE = 20e-9
START = 2e-9 + 68 * TICK
STEP = 1e-9
FINALS = {"vcm": 0.99, "cm_i": 0.995, "cm_q": 0.996}


def make_table(taus=None, errors=None, end=START + 30 * PERIOD, vdd=1.8):
    """A reset record whose levels approach their finals exponentially from the release."""
    taus = taus or {"vcm": 0.2e-6, "cm_i": 0.3e-6, "cm_q": 0.1e-6}
    errors = errors or {"vcm": -0.05, "cm_i": 0.4, "cm_q": 0.4}
    time = np.arange(0.0, end, STEP)
    after = np.clip(time - RELEASE, 0.0, None)
    reset = vdd * np.clip((time - RELEASE) / (2 * STEP) + 0.5, 0.0, 1.0)
    table = {"time": time, "v(rst_n)": reset,
             "v(start)": np.full_like(time, START)}
    for name, column in (("vcm", "v(vcm)"), ("cm_i", "v(cmi)"), ("cm_q", "v(cmq)")):
        table[column] = FINALS[name] + errors[name] * np.exp(-after / taus[name])
    return table


def expected_settle(tau, error):
    """First read instant after which the level stays within 1 mV, from the release."""
    crossing = RELEASE + tau * math.log(abs(error) / reset_post.BAND)
    first = START + reset_post.READ_TICK * TICK + TICK - reset_post.READ_AHEAD
    index = math.ceil((crossing - first) / PERIOD)
    return first + index * PERIOD - RELEASE


def test_settling_of_each_level():
    results = reset_post.figures(make_table())
    assert results["vcm_settle_us"] == pytest.approx(1e6 * expected_settle(0.2e-6, -0.05))
    assert results["cm_i_settle_us"] == pytest.approx(1e6 * expected_settle(0.3e-6, 0.4))
    assert results["cm_q_settle_us"] == pytest.approx(1e6 * expected_settle(0.1e-6, 0.4))
    assert results["settle_us"] == results["cm_i_settle_us"]
    assert results["vcm_final_v"] == pytest.approx(0.99, abs=1e-5)
    assert results["sample0_us"] == pytest.approx(1e6 * (START - RELEASE), abs=1e-3)


def test_slowest_level_sets_the_settling_in_either_order():
    slow_vcm = reset_post.figures(make_table(taus={"vcm": 0.3e-6, "cm_i": 0.1e-6, "cm_q": 0.1e-6}))
    slow_cm = reset_post.figures(make_table(taus={"vcm": 0.1e-6, "cm_i": 0.1e-6, "cm_q": 0.3e-6}))
    assert slow_vcm["settle_us"] == slow_vcm["vcm_settle_us"] > slow_vcm["cm_q_settle_us"]
    assert slow_cm["settle_us"] == slow_cm["cm_q_settle_us"] > slow_cm["vcm_settle_us"]


def test_error_at_sample_zero_has_its_sign():
    results = reset_post.figures(make_table())
    tau, error = 0.2e-6, -0.05
    assert results["vcm_error_at_sample0_mv"] == pytest.approx(
        1e3 * error * math.exp(-(START - RELEASE) / tau), rel=1e-3)
    assert results["cm_i_error_at_sample0_mv"] > 0


def test_a_level_that_is_still_moving_fails():
    table = make_table(taus={"vcm": 3e-6, "cm_i": 0.1e-6, "cm_q": 0.1e-6})
    with pytest.raises(reset_post.ResetError, match="ends before settling"):
        reset_post.figures(table)


def test_no_release_fails():
    table = make_table()
    table["v(rst_n)"] = np.zeros_like(table["time"])
    with pytest.raises(reset_post.ResetError, match="never rises"):
        reset_post.figures(table)


def test_short_record_fails():
    with pytest.raises(reset_post.ResetError, match="too short"):
        reset_post.figures(make_table(end=START + 3 * PERIOD))


def test_not_a_number_fails():
    table = make_table()
    table["v(cmq)"][len(table["time"]) // 2] = np.nan
    with pytest.raises(reset_post.ResetError, match="not a number"):
        reset_post.figures(table)


def write(path, table):
    names = ["time", "v(vcm)", "v(cmi)", "v(cmq)", "v(rst_n)", "v(start)"]
    rows = np.column_stack([table[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, rows)


def test_main_prints_every_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / reset_post.TABLE, make_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_post.main() == 0
    printed = capsys.readouterr().out
    for name in ("vcm_settle_us", "cm_i_settle_us", "cm_q_settle_us", "settle_us", "sample0_us"):
        assert f"{name} = " in printed


def test_main_fails_on_a_missing_column(tmp_path, monkeypatch):
    table = make_table()
    with open(tmp_path / reset_post.TABLE, "w") as handle:
        handle.write("time v(vcm) v(cmi) v(rst_n) v(start)\n")
        np.savetxt(handle, np.column_stack([table[name] for name in
                                            ("time", "v(vcm)", "v(cmi)", "v(rst_n)", "v(start)")]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_post.main() == 1


def test_main_fails_without_a_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reset_post.main() == 1


def test_plot_reads_every_corner(tmp_path):
    from araqsel import plot_reset
    for corner in plot_reset.CORNERS:
        (tmp_path / corner).mkdir()
        write(tmp_path / corner / reset_post.TABLE, make_table())
    assert plot_reset.main([str(tmp_path), str(tmp_path / "reset.png")]) == 0
    assert (tmp_path / "reset.png").stat().st_size > 0


def test_plot_fails_on_a_missing_corner(tmp_path):
    from araqsel import plot_reset
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / reset_post.TABLE, make_table())
    assert plot_reset.main([str(tmp_path), str(tmp_path / "reset.png")]) == 1
