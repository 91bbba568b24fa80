"""The pulse command's run folder and outputs, with a quick stand-in deck in place of the pulser's."""

import pytest

from conftest import python, python_into_full_stdout
from howspark import sim
from howspark.sizing import pulse

# a Gaussian burst train of 300 ps at 7 GHz, and a collector and an emitter vector for each npn13G2
STAND_IN = """* stand-in pulse deck: a Gaussian burst train
.param period=10n fwhm=300p centre=5n carrier=7g
bp outp 0 v = 0.6 + 0.1 * exp(-2.7725887 * ((time - centre - period * floor(time / period)) / fwhm)^2)
+ * cos(6.2831853 * carrier * (time - centre - period * floor(time / period)))
bn outn 0 v = 1.2 - v(outp)
vsup vdd 0 1.2
rsup vdd 0 600
.control
set wr_vecnames
tran 1p 170n 0 2p
rusage traniter tranpoints trantime
let isup = -i(vsup)
{lets}
{write}
let points = length(time)
echo "points = $&points"
.endc
.end
"""


def stand_in(write=True):
    names = [name for name, _ in pulse.probes()]
    lets = "\n".join(f"let {name} = {'v(vdd)' if name.startswith('c_') else '0 * time'}" for name in names)
    line = f"wrdata {pulse.WAVEFORM} v(outp) v(outn) isup {' '.join(names)}" if write else "echo no waveform"
    return STAND_IN.format(lets=lets, write=line)


STALE = "time v(outp) time v(outn)\n0 0 0 0\n"


def test_stand_in_gives_its_figures(tmp_path, monkeypatch):
    monkeypatch.setattr(pulse, "deck", lambda *args, **kwargs: stand_in())
    found = pulse.run("short", "tt", tmp_path)
    assert found["fwhm_max_ps"] == pytest.approx(300, rel=0.01)
    assert found["peak_ghz"] == pytest.approx(7, abs=1e-9)


def test_stale_waveform_is_not_read(tmp_path, monkeypatch):
    # an earlier run's waveform in a reused folder, and a deck that writes none this time
    monkeypatch.setattr(pulse, "deck", lambda *args, **kwargs: stand_in())
    pulse.run("short", "tt", tmp_path)
    monkeypatch.setattr(pulse, "deck", lambda *args, **kwargs: stand_in(write=False))
    with pytest.raises(pulse.PulseError, match=f"ngspice wrote no {pulse.WAVEFORM} in this run"):
        pulse.run("short", "tt", tmp_path)


def test_stale_read_only_waveform_from_the_command_line(tmp_path):
    # Without root's override ngspice cannot write over a read-only file. The command must still
    # print this run's figures, not those of the stale file (a flat train, which would fail).
    run = tmp_path / "short" / "tt" / "run"
    run.mkdir(parents=True)
    stale = run / pulse.WAVEFORM
    stale.write_text(STALE)
    stale.chmod(0o444)
    script = ("import sys; sys.path.insert(0, 'tests'); from howspark.sizing import pulse; "
              "from test_pulse import stand_in; "
              "pulse.deck = lambda *args, **kwargs: stand_in(); "
              f"sys.exit(pulse.main(['short', '--folder', {str(tmp_path)!r}]))")
    result = python("-c", script, privileged=False)
    assert result.returncode == 0, result.stderr
    assert sim.figures(result.stdout)["fwhm_max_ps"] == pytest.approx(300, rel=0.01)
    assert stale.read_text() != STALE


def test_folder_that_is_a_file_fails(tmp_path):
    taken = tmp_path / "taken"
    taken.write_text("kept\n")
    result = python("-m", "howspark.sizing.pulse", "short", "--folder", taken)
    assert result.returncode == 2
    assert result.stdout == ""
    assert result.stderr.strip() == (f"pulse: error: {taken / 'short' / 'tt'}: cannot be the run folder "
                                     f"(Not a directory)")
    assert taken.read_text() == "kept\n"


def test_folder_without_write_permission_fails(tmp_path):
    locked = tmp_path / "locked"
    locked.mkdir()
    locked.chmod(0o555)
    result = python("-m", "howspark.sizing.pulse", "short", "--folder", locked, privileged=False)
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
    assert result.stderr.strip() == (f"pulse: error: {locked / 'short' / 'tt'}: cannot be the run folder "
                                     f"(Permission denied)")


def test_stdout_that_cannot_be_written_fails():
    script = ("import sys; from howspark.sizing import pulse; "
              "pulse.run = lambda *args, **kwargs: {'fwhm_max_ps': 300.0}; sys.exit(pulse.main(['short']))")
    result = python_into_full_stdout("-c", script)
    assert result.returncode == 2
    assert result.stderr.strip() == "pulse: error: cannot write to standard output (No space left on device)"
