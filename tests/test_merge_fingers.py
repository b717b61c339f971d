import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import merge_fingers  # noqa: E402

FINGERS = """\
* two fingers of one device, the second written the other way round, and one of another gate
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.4
X1 s g d b sky130_fd_pr__nfet_01v8_lvt ad=1.14 pd=8.57 as=0.56 ps=4.28 w=4 l=0.4
X2 d b s b sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.4
X3 d b sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 d s 1.5e-15
.ends pair
"""


def test_fingers_of_one_device_merge_with_their_diffusion_summed():
    merged, devices = merge_fingers.merge(FINGERS.splitlines())
    assert devices == 2
    first = next(line for line in merged if line.startswith("X0 "))
    fields = dict(field.split("=") for field in first.split()[6:])
    assert first.split()[1:5] == ["d", "g", "s", "b"]
    assert fields["nf"] == "2" and float(fields["W"]) == pytest.approx(8)
    assert float(fields["ad"]) == pytest.approx(1.12) and float(fields["as"]) == pytest.approx(2.28)
    assert float(fields["pd"]) == pytest.approx(8.56) and float(fields["ps"]) == pytest.approx(17.14)
    assert not any(line.startswith("X1 ") for line in merged)


def test_other_lines_pass_unchanged():
    merged, _ = merge_fingers.merge(FINGERS.splitlines())
    assert "X3 d b sky130_fd_pr__cap_mim_m3_1 l=8 w=8" in merged
    assert "Cw0 d s 1.5e-15" in merged
    assert any(line.startswith("X2 d b s b") for line in merged)


def test_a_device_already_merged_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="single extracted finger"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 W=8 L=0.4 nf=2 ad=1 as=1 pd=1 ps=1"])


def test_a_garbled_parameter_is_refused():
    with pytest.raises(merge_fingers.MergeError, match="unparsed"):
        merge_fingers.merge(["X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd w=4 l=0.4"])


def test_merged_device_carries_the_fingers_current_in_ngspice(tmp_path):
    fingers = []
    for index in range(8):
        ends = "d1 g s" if index % 2 == 0 else "s g d1"
        outer = index in (0, 7)
        fingers.append(f"X{index} {ends} 0 sky130_fd_pr__nfet_01v8_lvt ad={1.14 if outer and index == 7 else 0.56} "
                       f"pd={8.57 if outer and index == 7 else 4.28} as={1.14 if index == 0 else 0.56} "
                       f"ps={8.57 if index == 0 else 4.28} w=4 l=0.4")
    merged, devices = merge_fingers.merge(fingers)
    assert devices == 1
    fields = merged[0].split()
    assert fields[1:5] == ["d1", "g", "s", "0"]
    twin = " ".join(["XM", "d2", *fields[2:]])
    deck = "\n".join([
        "* eight fingers against their merged device",
        f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
        "Vd1 d1 0 0.9", "Vd2 d2 0 0.9", "Vg g 0 1.0", "Vs s 0 0",
        *fingers, twin,
        ".control", "op", "print i(vd1) i(vd2)", ".endc", ".end", ""])
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    currents = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition("=")
        if name.strip() in ("i(vd1)", "i(vd2)"):
            currents[name.strip()] = float(value)
    assert len(currents) == 2, done.stdout[-2000:] + done.stderr[-2000:]
    assert currents["i(vd1)"] < 0
    assert currents["i(vd2)"] == pytest.approx(currents["i(vd1)"], rel=1e-4)
