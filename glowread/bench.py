"""What signoff hands a command bench."""

import os
import sys
from pathlib import Path


def environment(bench):
    """Folder, header, netlist and supply of a signoff command bench, or None after saying what is missing."""
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        print(f"{bench}: {missing} is not set", file=sys.stderr)
        return None
