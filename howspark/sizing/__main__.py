"""python3 -m howspark.sizing schematics | report | crossings"""

import argparse
import sys
from pathlib import Path

from howspark import sim
from howspark.kit import KitError
from howspark.sizing import cb3, cost, crossings, design, faults, pulse, report, solver, study, tank, timing
from howspark.sizing.schematics import ROOT, render

# what a study raises when its inputs, its runs or its folder fail it
ERRORS = (KitError, ValueError, OSError, sim.SimError, cb3.StudyError, faults.FaultError, pulse.PulseError,
          report.ReportError, study.StudyError, tank.TankError, timing.TimingError, solver.SolverError,
          cost.CostError, crossings.CrossingError)


def write_schematics(folder, benches=ROOT / "benches"):
    written = []
    for schematic in design.schematics():
        path = Path(folder) / f"{schematic.cell}.sch"
        path.write_text(render(schematic))
        written.append(path)
    for name, text in design.benches():
        path = Path(benches) / name
        path.write_text(text)
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m howspark.sizing",
                                     description="Write the sized schematics, or run the studies and write the report.")
    parser.add_argument("what", choices=["schematics", "report", "crossings"])
    parser.add_argument("--folder", type=Path, default=None,
                        help="where to write (default: xschem/ for schematics, doc/sizing.md for the report, "
                             "doc/crossings.md for the crossing study)")
    parser.add_argument("--workers", type=int, default=8, help="runs at once, one ngspice thread each")
    parser.add_argument("--reuse", type=Path, default=None,
                        help="crossings: read the pulse runs of an earlier run's results.json instead of running them")
    args = parser.parse_args(argv)
    try:
        if args.what == "schematics":
            folder = args.folder or ROOT / "xschem"
            if not folder.is_dir():
                raise ValueError(f"{folder} is not a folder")
            for path in write_schematics(folder):
                print(path)
        elif args.what == "crossings":
            path = args.folder or ROOT / "doc" / "crossings.md"
            print(crossings.write(path, ROOT / "build" / "crossings", args.workers, args.reuse))
        else:
            print(report.write(args.folder or ROOT / "doc" / "sizing.md", workers=args.workers))
    except ERRORS as error:
        print(f"sizing: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
