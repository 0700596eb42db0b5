"""Equivalent noise charge of the front end, with each block's share"""

import re

from .noise import enc_electrons
from .pulse import ELECTRONS_PER_FC, checked_gain_mv_fc, pulse
from .waves import MeasureError, column, main, read_table

CONTRIBUTION = re.compile(r"^onoise_total(?:\.m\.|_)(\S+) = (\S+)$")
PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}

# Blocks of the plan's noise table, by instance prefix. The bench's own diode stands for the
# detector's leakage; whatever else the bench holds (reference and line resistors, the load
# inverter) is counted as bench sources.
BLOCKS = {
    "detector": ("ddet",),
    "krummenacher": ("xafe.xkrum.",),
    "csa": ("xafe.xcsa.",),
    "bias": ("xafe.xbias.",),
    "shaper_hp": ("xafe.xhp.",),
    "shaper_int": ("xafe.xint.",),
    "comparator": ("xafe.xcmp.",),
    "peak_detector": ("xafe.xpkd.",),
}
BENCH = "bench"
FRONT_END = ("detector", "krummenacher", "csa", "bias")
LARGEST = 10


def instance(key):
    """The device instance behind one noise entry: a MOS without its model, a resistor without its body piece."""
    key = re.sub(r"\.msky130\w*$", "", key)
    if key.startswith("r."):
        key = key[2:].rsplit(".", 1)[0]
    return key


def contributions(log_text):
    """Integrated output noise of each device instance, in V rms, from the noise summary in the log."""
    power = {}
    for line in log_text.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if not match or re.split(r"[._]", match[1])[-1] in PARTS:
            continue
        name = instance(match[1])
        power[name] = power.get(name, 0.0) + float(match[2]) ** 2
    return {name: value**0.5 for name, value in power.items()}


def block_of(name):
    for block, prefixes in BLOCKS.items():
        if any(name == prefix.rstrip(".") or name.startswith(prefix) for prefix in prefixes):
            return block
    return BENCH


def block_totals(parts):
    """Root-sum-square of the device contributions of each block; every block of the table appears."""
    power = {block: 0.0 for block in (*BLOCKS, BENCH)}
    for name, volts in parts.items():
        power[block_of(name)] += volts**2
    return {block: value**0.5 for block, value in power.items()}


def measure(folder):
    spectrum_path, pulse_path = folder / "noise.dat", folder / "pulse.dat"
    spectrum, wave = read_table(spectrum_path), read_table(pulse_path)
    _, height, _ = pulse(column(wave, "time", pulse_path), column(wave, "v(xafe.vsh)", pulse_path), 5e-6, 15e-6)
    gain = checked_gain_mv_fc(height, 1.0, "pulse")
    enc = enc_electrons(column(spectrum, "frequency", spectrum_path), column(spectrum, "onoise_spectrum", spectrum_path), gain)

    # Each block's total and the largest devices, from the log's noise summary
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    parts = contributions(log.read_text(errors="replace"))
    if not parts:
        raise MeasureError(f"{log} holds no noise contributions")
    per_electron = gain * 1e-3 / ELECTRONS_PER_FC
    totals = {block: volts / per_electron for block, volts in block_totals(parts).items()}
    if totals["detector"] <= 0:
        raise MeasureError("the detector's leakage diode gives no noise")
    for name, volts in sorted(parts.items(), key=lambda item: -item[1])[:LARGEST]:
        print(f"noise part {name} ({block_of(name)}): {volts / per_electron:.1f} e-")

    figures = {"gain_1fc_mv_fc": gain, "enc_e": enc}
    figures.update({f"{block}_e": value for block, value in totals.items()})
    figures["front_end_e"] = sum(totals[block] ** 2 for block in FRONT_END) ** 0.5
    return figures


if __name__ == "__main__":
    main(measure)
