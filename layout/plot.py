import os
import sys
from pathlib import Path

import klayout.lay as lay


def plot(gds, png, size=1000):
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(pdk / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    view.zoom_box(box)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, round(size * box.height() / box.width()))


if __name__ == "__main__":
    plot(sys.argv[1], sys.argv[2])
