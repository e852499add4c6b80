import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def run_stages(script):
    return subprocess.run(["bash", "-c", f"source {ROOT / '.ci/stage.sh'}; {script}"],
                          capture_output=True, text=True)


def test_each_stage_prints_its_wall_time():
    result = run_stages("stage first true; stage second true")
    assert result.returncode == 0
    assert "== stage first: 0 s wall, exit 0" in result.stdout
    assert "== stage second: 0 s wall, exit 0" in result.stdout


def test_the_run_stops_at_the_first_failing_stage():
    result = run_stages("stage first true; stage second false; stage third true")
    assert result.returncode == 1
    assert "== stage second: 0 s wall, exit 1" in result.stdout
    assert "== stopped at stage second" in result.stdout
    assert "third" not in result.stdout


def test_a_failing_stage_keeps_its_exit_status():
    result = run_stages("stage first bash -c 'exit 3'")
    assert result.returncode == 3


def test_ci_runs_the_stages_in_order_and_prints_the_pending_list():
    text = (ROOT / ".ci/run").read_text()
    stages = [line.split()[1] for line in text.splitlines() if line.startswith("stage ")]
    assert stages == ["install", "build", "test"]
    assert 'echo "nproc: $(nproc)"' in text
    assert "cat signoff/pending" in text
    assert "stage test make test" in text


def make_without_kit(goal):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    return subprocess.run(["make", "-n", goal], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_make_clean_needs_no_kit():
    assert make_without_kit("clean").returncode == 0


@pytest.mark.parametrize("goal", ["all", "gds", "test"])
def test_other_goals_refuse_a_missing_kit(goal):
    result = make_without_kit(goal)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr



def test_goals_run_no_install_for_another_interpreter():
    result = subprocess.run(["make", "-n", "PYTHON=python3", "pytest"], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "nokit")})
    assert result.returncode == 0
    assert ".ci/install" not in result.stdout
    assert "python3 -m pytest" in result.stdout


def test_a_failed_install_is_tried_again(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / ".ci").mkdir()
    (tmp_path / ".ci" / "install").write_text(
        "echo install >> installs.txt\nmkdir -p .venv/bin\nln -sf /bin/true .venv/bin/python\nexit 1\n")
    environment = {**os.environ, "PDK_ROOT": str(tmp_path)}
    for _ in range(2):
        result = subprocess.run(["make", "verilog"], cwd=tmp_path, env=environment, capture_output=True, text=True)
        assert result.returncode != 0
        assert not (tmp_path / ".venv" / "bin" / "python").exists()
    assert (tmp_path / "installs.txt").read_text() == "install\ninstall\n"
