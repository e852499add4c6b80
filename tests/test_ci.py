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
    assert stages == ["install", "build", "characterise", "test"]
    assert 'echo "nproc: $(nproc)"' in text
    assert "cat signoff/pending" in text
    assert "stage build make gds lef extracted" in text
    assert "stage characterise make all" in text
    assert "stage test make test" in text


def make_without_kit(goal):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    return subprocess.run(["make", "-n", goal], cwd=ROOT, env=environment, capture_output=True, text=True)


def test_make_clean_needs_no_kit():
    assert make_without_kit("clean").returncode == 0


@pytest.mark.parametrize("goal", ["all", "gds", "characterise", "test", "signoff"])
def test_other_goals_refuse_a_missing_kit(goal):
    result = make_without_kit(goal)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def dry_run(*goals):
    """The commands that make would run for the goals, with python3 for the venv's interpreter."""
    # under make test the outer make's level would add directory lines to the listing
    result = subprocess.run(["make", "-n", "--no-print-directory", "PYTHON=python3", *goals], cwd=ROOT,
                            capture_output=True, text=True,
                            env={**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "nokit")})
    assert result.returncode == 0, result.stderr
    return [line.split() for line in result.stdout.splitlines() if line.strip()]


def step(words):
    return words[words.index("-m") + 1] if "-m" in words else " ".join(words[:2])


def option(commands, name, key):
    (words,) = [words for words in commands if step(words) == name]
    return words[words.index(key) + 1]


def test_build_stage_stops_before_the_characterisation():
    assert [step(words) for words in dry_run("gds", "lef", "extracted")] == [
        "wevolt.build", "wevolt.lef", "signoff extract"]


def test_liberty_and_verilog_follow_the_characterisation():
    commands = dry_run("all")
    assert [step(words) for words in commands][:7] == [
        "wevolt.build", "wevolt.lef", "signoff extract", "rm -rf", "wevolt.characterise", "wevolt.liberty",
        "wevolt.verilog"]
    assert commands[3] == ["rm", "-rf", "build/lib", "build/verilog"]
    assert option(commands, "wevolt.characterise", "--netlists") == "build/extracted"
    assert option(commands, "wevolt.liberty", "--figures") == option(commands, "wevolt.characterise", "--out")
    liberty = Path(option(commands, "wevolt.verilog", "--liberty"))
    assert liberty.parent == Path(option(commands, "wevolt.liberty", "--out"))
    assert liberty.name == "wevolt_tt.lib"


def test_signoff_builds_nothing():
    assert dry_run("signoff") == [["signoff", "run", "signoff/wevolt.toml"]]


def test_test_goal_runs_pytest_and_the_signoff_only():
    assert [step(words) for words in dry_run("test")] == ["pytest", "signoff run"]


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
