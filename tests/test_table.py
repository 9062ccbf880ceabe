from revrail.table import main, pivot, read_rows


def test_pivot_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "pm,tt iload=0.01,78.34,deg,schematic\n"
                    "pm,ff_hot iload=0.01,69.731,deg,schematic\n")
    table = pivot(read_rows([str(path)]))
    assert table[("pm", "iload 0.01", "deg", "schematic")] == {"tt": ["78.34"], "ff_hot": ["69.73"]}


def test_garbled_table_fails(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text("name,value\npm,78\n")
    assert main([str(path)]) == 1
    assert main([str(tmp_path / "none.csv")]) == 1
