#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into devices with m."""

import argparse
import re
import sys

AREA_KEYS = ("ad", "as", "pd", "ps")
SIZE_KEYS = ("w", "l")


class NetlistError(Exception):
    pass


def parse_device(line):
    """Split one MOS instance line into its name, four nets, model and parameters."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        raise NetlistError(f"not a device line: {line.strip()}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = {}
    for item in fields[6:]:
        match = re.fullmatch(r"([A-Za-z]+)=([-+0-9.eE]+)", item)
        if not match:
            raise NetlistError(f"unreadable parameter {item!r} in {name}")
        parameters[match.group(1).lower()] = float(match.group(2))
    for key in SIZE_KEYS + AREA_KEYS:
        if key not in parameters:
            raise NetlistError(f"{name} has no {key}")
    if parameters.get("m", 1.0) != 1.0 or parameters.get("nf", 1.0) != 1.0:
        raise NetlistError(f"{name} already has m or nf, so its fingers are not one device each")
    return name, (drain, gate, source, body), model, parameters


def merge(lines):
    """Return the netlist with every group of parallel, equal fingers written as one device with m.

    Fingers are parallel when they share model, W, L, gate and body, and join the same two nets at drain
    and source in either order. Area and perimeter are averaged over the group, so that m restores them,
    and mult equals m, so that the kit's model divides the group's mismatch as for separate fingers.
    """
    out = []
    groups = {}
    order = []
    inside = False
    ended = False
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if inside:
                raise NetlistError("a second .subckt starts before .ends")
            inside = True
            groups = {}
            order = []
            out.append(line.rstrip("\n"))
            continue
        if lower.startswith(".ends"):
            if not inside:
                raise NetlistError(".ends without .subckt")
            for key in order:
                out.append(write_group(key, groups[key]))
            out.append(line.rstrip("\n"))
            inside = False
            ended = True
            continue
        if inside and stripped[:1].upper() == "X":
            name, (drain, gate, source, body), model, parameters = parse_device(stripped)
            channel = tuple(sorted((drain, source)))
            key = (model, parameters["w"], parameters["l"], gate, body, channel)
            if key not in groups:
                groups[key] = {"first": name, "drain": drain, "source": source, "fingers": []}
                order.append(key)
            # keep each junction with its own net when a finger is drawn the other way round
            if drain != groups[key]["drain"]:
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            groups[key]["fingers"].append(parameters)
            continue
        out.append(line.rstrip("\n"))
    if inside or not ended:
        raise NetlistError("the netlist has no complete .subckt")
    if not groups:
        raise NetlistError("the netlist has no devices")
    return out


def write_group(key, group):
    model, width, length, gate, body, _ = key
    fingers = group["fingers"]
    count = len(fingers)
    area = {item: sum(finger[item] for finger in fingers) / count for item in AREA_KEYS}
    text = (f"{group['first']} {group['drain']} {gate} {group['source']} {body} {model}"
            f" ad={area['ad']:.6g} pd={area['pd']:.6g} as={area['as']:.6g} ps={area['ps']:.6g}"
            f" w={width:g} l={length:g}")
    # mult tells the kit's model that the fingers draw their mismatch apart, as drawn; m alone shares one draw
    if count > 1:
        text += f" mult={count} m={count}"
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="netlist from signoff extract")
    parser.add_argument("merged", help="netlist to write")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.source) as handle:
            lines = handle.readlines()
        before = sum(1 for line in lines if line[:1].upper() == "X")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    after = sum(1 for line in merged if line[:1].upper() == "X")
    with open(arguments.merged, "w") as handle:
        handle.write("* merged from " + arguments.source + " by tools/merge_fingers.py\n")
        handle.write("\n".join(merged) + "\n")
    print(f"merge_fingers: {before} fingers written as {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
