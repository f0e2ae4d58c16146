import tomllib
from pathlib import Path

from ..numbers import is_number

PATH = Path("designs/wiring.toml")
# every net whose allowance the hand model reads
NETS = ("fp", "fn", "sp", "sn", "o1p", "o1n", "outp", "outn", "cm1o", "cm1g", "cm2o", "cm2g",
        "t1a", "t1b", "t2a", "t2b")
LARGEST_FF = 1000.0


class WiringError(RuntimeError):
    pass


def load(path=PATH, design_nets=None):
    """Wiring allowance of each net in F, from a file in fF. A net the design lacks, a net the model
    needs and the file lacks, and a value that is no capacitance all fail."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WiringError(f"wiring allowance missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise WiringError(f"{path} cannot be read: {error}") from None
    nets = data.get("nets")
    if not isinstance(nets, dict) or not nets:
        raise WiringError(f"{path} has no [nets] table")
    unknown = sorted(set(data) - {"nets"})
    if unknown:
        raise WiringError(f"{path}: unknown table {unknown[0]}")
    result = {}
    for net, value in nets.items():
        if design_nets is not None and net not in design_nets:
            raise WiringError(f"{path}: the design has no net {net}")
        if not is_number(value):
            raise WiringError(f"{path}: the allowance of {net} is {value!r}, not a number")
        if not 0 <= value <= LARGEST_FF:
            raise WiringError(f"{path}: the allowance of {net}, {value} fF, lies outside 0 to {LARGEST_FF:g} fF")
        result[net] = float(value) * 1e-15
    missing = [net for net in NETS if net not in result]
    if missing:
        raise WiringError(f"{path} gives no allowance for {', '.join(missing)}")
    return result

