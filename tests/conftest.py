import os
import subprocess
import sys
from pathlib import Path

import pytest

from howspark import cells


@pytest.fixture(scope="session")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    return {name: cells.build(name, folder) for name in cells.CELLS}


@pytest.fixture
def xschem_netlist(tmp_path):
    """Instance and subcircuit lines that xschem writes for a schematic, sorted."""
    return lambda schematic: netlisted(tmp_path, schematic)


def netlisted(folder, schematic):
    from howspark.kit import kit

    name = f"{schematic.stem}.spice"
    subprocess.run(["xschem", "--rcfile", str(kit().path("xschemrc")), "-n", "-s", "-q", "-x", "--tcl",
                    "set top_is_subckt 1; set undo_type memory", "-o", str(folder), "-N", name, str(schematic)],
                   cwd=folder, check=True, capture_output=True, timeout=120)
    return sorted(line for line in (folder / name).read_text().splitlines() if line and not line.startswith("*"))


ROOT = Path(__file__).resolve().parents[1]


def unprivileged(arguments):
    """A command line run without root's right to ignore file permissions, which CI has.

    setpriv drops CAP_DAC_OVERRIDE and CAP_DAC_READ_SEARCH from the bounding set, so that the
    command and ngspice under it meet a read-only file or folder as any user would."""
    if os.geteuid() != 0:
        return list(arguments)
    return ["setpriv", "--bounding-set=-dac_override,-dac_read_search", "--", *arguments]


def python(*arguments, stdout=subprocess.PIPE, env=None, privileged=True):
    """A python3 -m or -c run from the project's folder with PDK set to our kit."""
    command = [sys.executable, *map(str, arguments)]
    return subprocess.run(command if privileged else unprivileged(command), cwd=ROOT, stdout=stdout,
                          stderr=subprocess.PIPE, text=True, timeout=300,
                          env=dict(os.environ, PDK="ihp-sg13g2", **(env or {})))


def python_into_full_stdout(*arguments):
    """python() with stdout on /dev/full, which refuses every write as a full disk does."""
    with open("/dev/full", "w") as full:
        return python(*arguments, stdout=full)
