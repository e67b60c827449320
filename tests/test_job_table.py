import os

import pytest

from benches.job_table import main, table


def make_job(run, path, start, stop):
    folder = run / path
    folder.mkdir(parents=True)
    for name, when in (("header.spice", start), ("cells.spice", start), ("command.log", stop)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))


def test_minutes_and_totals(tmp_path):
    make_job(tmp_path, "spec/lane_long/tt", 1000.0, 1000.0 + 420.0)
    make_job(tmp_path, "spec/lane_long/ss_hot", 2000.0, 2000.0 + 60.0)
    make_job(tmp_path, "spec/deskew/ff_cold", 0.0, 150.0)

    rows, totals = table(tmp_path)

    minutes = {(bench, case): value for _, bench, case, value in rows}
    assert minutes[("lane_long", "tt")] == pytest.approx(7.0)
    assert minutes[("lane_long", "ss_hot")] == pytest.approx(1.0)
    assert minutes[("deskew", "ff_cold")] == pytest.approx(2.5)
    assert totals[("spec", "lane_long")] == pytest.approx(8.0)


def test_output_sums_every_job(tmp_path, capsys):
    make_job(tmp_path, "spec/logic/tt", 0.0, 240.0)
    make_job(tmp_path, "faults/latch_nand/slicer_latch/tt", 0.0, 30.0)

    main([str(tmp_path)])

    out = capsys.readouterr().out
    assert "| faults | latch_nand/slicer_latch | tt | 0.50 |" in out
    assert "total = 4.5 job minutes in 2 jobs" in out


def test_deck_bench_without_header_counts(tmp_path):
    folder = tmp_path / "spec" / "slicer_latch" / "tt"
    folder.mkdir(parents=True)
    for name, when in (("cells.spice", 100.0), ("run.log", 160.0)):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (when, when))

    rows, _ = table(tmp_path)

    assert rows[0][1:3] == ("slicer_latch", "tt")
    assert rows[0][3] == pytest.approx(1.0)


def test_empty_or_missing_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no job folders"):
        main([str(tmp_path)])
    with pytest.raises(SystemExit):
        main([str(tmp_path / "absent")])


def test_shallow_folder_fails(tmp_path):
    make_job(tmp_path, "spec", 0.0, 1.0)
    with pytest.raises(SystemExit, match="group/bench/case"):
        main([str(tmp_path)])
