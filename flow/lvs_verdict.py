#!/usr/bin/env python3
"""Verdict of a netgen LVS run (netgen -batch lvs ... OUT -json).
usage: lvs_verdict.py OUT.json OUT   -> prints reasons and "LVS PASS" / "LVS FAIL"; exit 0 pass, 1 fail, 2 unreadable.

Pass needs all of: the last "Final result:" in OUT says "Circuits match uniquely."; no "Property errors";
no pin-matching failure; and in the JSON top-cell entry (last entry with a "name" key): equal device lists,
equal net counts, no badnets, no badelements, no "properties" entry, and equal pin sets.
netgen says "match uniquely" even when W/L differ, so the text verdict alone is not enough."""
import json
import re
import sys


def main():
    if len(sys.argv) != 3:
        print("usage: lvs_verdict.py OUT.json OUT")
        return 2
    try:
        data = json.load(open(sys.argv[1]))
        out = open(sys.argv[2]).read()
    except (OSError, ValueError) as e:
        print(f"ERROR: {e}")
        return 2
    tops = [e for e in data if isinstance(e, dict) and "name" in e]
    if not tops:
        print("ERROR: no top-cell entry in the JSON")
        return 2
    top = tops[-1]
    bad = []
    finals = re.findall(r"Final result:\s*(.*)", out)
    if not finals:
        bad.append("no 'Final result:' line")
    elif "Circuits match uniquely" not in finals[-1]:
        bad.append(f"final result: {finals[-1].strip()}")
    if "Property errors" in out:
        bad.append("property errors (W/L mismatch)")
    if re.search(r"failed pin matching|\(no matching pin\)|pin lists are not equivalent|Mismatch in number of pins", out, re.I):
        bad.append("pin mismatch")
    dev = top.get("devices", [[], [1]])
    if sorted(map(tuple, dev[0])) != sorted(map(tuple, dev[1])):
        bad.append(f"devices differ: layout {dev[0]} schematic {dev[1]}")
    nets = top.get("nets", [0, 1])
    if nets[0] != nets[1]:
        bad.append(f"nets differ: layout {nets[0]} schematic {nets[1]}")
    if top.get("badnets"):
        bad.append(f"{len(top['badnets'])} bad net groups")
    if top.get("badelements"):
        bad.append(f"{len(top['badelements'])} bad element groups")
    if top.get("properties"):
        bad.append(f"property mismatches: {json.dumps(top['properties'])[:300]}")
    pins = top.get("pins")
    if not pins or sorted(pins[0]) != sorted(pins[1]):
        bad.append(f"pins differ: {pins}")
    for b in bad:
        print("  " + b)
    print("LVS", "FAIL" if bad else "PASS")
    return 1 if bad else 0


sys.exit(main())
