"""Corner tables from hand-written signoff values."""

import pytest

from goldphase import report


def write_values(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


@pytest.mark.parametrize("first,second", [(3.4, 3.5), (3.5, 3.4)])
def test_worst_sample_lands_under_its_corner(tmp_path, first, second):
    values = tmp_path / "values.csv"
    write_values(values, ["phase,tt,1.0,deg,layout", f"phase,ss_cold sample 1,{first},deg,layout",
                          f"phase,ss_cold sample 2,{second},deg,layout", "phase,ss_cold,2.6,deg,layout"])
    lines = report.section("chain", report.read_rows(values))
    assert lines[-1] == "| phase | deg | layout | 1 | 3.5 |  |  |  |"


def test_garbled_values_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row;where;value\nphase;tt;1.0\n")
    with pytest.raises(ValueError):
        report.read_rows(values)


def test_crossings_table_without_rows_fails(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("Generated.\n\nno table here\n")
    with pytest.raises(ValueError):
        report.crossings_section(table, "a run")


def test_crossings_keep_table_and_misses(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("Generated.\n\n| row | figure | limit | hot |\n|---|---|---|---|\n| s11 | sparams.s11_max_db | max -10 dB | -16 |\n\n"
                     "Misses by crossing:\n\n- hot: none\n")
    lines = report.crossings_section(table, "a run")
    assert "| s11 | sparams.s11_max_db | max -10 dB | -16 |" in lines
    assert lines[-1] == "- hot: none"
