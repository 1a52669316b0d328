# ------------------------------------------------------------------
# stream.py   routed DEF merged with cell GDS
# ------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from tapbank.drawing import write_layout
from tapbank.errors import TapbankError
from tapbank.kit import STDCELL_GDS, STDCELL_LEF, TECH_LEF, kit_file

LAYER_MAP = "libs.tech/klayout/tech/sg13g2.map"


class StreamError(TapbankError):
    pass


def read_gds(path):
    path = Path(path)
    if not path.is_file():
        raise StreamError(f"cell GDS missing: {path}")
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def stream(def_path, lef_paths, gds_paths, output, pdk_root=None):
    """Reads a routed DEF with its LEF and writes GDS whose cells are the drawn ones.

    Each placed macro takes its cell from the GDS files, never from its LEF, so
    that a macro without drawn layout is an error rather than an abstract.
    """
    def_path = Path(def_path)
    if not def_path.is_file():
        raise StreamError(f"DEF missing: {def_path}")
    lefs = [kit_file(TECH_LEF, pdk_root), kit_file(STDCELL_LEF, pdk_root)] + [Path(path).resolve() for path in lef_paths]
    for path in lefs:
        if not path.is_file():
            raise StreamError(f"LEF missing: {path}")
    libraries = [read_gds(kit_file(STDCELL_GDS, pdk_root))] + [read_gds(path) for path in gds_paths]

    options = kdb.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file               = str(kit_file(LAYER_MAP, pdk_root))
    config.lef_files              = [str(path) for path in lefs]
    config.read_lef_with_def      = False
    config.macro_resolution_mode  = 2
    config.macro_layouts          = libraries
    options.lefdef_config = config

    layout = kdb.Layout()
    layout.read(str(def_path), options)
    top = layout.top_cell()
    if top is None:
        raise StreamError(f"{def_path}: no top cell")

    # every placed macro drawn
    defined = {cell.name for library in libraries for cell in library.each_cell()}
    placed = {layout.cell(instance.cell_index).name for instance in top.each_inst()}
    missing = sorted(name for name in placed if name not in defined and not name.startswith("VIA"))
    if missing:
        raise StreamError(f"{def_path}: no drawn layout for {', '.join(missing)}")

    write_layout(layout, output)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tapbank.block.stream")
    parser.add_argument("def_file")
    parser.add_argument("output")
    parser.add_argument("--lef", nargs="*", default=[])
    parser.add_argument("--gds", nargs="*", default=[])
    args = parser.parse_args(argv)
    try:
        stream(args.def_file, args.lef, args.gds, args.output)
    except TapbankError as error:
        print(f"tapbank.block.stream: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
