import math


def finite(text, error, what):
    """A finite float from text, or error(message) naming what it was."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{what} is {text}")
    return value


def is_number(value):
    """Whether a value read from TOML or JSON is a finite number, a boolean not counted."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)
