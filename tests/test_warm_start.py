import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
TOOL = os.path.join(HERE, "..", "tools", "warm_start.py")
CASE = os.path.join(HERE, "cases", "warm_start")


def run(folder, deck="deck.sp", values="start.ic", elements="elements.txt"):
    paths = [os.path.join(CASE, name) if os.path.exists(os.path.join(CASE, name)) else str(folder / name)
             for name in (deck, values, elements)]
    out = folder / "warm.sp"
    done = subprocess.run([sys.executable, TOOL, *paths, str(out)], capture_output=True, text=True)
    return done, out


def test_known_deck(tmp_path):
    done, out = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    assert lines[0] == "two npn13G2 behind a resistor"
    assert "tran 1n 30n uic" not in lines
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(c)=1", ".nodeset v(b)=0.7", ".nodeset v(x1.s1)=-7.86143e-07", ".nodeset v(b2)=0.699827"]
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["set warm_start", "alter @q.x1.qnpn13g2[off] = 1", "alter @q.x2.qnpn13g2[off] = 1"]
    assert lines.index(".option copynodesets") < lines.index(".control")


@pytest.mark.parametrize("broken", ["values", "elements"])
def test_empty_input_fails(tmp_path, broken):
    (tmp_path / "empty.txt").write_text("* nothing here\n")
    done, out = run(tmp_path, **{broken: "empty.txt"})
    assert done.returncode != 0
    assert not out.exists()


def test_value_not_finite_fails(tmp_path):
    (tmp_path / "nan.ic").write_text(".ic v(c) = 1\n.ic v(b) = -nan\n")
    done, out = run(tmp_path, values="nan.ic")
    assert done.returncode != 0
    assert "v(b)" in done.stderr
    assert not out.exists()


def test_missing_file_fails(tmp_path):
    done, out = run(tmp_path, values="absent.ic")
    assert done.returncode != 0
    assert not out.exists()


@pytest.mark.parametrize("temp, off", [("-40", False), ("0", True), ("125", True), (None, True)])
def test_off_from(tmp_path, temp, off):
    deck = open(os.path.join(CASE, "deck.sp")).read().splitlines()
    if temp is not None:
        deck.insert(1, f".temp {temp}")
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    out = tmp_path / "warm.sp"
    done = subprocess.run([sys.executable, TOOL, str(tmp_path / "deck.sp"), os.path.join(CASE, "start.ic"),
                           os.path.join(CASE, "elements.txt"), str(out), "--off-from", "0"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    lines = out.read_text().splitlines()
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    expected = ["alter @q.x1.qnpn13g2[off] = 1", "alter @q.x2.qnpn13g2[off] = 1"] if off else []
    assert control == ["set warm_start"] + expected
