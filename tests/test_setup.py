import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_make_test_sets_itself_up_in_a_clean_clone(tmp_path):
    clone = tmp_path / "clone"
    home = tmp_path / "home"
    home.mkdir()
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True, timeout=120)

    # A new user's shell: no virtual environment on PATH and nothing in HOME.
    path = os.pathsep.join(part for part in os.environ["PATH"].split(os.pathsep) if "/build/venv/" not in part + "/")
    environment = {"PATH": path, "HOME": str(home), "LANG": "C.UTF-8"}
    done = subprocess.run(["make", "-s", "test", "TESTS=tests/test_spicedata.py"], cwd=clone, env=environment,
                          capture_output=True, text=True, timeout=1200)

    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    assert (clone / "build/venv/installed").is_file()
    assert " passed" in done.stdout
