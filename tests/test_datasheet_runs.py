import csv

import pytest

from agor import datasheet, datasheet_runs

EXTRACTED_TAIL = "Not a sign-off. Schematic of agor_servo, agor_bias, agor_comparator; runs in build/datasheet/tt/{bench}/spec\n"


def record(runs, corner, bench, text, code=0, tail=EXTRACTED_TAIL):
    folder = runs / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{bench}.log").write_text(text + tail.format(bench=bench))
    (folder / f"{bench}.status").write_text(f"{code}\n")


def table(path):
    with open(path, newline="") as handle:
        return list(csv.DictReader(handle))


def test_figures_of_one_run(tmp_path):
    runs = tmp_path / "runs"
    record(runs, "tt", "overload", "overload tt: recovery_2mv_hi_ns=5.9, recovery_1mv_hi_ns=261.95, "
                                   "recovery_2mv_lo_ns=1.59, recovery_1mv_lo_ns=1.8236\n")
    record(runs, "tt", "ac", "ac tt: zt_hi_dbohm=65.605\nrow gain_hi, met on the schematic: 65.6 dBohm\n")
    output = tmp_path / "runs.csv"
    code = datasheet_runs.main(["--runs", str(runs), "--corners", "tt", "--benches", "overload",
                                "--curves", "ac", "--output", str(output)])
    assert code == 0
    assert output.read_text().splitlines()[0] == "figure,corner,value,unit,netlist,run"
    assert table(output) == [
        {"figure": name, "corner": "tt", "value": value, "unit": "ns",
         "netlist": "extracted core", "run": str(runs / "tt" / "overload")}
        for name, value in (("recovery_2mv_hi_ns", "5.9"), ("recovery_1mv_hi_ns", "261.95"),
                            ("recovery_2mv_lo_ns", "1.59"), ("recovery_1mv_lo_ns", "1.8236"))
    ]
    user = datasheet.user_table(output)
    assert "| recovery to within 1 mV after a 100 uA, 20 ns overload, high range | 261.9 | 261.9" in user
    assert "| recovery to within 2 mV after a 100 uA, 20 ns overload, high range | 5.9 | 5.9" in user


def test_schematic_run_is_named():
    tail = "Not a sign-off. Schematic of agor_input, agor_postamp, agor_servo, agor_bias, agor_comparator; runs in x\n"
    assert datasheet_runs.netlist_of(tail) == "schematic"
    assert datasheet_runs.netlist_of(EXTRACTED_TAIL) == "extracted core"


def test_failed_and_missing_runs_fail_after_the_table(tmp_path, capsys):
    runs = tmp_path / "runs"
    record(runs, "tt", "lowcut", "lowcut tt: cutoff_hi_khz=49.112\n", code=1)
    record(runs, "ss_hot", "lowcut", "lowcut ss_hot: cutoff_hi_khz=44.1, cutoff_lo_khz=11.9, cutoff_khz=3\n")
    output = tmp_path / "runs.csv"
    code = datasheet_runs.main(["--runs", str(runs), "--corners", "tt ss_hot ff_hot", "--benches", "lowcut",
                                "--output", str(output)])
    assert code == 1
    assert [(row["figure"], row["corner"]) for row in table(output)] == [
        ("cutoff_hi_khz", "tt"), ("cutoff_hi_khz", "ss_hot"), ("cutoff_lo_khz", "ss_hot")]
    errors = capsys.readouterr().err
    assert "lowcut at tt: signoff sim exited 1" in errors
    assert "lowcut at tt: no cutoff_lo_khz was printed" in errors
    assert "lowcut at ss_hot: cutoff_khz is printed but has no unit here" in errors
    assert "lowcut at ff_hot: the run left no log or no exit status" in errors


def test_unknown_bench_is_refused(tmp_path):
    with pytest.raises(SystemExit):
        datasheet_runs.main(["--runs", str(tmp_path), "--corners", "tt", "--benches", "pulse",
                             "--output", str(tmp_path / "runs.csv")])


def test_run_with_missed_rows_only_is_complete(tmp_path, capsys):
    runs = tmp_path / "runs"
    record(runs, "tt", "overload", "overload tt: recovery_2mv_hi_ns=9.6, recovery_1mv_hi_ns=200, "
                                   "recovery_2mv_lo_ns=2.3, recovery_1mv_lo_ns=2.5\n")
    record(runs, "tt", "pulse", "pulse tt: gain_err_db=1.6\nrow main_tt, missed on the schematic: 1.6 dB\n", code=1)
    record(runs, "tt", "range", "row range_settle, not measured: no figure\n", code=1)
    code = datasheet_runs.main(["--runs", str(runs), "--corners", "tt", "--benches", "overload",
                                "--curves", "pulse range", "--output", str(tmp_path / "runs.csv")])
    assert code == 1
    printed = capsys.readouterr()
    assert "pulse at tt: completed, with rows missed at this corner (main_tt)" in printed.out
    assert "pulse at tt" not in printed.err
    assert "range at tt: signoff sim exited 1" in printed.err
