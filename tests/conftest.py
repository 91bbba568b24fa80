import subprocess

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
