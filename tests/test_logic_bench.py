import os
import shutil
import subprocess

import pytest

from scripts.model_bench import ROOT

CASES = ROOT / "tests" / "cases" / "logic"


def run_bench(tmp_path, cases):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "out"), LOGIC_CASES=str(cases))
    return subprocess.run(["sh", "scripts/logic_bench.sh"], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def test_missing_cases_fail(tmp_path):
    done = run_bench(tmp_path, tmp_path / "none")
    assert done.returncode != 0
    assert "failures" not in done.stdout


@pytest.mark.parametrize("line", ["offset_wide not_a_number\n", "offset_sideways 1e-9\n"])
def test_garbled_case_fails(tmp_path, line):
    cases = tmp_path / "cases"
    shutil.copytree(CASES, cases)
    with open(cases / "beyond_bottom.txt", "a") as handle:
        handle.write(line)
    done = run_bench(tmp_path, cases)
    assert done.returncode != 0
    assert "failures" not in done.stdout
