import os
import sys
from pathlib import Path


def run_folder():
    """The folder of the run being measured: $SIGNOFF_DIR, or the first argument."""
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise SystemExit("no run folder: set SIGNOFF_DIR or give it as the first argument")
    folder = Path(folder)
    if not folder.is_dir():
        raise SystemExit(f"{folder}: no such folder")
    return folder


def temperature_kelvin():
    """The corner's temperature, as the sign-off tool sets it for post scripts."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError:
        raise SystemExit("SIGNOFF_TEMP is not set") from None


def supply_volts():
    """The corner's supply, as the sign-off tool sets it for post scripts."""
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except KeyError:
        raise SystemExit("SIGNOFF_VDD is not set") from None


# the tone bursts of the pd_wake testbench: first burst, spacing, bursts, periods of each,
# periods left out while each settles
WAKE_HZ = 3.5e9
WAKE_BURSTS = (0.25e-6, 0.2e-6, 15, 10, 3)
