"""Equivalent noise charge of the front end"""

import re

from .noise import enc_electrons
from .pulse import ELECTRONS_PER_FC, gain_mv_fc, pulse
from .waves import MeasureError, column, main, read_table

CONTRIBUTION = re.compile(r"^onoise_total\.m\.(\S+?)\.m\S+ = (\S+)$|^onoise_total_(\S+?) = (\S+)$")


def contributions(log_text):
    """Integrated output noise of each device, in V rms, from the noise summary in the log."""
    found = {}
    for line in log_text.splitlines():
        match = CONTRIBUTION.match(line.strip())
        if match and "." not in (match[3] or "."):
            name, value = (match[1], match[2]) if match[1] else (match[3], match[4])
            found[name] = float(value)
    return found


def measure(folder):
    spectrum_path, pulse_path = folder / "noise.dat", folder / "pulse.dat"
    spectrum, wave = read_table(spectrum_path), read_table(pulse_path)
    _, height, _ = pulse(column(wave, "time", pulse_path), column(wave, "v(xafe.vsh)", pulse_path), 5e-6, 15e-6)
    gain = gain_mv_fc(height, 1.0)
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
