import math
import numbers
import re

import numpy as np


class ReportError(ValueError):
    pass


_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_.]*")


def emit(name, value, digits=6):
    """Print "name = value" for the sign-off, refusing anything but a finite real number."""
    if not isinstance(name, str) or not _NAME.fullmatch(name):
        raise ReportError(f"bad figure name {name!r}")
    if isinstance(value, np.ndarray) and value.shape == () and value.dtype.kind in "iuf":
        value = value.item()
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ReportError(f"{name}: {value!r} is not a real number")
    if not math.isfinite(value):
        raise ReportError(f"{name}: {value} is not finite")
    if not isinstance(digits, int) or digits < 1:
        raise ReportError(f"digits must be a positive integer, not {digits!r}")
    print(f"{name} = {float(value):.{digits}g}", flush=True)
