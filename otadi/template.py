"""Row template of otadi cells, in um."""
from dataclasses import dataclass


class UnknownKit(ValueError):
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

    def width(self, sites: int) -> float:
        return round(sites * self.site_width, 3)

    def sites_for(self, width: float) -> int:
        sites = int(width / self.site_width - 1e-9) + 1
        return sites if round(sites * self.site_width, 3) >= width else sites + 1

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
    ),
}


def template(kit: str = "ihp-sg13g2") -> RowTemplate:
    try:
        return TEMPLATES[kit]
    except KeyError:
        known = ", ".join(sorted(TEMPLATES))
        raise UnknownKit(f"no row template for kit '{kit}' (known: {known})") from None
