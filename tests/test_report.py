# ----------------------------------------------------------------------------
# test_report.py               figure printing of the bench posts
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from harsigma import measure, report


def test_figures_are_printed_in_order(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report.run("bench", lambda folder: {"a": 1.5, "b": np.array([2.0, -3.0])}) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["a = 1.5", "b = 2", "b = -3"]


def test_pairs_are_accepted(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report.run("bench", lambda folder: [("x", 0.25), ("x", 0.5)], digits=3) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["x = 0.25", "x = 0.5"]


def test_missing_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert report.run("bench", lambda folder: {"a": 1.0}) == 1
    assert capsys.readouterr().out.startswith("Error:")


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_a_value_that_is_not_finite_fails_and_prints_no_figure(tmp_path, monkeypatch, capsys, value):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert report.run("bench", lambda folder: {"a": 1.0, "b": value}) == 1
    out = capsys.readouterr().out
    assert out.startswith("Error:") and "a = 1" not in out


def test_a_measurement_error_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def broken(folder):
        raise measure.MeasureError("no waveform")

    assert report.run("bench", broken) == 1
    assert "no waveform" in capsys.readouterr().out


def test_dispatch_runs_the_named_bench_and_refuses_others(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    benches = {"one": lambda folder: {"a": 1.0}, "two": lambda folder: {"b": 2.0}}
    assert report.dispatch("post", benches, ["two"]) == 0
    assert capsys.readouterr().out.startswith("b = 2")
    assert report.dispatch("post", benches, ["three"]) == 1
    assert report.dispatch("post", benches, []) == 1
    assert "Error:" in capsys.readouterr().out
