import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*arguments):
    return subprocess.run(["make", "-s", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_sim_refuses_an_unknown_corner():
    done = make("sim", "CORNER=nokit")
    assert done.returncode != 0
    assert "unknown corner 'nokit'" in done.stderr
    assert "tt ss ff" in done.stderr


def test_sim_knows_the_locked_corners():
    for corner in ("tt", "ss", "ff"):
        done = make("-n", "sim", f"CORNER={corner}")
        assert done.returncode == 0, done.stderr
        assert f"--corner {corner}" in done.stdout


def test_sim_passes_supply_and_temperature():
    done = make("-n", "sim", "CORNER=ss", "TEMP=-20", "VDD=1.7")
    assert "--at temp=-20 --at vdd=1.7 --at vddd=1.7" in done.stdout
