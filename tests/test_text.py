import pytest

from olari.text import word_number_lines


def test_pairs_with_comments_and_blank_lines(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# code current\n\n0 3.5e-8\n1 -2e-9\n")
    assert word_number_lines(path, "code current", first=int) == [(3, 0, 3.5e-8), (4, 1, -2e-9)]


@pytest.mark.parametrize("line", ["7 x", "7", "7 1 2", "7 nan", "x 1"])
def test_garbled_line_names_its_number(tmp_path, line):
    path = tmp_path / "table.txt"
    path.write_text(f"0 1\n{line}\n")
    with pytest.raises(KeyError, match=":2: expected 'code current'"):
        word_number_lines(path, "code current", KeyError, int)


def test_missing_file(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        word_number_lines(tmp_path / "none.txt", "key value")
