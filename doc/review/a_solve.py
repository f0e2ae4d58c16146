"""Solve the series pseudo-resistor from its half curve and set it against start-up leakage."""
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

BUILD = Path(sys.argv[1]) / sys.argv[2]
CORNERS = sys.argv[3:] or ["tt_27", "ss_85", "ff_m40", "ss_m40", "ff_85"]


def half_curve(folder, name):
    data = np.loadtxt(folder / name)
    return data[:, 1], data[:, 3]


def series_current(volts, amps, v_in, v_out):
    """Current from output to input through both halves; None when no middle voltage balances."""
    def kcl(v_mid):
        return np.interp(v_in - v_mid, volts, amps) + np.interp(v_out - v_mid, volts, amps)
    low, high = min(v_in, v_out) - 0.2, max(v_in, v_out) + 0.2
    v_mid = brentq(kcl, low, high, xtol=1e-9)
    return np.interp(v_out - v_mid, volts, amps)


def leakage(folder):
    text = (folder / "run.log").read_text()
    line = next(row for row in text.splitlines() if row.startswith("res leak"))
    return {key: float(value) for key, value in re.findall(r"(\w+)_a=(\S+)", line)}


def main():
    print("corner rf_small_ohm i_sat_a(0.3V) | device leak_a shift_mv")
    for corner in CORNERS:
        folder = BUILD / corner
        volts, amps = half_curve(folder, "half_l05.txt")
        v_out = 0.9
        small = 1e-3 / series_current(volts, amps, v_out - 1e-3, v_out)
        drops = np.linspace(0, 0.8, 801)
        currents = np.array([series_current(volts, amps, v_out - d, v_out) for d in drops])
        saturation = currents[drops >= 0.3][0]
        rows = []
        for device, value in leakage(folder).items():
            # drawn off the input (positive) needs the input below the output
            need = abs(value)
            if need >= currents.max():
                shift = "none (above R_F's largest current)"
            else:
                shift = f"{1e3 * np.interp(need, currents, drops):.1f}"
            rows.append(f"{device} {value:.2e} {shift}")
        print(f"{corner} {small:.3g} {saturation:.3g} | " + "; ".join(rows))


if __name__ == "__main__":
    sys.exit(main())
