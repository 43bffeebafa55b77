"""Pictures of the gallery cells"""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

# frames that follow each cell's shape, long rows wide
FRAMES = {"mirror_n_small": (1400, 300), "mirror_n_large": (1800, 240),
          "mirror_p_small": (1400, 420), "mirror_p_large": (1800, 300),
          "varactor_vco": (1800, 620), "varactor_small": (1800, 720),
          "cap_bank_vco": (1600, 1000), "cap_bank_small": (1600, 1000),
          "diff_pair_ota": (1400, 760), "diff_pair_small": (1400, 700),
          "vco": (1000, 1070), "ota": (800, 1000)}


def picture(gds, png, width=900, height=700):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description="Draw a PNG of each GDS in a folder")
    parser.add_argument("gds_folder")
    parser.add_argument("png_folder")
    args = parser.parse_args()
    out = Path(args.png_folder)
    out.mkdir(parents=True, exist_ok=True)
    for gds in sorted(Path(args.gds_folder).glob("*.gds")):
        png = out / f"{gds.stem}.png"
        picture(gds, png, *FRAMES.get(gds.stem, ()))
        print(f"drew {png}")


if __name__ == "__main__":
    main()
