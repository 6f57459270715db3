# ============================================================================
# area.py  Device-area estimate of the schematic blocks
# ============================================================================
# Usage: python3 scripts/area.py CELL.spice...
#
# Sums the drawn area of each device: w l for MIM capacitors and poly
# resistors, w l plus the drain and source areas for transistors. Spacing,
# wells and wiring are not counted, so the figure is a lower bound.

import re
import sys

DEVICE = re.compile(r"^X\S+\s+.*?(sky130_fd_pr__\S+)\s+(.*)$", re.IGNORECASE)
VALUE  = re.compile(r"(\w+)\s*=\s*([0-9.eE+-]+)")


def device_area(model, values):
    width, length = values.get("w", 0.0), values.get("l", 0.0)
    if "cap_mim" in model or "res_" in model:
        return width * length
    if "fet" in model:
        return width * length + values.get("ad", 0.0) + values.get("as", 0.0)
    return 0.0


def cell_area(path):
    total = 0.0
    for line in open(path):
        line = line.split("$")[0]
        match = DEVICE.match(line.strip())
        if match:
            values = {key.lower(): float(number) for key, number in VALUE.findall(match.group(2))}
            total += device_area(match.group(1).lower(), values)
    return total


def main(paths):
    if not paths:
        sys.exit("usage: python3 scripts/area.py CELL.spice...")
    total = 0.0
    for path in paths:
        area = cell_area(path)
        total += area
        print(f"{path:36s} {area:12.0f} um2")
    print(f"{'total':36s} {total:12.0f} um2")


if __name__ == "__main__":
    main(sys.argv[1:])
