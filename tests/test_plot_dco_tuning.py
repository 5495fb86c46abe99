import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import plot_dco_tuning  # noqa: E402


def table(tmp_path, rows):
    path = tmp_path / "dco_tuning.txt"
    path.write_text("band fine freq_ghz\n" + "".join(f"{b} {f} {g}\n" for b, f, g in rows))
    return path


def full_rows():
    return [row for b in range(32) for row in ((b, 0, 10.0 - 0.25 * b), (b, 127, 9.0 - 0.25 * b))]


def test_table_is_read_by_fine_code(tmp_path):
    empty, full = plot_dco_tuning.read_table(table(tmp_path, full_rows()))
    assert empty[3] == pytest.approx(9.25)
    assert full[3] == pytest.approx(8.25)


def test_plot_is_written(tmp_path):
    out = tmp_path / "tuning.png"
    assert plot_dco_tuning.main(["--run", "test run", "--table", str(table(tmp_path, full_rows())),
                                 "--out", str(out)]) == 0
    assert out.stat().st_size > 1000


@pytest.mark.parametrize("rows", [full_rows()[:-1], full_rows() + [(5, 64, 7.0)], [(0, 0, "x")]])
def test_incomplete_or_garbled_table_fails(tmp_path, rows):
    assert plot_dco_tuning.main(["--run", "test run", "--table", str(table(tmp_path, rows)),
                                 "--out", str(tmp_path / "t.png")]) == 1


def test_missing_table_fails(tmp_path):
    assert plot_dco_tuning.main(["--run", "test run", "--table", str(tmp_path / "none.txt"),
                                 "--out", str(tmp_path / "t.png")]) == 1


def test_run_is_in_the_title(tmp_path, monkeypatch):
    figures = []
    monkeypatch.setattr(plot_dco_tuning.plt, "close", figures.append)
    assert plot_dco_tuning.main(["--run", "abc1234, signoff sim dco at ss", "--corner", "ss",
                                 "--table", str(table(tmp_path, full_rows())),
                                 "--out", str(tmp_path / "t.png")]) == 0
    assert figures[0].axes[0].get_title() == "DCO tuning at ss, schematic\nabc1234, signoff sim dco at ss"


def test_plot_without_a_run_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        plot_dco_tuning.main(["--table", str(table(tmp_path, full_rows())),
                              "--out", str(tmp_path / "t.png")])
