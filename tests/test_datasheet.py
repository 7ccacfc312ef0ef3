import pytest

from viecol import datasheet


def test_printed_reads_name_value_lines(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("pn_dbc = -107.5\nworst at band 7\nq_7 = 6.2\n")
    assert datasheet.printed(log) == {"pn_dbc": -107.5, "q_7": 6.2}


def test_missing_figure_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="printed no q_3"):
        datasheet.figure({"q_2": 6.0}, "q_3", "model at tt")


def test_missing_run_fails(tmp_path):
    assert datasheet.main([str(tmp_path / "no_run"), str(tmp_path / "out")]) == 1
