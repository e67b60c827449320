import numpy as np
import pytest

from model.waveform import WaveformError, load

STEP = 10e-12
STOP = 100e-12


@pytest.fixture
def small(cases):
    return cases / "wrdata_small.txt"


@pytest.fixture
def variant(small, tmp_path):
    # the small case with one line replaced, added or removed
    def make(edit):
        lines = small.read_text().splitlines()
        path = tmp_path / "variant.txt"
        path.write_text("\n".join(edit(lines)) + "\n")
        return path
    return make


# READING

def test_small_case_columns(small):
    waveform = load(small, ["v(out)", "i(Vdd)", "v(vdd)"])

    assert set(waveform) == {"time", "v(out)", "i(Vdd)", "v(vdd)"}
    np.testing.assert_allclose(waveform["time"], np.arange(11) * STEP, rtol=1e-12)
    np.testing.assert_allclose(waveform["v(out)"], np.minimum(np.arange(11), 7) * 0.1)
    np.testing.assert_array_equal(waveform["i(Vdd)"], np.full(11, -1e-4))
    np.testing.assert_array_equal(waveform["v(vdd)"], np.full(11, 0.7))


def test_names_match_without_case(small):
    waveform = load(small, ["V(OUT)", "i(vdd)"])

    assert waveform["V(OUT)"][3] == pytest.approx(0.3)
    assert waveform["i(vdd)"][0] == -1e-4


def test_bare_and_branch_names_match(small):
    waveform = load(small, ["out", "vdd#branch"])

    assert waveform["out"][9] == pytest.approx(0.7)
    assert waveform["vdd#branch"][5] == -1e-4


def test_current_is_not_taken_for_voltage(small):
    waveform = load(small, ["v(vdd)", "i(vdd)"])

    assert waveform["v(vdd)"][0] == 0.7
    assert waveform["i(vdd)"][0] == -1e-4


def test_stop_time_reached(small):
    load(small, ["v(out)"], stop_time=STOP)
    load(small, ["v(out)"], stop_time=STOP + 0.9 * STEP)


def test_truncated_run_rejected(small, variant):
    with pytest.raises(WaveformError, match="short of the stop time"):
        load(small, ["v(out)"], stop_time=STOP + 1.1 * STEP)
    with pytest.raises(WaveformError, match="short of the stop time"):
        load(variant(lambda lines: lines[:-3]), ["v(out)"], stop_time=STOP)


# REJECTED FILES

def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        load(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("text", ["", "\n\n", "   \n"])
def test_empty_file(tmp_path, text):
    path = tmp_path / "empty.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match="empty"):
        load(path, ["v(out)"])


def test_no_header(variant):
    with pytest.raises(WaveformError, match="no header"):
        load(variant(lambda lines: lines[1:]), ["v(out)"])


def test_header_without_time(variant):
    with pytest.raises(WaveformError, match="must start with 'time'"):
        load(variant(lambda lines: [lines[0].replace("time", "index")] + lines[1:]), ["v(out)"])


def test_header_per_vector_time(tmp_path):
    path = tmp_path / "multiscale.txt"
    path.write_text(" time v(out) time i(Vdd)\n 0 0 0 0\n 1e-12 0.1 1e-12 0\n")
    with pytest.raises(WaveformError, match="wr_singlescale"):
        load(path, ["v(out)"])


def test_missing_vector(small):
    with pytest.raises(WaveformError, match="no column for v\\(pad\\)"):
        load(small, ["v(out)", "v(pad)"])


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines[:-1] + [lines[-1][:30]], "2 fields"),
    (lambda lines: lines[:5] + [lines[5] + " 1.0"] + lines[6:], "5 fields"),
    (lambda lines: lines[:4] + [lines[4].replace("e-01", "e-0l")] + lines[5:], "not a finite"),
    (lambda lines: lines[:4] + [lines[4].replace("7.00000000e-01", "abc")] + lines[5:], "'abc'"),
    (lambda lines: lines[:4] + [lines[4].replace("7.00000000e-01", "nan")] + lines[5:], "'nan'"),
    (lambda lines: lines[:4] + [lines[4].replace("7.00000000e-01", "inf")] + lines[5:], "'inf'"),
    (lambda lines: lines[:4] + [lines[4].replace("7.00000000e-01", "-inf")] + lines[5:], "'-inf'"),
])
def test_garbled_row(variant, edit, message):
    with pytest.raises(WaveformError, match=message):
        load(variant(edit), ["v(out)", "v(vdd)"])


def test_garbled_row_names_its_line(variant):
    path = variant(lambda lines: lines[:7] + [lines[7].replace("e-01", "x")] + lines[8:])
    with pytest.raises(WaveformError, match=":8:"):
        load(path, ["v(out)"])


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:4] + [lines[3]] + lines[4:],
    lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:],
    lambda lines: lines[:1] + [lines[2], lines[1]] + lines[3:],
])
def test_time_not_increasing(variant, edit):
    with pytest.raises(WaveformError, match="does not increase"):
        load(variant(edit), ["v(out)"])


@pytest.mark.parametrize("keep", [1, 2])
def test_too_few_rows(variant, keep):
    with pytest.raises(WaveformError, match="at least 2"):
        load(variant(lambda lines: lines[:keep]), ["v(out)"])


# COMMAND LINE

def test_cli_prints_figures(run_cli, figures, small):
    result = run_cli("model.waveform", small, "v(out)", "--stop-time", STOP)

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["rows"] == 11
    assert values["time_last_s"] == pytest.approx(STOP)
    assert values["v(out)_max"] == pytest.approx(0.7)


@pytest.mark.parametrize("case", ["missing", "truncated", "garbled", "absent vector"])
def test_cli_rejects(run_cli, small, variant, tmp_path, case):
    arguments = {
        "missing": [tmp_path / "absent.txt", "v(out)"],
        "truncated": [variant(lambda lines: lines[:-4]), "v(out)", "--stop-time", STOP],
        "garbled": [variant(lambda lines: lines[:3] + ["1.0 ## 2.0"] + lines[4:]), "v(out)"],
        "absent vector": [small, "v(pad)"],
    }[case]
    result = run_cli("model.waveform", *arguments)

    assert result.returncode != 0
    assert "error" in result.stderr
    assert result.stdout == ""
