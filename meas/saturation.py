"""Saturation margins from ngspice's device table"""

import re

from .waves import MeasureError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def device_table(log_text):
    """{instance: {vds, vdsat, id}} from the blocks that 'show m : vds vdsat id' prints."""
    found, names = {}, []
    for line in log_text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "model":
            names = [word.split(":")[0] for word in words[1:]]
        elif words[0] in ("vds", "vdsat", "id") and names:
            values = words[1:]
            if len(values) != len(names) or not all(re.fullmatch(NUMBER, value) for value in values):
                raise MeasureError(f"unreadable device table line: {line.strip()}")
            for name, value in zip(names, values):
                found.setdefault(name, {})[words[0]] = float(value)
    return found


def margins(table, prefix, least_current=1e-6):
    """Vds beyond Vdsat, in volts, of every device under prefix that carries at least least_current."""
    chosen = {name: values for name, values in table.items() if name.startswith(prefix) and abs(values.get("id", 0)) >= least_current}
    if not chosen:
        raise MeasureError(f"no device under {prefix} carries {least_current:.3g} A or more")
    return {name: abs(values["vds"]) - abs(values["vdsat"]) for name, values in chosen.items()}
