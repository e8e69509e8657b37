"""CI time report tests"""

import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import ci_times  # noqa: E402


def write_report(folder, seconds):
    os.makedirs(folder, exist_ok=True)
    checks = {name: {"status": "pass", "seconds": value, "items": []} for name, value in seconds.items()}
    with open(os.path.join(folder, "report.json"), "w") as handle:
        json.dump({"verdict": "PASS", "checks": checks}, handle)
    return str(folder)


def write_run(folder, stem, start, stop, text="", post=None):
    os.makedirs(folder, exist_ok=True)
    started = os.path.join(folder, f"{stem}.log.cmd")
    log = os.path.join(folder, f"{stem}.log")
    with open(started, "w") as handle:
        handle.write("ngspice -b run.sp\n")
    with open(log, "w") as handle:
        handle.write(text)
    os.utime(started, (start, start))
    os.utime(log, (stop, stop))
    if post is not None:
        path = os.path.join(folder, "post.log")
        with open(path, "w") as handle:
            handle.write("")
        os.utime(path, (post, post))


# reports

def test_report_reads_each_check(tmp_path):
    folder = write_report(tmp_path / "lusca_power", {"lock": 1.5, "spec": 600, "faults": 120})
    assert ci_times.read_report(folder) == {"lock": 1.5, "spec": 600.0, "faults": 120.0}


def test_report_missing_fails(tmp_path):
    with pytest.raises(ci_times.TimeError):
        ci_times.read_report(str(tmp_path))


def test_report_garbled_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(ci_times.TimeError):
        ci_times.read_report(str(tmp_path))


def test_report_check_without_time_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"status": "pass"}}}))
    with pytest.raises(ci_times.TimeError):
        ci_times.read_report(str(tmp_path))


def test_report_without_checks_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"verdict": "FAIL", "checks": {}}))
    with pytest.raises(ci_times.TimeError):
        ci_times.read_report(str(tmp_path))


# parts

def test_parts_split_rows_from_faults():
    reports = {
        "lusca_core": {"lock": 2, "drc": 100, "lvs": 50, "spec": 300, "faults": 148},
        "lusca_power": {"lock": 1, "spec": 899, "faults": 200},
    }
    parts = ci_times.part_seconds(reports)
    assert parts["lusca_core"] == (600, 10)
    assert parts["lusca_power rows"] == (900, 15)
    assert parts["lusca_power faults"] == (200, 3)


def test_parts_missing_configuration_fails():
    with pytest.raises(ci_times.TimeError):
        ci_times.part_seconds({"lusca_core": {"spec": 1}})


def test_parts_missing_faults_check_fails():
    with pytest.raises(ci_times.TimeError):
        ci_times.part_seconds({"lusca_core": {"spec": 1}, "lusca_power": {"spec": 1}})


def test_over_budget_is_printed(capsys):
    ci_times.print_parts({"lusca_power faults": (181, 3), "lusca_power rows": (899, 15)})
    lines = capsys.readouterr().out.splitlines()
    assert "over budget" in next(line for line in lines if "faults" in line)
    assert "over budget" not in next(line for line in lines if "rows" in line)


# runs

def test_command_bench_reports_its_own_cpu(tmp_path):
    text = "model: trim done in 40 s, 39.5 s of CPU time\nmodel: done in 200 s, 250 s of CPU time\n"
    write_run(tmp_path, "command", 1000, 1200, text)
    assert ci_times.run_seconds(str(tmp_path)) == (250.0, "command", "cpu")


def test_unfinished_command_bench_takes_elapsed(tmp_path):
    # a deck's own line is not the bench's total
    write_run(tmp_path, "command", 1000, 1090, "model: chain done in 80 s, 79.5 s of CPU time\n")
    assert ci_times.run_seconds(str(tmp_path)) == (90.0, "command", "elapsed")


def test_command_bench_without_cpu_line_takes_elapsed(tmp_path):
    write_run(tmp_path, "command", 1000, 1075, "trim: tt, seed ?: search\n")
    assert ci_times.run_seconds(str(tmp_path)) == (75.0, "command", "elapsed")


def test_deck_counts_its_post_script(tmp_path):
    write_run(tmp_path, "run", 1000, 1030, post=1042)
    assert ci_times.run_seconds(str(tmp_path)) == (42.0, "deck", "elapsed")


def test_run_without_log_fails(tmp_path):
    write_run(tmp_path, "run", 1000, 1030)
    os.remove(tmp_path / "run.log")
    with pytest.raises(ci_times.TimeError):
        ci_times.run_seconds(str(tmp_path))


def test_folder_without_run_fails(tmp_path):
    with pytest.raises(ci_times.TimeError):
        ci_times.run_seconds(str(tmp_path))


def test_samples_gather_under_their_corner_either_order(tmp_path):
    for order in ((10, 30), (30, 10)):
        root = tmp_path / f"order_{order[0]}"
        spec = root / "spec" / "offset"
        write_run(spec / "tt", "run", 0, 5)
        write_run(spec / "tt_sample_1", "run", 0, order[0])
        write_run(spec / "tt_sample_2", "run", 0, order[1])
        write_run(spec / "ff_hot", "run", 0, 7)
        table = ci_times.bench_seconds(str(root))
        assert table[("offset", "tt")][:3] == [3, 45.0, 30.0]
        assert table[("offset", "ff_hot")][:3] == [1, 7.0, 7.0]


def test_command_bench_over_five_minutes_is_marked(capsys):
    ci_times.print_benches("lusca_power benches", {("model", "ss_cold"): [1, 301.0, 301.0, "command", "cpu"],
                                                   ("model", "tt"): [1, 299.0, 299.0, "command", "cpu"],
                                                   ("func", "tt"): [1, 400.0, 400.0, "deck", "elapsed"]})
    lines = capsys.readouterr().out.splitlines()
    assert "over 5 CPU-minutes" in next(line for line in lines if "ss_cold" in line)
    assert "over" not in next(line for line in lines if "model" in line and " tt " in line)
    assert "over" not in next(line for line in lines if "func" in line)


def test_main_prints_every_part(tmp_path, capsys):
    write_report(tmp_path / "lusca_core", {"drc": 60, "spec": 240})
    write_report(tmp_path / "lusca_power", {"spec": 600, "faults": 90})
    write_run(tmp_path / "lusca_power" / "spec" / "model" / "tt", "command", 0, 100,
              "model: done in 100 s, 180 s of CPU time\n")
    write_report(tmp_path / "lusca_power" / "faults" / "trim_unit_wiring" / "run", {"spec": 80})
    assert ci_times.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "lusca_core" in out and "lusca_power rows" in out and "180.0" in out
    assert "fault trim_unit_wiring: 80 s" in out


def test_main_without_reports_fails(tmp_path, capsys):
    assert ci_times.main([str(tmp_path)]) == 1


def test_one_report_missing_prints_the_other_and_fails(tmp_path, capsys):
    write_report(tmp_path / "lusca_core", {"drc": 60, "spec": 240})
    assert ci_times.main([str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "lusca_core checks: drc 60 s, spec 240 s" in captured.out
    assert "lusca_power" in captured.err
