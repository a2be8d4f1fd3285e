#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_png.py  image of the logic's layout from a flow database
# ----------------------------------------------------------------------------
import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PLATFORM = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2"
TOP      = "stiquad_logic"


def write_def(odb, folder):
    script = folder / "write_def.tcl"
    design = folder / f"{TOP}.def"
    script.write_text(f"read_db {odb}\nwrite_def {design}\nexit\n")
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not design.is_file():
        raise RuntimeError(f"openroad could not write the DEF:\n{done.stdout[-2000:]}")
    return design


def read_layout(design):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.lef_files = [str(PLATFORM / "lef/sg13g2_tech.lef"), str(PLATFORM / "lef/sg13g2_stdcell.lef")]
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(design), options)

    # drawn cells in place of their LEF abstracts
    layout.read(str(PLATFORM / "gds/sg13g2_stdcell.gds"))
    return layout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("odb")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args()

    if not Path(args.odb).is_file():
        print(f"layout_png: missing {args.odb}", file=sys.stderr)
        return 1

    with tempfile.TemporaryDirectory() as folder:
        try:
            design = write_def(Path(args.odb).resolve(), Path(folder))
        except RuntimeError as error:
            print(f"layout_png: {error}", file=sys.stderr)
            return 1
        gds = Path(folder) / f"{TOP}.gds"
        read_layout(design).write(str(gds))

        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "false")
        index = view.load_layout(str(gds), True)
        view.load_layer_props(str(PLATFORM / "sg13g2.lyp"))
        view.cellview(index).cell = view.cellview(index).layout().cell(TOP)
        view.max_hier()
        view.zoom_fit()
        view.save_image_with_options(args.png, args.pixels, args.pixels, 0, 0, 0, db.DBox(), False)
    return 0


if __name__ == "__main__":
    sys.exit(main())
