"""Figures of the sequencer's flow run: routing, the flip-flop's clock to Q, slack and the cells that the flow added."""

import argparse
import json
import math
import re
import sys


class FlowError(Exception):
    pass


PHYSICAL = re.compile(r"sg13g2_(fill|decap)_")


def route_violations(metrics):
    try:
        return (int(metrics["detailedroute__route__drc_errors"])
                + int(metrics["detailedroute__antenna__violating__nets"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FlowError(f"routing metrics unreadable: {error!r}") from None


def clock_to_q(liberty, cell="sg13g2_dfrbp_1"):
    """Least entry of the cell's CLK to Q delay tables, in ns."""
    start = liberty.find(f"cell ({cell})")
    if start < 0:
        raise FlowError(f"{cell} is not in the Liberty")
    end = liberty.find("\n  cell (", start + 1)
    body = liberty[start:end if end > 0 else len(liberty)]

    pin = re.search(r"pin \(Q\) \{(.*?)\n    \}", body, re.S)
    if not pin:
        raise FlowError(f"{cell} has no pin Q")
    for arc in re.split(r"timing \(\) \{", pin.group(1))[1:]:
        if 'related_pin : "CLK"' not in arc or "timing_type : rising_edge" not in arc:
            continue
        delays = []
        for table in ("cell_rise", "cell_fall"):
            values = re.search(table + r" \([^)]*\) \{.*?values \( \\\s*\"([^\"]+)\"", arc, re.S)
            if not values:
                raise FlowError(f"{cell} CLK to Q has no {table} table")
            try:
                delays.append(min(float(value) for value in values.group(1).split(",")))
            except ValueError:
                raise FlowError(f"{cell} CLK to Q {table} is garbled") from None
        return min(delays)
    raise FlowError(f"{cell} has no CLK to Q arc")


def slack(log):
    """Worst setup and hold slack that the timing run printed."""
    figures = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind}_slack = (\S+)$", log, re.M)
        if len(found) != 1:
            raise FlowError(f"{kind} slack printed {len(found)} times")
        try:
            figures[kind] = float(found[0])
        except ValueError:
            figures[kind] = math.nan
        # An infinite slack means that no path was timed.
        if not math.isfinite(figures[kind]):
            raise FlowError(f"{kind} slack is not a finite number: {found[0]}")
    return figures["setup"], figures["hold"]


def instances(verilog):
    found = re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\(", verilog, re.M)
    if not found:
        raise FlowError("no cell instances in the netlist")
    cells = {}
    for master, name in found:
        if name in cells:
            raise FlowError(f"instance {name} appears twice")
        cells[name] = master
    return cells


def compare(mapped, routed):
    """Cells that the routed netlist adds, changes and drops, fill left out."""
    inserted = sorted((name, master) for name, master in routed.items()
                      if name not in mapped and not PHYSICAL.match(master))
    resized = sorted((name, mapped[name], routed[name]) for name in mapped
                     if name in routed and routed[name] != mapped[name])
    removed = sorted((name, mapped[name]) for name in mapped if name not in routed)
    return inserted, resized, removed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("route").add_argument("metrics")
    commands.add_parser("clock-to-q").add_argument("liberty")
    slack_parser = commands.add_parser("slack")
    slack_parser.add_argument("log")
    slack_parser.add_argument("corner")
    compare_parser = commands.add_parser("compare")
    compare_parser.add_argument("mapped")
    compare_parser.add_argument("routed")
    args = parser.parse_args(argv)

    try:
        if args.command == "route":
            with open(args.metrics) as file:
                print(f"route_violations = {route_violations(json.load(file))}")
        elif args.command == "clock-to-q":
            with open(args.liberty) as file:
                print(f"{clock_to_q(file.read()):.4f}")
        elif args.command == "slack":
            with open(args.log) as file:
                setup, hold = slack(file.read())
            print(f"setup_slack_{args.corner}_ns = {setup:.4f}")
            print(f"hold_slack_{args.corner}_ns = {hold:.4f}")
        else:
            with open(args.mapped) as file:
                mapped = instances(file.read())
            with open(args.routed) as file:
                routed = instances(file.read())
            inserted, resized, removed = compare(mapped, routed)
            print(f"inserted_cells = {len(inserted)}")
            print(f"resized_cells = {len(resized)}")
            print(f"removed_cells = {len(removed)}")
            for name, master in inserted:
                print(f"inserted {name} {master}")
            for name, before, after in resized:
                print(f"resized {name} {before} {after}")
            for name, master in removed:
                print(f"removed {name} {master}")
    except (OSError, json.JSONDecodeError, FlowError) as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
