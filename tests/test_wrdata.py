import pytest

from tools.wrdata import TableError, column, read_wrdata


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_columns(tmp_path):
    path = write(tmp_path, " v-sweep  v(a)  v(b)\n 0 0 0\n 0.5 0.5 0.25\n 1 1 0.5\n")
    table = read_wrdata(path)
    assert list(column(table, "v(b)")) == [0.0, 0.25, 0.5]
    assert list(column(table, "v-sweep")) == [0.0, 0.5, 1.0]


@pytest.mark.parametrize("text", [
    "",
    " v(a) v(b)\n",
    " v(a) v(b)\n 0 1\n 1\n",
    " v(a) v(b)\n 0 x\n",
    " v(a) v(b)\n 0 nan\n",
    " v(a) v(a)\n 0 1\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(TableError):
        read_wrdata(write(tmp_path, text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError):
        read_wrdata(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    table = read_wrdata(write(tmp_path, " a b\n 1 2\n"))
    with pytest.raises(TableError):
        column(table, "c")
