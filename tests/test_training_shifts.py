import json

import pytest

from benches import training_shifts
from benches.logic import parse_result
from benches.spice_run import BenchError
from model.parameters import Parameters

UI = 62.5e-12


def trained_result(**changes):
    figures = {"trim_even": 14, "trim_odd": 14, "deskew": 66, "reference_trim": 16, "training_time_us": 6.3,
               "link_up": 1, "failed_bits": 0, "no_window_bits": 0, "trim_out_of_range_bits": 0, "repaired_bits": 0,
               "worst_centre_error_codes": -1.0, "worst_centre_error_steps": 0.7, "off_centre_bits": 0,
               "no_model_window_bits": 0}
    figures.update(changes)
    return {"case": "train", "passed": True, "reason": "", "figures": figures}


def down_result():
    figures = {"link_up": 0, "failed_bits": 5, "no_window_bits": 5, "trim_out_of_range_bits": 0, "repaired_bits": 1}
    return {"case": "train", "passed": False, "reason": "training failed (no deskew window [1, 2, 3, 4, 5])",
            "figures": figures}


# SHIFTS

def test_shifts_cover_one_ui_centred_on_the_set():
    fine = training_shifts.shifts_s(UI, 0.25e-12)
    assert len(fine) == 250
    assert fine[0] == pytest.approx(-31.25e-12)
    assert fine[-1] == pytest.approx(31.0e-12)
    coarse = training_shifts.shifts_s(UI, 1e-12)
    assert len(coarse) == 63
    assert coarse[0] == pytest.approx(-31e-12) and coarse[-1] == pytest.approx(31e-12)


def test_shift_moves_both_tables_and_nothing_else(cases):
    parameters = Parameters.load(cases / "parameters_tt_long.json")
    moved = training_shifts.shifted(parameters, -4.5e-12)
    assert moved.sample_even_s[10] == pytest.approx(parameters.sample_even_s[10] - 4.5e-12)
    assert moved.sample_odd_s[100] == pytest.approx(parameters.sample_odd_s[100] - 4.5e-12)
    assert moved.data_crossing_s == parameters.data_crossing_s
    assert moved.rise_v == parameters.rise_v


# RESULTS

def test_a_stand_in_result_is_read():
    text = json.dumps(trained_result())
    outcome = training_shifts.shift_outcome(parse_result(text, "train"))
    assert outcome["centre_steps"] == pytest.approx(0.7)
    assert outcome["centre_codes"] == pytest.approx(-1.0)
    assert not outcome["link_down"]
    assert training_shifts.failures(outcome) == []


def test_a_link_down_result_names_its_failures():
    outcome = training_shifts.shift_outcome(down_result())
    assert outcome["centre_steps"] is None
    assert training_shifts.failures(outcome) == ["link down", "no window on 5 bits", "repaired"]


def test_a_result_without_its_details_fails():
    result = trained_result()
    del result["figures"]["no_window_bits"]
    with pytest.raises(training_shifts.ShiftError, match="no_window_bits"):
        training_shifts.shift_outcome(result)
    linked = trained_result()
    del linked["figures"]["worst_centre_error_steps"]
    with pytest.raises(training_shifts.ShiftError, match="worst_centre_error_steps"):
        training_shifts.shift_outcome(linked)
    with pytest.raises(training_shifts.ShiftError):
        training_shifts.shift_outcome({"case": "train", "passed": True})


def test_a_garbled_result_fails():
    with pytest.raises(BenchError):
        parse_result('{"case": "train", "passed": tru', "train")


# TABLE

def test_failing_shifts_are_listed():
    summary = training_shifts.SetSummary("tt long (stand-in)")
    summary.add(-5.0, training_shifts.shift_outcome(trained_result()), None)
    summary.add(-4.5, training_shifts.shift_outcome(down_result()), None)
    summary.add(-4.0, training_shifts.shift_outcome(trained_result(off_centre_bits=2, worst_centre_error_steps=-1.4)),
                None)
    text = training_shifts.table([summary])
    assert summary.shifts == 3
    assert summary.counts == {"link down": 1, "no window": 1, "repaired": 1, "off centre": 1}
    assert summary.worst_steps == pytest.approx(-1.4)
    assert "-4.50 ps (link down, no window on 5 bits, repaired)" in text
    assert "-4.00 ps (off centre on 2 bits)" in text
    assert "-5.00 ps" not in text


# THE TARGET

def stand_in_worker(monkeypatch, run):
    monkeypatch.setattr(training_shifts, "build", lambda folder: "runner")
    monkeypatch.setattr(training_shifts, "run_case", run)


def test_every_shift_is_trained_and_recorded(monkeypatch, tmp_path, cases):
    def run(runner, case, folder, sets, environment):
        assert environment["LOGIC_TRAIN_DETAILS"] == "1"
        return trained_result()

    stand_in_worker(monkeypatch, run)
    training_shifts.main([str(cases / "parameters_tt_long.json"), "--step-ps", "10", "--out", str(tmp_path)])
    records = json.loads((tmp_path / "results.json").read_text())
    assert len(records) == 7
    assert "every shift trained" in (tmp_path / "table.rst").read_text()


def test_a_crashed_training_fails_the_target(monkeypatch, tmp_path, cases):
    def run(runner, case, folder, sets, environment):
        raise BenchError("case train: the cocotb test crashed")

    stand_in_worker(monkeypatch, run)
    with pytest.raises(SystemExit) as exit_info:
        training_shifts.main([str(cases / "parameters_tt_long.json"), "--step-ps", "10", "--out", str(tmp_path)])
    assert "7 trainings crashed" in str(exit_info.value)
    assert "crashed: case train" in (tmp_path / "table.rst").read_text()


def test_an_unparsed_result_fails_the_target(monkeypatch, tmp_path, cases):
    def run(runner, case, folder, sets, environment):
        return {"case": "train", "passed": True, "reason": "", "figures": {"deskew": 66}}

    stand_in_worker(monkeypatch, run)
    with pytest.raises(SystemExit) as exit_info:
        training_shifts.main([str(cases / "parameters_tt_long.json"), "--step-ps", "10", "--out", str(tmp_path)])
    assert "crashed or gave no readable result" in str(exit_info.value)


def test_a_missing_set_fails_the_target(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        training_shifts.main([str(tmp_path / "parameters_long.json"), "--out", str(tmp_path)])
    assert "no such file" in str(exit_info.value)
