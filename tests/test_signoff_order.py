import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "signoff-all"
STUB = Path(__file__).resolve().parent / "cases" / "signoff_order"
ORDER = ["asdec", "periphery", "arrays", "scan", "die"]


def run(tmp_path, codes, names=ORDER, path=None):
    """signoff-all on the named configurations, the stub exiting with codes[name]."""
    for name, code in codes.items():
        (tmp_path / f"{name}.exit").write_text(f"{code}\n")
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF"}
    env.update(STUB_DIR=str(tmp_path), STAGE_TIMES=str(tmp_path / "times"),
               PATH=path or f"{STUB}{os.pathsep}{os.environ['PATH']}")
    result = subprocess.run([str(SCRIPT), *(f"signoff/{name}.toml" for name in names)],
                            env=env, capture_output=True, text=True, timeout=60)
    calls = tmp_path / "calls"
    called = calls.read_text().splitlines() if calls.exists() else []
    times = tmp_path / "times"
    stages = [line.split()[::2] for line in times.read_text().splitlines()] if times.exists() else []
    return result, called, stages


def runs(names):
    return [f"run signoff/{name}.toml" for name in names]


@pytest.mark.parametrize("code", [1, 2])
def test_central_failure_stops_everything(tmp_path, code):
    result, called, stages = run(tmp_path, {"asdec": code})
    assert result.returncode == code
    assert called == runs(["asdec"])
    assert stages == [["signoff-asdec", str(code)]]
    assert "no other configuration is run" in result.stderr


def test_later_failure_runs_all_and_fails(tmp_path):
    result, called, stages = run(tmp_path, {"arrays": 1})
    assert result.returncode == 1
    assert called == runs(ORDER)
    assert stages == [[f"signoff-{name}", "1" if name == "arrays" else "0"] for name in ORDER]
    assert "failed: signoff/arrays.toml" in result.stderr


def test_all_pass(tmp_path):
    result, called, stages = run(tmp_path, {})
    assert result.returncode == 0
    assert called == runs(ORDER)
    assert stages == [[f"signoff-{name}", "0"] for name in ORDER]


def test_failure_before_last_still_runs_the_next(tmp_path):
    result, called, _ = run(tmp_path, {"periphery": 1, "scan": 2})
    assert result.returncode == 1
    assert called == runs(ORDER)
    assert "failed: signoff/periphery.toml signoff/scan.toml" in result.stderr


def test_two_configurations_as_the_makefile_lists_them(tmp_path):
    result, called, _ = run(tmp_path, {"arrays": 1}, names=["asdec", "arrays"])
    assert result.returncode == 1
    assert called == runs(["asdec", "arrays"])


def test_no_signoff_on_path_fails(tmp_path):
    # a PATH with the shell tools that the scripts use and nothing else
    tools = tmp_path / "bin"
    tools.mkdir()
    for tool in ("bash", "dirname", "basename", "date"):
        (tools / tool).symlink_to(shutil.which(tool))
    result, called, stages = run(tmp_path, {}, path=str(tools))
    assert result.returncode != 0
    assert (called, stages) == ([], [])
    assert "signoff is not on PATH" in result.stderr


def test_no_configuration_fails(tmp_path):
    result, called, _ = run(tmp_path, {}, names=[])
    assert result.returncode != 0
    assert called == []
