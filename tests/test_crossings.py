"""Gathering of the crossings' figures, on case folders written here, without a circuit."""

import csv
import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "crossings" / "run_crossings.py"


@pytest.fixture
def crossings(tmp_path, monkeypatch):
    spec = importlib.util.spec_from_file_location("run_crossings", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setattr(module, "OUTPUT", tmp_path)
    return module


def write_case(root, name, settling_logs):
    """A case folder with one values.csv row and a settling run a log text (None: no log)."""
    spec = root / name / "spec"
    spec.mkdir(parents=True)
    with open(spec / "values.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["row", "where", "value", "unit", "netlist"])
        writer.writeheader()
        writer.writerow({"row": "settling", "where": "nominal", "value": "0.0062", "unit": "%",
                         "netlist": "extracted"})
    for run, text in settling_logs.items():
        folder = spec / "settling" / run
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "run.log").write_text(text)


SETTLED = "step = 0.45\nerror_pct = 0.0062\nreset_error_pct = 0.0165\nout_cm_mv = -13.7\n"


def test_gather_reads_each_run(crossings, tmp_path):
    names = [name for name, *_ in crossings.HOT_SETTLING_CASES]
    for name in names:
        write_case(tmp_path, name, {"nominal": SETTLED,
                                    "sample_1": SETTLED.replace("-13.7", "21.9")})
    assert crossings.main(["--gather", *names]) == 0
    with open(tmp_path / "figures.csv") as handle:
        rows = {(row["case"], row["row"], row["where"]): row for row in csv.DictReader(handle)}
    row = rows[(names[0], "settling.out_cm_mv", "sample_1")]
    assert (row["value"], row["unit"], row["netlist"]) == ("21.9", "mV", "extracted")
    assert rows[(names[0], "settling.out_cm_mv", "nominal")]["value"] == "-13.7"
    assert rows[(names[0], "settling.error_pct", "nominal")]["value"] == "0.0062"
    assert (names[0], "settling.step", "nominal") not in rows


def test_gather_fails_on_a_figure_not_printed(crossings, tmp_path, capsys):
    name = crossings.HOT_SETTLING_CASES[0][0]
    write_case(tmp_path, name, {"nominal": SETTLED, "sample_1": SETTLED.replace("out_cm_mv", "out_cm")})
    assert crossings.main(["--gather", name]) == 1
    assert "sample_1 printed no out_cm_mv" in capsys.readouterr().out


def test_gather_fails_on_a_missing_log(crossings, tmp_path, capsys):
    name = crossings.HOT_SETTLING_CASES[0][0]
    write_case(tmp_path, name, {"nominal": SETTLED, "sample_2": None})
    assert crossings.main(["--gather", name]) == 1
    assert "settling/sample_2 has no run.log" in capsys.readouterr().out


def test_gather_fails_on_a_case_asked_for_without_figures(crossings, tmp_path, capsys):
    names = [name for name, *_ in crossings.HOT_SETTLING_CASES[:2]]
    write_case(tmp_path, names[0], {"nominal": SETTLED})
    assert crossings.main(["--gather", *names]) == 1
    assert f"{names[1]}: no " in capsys.readouterr().out
    # a case that was not asked for may be absent
    assert crossings.main(["--gather", names[0]]) == 0
