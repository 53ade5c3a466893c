"""Shares of the integrated output noise by block and by single contributor, from the noise bench's table."""

import math
import os
import sys

from . import waves
from .waves import MeasureError

TABLE = "noise_shares.raw"
TOTAL = "onoise_total"
LARGEST = 5

# The per-contributor figures must add up to the total within this fraction of its power.
# ngspice integrates each source apart, and the sums agree to about 1e-13 on the noise bench.
TOLERANCE = 1e-3


def read(path):
    """Each vector of a one-point ASCII raw file, by name without its v( ) wrapper."""
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if not colon or key in ("Variables", "Values"):
            break
        header[key] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        start = lines.index("Variables:") + 1
        values_start = lines.index("Values:") + 1
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: not an ASCII raw file with a variable count and values") from None
    if points != 1 or header.get("Flags") != "real":
        raise MeasureError(f"{path}: {points} points with flags '{header.get('Flags')}', not one real point")

    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise MeasureError(f"{path}: garbled variable line '{line}'")
        name = words[1]
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        names.append(name)
    words = " ".join(lines[values_start:]).split()
    if len(names) != count or len(words) != count + 1 or words[0] != "0":
        raise MeasureError(f"{path}: {len(words) - 1} values under {len(names)} of {count} names")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not all(map(math.isfinite, values)):
        raise MeasureError(f"{path}: a value is not finite")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a name appears twice")
    return dict(zip(names, values))


def contributors(vectors):
    """Integrated output noise of each whole device, without the per-source parts that ngspice also lists."""
    if TOTAL not in vectors:
        raise MeasureError(f"no {TOTAL} in the table")
    parts = {name[len(TOTAL) + 1:]: value for name, value in vectors.items()
             if name.startswith(TOTAL) and name != TOTAL}
    if not parts:
        raise MeasureError("the table lists no contributor")

    # A device's own sources read as its name followed by '.id', '_thermal' and so on
    def is_source(name):
        return any(name[:index] in parts for index, character in enumerate(name) if character in "._")

    return vectors[TOTAL], {name: value for name, value in parts.items() if not is_source(name)}


def block(name):
    """The top-level instance that holds a contributor, without its x, or 'bench' for the testbench's own."""
    parts = name.split(".")
    if len(parts) >= 3 and parts[1].startswith("x"):
        return parts[1][1:]
    return "bench"


def label(name):
    """A contributor's block and its name inside that block, as one word for a figure."""
    parts = name.split(".")
    if block(name) == "bench":
        return f"bench_{name}"
    inner = parts[2:-1] if len(parts) > 3 else parts[2:]
    return "_".join([block(name)] + inner)


def shares(vectors):
    """Percent of the output noise power by block, and the largest single contributors, largest first."""
    total, devices = contributors(vectors)
    if total <= 0:
        raise MeasureError(f"the total output noise is {total}")
    power = {name: 100 * value ** 2 / total ** 2 for name, value in devices.items()}
    summed = sum(power.values())
    if abs(summed - 100) > 100 * TOLERANCE:
        raise MeasureError(f"the contributors add up to {summed:.3f}% of the total output noise power")

    blocks = {}
    for name, value in power.items():
        blocks[block(name)] = blocks.get(block(name), 0) + value
    largest = sorted(power.items(), key=lambda item: (-item[1], item[0]))[:LARGEST]
    return (sorted(blocks.items(), key=lambda item: (-item[1], item[0])),
            [(label(name), value) for name, value in largest])


def figures(folder):
    blocks, largest = shares(read(os.path.join(folder, TABLE)))
    if "ota" not in dict(blocks):
        raise MeasureError("no contributor lies in the OTA")
    result = {f"share_{name}_pct": value for name, value in blocks}
    result.update({f"share_{name}_pct": value for name, value in largest})
    return result


def main():
    return waves.main("noise", figures)


if __name__ == "__main__":
    sys.exit(main())
