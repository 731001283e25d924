# Results table from a spec table

import pytest

from doc import results_table
from doc.results_table import TableError

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(tmp_path, body):
    path = tmp_path / "table.md"
    path.write_text(HEADER + body)
    return path


def test_row_keeps_its_figures_and_gets_its_source(tmp_path):
    path = write(tmp_path, "| Output ripple | at most 5 | 0.362 | mV | slow iload=0.0001 | 0.041 | 0.362 | met on the schematic |\n")
    table = results_table.render(results_table.read_table(path), {"Output ripple": "pump"}, "run A")
    last = table.splitlines()[-1]
    assert last == ("| Output ripple | at most 5 | 0.362 | mV | slow iload=0.0001 | 0.041 to 0.362 | met "
                    "| extracted core | run A |")


def test_missed_stretch_and_unmeasured_rows(tmp_path):
    path = write(tmp_path,
                 "| A | at least 20 | 6.4 | dB | fast | 6.4 | 10.5 | missed on the schematic (stretch) |\n"
                 "| B | at most 3 |  | cycles |  |  |  | not measured |\n")
    table = results_table.render(results_table.read_table(path), {"A": "loop", "B": "cosim"}, "run A")
    assert "| missed (stretch) | extracted core |" in table
    assert "|  | not measured | extracted core, logic in Icarus |" in table


def test_row_in_no_configuration_fails(tmp_path):
    path = write(tmp_path, "| Unknown | at most 1 | 0 |  | typical | 0 | 0 | met |\n")
    with pytest.raises(TableError):
        results_table.render(results_table.read_table(path), {"Other": "pump"}, "run A")


def test_garbled_or_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        results_table.read_table(tmp_path / "none.md")
    with pytest.raises(TableError):
        results_table.read_table(write(tmp_path, "| only | two |\n"))
    empty = tmp_path / "empty.md"
    empty.write_text("")
    with pytest.raises(TableError):
        results_table.read_table(empty)


def test_markers_must_be_present_once(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text("no markers here\n")
    with pytest.raises(TableError):
        results_table.replace_block(document, "| x |")
    document.write_text(f"before\n{results_table.BEGIN}\nold\n{results_table.END}\nafter\n")
    results_table.replace_block(document, "| new |")
    assert document.read_text() == f"before\n{results_table.BEGIN}\n| new |\n{results_table.END}\nafter\n"
