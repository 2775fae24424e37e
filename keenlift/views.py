import argparse
import sys
from pathlib import Path

from keenlift import lef
from keenlift.library import CELLS


def write_lef(gds, out):
    out.mkdir(parents=True, exist_ok=True)
    lef.write_site(out / "lift_site.lef")
    for name, cell in CELLS.items():
        abstract = lef.cell_abstract(gds / f"{name}.gds", name, cell.directions(),
                                     cell_class=cell.lef_class, symmetry=cell.symmetry)
        lef.write_cell(out / f"{name}.lef", abstract)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF views of every library cell.")
    parser.add_argument("view", choices=["lef"])
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="build/views/lef")
    args = parser.parse_args(argv)
    try:
        write_lef(Path(args.gds), Path(args.out))
    except lef.LefError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
