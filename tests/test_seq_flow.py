import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, "cases", "seq_flow")
sys.path.insert(0, os.path.join(HERE, "..", "flow", "seq"))

import figures  # noqa: E402


# KLayout report databases are written here at run time, never committed.
LYRDB = {"drc.lyrdb": (10, 20, 30), "drc_clean.lyrdb": ()}


def lyrdb_text(edges):
    """A report database on cell seq with one M1.b item at each x in edges (um)."""
    items = "".join(
        f"  <item><category>'M1.b'</category><cell>seq</cell>"
        f"<multiplicity>1</multiplicity><values><value>edge-pair: "
        f"({x},10;{x},11)/({x}.1,10;{x}.1,11)</value></values></item>\n"
        for x in edges)
    return ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>design rules: sg13g2_minimal | layout cell: seq</description>\n"
            " <top-cell>seq</top-cell>\n"
            " <categories><category><name>M1.b</name></category></categories>\n"
            " <cells><cell><name>seq</name></cell></cells>\n"
            f" <items>\n{items} </items>\n</report-database>\n")


@pytest.fixture(autouse=True)
def lyrdb_dir(tmp_path_factory):
    global LYRDB_DIR
    LYRDB_DIR = tmp_path_factory.mktemp("lyrdb")
    for name, edges in LYRDB.items():
        (LYRDB_DIR / name).write_text(lyrdb_text(edges))


def case(name):
    if name in LYRDB:
        return str(LYRDB_DIR / name)
    return os.path.join(CASES, name)


def run(capsys, route="route_drc.rpt", drc="drc.lyrdb", density="drc.lyrdb",
        report=None, liberty="liberty.lib"):
    status = figures.main([
        "--route", case(route), "--drc", case(drc), "--density", case(density),
        "--report", report or case("report.log"), "--liberty", case(liberty),
    ])
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return status, printed


def report_with(tmp_path, **slacks):
    lines = []
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            key = f"{check}_{corner}"
            if slacks.get(key, 0.5) is not None:
                lines.append(f"{check}_slack_ns {corner} = {slacks.get(key, 0.5)}")
    lines += ["antenna_violations = 0", "total_w slow = 1.08e-7"]
    path = tmp_path / "report.log"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_known_case(capsys):
    status, printed = run(capsys)
    assert status == 0
    assert printed["violations"] == 6
    assert printed["slack_ns"] == pytest.approx(0.0911)
    assert printed["ipd_seq_ua"] == pytest.approx(0.05, abs=1e-4)


def test_clean_layout(capsys):
    status, printed = run(capsys, route="route_clean.rpt", drc="drc_clean.lyrdb",
                          report=None)
    assert status == 0
    assert printed["violations"] == 1


@pytest.mark.parametrize("slacks, worst", [
    ({"setup_slow": 0.2, "hold_fast": 0.7}, 0.2),
    ({"setup_slow": 0.7, "hold_fast": 0.2}, 0.2),
    ({"hold_slow": -0.05, "setup_fast": 0.3}, -0.05),
    ({"hold_slow": 0.3, "setup_fast": -0.05}, -0.05),
])
def test_worst_slack_either_order(tmp_path, capsys, slacks, worst):
    status, printed = run(capsys, report=report_with(tmp_path, **slacks))
    assert status == 0
    assert printed["slack_ns"] == pytest.approx(worst)
    assert printed["ipd_seq_ua"] == pytest.approx(0.1, abs=1e-4)


@pytest.mark.parametrize("slacks", [{"hold_fast": None}, {"setup_slow": 1e21}])
def test_missing_or_unconstrained_slack_fails(tmp_path, capsys, slacks):
    status, printed = run(capsys, report=report_with(tmp_path, **slacks))
    assert status == 1
    assert printed == {}


@pytest.mark.parametrize("files", [
    {"route": "absent.rpt"},
    {"drc": "absent.lyrdb"},
    {"drc": "route_drc.rpt"},
    {"density": "liberty.lib"},
    {"route": "drc.lyrdb"},
    {"liberty": "report.log"},
])
def test_missing_or_garbled_input_fails(capsys, files):
    status, printed = run(capsys, **files)
    assert status == 1
    assert printed == {}


def test_garbled_number_fails(tmp_path, capsys):
    path = tmp_path / "report.log"
    path.write_text(open(case("report.log")).read().replace("hold_slack_ns fast = 0.0911",
                                                            "hold_slack_ns fast = nan"))
    status, printed = run(capsys, report=str(path))
    assert status == 1
    assert printed == {}
