"""Charge gain and peaking time at 1, 10 and 30 fC"""

from .pulse import baseline, charge_centre, gain_mv_fc, pulse
from .saturation import device_table, margins
from .waves import MeasureError, column, main, read_table

EVENTS = {1: 5e-6, 10: 25e-6, 30: 45e-6}


def measure(folder):
    path = folder / "tran.dat"
    table = read_table(path)
    t = column(table, "time", path)
    vcsa, vhp, vsh = (column(table, name, path) for name in ("v(xafe.vcsa)", "v(xafe.vhp)", "v(xafe.vsh)"))
    injected = column(table, "@isig[current]", path)
    figures = {"vcsa_dc_v": baseline(t, vcsa, 4e-6, 5e-6), "vsh_baseline_mv": 1e3 * (baseline(t, vsh, 4e-6, 5e-6) - 0.8)}

    # Measure each event
    for charge, start in EVENTS.items():
        _, height, when = pulse(t, vsh, start, start + 10e-6)

        # Time the peak from the centre of the injected charge, so that the test pulse's width drops out
        arrival = charge_centre(t, injected, start, start + 1e-6)
        figures[f"gain_{charge}fc_mv_fc"] = gain_mv_fc(height, charge)
        figures[f"tpeak_{charge}fc_us"] = 1e6 * (start + when - arrival)
        _, swing, _ = pulse(t, vhp, start, start + 10e-6)
        figures[f"vhp_swing_{charge}fc_mv"] = 1e3 * swing
    # List the saturation margin of every CSA device that carries bias current
    log = folder / "run.log"
    if not log.is_file():
        raise MeasureError(f"{log} is missing")
    found = margins(device_table(log.read_text(errors="replace")), "xafe.xcsa.")
    for name, margin in sorted(found.items()):
        print(f"saturation margin {name}: {1e3 * margin:.0f} mV")
    figures["csa_sat_margin_mv"] = 1e3 * min(found.values())

    figures["gain_mv_fc"] = figures["gain_10fc_mv_fc"]
    figures["tpeak_us"] = figures["tpeak_10fc_us"]
    return figures


if __name__ == "__main__":
    main(measure)
