# ----------------------------------------------------------------------
# test_studies.py      Deck edits of the perturbed and range studies
# ----------------------------------------------------------------------
import os

import pytest

from ctdsm import studies


@pytest.fixture
def project(tmp_path, monkeypatch):
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for path in ("signoff/ctdsm.toml", "benches/modulator_fixture.spice",
                 "benches/dc.sp", "benches/sine.sp"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(open(os.path.join(root, path)).read())
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_edit_replaces_once():
    assert studies.edit("a 2.45n 5n)", [("2.45n 5n)", "2.2n 5n)")], "x") == "a 2.2n 5n)"


@pytest.mark.parametrize("text", ["no clock here", "2.45n 5n) 2.45n 5n)"])
def test_edit_refuses_missing_or_repeated(text):
    with pytest.raises(studies.StudyError):
        studies.edit(text, [("2.45n 5n)", "2.2n 5n)")], "x")


def test_every_case_writes(project):
    for name, case in {**studies.PERTURBED, **studies.RANGE}.items():
        config = (project / studies.write_case(name, case)).read_text()
        for bench, _ in case["runs"]:
            assert f'deck = "build/studies/decks/{name}/{bench}.sp"' in config
            deck = (project / f"build/studies/decks/{name}/{bench}.sp").read_text()
            assert f"$ROOT/build/studies/decks/{name}/modulator_fixture.spice" in deck


def test_duty_case_shortens_the_clock_high_time(project):
    studies.write_case("duty45", studies.PERTURBED["duty45"])
    fixture = (project / "build/studies/decks/duty45/modulator_fixture.spice").read_text()
    assert "50p 50p 2.2n 5n)" in fixture and "2.45n" not in fixture


def test_range_case_sets_amplitude_and_record(project):
    name = "range_m6dB_bin10"
    config = (project / studies.write_case(name, studies.RANGE[name])).read_text()
    deck = (project / f"build/studies/decks/{name}/sine.sp").read_text()
    assert ".param ain = 0.125297" in deck
    assert "'10 / 768 * 200e6'" in deck and "4.04u" in deck
    assert "sine --count 768 --bin 10" in config
