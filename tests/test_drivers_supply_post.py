import numpy as np
import pytest

from araqsel import drivers_supply_post as post
from araqsel import pairing

VDDA = 1.98
LEAK = 3e-6


def make_table(slope_high=1e-6 / 0.15, slope_low=0.0, split_max=0.6, step=0.002, stray=None):
    """Drivers' currents that grow linearly with the split, so the 1 uA point is exact."""
    split = np.arange(0, split_max + step / 2, step)
    columns = {"v-sweep": split, post.SUPPLY: np.full_like(split, VDDA), post.DIGITAL: VDDA - split}
    columns[post.CURRENTS["high"]] = -(LEAK + slope_high * split)
    columns[post.CURRENTS["low"]] = -(0.5 * LEAK + slope_low * split)
    for level in post.CURRENTS:
        for name, rail in post.gate_columns(level):
            columns[name] = np.full_like(split, rail * VDDA)
    if stray is not None:
        columns[stray][-1] = 0.5 * VDDA
    return columns


def write_table(path, columns, log="Note: Source stepping completed\n"):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[name] for name in names]), fmt="%.12e")
    if log is not None:
        (path.parent / post.LOG).write_text(log)
    return path


def figures(tmp_path, **options):
    return post.figures(write_table(tmp_path / post.TABLE, make_table(**options)))


def test_known_split_and_currents(tmp_path):
    values = figures(tmp_path)
    assert values["supply_split_mv"] == pytest.approx(150, abs=1e-6)
    assert values["current_high_ua"] == pytest.approx(3.0)
    assert values["current_low_ua"] == pytest.approx(1.5)
    assert values["current_high_360mv_ua"] == pytest.approx(3.0 + 2.4)
    assert values["current_low_360mv_ua"] == pytest.approx(1.5)


@pytest.mark.parametrize("slope_high, slope_low", [(1e-6 / 0.1, 1e-6 / 0.2), (1e-6 / 0.2, 1e-6 / 0.1)])
def test_split_is_set_by_either_input_level(tmp_path, slope_high, slope_low):
    values = figures(tmp_path, slope_high=slope_high, slope_low=slope_low)
    assert values["supply_split_mv"] == pytest.approx(100, abs=1e-6)


def test_split_between_points_is_interpolated(tmp_path):
    values = figures(tmp_path, slope_high=1e-6 / 0.1234, step=0.01)
    assert values["supply_split_mv"] == pytest.approx(123.4, abs=1e-6)


def test_current_that_never_reaches_the_limit_fails(tmp_path):
    with pytest.raises(post.DriversError):
        figures(tmp_path, slope_high=1e-6)


def test_short_sweep_fails(tmp_path):
    with pytest.raises(post.DriversError):
        figures(tmp_path, split_max=0.2)


def test_gate_off_its_rail_fails(tmp_path):
    with pytest.raises(post.DriversError):
        figures(tmp_path, stray="v(hld_a_gb_low)")


def test_transient_operating_point_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / post.TABLE, make_table(), log="Transient op started\nTransient op finished successfully\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1
    assert "transient" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, monkeypatch):
    write_table(tmp_path / post.TABLE, make_table(), log=None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_missing_column_fails(tmp_path):
    columns = make_table()
    del columns["v(cm2_g_high)"]
    with pytest.raises(pairing.PairingError):
        post.figures(write_table(tmp_path / post.TABLE, columns))


def test_garbled_table_fails(tmp_path, monkeypatch):
    path = write_table(tmp_path / post.TABLE, make_table())
    lines = path.read_text().splitlines()
    lines[50] = lines[50].split()[0] + " nan?"
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_missing_table_fails(tmp_path, monkeypatch):
    (tmp_path / post.LOG).write_text("")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 1


def test_directory_must_be_set(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main() == 2


def test_printed_figures(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / post.TABLE, make_table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["supply_split_mv"]) == pytest.approx(150, abs=1e-3)
    assert set(printed) == {"current_high_ua", "current_low_ua", "current_high_360mv_ua",
                            "current_low_360mv_ua", "supply_split_mv"}
