# =============================================================================
# plot_tables.py  gm/ID against ID/W at each corner
# =============================================================================

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot

DEVICES = ["nfet_g5v0d10v5", "pfet_g5v0d10v5"]
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
STYLES = ["-", "--", "-.", ":", (0, (5, 1, 1, 1, 1, 1))]
KEYS = ["device", "corner", "temperature", "width", "length", "vds", "vsb", "vgs", "columns"]
COLUMNS = ["l", "vds", "vsb", "vgs", "id_w", "gm_w", "gmb_w", "gds_w", "cgg_w", "cgs_w", "cgd_w", "vth"]
LENGTH = 3.0
VDS = 1.2
VSB = 0.0
FLOOR = 1e-10


# ---------------------------------------------------------------- reading

def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"plot_tables: '{path}' line {line} holds '{text}', not a number")
    if math.isnan(value) or math.isinf(value):
        raise SystemExit(f"plot_tables: '{path}' line {line} holds '{text}', not a number")
    return value


def curve(path):
    header = {}
    points = []
    for line, text in enumerate(path.read_text().splitlines(), start=1):
        if text.startswith("#"):
            continue
        if len(header) < len(KEYS):
            key, _, value = text.partition(" ")
            if key != KEYS[len(header)]:
                raise SystemExit(f"plot_tables: '{path}' line {line} holds '{key}', not '{KEYS[len(header)]}'")
            header[key] = value.split()
            if key == "columns" and header[key] != COLUMNS:
                raise SystemExit(f"plot_tables: '{path}' line {line} lists the columns {header[key]}")
            continue
        fields = text.split()
        if len(fields) != len(COLUMNS):
            raise SystemExit(f"plot_tables: '{path}' line {line} holds {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, (number(field, path, line) for field in fields)))
        if row["l"] == LENGTH and row["vds"] == VDS and row["vsb"] == VSB and row["id_w"] >= FLOOR:
            points.append((row["id_w"], row["gm_w"] / row["id_w"]))
    if len(header) < len(KEYS):
        raise SystemExit(f"plot_tables: '{path}' ends in its header")
    if not points:
        raise SystemExit(f"plot_tables: '{path}' has no curve at L {LENGTH} um, VDS {VDS} V, VSB {VSB} V")
    return header["device"][0], header["corner"][0], int(float(header["temperature"][0])), points


# ---------------------------------------------------------------- plotting

def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: plot_tables.py TABLE_FOLDER OUTPUT_PNG")
    folder = pathlib.Path(arguments[0])
    output = pathlib.Path(arguments[1])
    paths = sorted(folder.glob("*.table"))
    if not paths:
        raise SystemExit(f"plot_tables: folder '{folder}' holds no table")

    curves = {}
    for path in paths:
        device, corner, temperature, points = curve(path)
        curves[(device, corner, temperature)] = points
    temperatures = sorted({key[2] for key in curves})

    figure, axes = pyplot.subplots(len(DEVICES), len(temperatures), squeeze=False,
                                   figsize=(4.2 * len(temperatures), 7.0), sharey=True)
    for row, device in enumerate(DEVICES):
        for column, temperature in enumerate(temperatures):
            axis = axes[row][column]
            for corner, style in zip(CORNERS, STYLES):
                points = curves.get((device, corner, temperature))
                if points:
                    axis.semilogx([point[0] for point in points], [point[1] for point in points],
                                  linestyle=style, label=corner)
            axis.set_title(f"{device}, {temperature} C", fontsize=10)
            axis.set_xlabel("ID/W (A/um)")
            axis.grid(True, which="both", linewidth=0.3)
            if column == 0:
                axis.set_ylabel("gm/ID (1/V)")
            axis.legend(fontsize=8)
    figure.suptitle(f"gm/ID against ID/W, L = {LENGTH:g} um, |VDS| = {VDS:g} V, VSB = {VSB:g} V")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=120)
    print(f"plot = {output}")


if __name__ == "__main__":
    main(sys.argv[1:])
