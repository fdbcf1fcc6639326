"""A picture of a routed block, drawn from its GDS by KLayout."""
import os
from pathlib import Path

WIDTH = 1600
HEIGHT = 1400


class PictureError(Exception):
    pass


def layer_properties() -> Path:
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PictureError("FLOW_HOME is not set; the platform's layer properties are needed")
    path = Path(home) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"
    if not path.is_file():
        raise PictureError(f"no layer properties {path}")
    return path


def draw(gds: Path, png: Path) -> None:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()
    view.zoom_fit()
    part = png.with_name(png.name + ".part")
    view.save_image(str(part), WIDTH, HEIGHT)
    if not part.is_file() or part.stat().st_size == 0:
        raise PictureError(f"KLayout wrote no picture of {gds}")
    part.replace(png)
