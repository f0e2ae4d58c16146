from dataclasses import dataclass

import numpy as np

KIT = "sky130"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)

# BIAS GRIDS, magnitudes in volts
VGS = np.round(np.arange(0.0, 1.8 + 1e-9, 0.02), 4)
VDS = np.round(np.arange(0.05, 1.8 + 1e-9, 0.05), 4)
VSB = np.round(np.arange(0.0, 0.8 + 1e-9, 0.2), 4)


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str  # n or p
    finger_width_um: float
    lengths_um: tuple

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0


# Every device is swept at the finger width that the layout draws (2 um, inside the kit's
# 1 um to 3 um width bins). The lengths hold every bin edge up to 4 um.
LONG = (0.5, 0.7, 1.0, 1.5, 2.0, 3.0, 4.0)
DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "n", 2.0, (0.15, 0.18, 0.25, 0.35) + LONG),
    "pfet_01v8": Device("pfet_01v8", "p", 2.0, (0.15, 0.18, 0.25, 0.35) + LONG),
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 2.0, (0.15, 0.18, 0.25, 0.35) + LONG),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 2.0, (0.35,) + LONG),
}


def points():
    return [(process, temp) for process in PROCESSES for temp in TEMPERATURES]


def table_name(device, process, temp):
    return f"{device}_{process}_{temp}C"
