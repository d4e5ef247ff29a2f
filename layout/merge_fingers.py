#!/usr/bin/env python3
"""Merges the per-finger transistors of Magic's extracted core into multi-finger devices."""

# Magic lists every finger as a transistor of its own, so the extracted core has about 470
# devices where the schematic has 20, and a transient runs about ten times slower. Fingers that
# share gate, bulk, model and length and join the same two nets are in parallel, so each such
# group becomes one device with the widths, junction areas and perimeters summed and ng set to
# the finger count. Capacitors and every other line pass through unchanged.
#
# The merge must not lose gate capacitance. The kit's wrapper sets the outer gate fringe to
# cfrw/ng per um of width, so one device of ng fingers keeps a single finger's fringe where the
# ng single-finger devices kept all of it. The rest is put back as fixed gate-to-source and
# gate-to-drain capacitors, which is exact because the model's fringe does not depend on bias.
# Magic's extraction also writes pre_layout=0, which leaves the gate-to-contact coupling to an
# extractor that supplies only a small part of it, so the merged devices keep the kit's
# pre-layout value (pre_layout=1). The coupling that Magic did extract is then counted twice,
# which errs towards less gain.

from __future__ import annotations

import os
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
KIT_MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
KIT_PARAMETERS = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([fpnum]?)$")
FRINGE = re.compile(r"cfrw\s*=\s*'\s*([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*/\s*ng\s*'")


class NetlistError(Exception):
    pass


def value(text: str, where: str) -> float:
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE[match.group(2)]


def kit_fringe(path: Path | None = None) -> dict[str, float]:
    """Outer fringe per side and per um of width of one finger (cfrw at ng = 1), by device model."""
    if path is None:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise NetlistError("PDK_ROOT is not set, so the kit's cfrw cannot be read")
        path = Path(root) / KIT_PARAMETERS
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read the kit's MOS parameters: {error}") from None
    fringe = {}
    for device, model in KIT_MODELS.items():
        # the model's card runs from its .model line to the next one
        start = re.search(rf"^\.model\s+{model}\s", text, re.MULTILINE)
        if not start:
            raise NetlistError(f"{path}: no .model {model}")
        following = re.search(r"^\.model\s", text[start.end():], re.MULTILINE)
        card = text[start.end():start.end() + following.start()] if following else text[start.end():]
        found = FRINGE.findall(card)
        if len(found) != 1:
            raise NetlistError(f"{path}: {model} has {len(found)} cfrw lines of the form 'value / ng'")
        fringe[device] = float(found[0]) * 1e6
    return fringe


def merge(text: str, fringe: dict[str, float], source: str = "netlist") -> tuple[str, int, int]:
    groups: dict[tuple, dict] = {}
    lines: list = []
    fingers = 0
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if len(fields) < 6 or fields[0][0] not in "Xx" or fields[5] not in MOS_MODELS:
            lines.append(line)
            continue
        where = f"{source}: line {number}"
        name, drain, gate, source_net, bulk, model = fields[:6]
        if model not in fringe:
            raise NetlistError(f"{where}: no fringe capacitance known for {model}")
        params = {}
        for field in fields[6:]:
            key, _, text_value = field.partition("=")
            if not text_value:
                raise NetlistError(f"{where}: '{field}' is not key=value")
            params[key] = text_value
        missing = [key for key in SUMMED + ("l",) if key not in params]
        if missing:
            raise NetlistError(f"{where}: {name} has no {', '.join(missing)}")
        if "ng" in params or "m" in params:
            raise NetlistError(f"{where}: {name} already has ng or m")
        params["pre_layout"] = "1"

        key = (model, gate, bulk, tuple(sorted((drain, source_net))), value(params["l"], where),
               tuple(sorted((k, v) for k, v in params.items() if k not in SUMMED + ("l",))))
        fingers += 1
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source_net, "params": params,
                           "sums": dict.fromkeys(SUMMED, 0.0), "count": 0}
            lines.append(key)
        group = groups[key]
        swapped = drain != group["drain"]
        for item in SUMMED:
            # a finger drawn the other way round brings its drain junction to the source side
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(item, item) if swapped else item
            group["sums"][target] += value(params[item], where)
        group["count"] += 1

    if fingers == 0:
        raise NetlistError(f"{source}: no transistor found")

    output = []
    for line in lines:
        if isinstance(line, str):
            output.append(line)
            continue
        group = groups[line]
        model, gate, bulk = line[:3]
        sums = group["sums"]
        count = group["count"]
        name = group["name"]
        extra = " ".join(f"{k}={v}" for k, v in group["params"].items() if k not in SUMMED + ("l",))
        output.append(
            f"{name} {group['drain']} {gate} {group['source']} {bulk} {model} "
            f"ad={sums['ad']:.6g} pd={sums['pd']:.6g} as={sums['as']:.6g} ps={sums['ps']:.6g} "
            f"w={sums['w']:.6g} l={group['params']['l']} ng={count}" + (f" {extra}" if extra else ""))
        # fringe that the model drops at ng fingers, on each side of the gate
        dropped = fringe[model] * sums["w"] * (1 - 1 / count)
        for side, net in (("s", group["source"]), ("d", group["drain"])):
            # a diode's gate-to-drain fringe joins one net to itself and is left out
            if dropped > 0 and net != gate:
                output.append(f"Cfringe_{name}_{side} {gate} {net} {dropped:.6g}")
    return "\n".join(output) + "\n", fingers, len(groups)


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    source = Path(argv[1])
    try:
        fringe = kit_fringe()
        text = source.read_text()
        merged, fingers, devices = merge(text, fringe, str(source))
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    header = (f"* generated by layout/merge_fingers.py from {source}, {fingers} fingers in {devices} devices,\n"
              f"* with the fringe that the merge drops and pre_layout=1\n")
    Path(argv[2]).write_text(header + merged)
    print(f"{fingers} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
