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
