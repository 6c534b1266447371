# Times of a signoff run

import json
import os

import pytest

from study import timing

CHECKS = {"logic": {"seconds": 134.0}, "arcs": {"seconds": 172.0}, "spec": {"seconds": 291.0}, "faults": {"seconds": 47.0},
          "drc": {"seconds": 7.0}}


def run(folder, relative, start, end):
    """A tool run whose command file was written at start and its log last at end."""
    log = folder / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": CHECKS}))
    run(tmp_path, "spec/edges/typ_3p30V_27C/command.log", 1000, 1150)
    run(tmp_path, "spec/edges/slow_3p135V_125C/command.log", 1010, 1100)
    run(tmp_path, "spec/bias/typ_3p30V_27C/command.log", 1000, 1005)
    run(tmp_path, "models/ph_divider_hlo/typ_3p30V_27C/logic.log", 2000, 2030)
    run(tmp_path, "models/ph_divider_static/typ_3p30V_27C/logic.log", 2000, 2012)
    run(tmp_path, "models/ph_divider_hlo/slow_3p135V_125C/logic.log", 2000, 2010)
    run(tmp_path, "models/ph_divider_static/slow_3p135V_125C/logic.log", 2000, 2020)
    return tmp_path


def test_times_of_a_run(folder):
    assert timing.check_seconds(folder) == {"logic": 134.0, "arcs": 172.0, "spec": 291.0, "faults": 47.0}
    assert timing.bench_seconds(folder) == {"edges": (240.0, 150.0, 2), "bias": (5.0, 5.0, 1)}
    text = timing.table(folder)
    assert "| spec bench edges, 2 runs | 240 in all, 150 from first start to last end |" in text
    assert "| logic ph_divider_hlo, every corner | 40 |" in text


def test_logic_ratio_in_both_orders(folder):
    # the HLO divider slower at typical and faster at slow
    ratios = timing.logic_ratios(timing.logic_seconds(folder))
    assert ratios == {"slow_3p135V_125C": pytest.approx(0.5), "typ_3p30V_27C": pytest.approx(2.5)}


def test_missing_report_fails(folder):
    (folder / "report.json").unlink()
    with pytest.raises(timing.TimingError, match="no report"):
        timing.table(folder)


@pytest.mark.parametrize("checks, words", [({name: CHECKS[name] for name in ("logic", "arcs", "spec")}, "no time for check faults"),
                                           (CHECKS | {"arcs": {"seconds": "172"}}, "no time for check arcs"),
                                           ([1, 2], "not a signoff report")])
def test_report_without_a_check_time_fails(folder, checks, words):
    (folder / "report.json").write_text(json.dumps({"checks": checks}))
    with pytest.raises(timing.TimingError, match=words):
        timing.check_seconds(folder)


def test_garbled_report_fails(folder):
    (folder / "report.json").write_text('{"checks": ')
    with pytest.raises(timing.TimingError, match="not a signoff report"):
        timing.check_seconds(folder)


def test_run_without_its_command_file_fails(folder):
    (folder / "spec/bias/typ_3p30V_27C/command.log.cmd").unlink()
    with pytest.raises(timing.TimingError, match="has no command file"):
        timing.bench_seconds(folder)


def test_log_older_than_its_command_fails(folder):
    run(folder, "spec/bias/typ_3p30V_27C/command.log", 1005, 1000)
    with pytest.raises(timing.TimingError, match="older than its command file"):
        timing.bench_seconds(folder)


def test_logic_of_one_divider_missing_fails(folder):
    for name in ("logic.log", "logic.log.cmd"):
        (folder / "models/ph_divider_static/slow_3p135V_125C" / name).unlink()
    with pytest.raises(timing.TimingError, match="no logic run of ph_divider_static at slow_3p135V_125C"):
        timing.logic_ratios(timing.logic_seconds(folder))


def test_no_bench_run_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": CHECKS}))
    with pytest.raises(timing.TimingError, match="no bench run"):
        timing.table(tmp_path)


def test_command_line_fails_in_one_line(tmp_path):
    assert timing.main([str(tmp_path)]) == 1
