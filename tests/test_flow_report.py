"""flow/report.py on report excerpts in tests/cases/flow_*, laid out as the flow leaves them.

flow_clean has its worst setup at the slow corner and its worst hold at the fast one;
flow_violations has them the other way round, lists the fast corner first, and holds 3
routing violations, 2 antenna nets and 1 unrouted net. Other cases replace one file of
one of these two.
"""
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "flow", "report.py")
PLACES = {"final.rpt": "reports", "5_route_drc.rpt": "reports", "5_2_route.log": "logs"}


def lay_out(folder, base, replaced=None, left_out=None):
    """A flow folder from the base case's files, with those of replaced over them."""
    for name, kind in PLACES.items():
        if name == left_out:
            continue
        source = os.path.join(CASES, replaced or base, name)
        if not os.path.exists(source):
            source = os.path.join(CASES, base, name)
        place = os.path.join(folder, kind, "sky130hd", "seq", "base")
        os.makedirs(place, exist_ok=True)
        shutil.copy(source, place)
    return folder


def run(folder):
    done = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done, figures


def test_clean_run(tmp_path):
    done, figures = run(lay_out(tmp_path, "flow_clean"))
    assert done.returncode == 0, done.stderr
    assert figures == {"violations": 0, "setup_slack_ns": 3.4844, "hold_slack_ns": 0.1605}
    assert "slow: setup 3.4844 ns, hold 0.6383 ns" in done.stdout


def test_violations_and_worst_corners_swapped(tmp_path):
    done, figures = run(lay_out(tmp_path, "flow_violations"))
    assert done.returncode == 0, done.stderr
    assert figures == {"violations": 6, "setup_slack_ns": -0.25, "hold_slack_ns": 0.02}
    assert "routing DRC 3, antenna nets 2, unrouted nets 1" in done.stdout


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report(tmp_path, name):
    done, figures = run(lay_out(tmp_path, "flow_clean", left_out=name))
    assert done.returncode != 0 and not figures
    assert name in done.stderr


@pytest.mark.parametrize("base, case, says", [
    ("flow_clean", "flow_missing_corner", "no slack for fast hold"),
    ("flow_clean", "flow_garbled_slack", "unread line"),
    ("flow_clean", "flow_unknown_corner", "corner typ"),
    ("flow_clean", "flow_unconstrained", "no constrained path"),
    ("flow_violations", "flow_garbled_drc", "unread line"),
    ("flow_violations", "flow_drc_disagrees", "lists 3 violations, the router's log 2"),
    ("flow_clean", "flow_unfinished_route", "did not complete"),
    ("flow_clean", "flow_no_antenna", "no antenna check"),
])
def test_unreadable(tmp_path, base, case, says):
    done, figures = run(lay_out(tmp_path, base, case))
    assert done.returncode != 0 and not figures
    assert says in done.stderr


def test_no_folder(tmp_path):
    done, figures = run(tmp_path / "absent")
    assert done.returncode != 0 and not figures
