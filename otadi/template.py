"""Row template of otadi cells, in um."""
import json
import os
from dataclasses import dataclass
from pathlib import Path


class UnknownKit(ValueError):
    pass


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Box:
    left: float
    bottom: float
    right: float
    top: float


@dataclass(frozen=True)
class RowTemplate:
    kit: str
    site: str
    site_width: float
    height: float
    vss_rail: tuple[float, float]
    vdd_rail: tuple[float, float]
    substrate_tie: tuple[float, float]
    substrate_tie_psd: tuple[float, float]
    nwell_tie: tuple[float, float]
    nwell: tuple[float, float]
    nwell_overhang: float
    pfet_psd: tuple[float, float]
    track_centre: float
    track_width: float
    vp_width: float
    tie_contact_pitch: float
    tie_contact_first: float
    stdcell_gds: str
    tech_parameters: str

    def width(self, sites: int) -> float:
        return round(sites * self.site_width, 3)

    def sites_for(self, width: float) -> int:
        sites = int(width / self.site_width - 1e-9) + 1
        return sites if round(sites * self.site_width, 3) >= width else sites + 1

    def minimum(self, kind: str, dimension: str = "W") -> float:
        """The kit's smallest finger width (W) or length (L) in um for kind nmos or pmos, from its PCell parameters."""
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set, so the kit's minimum finger cannot be read")
        path = Path(root) / self.tech_parameters
        key = f"{kind}_min{dimension}"
        try:
            parameters = json.loads(path.read_text())
        except OSError:
            raise KitError(f"{path}: no kit parameter file") from None
        except ValueError:
            raise KitError(f"{path}: not a JSON file") from None
        try:
            text = parameters["techParams"][key]
        except (KeyError, TypeError):
            raise KitError(f"{path}: no techParams {key}") from None
        if not isinstance(text, str) or not text.endswith("u"):
            raise KitError(f"{path}: {key} is {text!r}, not a length in um")
        try:
            value = float(text[:-1])
        except ValueError:
            raise KitError(f"{path}: {key} is {text!r}, not a length in um") from None
        if not 0 < value < 10:
            raise KitError(f"{path}: {key} is {text!r}")
        return value

    @property
    def track(self) -> tuple[float, float]:
        half = self.track_width / 2
        return (round(self.track_centre - half, 3), round(self.track_centre + half, 3))


TEMPLATES = {
    "ihp-sg13g2": RowTemplate(
        kit="ihp-sg13g2",
        site="CoreSite",
        site_width=0.48,
        height=3.78,
        vss_rail=(-0.22, 0.22),
        vdd_rail=(3.56, 4.00),
        substrate_tie=(-0.15, 0.15),
        substrate_tie_psd=(-0.18, 0.18),
        nwell_tie=(3.63, 3.93),
        nwell=(1.75, 4.17),
        nwell_overhang=0.24,
        pfet_psd=(1.76, 3.60),
        track_centre=1.89,
        track_width=0.50,
        vp_width=0.50,
        tie_contact_pitch=0.48,
        tie_contact_first=0.16,
        stdcell_gds="ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds",
        tech_parameters="ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json",
    ),
}


def template(kit: str = "ihp-sg13g2") -> RowTemplate:
    try:
        return TEMPLATES[kit]
    except KeyError:
        known = ", ".join(sorted(TEMPLATES))
        raise UnknownKit(f"no row template for kit '{kit}' (known: {known})") from None
