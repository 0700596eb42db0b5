"""Behavioural model against the transistors at 10 fC"""

import os
import re
import subprocess
from pathlib import Path
from string import Template

from meas.pulse import change_pct, checked_gain_mv_fc, pulse
from meas.waves import MeasureError, column, main, read_table

from . import extract

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "model" / "decks"
START = 5e-6
CHARGE = 10e-15
ERROR = re.compile(r"^\s*(Error|ERROR)\b|Timestep too small|simulation\(s\) aborted", re.M)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def simulate(folder, deck, **values):
    """Fill a deck's placeholders, run it in ngspice and fail on any error in its log."""
    text = Template((DECKS / f"{deck}.sp").read_text()).safe_substitute(values)
    path = folder / f"{deck}.sp"
    path.write_text(text)
    print(f"running {deck}", flush=True)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{deck}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or ERROR.search(done.stdout + done.stderr):
        raise MeasureError(f"ngspice failed on {deck}; see {folder / (deck + '.log')}")


def table(folder, name, rows=2):
    return read_table(folder / name, rows)


def build_model(folder):
    osdi = folder / "argrim.osdi"
    done = subprocess.run(["openvaf", str(ROOT / "model" / "argrim.va"), "-o", str(osdi)], capture_output=True, text=True)
    if done.returncode != 0 or not osdi.is_file():
        raise MeasureError(f"openvaf failed: {done.stdout}{done.stderr}")
    return osdi


def measure(folder):
    common = {"header": environment("SIGNOFF_HEADER"), "netlist": environment("SIGNOFF_NETLIST"), "root": str(ROOT)}
    vdd = float(environment("SIGNOFF_VDD"))

    # Extract the charge amplifier
    simulate(folder, "csa_run", **common)
    wave = table(folder, "csa_pulse")
    parameters = extract.charge_amplifier(column(wave, "time"), column(wave, "v(vcsa)"), START, CHARGE)
    level0 = column(table(folder, "csa_leak0", rows=1), "v(vcsa)")[0]
    level10 = column(table(folder, "csa_leak10", rows=1), "v(vcsa)")[0]
    parameters["shift"] = (level10 - level0) / 10e-9

    # Extract the shaper from its small-signal transfer in the front end
    simulate(folder, "shaper_ac", **common)
    transfer, level = table(folder, "shaper_ac"), table(folder, "shaper_op", rows=1)
    parameters |= extract.shaper(*(column(transfer, name) for name in ("frequency", "v(xafe.vcsa)", "v(xafe.vhp)", "v(xafe.vsh)")))
    parameters["baseline"] = float(column(level, "v(xafe.vsh)")[0] - column(level, "v(vbl)")[0])

    # Extract the comparator threshold
    simulate(folder, "comparator_run", **common)
    ramps = [table(folder, f"trip_{code}") for code in (0, 16, 31)]
    trips = [extract.trip(column(ramp, "time"), column(ramp, "v(vsh)"), column(ramp, "v(cmp)")) for ramp in ramps]
    parameters |= extract.comparator(*trips, 0.845)

    # Simulate the model and the transistors at 10 fC
    osdi = build_model(folder)
    listed = " ".join(f"{name}={value:.6g}" for name, value in parameters.items()) + f" vdd={vdd:g}"
    simulate(folder, "model_run", header=common["header"], osdi=str(osdi), parameters=listed, vdd=f"{vdd:g}")
    simulate(folder, "afe_run", **common)
    model_wave, transistor_wave = table(folder, "model_pulse"), table(folder, "afe_pulse")
    _, model_peak, _ = pulse(column(model_wave, "time"), column(model_wave, "v(vsh)"), START, START + 5e-6)
    _, transistor_peak, _ = pulse(column(transistor_wave, "time"), column(transistor_wave, "v(xafe.vsh)"), START, START + 5e-6)
    checked_gain_mv_fc(transistor_peak, 10.0, "transistor pulse")

    figures = {f"model_{name}": value for name, value in parameters.items()}
    figures |= {"model_peak_mv": 1e3 * model_peak, "transistor_peak_mv": 1e3 * transistor_peak,
                "peak_err_pct": change_pct(model_peak, transistor_peak)}
    return figures


if __name__ == "__main__":
    main(measure)
