#!/usr/bin/env python3
"""Junction areas of kit MOSFETs"""
import math
import re
import sys

# Diffusion strip length beside the gate, um
STRIP = 0.29

DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8)\s+(.*)$", re.I)


def junctions(width, fingers):
    """Drain and source area and perimeter, with shared inner strips."""
    finger = width / fingers
    drains = math.ceil(fingers / 2)
    sources = fingers // 2 + 1
    area = finger * STRIP
    perimeter = 2 * (finger + STRIP)
    return {"ad": drains * area, "as": sources * area, "pd": drains * perimeter, "ps": sources * perimeter}


def parameters(text):
    return {key.lower(): value for key, value in re.findall(r"(\w+)=([0-9.eE+-]+)", text)}


def fix_line(line):
    match = DEVICE.match(line)
    if not match:
        return line
    body, _, comment = match.group(7).partition("$")
    values = parameters(body)
    expected = junctions(float(values["w"]), int(values.get("nf", 1)))
    for key, value in expected.items():
        body = re.sub(rf"\b{key}=[0-9.eE+-]+", f"{key}={value:.4g}", body)
    head = line[:match.start(7)]
    return head + body.rstrip() + (" $" + comment if comment else "")


def main():
    # Leave drawn cells alone, because their schematic takes the drawn junctions.
    drawn = [path for path in sys.argv[1:] if path.endswith("tia_core.spice")]
    if drawn:
        sys.exit(f"junctions: {drawn[0]} is drawn; its junctions come from layout/tia_core.py")
    for path in sys.argv[1:]:
        with open(path) as handle:
            lines = handle.read().splitlines()
        with open(path, "w") as handle:
            handle.write("\n".join(fix_line(line) for line in lines) + "\n")
        print(f"junctions: updated {path}")


if __name__ == "__main__":
    main()
