import pytest

from worst import FigureError, main, read_figures, worst

NAMES = ["first_pct", "second_pct"]


@pytest.mark.parametrize("first, second, expected", [(0.5, -1.5, -1.5), (-1.5, 0.5, -1.5), (1.5, -0.5, 1.5), (-0.5, 1.5, 1.5)])
def test_largest_magnitude_in_either_order(first, second, expected):
    figures = read_figures(f"first_pct = {first}\nsecond_pct = {second}\n", NAMES)
    assert worst(figures) == expected


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="second_pct was printed 0 times"):
        read_figures("first_pct = 0.1\n", NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(FigureError, match="2 times"):
        read_figures("first_pct = 0.1\nfirst_pct = 0.2\nsecond_pct = 0\n", NAMES)


@pytest.mark.parametrize("value", ["abc", "nan", "1.0.2"])
def test_garbled_number_fails(value):
    with pytest.raises(FigureError):
        read_figures(f"first_pct = {value}\nsecond_pct = 0\n", NAMES)


def test_missing_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(FigureError, match="run.log"):
        main(["worst.py", "ratio_err_pct", *NAMES])


def test_prints_the_row_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text("noise\nfirst_pct = -0.25\nsecond_pct = 0.125\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    main(["worst.py", "ratio_err_pct", *NAMES])
    assert capsys.readouterr().out == "ratio_err_pct = -0.25\n"
