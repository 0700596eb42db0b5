"""Phase margins of the three feedback loops"""

from .loop import phase_margin, tian
from .waves import column, main, read_table

LOOPS = ("csa", "shaper", "pkd")


def margin(folder, loop):
    voltage_path, current_path = folder / f"stab_{loop}_v", folder / f"stab_{loop}_i"
    voltage_run, current_run = read_table(voltage_path), read_table(current_path)
    frequency = column(voltage_run, "frequency", voltage_path)
    gain = tian(column(voltage_run, f"v({loop}_load)", voltage_path), column(current_run, f"i(vprobe_{loop})", current_path))
    return phase_margin(frequency, gain)


def measure(folder):
    figures = {}
    for loop in LOOPS:
        degrees, unity = margin(folder, loop)
        figures[f"pm_{loop}_deg"] = degrees
        figures[f"unity_{loop}_mhz"] = unity / 1e6
    return figures


if __name__ == "__main__":
    main(measure)
