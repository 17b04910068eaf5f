import numpy as np
import pytest

from rowtick.waves import SimulationError, check_log, parse_figures, read_wrdata, require


def test_read_wrdata_pairs_time_with_each_vector(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0.0 1.0 0.0 5.0\n 1e-9 2.0 1e-9 6.0\n")
    time, waves = read_wrdata(path, ["a", "b"])
    assert list(time) == [0.0, 1e-9]
    assert list(waves["a"]) == [1.0, 2.0]
    assert list(waves["b"]) == [5.0, 6.0]


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-9 x 1e-9 3\n", "could not convert"),
    ("0 1 0 2\n1e-9 1\n", "columns"),
    ("0 1 0 2\n", "fewer than two rows"),
    ("1e-9 1 1e-9 2\n0 1 0 2\n", "backwards"),
    ("0 nan 0 2\n1e-9 1 1e-9 2\n", "not finite"),
])
def test_read_wrdata_refuses_garbled_output(tmp_path, text, message):
    path = tmp_path / "out.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        read_wrdata(path, ["a", "b"])


def test_read_wrdata_refuses_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="no such simulator output"):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_check_log_finds_failures():
    check_log("Circuit: * deck\nNo. of Data Rows : 100\n")
    for line in ("Error: no such vector v(x)",
                 "Warning: mismatched XSPICE/co-simulator input counts: 7/0",
                 "doAnalyses: TRAN:  Timestep too small; time = 1e-9"):
        with pytest.raises(SimulationError):
            check_log("ok\n" + line + "\n")


def test_parse_figures_keeps_the_last_value():
    figures = parse_figures("a = 1\nb = -2.5e-3 from=0\na = 3\nnot a figure\n")
    assert figures == {"a": 3.0, "b": -2.5e-3}
    assert require(figures, "a") == 3.0
    with pytest.raises(SimulationError, match="no value for c"):
        require(figures, "c")


def test_report_prints_figures_or_fails(capsys):
    from rowtick.waves import report
    assert report("bench", lambda: {"a": 1, "b": 0.123456789}) == 0
    assert capsys.readouterr().out == "a = 1\nb = 0.123457\n"

    def broken():
        raise SimulationError("no output")
    assert report("bench", broken) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "bench: no output" in captured.err
