# Error amplifier problem at the committed sizes

import re
from dataclasses import replace

from sizing import ea_problem
from sizing.ea_problem import ROOT, area, commands, deck, measure, requirements

DESIGN = ROOT / "design"


def committed(subckt, name):
    """The default of a subcircuit parameter as the design file holds it."""
    text = (DESIGN / f"{subckt}.spice").read_text()
    header = re.search(rf"^\.subckt {subckt}\b.*?(?=^[^+])", text, re.M | re.S)
    if header is None:
        raise ValueError(f"no .subckt {subckt} in {subckt}.spice")
    found = re.search(rf"\b{name}=([0-9.eE+-]+)", header.group(0))
    if found is None:
        raise ValueError(f"{subckt}.spice gives no default for {name}")
    return float(found.group(1))


# Start at the committed sizes, so a run with no optimiser pass checks them at every corner
params = [replace(param, init=committed(param.subckt, param.name)) for param in ea_problem.params]
