"""Equivalent noise charge of the front end"""

import re

from .noise import enc_electrons
from .pulse import ELECTRONS_PER_FC, checked_gain_mv_fc, pulse
from .waves import MeasureError, column, main, read_table

CONTRIBUTION = re.compile(r"^onoise_total(?:\.m\.|_)(\S+) = (\S+)$")
PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs", "thermal"}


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


def measure(folder):
    spectrum_path, pulse_path = folder / "noise.dat", folder / "pulse.dat"
    spectrum, wave = read_table(spectrum_path), read_table(pulse_path)
    _, height, _ = pulse(column(wave, "time", pulse_path), column(wave, "v(xafe.vsh)", pulse_path), 5e-6, 15e-6)
    gain = checked_gain_mv_fc(height, 1.0, "pulse")
    enc = enc_electrons(column(spectrum, "frequency", spectrum_path), column(spectrum, "onoise_spectrum", spectrum_path), gain)

    # List the largest device contributions
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    per_electron = gain * 1e-3 / ELECTRONS_PER_FC
    parts = sorted(contributions(log.read_text(errors="replace")).items(), key=lambda item: -item[1])
    for name, volts in parts[:8]:
        print(f"noise part {name}: {volts / per_electron:.1f} e-")
    return {"gain_1fc_mv_fc": gain, "enc_e": enc}


if __name__ == "__main__":
    main(measure)
