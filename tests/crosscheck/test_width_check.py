import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"


def test_width_check_refuses_the_skeleton_rooms(tmp_path):
    params = tmp_path / "params"
    shutil.copytree(ROOT / "params", params)
    shutil.copy(CASES / "canvas_skeleton.toml", params / "canvas.toml")
    run = subprocess.run([sys.executable, "-m", "ugvale", "--params", str(params), "--build", str(tmp_path / "build"),
                          "explore", "--check"], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    print(run.stdout + run.stderr)
    assert run.returncode != 0
    assert "states no room for ug_dfrq_1" in run.stderr
