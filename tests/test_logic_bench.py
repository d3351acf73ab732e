"""Logic bench tests, without a simulator."""

import os
import stat
import sys
from pathlib import Path

import pytest

from dsm import logic_bench
from dsm.measure import MeasureError

CASES = Path(__file__).parent / "cases"


def log_text(name):
    return (CASES / name).read_text()


# Log parsing

def test_clean_log():
    result = logic_bench.parse_log(log_text("logic_clean.log"))
    assert result["failures"] == 0
    assert list(result["cases"]) == ["offset_m40", "conversion", "reset_test"]
    assert result["cases"]["conversion"]["figures"]["first_bit_edge"] == "3"
    assert result["checks"] == []


def test_log_with_failures():
    result = logic_bench.parse_log(log_text("logic_failures.log"))
    assert result["failures"] == 3
    assert result["cases"]["uneven_p7.6"]["status"] == "fail"
    assert result["cases"]["uneven_p7.6"]["failures"] == 2
    assert result["cases"]["reset_test"]["failures"] == 1
    assert result["cases"]["offset_0"]["status"] == "pass"
    assert len(result["checks"]) == 3


@pytest.mark.parametrize("name, message", [
    ("logic_missing.log", "no failures line"),
    ("logic_garbled.log", "garbled line 3"),
    ("logic_unfinished.log", "unexpected line 3"),
    ("logic_empty.log", "no case count"),
])
def test_bad_logs_fail(name, message):
    with pytest.raises(MeasureError, match=message):
        logic_bench.parse_log(log_text(name))


def replace_line(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("old, new, message", [
    ("failures 0\n", "failures 1\n", "differs from the cases' sum 0"),
    ("cases 3\n", "cases 4\n", "3 of 4 cases ended"),
    ("cases 3\n", "cases 2\n", "3 of 2 cases ended"),
    ("reset_test pass unknowns=0 failures=0", "reset_test pass unknowns=0 failures=2",
     "marked pass with 2 failures"),
    ("offset_m40 pass", "offset_m40 fail", "marked fail with 0 failures"),
    ("reset_test pass unknowns=0 failures=0", "reset_test pass unknowns=0", "no failure count"),
    ("case conversion", "case offset_m40", "reported twice"),
    ("failures 0\n", "failures 0\nfailures 0\n", "follows the failures line"),
    ("failures 0\n", "failures -1\n", "garbled line"),
])
def test_inconsistent_logs_fail(old, new, message):
    text = replace_line(log_text("logic_clean.log"), old, new)
    with pytest.raises(MeasureError, match=message):
        logic_bench.parse_log(text)


def test_case_before_count_fails():
    lines = log_text("logic_clean.log").splitlines()
    text = "\n".join([lines[1], lines[0]] + lines[2:])
    with pytest.raises(MeasureError, match="before the case count"):
        logic_bench.parse_log(text)


# Whole bench with stand-in tools

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    for folder, name in (("rtl", "dsm_cal.sv"), ("rtl", "dsm_top.sv"), ("model", "dsm_model.sv"),
                         ("tb", "dsm_top_tb.sv")):
        (root / folder).mkdir(parents=True, exist_ok=True)
        (root / folder / name).write_text(f"// {name} stand-in\n")
    run = tmp_path / "run"
    run.mkdir()
    return root, run


@pytest.fixture
def tools(tmp_path, monkeypatch):
    """iverilog and vvp stand-ins on PATH; FAKE_* variables set their exit codes and output."""
    folder = tmp_path / "bin"
    folder.mkdir()
    scripts = {
        "iverilog": """
args = sys.argv[1:]
open(args[args.index("-o") + 1], "w").write(" ".join(args))
sys.exit(int(os.environ.get("FAKE_IVERILOG_EXIT", "0")))
""",
        "vvp": """
source = os.environ.get("FAKE_VVP_LOG")
if source:
    sys.stdout.write(open(source).read())
sys.exit(int(os.environ.get("FAKE_VVP_EXIT", "0")))
""",
    }
    for name, body in scripts.items():
        script = folder / name
        script.write_text(f"#!{sys.executable}\nimport os, sys\n{body}")
        script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    for name in ("FAKE_IVERILOG_EXIT", "FAKE_VVP_LOG", "FAKE_VVP_EXIT"):
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def run_bench(root, run, capsys, argv=None, environ=None):
    environ = {"SIGNOFF_DIR": str(run)} if environ is None else environ
    code = logic_bench.main(environ=environ, argv=argv or ["logic_bench"], root=root)
    return code, capsys.readouterr()


def test_bench_prints_failures(project, tools, capsys):
    root, run = project
    tools.setenv("FAKE_VVP_LOG", str(CASES / "logic_failures.log"))
    code, output = run_bench(root, run, capsys)
    assert code == 0
    assert output.out == "failures = 3\n"

    # the model sits between the RTL and the testbench, each group sorted
    command = (run / logic_bench.IMAGE_NAME).read_text().split()
    assert command[:3] == ["-g2012", "-s", "dsm_top_tb"]
    assert [Path(name).name for name in command[5:]] == [
        "dsm_cal.sv", "dsm_top.sv", "dsm_model.sv", "dsm_top_tb.sv"]


def test_bench_takes_folder_from_command_line(project, tools, capsys):
    root, run = project
    tools.setenv("FAKE_VVP_LOG", str(CASES / "logic_clean.log"))
    code, output = run_bench(root, run, capsys, argv=["logic_bench", str(run)], environ={})
    assert (code, output.out) == (0, "failures = 0\n")


@pytest.mark.parametrize("variables", [
    {"FAKE_IVERILOG_EXIT": "1", "FAKE_VVP_LOG": str(CASES / "logic_clean.log")},
    {"FAKE_VVP_EXIT": "1", "FAKE_VVP_LOG": str(CASES / "logic_clean.log")},
    {"FAKE_VVP_EXIT": "1", "FAKE_VVP_LOG": str(CASES / "logic_unfinished.log")},
    {"FAKE_VVP_LOG": str(CASES / "logic_missing.log")},
    {"FAKE_VVP_LOG": str(CASES / "logic_garbled.log")},
    {},
])
def test_bench_fails_without_figure(project, tools, capsys, variables):
    root, run = project
    for name, value in variables.items():
        tools.setenv(name, value)
    code, output = run_bench(root, run, capsys)
    assert code == 1
    assert output.out == ""


def test_bench_fails_without_run_folder(project, tools, capsys):
    root, _ = project
    code, output = run_bench(root, None, capsys, environ={})
    assert (code, output.out) == (1, "")


def test_bench_fails_without_model(project, tools, capsys):
    root, run = project
    tools.setenv("FAKE_VVP_LOG", str(CASES / "logic_clean.log"))
    (root / logic_bench.MODEL).unlink()
    code, output = run_bench(root, run, capsys)
    assert (code, output.out) == (1, "")
