# ----------------------------------------------------------------------
# test_studies.py      Deck edits of the perturbed and range studies, and the
#                      crossed corners
# ----------------------------------------------------------------------
import os
import tomllib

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
    studies.write_case("short_duty45", studies.PERTURBED["short_duty45"])
    fixture = (project / "build/studies/decks/short_duty45/modulator_fixture.spice").read_text()
    assert "50p 50p 2.2n 5n)" in fixture and "2.45n" not in fixture


def test_short_sine_cuts_the_record(project):
    name = "short_late_clock"
    config = (project / studies.write_case(name, studies.PERTURBED[name])).read_text()
    deck = (project / f"build/studies/decks/{name}/sine.sp").read_text()
    fixture = (project / f"build/studies/decks/{name}/modulator_fixture.spice").read_text()
    assert "'3 / 512 * 200e6'" in deck and ".tran 0.5n 2.745u 0 50p" in deck
    assert ".param ain = 0.1767771" in deck and "2.501n" in fixture
    assert "sine --count 512 --bin 3" in config
    assert {corner for _, corner in studies.PERTURBED[name]["runs"]} == set(studies.LOCKED_CORNERS)


def test_deck_change_found_nowhere_fails(project):
    case = {"runs": [("dc", "typ")], "deck": [("no such line", "x")]}
    with pytest.raises(studies.StudyError):
        studies.write_case("broken", case)


def test_range_case_sets_amplitude_and_record(project):
    name = "range_m6dB_bin10"
    config = (project / studies.write_case(name, studies.RANGE[name])).read_text()
    deck = (project / f"build/studies/decks/{name}/sine.sp").read_text()
    assert ".param ain = 0.125297" in deck
    assert "'10 / 768 * 200e6'" in deck and "4.04u" in deck
    assert "sine --count 768 --bin 10" in config


# ---- Run classification ------------------------------------------------
STOP = ('dc ff_m20C_1v32: ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.64e-06, '
        'timestep = 1.25e-22: trouble with node "avddw"\n'
        'row dc_error, not measured: 1 of 1 runs gave no value\n')


def test_classify_reads_figures():
    log = "dc typ: power_mw=3.79, error_pct=0.52\nrow power, met on the schematic\n"
    assert studies.classify(log, "dc", "typ") == ("ran through", "power_mw=3.79, error_pct=0.52")


def test_classify_lists_missed_rows():
    log = "sine typ: sndr_db=60.1\nrow sndr_transistor, missed on the schematic\n"
    status, detail = studies.classify(log, "sine", "typ")
    assert status == "ran through" and detail.endswith("; sndr_transistor missed")


def test_classify_fails_a_stop_on_the_figure_line():
    status, detail = studies.classify(STOP, "dc", "ff_m20C_1v32")
    assert status == "FAILED" and "Timestep too small" in detail


@pytest.mark.parametrize("log", ["", "dc typ: \n", "dc typ: ngspice: Error: RHS invalid\n",
                                 "sine typ: sndr_db=60\n"])
def test_classify_fails_without_figures(log):
    assert studies.classify(log, "dc", "typ")[0] == "FAILED"


def test_simulate_times_the_run(project, monkeypatch):
    fake = project / "bin" / "signoff"
    fake.parent.mkdir()
    fake.write_text("#!/usr/bin/env python3\n"
                    "import time\n"
                    "end = time.process_time() + 0.3\n"
                    "while time.process_time() < end:\n"
                    "    pass\n"
                    "print('dc typ: power_mw=3.79, error_pct=0.52')\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    label, status, detail, cpu = studies.simulate(("case-dc-typ", "x.toml", "dc", "typ"))
    assert (status, detail) == ("ran through", "power_mw=3.79, error_pct=0.52")
    assert 0.25 < cpu < 3


# ---- Crossed corners -----------------------------------------------------
def test_drawn_quantizer_crosses_the_same_corners():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    corners = {}
    for path in (studies.CROSSED, studies.CROSSED_QUANTIZER):
        with open(os.path.join(root, path), "rb") as handle:
            corners[path] = tomllib.load(handle)["corner"]
        assert [corner["name"] for corner in corners[path]] == studies.CROSSED_CORNERS
    assert corners[studies.CROSSED] == corners[studies.CROSSED_QUANTIZER]
