import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import python, python_into_full_stdout
from howspark import sim

ROOT = Path(__file__).resolve().parents[1]
DIVIDER = """* divider
r1 vdd out 1k
r2 out 0 3k
vdd vdd 0 {vdd}
.control
op
let ratio = v(out) / v(vdd)
echo "out_v = $&v(out)"
echo "ratio = $&ratio"
.endc
.end
"""


def deck(tmp_path, text, name="bench.sp"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_figures_at_two_corners(tmp_path):
    path = deck(tmp_path, DIVIDER)
    typical = sim.run(path, [], tmp_path / "tt", "tt")
    slow = sim.run(path, [], tmp_path / "slow", "slow")
    assert typical["out_v"] == pytest.approx(0.9, rel=1e-6)
    assert slow["out_v"] == pytest.approx(0.81, rel=1e-6)
    assert typical["ratio"] == slow["ratio"] == pytest.approx(0.75, rel=1e-6)


HOT = {"name": "ff_bcs_hot", "process": "ff", "vdd": 1.32, "temp": 125, "res": "bcs", "cap": "bcs", "hbt": "bcs"}


def test_corner_given_as_an_entry(tmp_path):
    found = sim.run(deck(tmp_path, DIVIDER), [], tmp_path / "run", HOT)
    assert found["out_v"] == pytest.approx(0.99, rel=1e-6)
    text = (tmp_path / "run" / "run.sp").read_text()
    for line in ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", ".temp 125", ".param vdd=1.32"):
        assert line in text


@pytest.mark.parametrize("process, diodes", [("sf", "dio_tt"), ("fs", "dio_tt"), ("ss", "dio_ss"), ("ff", "dio_ff")])
def test_skewed_mos_runs_with_typical_diodes(tmp_path, process, diodes):
    found = sim.run(deck(tmp_path, DIVIDER), [], tmp_path / "run", {**HOT, "process": process})
    assert found["out_v"] == pytest.approx(0.99, rel=1e-6)
    text = (tmp_path / "run" / "run.sp").read_text()
    assert f"mos_{process}" in text and f"cornerDIO.lib {diodes}" in text


@pytest.mark.parametrize("change, message", [
    ({"process": "fff"}, "no MOS section 'fff'"), ({"res": "worst"}, "no res section 'worst'"),
    ({"vdd": 0}, "vdd = 0"), ({"temp": float("nan")}, "temp = nan"), ({"vdd": "1.2"}, "vdd = '1.2'"),
    ({"name": "ff hot"}, "not one word"), ({"seed": 3}, "unknown key seed"), ({"process": None}, "no MOS section"),
])
def test_corner_entry_that_the_kit_cannot_give_fails(tmp_path, change, message):
    with pytest.raises(sim.SimError, match=message):
        sim.run(deck(tmp_path, DIVIDER), [], tmp_path / "run", {**HOT, **change})
    with pytest.raises(sim.SimError, match="has no temp"):
        sim.corner({key: value for key, value in HOT.items() if key != "temp"})


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(sim.SimError, match="no corner 'warm'"):
        sim.run(deck(tmp_path, DIVIDER), [], tmp_path / "run", "warm")


def test_missing_deck_and_netlist_fail(tmp_path):
    with pytest.raises(sim.SimError, match="no such file"):
        sim.run(tmp_path / "none.sp", [], tmp_path / "run")
    with pytest.raises(sim.SimError, match="no such file"):
        sim.run(deck(tmp_path, DIVIDER), [tmp_path / "none.spice"], tmp_path / "run")


def test_deck_that_prints_nothing_fails(tmp_path):
    quiet = DIVIDER.replace('echo "out_v = $&v(out)"\n', "").replace('echo "ratio = $&ratio"\n', "")
    with pytest.raises(sim.SimError, match="no figure"):
        sim.run(deck(tmp_path, quiet), [], tmp_path / "run")


def test_broken_deck_fails(tmp_path):
    broken = DIVIDER.replace("r2 out 0 3k", "x2 out 0 no_such_cell")
    with pytest.raises(sim.SimError):
        sim.run(deck(tmp_path, broken), [], tmp_path / "run")


@pytest.mark.parametrize("log, message", [
    ("a = 1\na = 2\n", "printed twice"),
    ("a = nan\n", "a = nan"),
    ("a = 1.2.3\n", "a = 1.2.3 is no number"),
    ("nothing here\n", "no figure"),
])
def test_figure_lines(log, message):
    with pytest.raises(sim.SimError, match=message):
        sim.figures(log)


def test_unknown_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(sim.SimError, match="unknown kit 'nokit'"):
        sim.run(deck(tmp_path, DIVIDER), [], tmp_path / "run")


def test_line_that_ngspice_ignores_fails(tmp_path):
    broken = DIVIDER.replace("r2 out 0 3k", "r2 out 0 3k\nr3 out")
    with pytest.raises(sim.SimError, match="'r3 out' is not a valid resistor instance line, ignored"):
        sim.run(deck(tmp_path, broken), [], tmp_path / "run")


def test_deck_of_random_bytes_fails(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_bytes(random.Random(8).randbytes(2000))
    with pytest.raises(sim.SimError, match=f"{path}: "):
        sim.run(path, [], tmp_path / "run")


def test_control_error_fails(tmp_path):
    # ngspice reports an unknown vector in .control and goes on, printing the figure with no value
    broken = DIVIDER.replace('echo "ratio = $&ratio"', 'echo "ratio = $&ratoi"')
    with pytest.raises(sim.SimError, match="no such variable"):
        sim.run(deck(tmp_path, broken), [], tmp_path / "run")


@pytest.mark.parametrize("log", ["ratio = \n", "ratio =\n", "a = 1\nratio = \n"])
def test_figure_with_no_value_fails(log):
    with pytest.raises(sim.SimError, match="ratio has no value"):
        sim.figures(log)


def test_command_line_prints_the_figures(tmp_path):
    path = deck(tmp_path, DIVIDER)
    result = subprocess.run([sys.executable, "-m", "howspark.sim", str(path), "--corner", "slow",
                             "--folder", str(tmp_path / "run")], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.split("\n")[:2] == ["out_v = 0.81", "ratio = 0.75"]


def test_command_line_fails_on_a_missing_netlist(tmp_path):
    result = subprocess.run([sys.executable, "-m", "howspark.sim", str(deck(tmp_path, DIVIDER)),
                             str(tmp_path / "none.spice"), "--folder", str(tmp_path / "run")],
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, PDK="ihp-sg13g2"),
                            timeout=120)
    assert result.returncode == 2
    assert "none.spice: no such file" in result.stderr
    assert "Traceback" not in result.stderr


# bad run folders, stale outputs and cut decks

WRITER = DIVIDER.replace('echo "ratio = $&ratio"', 'echo "ratio = $&ratio"\nwrdata out.dat v(out)')


def test_folder_that_is_a_file_fails(tmp_path):
    path = deck(tmp_path, DIVIDER)
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    result = python("-m", "howspark.sim", path, "--folder", taken)
    assert result.returncode == 2
    assert result.stderr.strip() == f"sim: error: {taken}: cannot be the run folder (a file of that name is in the way)"
    assert taken.read_text() == "kept\n"


@pytest.mark.parametrize("inner", [False, True], ids=["folder", "inside"])
def test_folder_without_write_permission_fails(tmp_path, inner):
    path = deck(tmp_path, DIVIDER)
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    folder = locked / "run" if inner else locked
    result = python("-m", "howspark.sim", path, "--folder", folder, privileged=False)
    assert result.returncode == 2, result.stdout
    assert "Traceback" not in result.stderr
    assert result.stderr.startswith(f"sim: error: {folder}: cannot be the run folder (")
    assert list(locked.iterdir()) == []


def test_stale_output_is_replaced(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    stale = folder / "out.dat"
    stale.write_text("stale\n")
    stale.chmod(0o444)
    sim.run(deck(tmp_path, WRITER), [], folder, outputs=["out.dat"])
    assert "stale" not in stale.read_text()
    assert float(stale.read_text().split()[-1]) == pytest.approx(0.9)


def test_stale_read_only_output_from_the_command_line(tmp_path):
    # without root's override ngspice cannot write over a read-only file, and the run must not
    # read the earlier one; the script runs sim.run with the wrdata file as its output
    folder = tmp_path / "run"
    folder.mkdir()
    stale = folder / "out.dat"
    stale.write_text("stale\n")
    stale.chmod(0o444)
    script = ("import sys; from howspark import sim; "
              f"print(sim.run({str(deck(tmp_path, WRITER))!r}, [], {str(folder)!r}, outputs=['out.dat']))")
    result = python("-c", script, privileged=False)
    assert result.returncode == 0, result.stderr
    assert "stale" not in stale.read_text()


def test_output_that_ngspice_did_not_write_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "out.dat").write_text("stale\n")
    with pytest.raises(sim.SimError, match="ngspice wrote no out.dat in this run"):
        sim.run(deck(tmp_path, DIVIDER), [], folder, outputs=["out.dat"])
    assert not (folder / "out.dat").exists()


def test_output_that_cannot_be_removed_fails(tmp_path):
    folder = tmp_path / "run"
    (folder / "out.dat").mkdir(parents=True)
    with pytest.raises(sim.SimError, match="out.dat: cannot remove the earlier run's output"):
        sim.run(deck(tmp_path, WRITER), [], folder, outputs=["out.dat"])


@pytest.mark.parametrize("cut", ['echo "out_v = $&v(', 'echo "out_v = $&v(out)"\necho "rat',
                                 'echo "out_v = $&v(out)"\necho "ratio = $&ratio"\n.endc\n'],
                         ids=["first echo", "second echo", "no end"])
def test_deck_cut_short_fails(tmp_path, cut):
    text = DIVIDER[:DIVIDER.index('echo "out_v')] + cut
    result = python("-m", "howspark.sim", deck(tmp_path, text), "--folder", tmp_path / "run")
    assert result.returncode == 2
    assert result.stdout == ""
    assert "looks cut short" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("* t\n.endc\n.end\n", ".endc without .control"),
    ("* t\n.control\nop\n.endc\n.control\nop\n.end\n", "a .control block has no .endc"),
    ("", "does not end with .end"),
])
def test_unbalanced_deck_fails(text, message):
    with pytest.raises(sim.SimError, match=message):
        sim.complete(text, "deck.sp")


def test_stdout_that_cannot_be_written_fails(tmp_path):
    result = python_into_full_stdout("-m", "howspark.sim", deck(tmp_path, DIVIDER), "--folder", tmp_path / "run")
    assert result.returncode == 2
    assert result.stderr.strip() == "sim: error: cannot write to standard output (No space left on device)"


# ngspice's own counts of a run's transients

COUNTS = """Transient iterations = 281168
Transient timepoints = 90753
Transient analysis time = 34.3207
"""


def test_counts_of_two_transients_are_summed():
    found = sim.solver_counts(COUNTS + "other line\n" + COUNTS.replace("281168", "1000"))
    assert found == {"newton_iterations": 282168, "time_points": 181506, "cpu_seconds": pytest.approx(68.6414)}


@pytest.mark.parametrize("log, message", [
    ("points = 3\n", "no transient counts"),
    (COUNTS + COUNTS.replace("Transient timepoints = 90753\n", ""), "incomplete"),
    (COUNTS.replace("= 34.3207", "= 3.4e+0.1"), "is no count"),
    (COUNTS.replace("= 34.3207", "= -1"), "is no count"),
])
def test_counts_missing_or_garbled_fail(log, message):
    with pytest.raises(sim.SimError, match=message):
        sim.solver_counts(log)


def test_counts_of_a_real_run(tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""* an RC step
v1 a 0 pulse(0 1 0 1n 1n 5n 10n)
r1 a b 1k
c1 b 0 1p
.control
tran 10p 20n 0 10p
{sim.RUSAGE}
let points = length(time)
echo "points = $&points"
.endc
.end
""")
    found = sim.run(deck, [], tmp_path / "run")
    counts = sim.solver_counts((tmp_path / "run" / "run.log").read_text())
    # a 10 ps maximum step over 20 ns gives at least 2000 points; each takes one Newton iteration or more
    assert counts["time_points"] >= 2000
    assert counts["time_points"] == pytest.approx(found["points"], abs=5)
    assert counts["newton_iterations"] >= counts["time_points"]
