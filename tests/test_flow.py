import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import flow  # noqa: E402


def test_slacks_are_read_in_nanoseconds():
    text = "setup_slack 5.648e-9\nhold_slack 1.09e-10\n"
    assert flow.slacks_ns(text) == pytest.approx({"setup_slack": 5.648, "hold_slack": 0.109})


def test_negative_slack_keeps_its_sign():
    assert flow.slacks_ns("setup_slack -2.5e-10\nhold_slack 3e-11\n")["setup_slack"] == pytest.approx(-0.25)


def test_garbled_report_gives_no_slack():
    assert flow.slacks_ns("setup_slack INF?\nhold slack 1e-9\n") == {}
