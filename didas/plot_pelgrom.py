# =============================================================================
# plot_pelgrom.py  Threshold mismatch against inverse root area
# =============================================================================

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HEADER = ["device", "quantity", "area_um2", "sigma", "coefficient", "error"]


# ---------------------------------------------------------------- reading

def number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{path} line {line_number}: '{text}' is not a number")
    if math.isnan(value) or math.isinf(value):
        raise ValueError(f"{path} line {line_number}: '{text}' is not a number")
    return value


def read_table(path):
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise ValueError(f"{path} does not start with the header '{' '.join(HEADER)}'")
    devices = {}
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise ValueError(f"{path} line {line_number} has {len(fields)} fields, not {len(HEADER)}")
        device, quantity = fields[0], fields[1]
        area, sigma, coefficient, error = (number(field, path, line_number) for field in fields[2:])
        if area <= 0:
            raise ValueError(f"{path} line {line_number}: the area {area} is not positive")
        if quantity != "vth":
            continue
        entry = devices.setdefault(device, {"areas": [], "sigmas": [], "coefficient": coefficient,
                                            "error": error})
        entry["areas"].append(area)
        entry["sigmas"].append(sigma)
    if not devices:
        raise ValueError(f"{path} holds no threshold rows")
    for device, entry in devices.items():
        if len(entry["areas"]) < 3:
            raise ValueError(f"{path} holds {len(entry['areas'])} areas of {device}, not three or more")
    return devices


# ---------------------------------------------------------------- plotting

def plot(devices, output):
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    largest = max(1.0 / math.sqrt(min(entry["areas"])) for entry in devices.values())
    for (device, entry), color in zip(sorted(devices.items()), ["tab:blue", "tab:red", "tab:green"]):
        inverse = [1.0 / math.sqrt(area) for area in entry["areas"]]
        axes.plot(inverse, entry["sigmas"], "o", color=color, label=f"{device}, Monte Carlo")
        span = [0.0, 1.1 * largest]
        axes.plot(span, [entry["coefficient"] * x for x in span], "-", color=color,
                  label=f"fit, A_VT = {entry['coefficient']:.2f} \u00b1 {entry['error']:.2f} mV um")
    axes.set_xlabel("1 / sqrt(WL)  (1/um)")
    axes.set_ylabel("sigma(VT) of one device  (mV)")
    axes.set_title("SKY130 5 V FETs, tt_mm mismatch")
    axes.set_xlim(left=0.0)
    axes.set_ylim(bottom=0.0)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=150)


def main(arguments):
    if len(arguments) != 2:
        print("usage: plot_pelgrom.py SIGMAS PNG", file=sys.stderr)
        return 2
    source, output = arguments
    if os.path.exists(output):
        os.remove(output)
    try:
        devices = read_table(source)
    except (OSError, ValueError) as problem:
        print(f"plot_pelgrom: {problem}", file=sys.stderr)
        return 1
    plot(devices, output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
