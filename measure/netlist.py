"""Netlist reading"""

import re


def core_kind(text):
    """Whether a netlist holds the TIA core's schematic or its extraction, or None without a core."""
    core = re.search(r"(?ims)^\.subckt tia_core\b.*?^\.ends", text)
    if core is None:
        return None

    # the schematic names its input device XM1P, and the extraction renumbers every device
    return "schematic" if re.search(r"(?im)^xm1p\s", core[0]) else "extraction"
