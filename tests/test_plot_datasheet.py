from pathlib import Path

import pytest

from araqsel import plot_datasheet


def test_figures_are_read_from_the_post(tmp_path):
    (tmp_path / "post.log").write_text("irr_db = 76.5\ngain_db = -0.02\nnote = text\n")
    assert plot_datasheet.figures(tmp_path) == {"irr_db": 76.5, "gain_db": -0.02}


def test_a_run_without_figures_fails(tmp_path):
    (tmp_path / "run.log").write_text("ngspice finished\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.figures(tmp_path)


def test_run_names_give_their_parameters():
    folder = Path("tt_temp_-20_vdd_1.62")
    assert plot_datasheet.parameter(folder, "temp") == -20
    assert plot_datasheet.parameter(folder, "vdd") == 1.62
    assert plot_datasheet.parameter(Path("slow_sel_1.0"), "sel") == 1
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.parameter(folder, "sel")


def test_a_missing_record_fails(tmp_path):
    assert plot_datasheet.main([str(tmp_path / "none"), str(tmp_path), "--label", "none"]) == 1
