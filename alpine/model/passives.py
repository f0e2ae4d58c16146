import functools
import re
from dataclasses import dataclass

from .. import kit

# capacitor corner of each process corner, as the specification pairs them
CAP_CORNERS = {"tt": "nom", "ss": "high", "ff": "low"}
PARAMETER = re.compile(r"^\.param\s+(sw_cap_mim_(?:ca|dw))\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}",
                       re.MULTILINE)


class PassiveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Mim:
    corner: str
    area_f_per_um2: float
    dw_um: float

    def capacitance(self, width_um, length_um):
        """cap_mim_m3_1 as the kit computes it: each side grows by dw, no perimeter term."""
        return self.area_f_per_um2 * (width_um + self.dw_um) * (length_um + self.dw_um)

    def side_for(self, capacitance):
        """Side of a square plate that gives the capacitance at this corner."""
        return (capacitance / self.area_f_per_um2) ** 0.5 - self.dw_um


@functools.cache
def mim(corner):
    """The cap_mim_m3_1 area capacitance and dw of one capacitor corner, read from the kit."""
    path = kit.kit_dir() / "libs.tech" / "combined" / "continuous" / f"parameters_cap_{corner}.spice"
    if not path.is_file():
        raise PassiveError(f"no capacitor corner file {path}")
    found = {name: float(base) + float(slope) for name, base, slope in PARAMETER.findall(path.read_text())}
    if set(found) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise PassiveError(f"{path}: cannot read sw_cap_mim_ca and sw_cap_mim_dw")
    return Mim(corner, found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6)


def mim_of(process):
    if process not in CAP_CORNERS:
        raise PassiveError(f"no capacitor corner for process {process!r}")
    return mim(CAP_CORNERS[process])
