"""Peak device voltages from the table that benches/stress.inc writes."""

import re

import waves
from waves import MeasureError

PAIRS = ("gs", "gd", "ds")


def device_peaks(path):
    """{device: its largest peak |Vgs|, |Vgd| or |Vds|}. Every device needs all three columns."""
    table = waves.read_table(path)
    found = {}
    for name, column in table.items():
        if match := re.fullmatch(r"(\w+)_(gs|gd|ds)", name):
            if column.size != 1 or column[0] < 0:
                raise MeasureError(f"{path}: {name} is no single peak magnitude")
            found.setdefault(match[1], {})[match[2]] = float(column[0])
        elif name != next(iter(table)):
            raise MeasureError(f"{path}: the column {name} is no device's pair")
    if not found:
        raise MeasureError(f"{path} names no device")
    if short := [device for device, pairs in found.items() if set(pairs) != set(PAIRS)]:
        raise MeasureError(f"{path}: {', '.join(short)} lacks one of {', '.join(PAIRS)}")
    return {device: max(pairs.values()) for device, pairs in found.items()}


def stress_figures(peaks):
    figures = {f"vpk_{device}": value for device, value in peaks.items()}
    figures["vstress_v"] = max(peaks.values())
    return figures
