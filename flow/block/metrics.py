#!/usr/bin/env python3
"""Facts of one ORFS run, as "key value..." lines for results.txt.   usage: metrics.py LOG_DIR"""
import json, os, re, sys

logs = sys.argv[1]
def js(stage):
    p = os.path.join(logs, stage + ".json")
    return json.load(open(p)) if os.path.exists(p) else {}
rt, fin = js("5_2_route"), js("6_report")
print("drt_violations", rt.get("detailedroute__route__drc_errors", "ERROR"))
print("drt_iterations", sum(1 for k in rt if k.startswith("detailedroute__route__drc_errors__iter")))
print("antenna_violating_nets", rt.get("detailedroute__antenna__violating__nets", "ERROR"))
print("wirelength_um", rt.get("detailedroute__route__wirelength", "ERROR"))
print("vias", rt.get("detailedroute__route__vias", "ERROR"))
for k, name in [("finish__design__die__area", "die_area_um2"), ("finish__design__core__area", "core_area_um2"),
                ("finish__design__instance__count__stdcell", "instances"),
                ("finish__design__instance__area__stdcell", "instance_area_um2"),
                ("finish__design__instance__utilization", "utilization"),
                ("finish__timing__setup__ws", "orfs_setup_ws"), ("finish__timing__hold__ws", "orfs_hold_ws"),
                ("finish__timing__fmax", "orfs_fmax_hz"), ("finish__power__total", "orfs_power_w")]:
    print(name, fin.get(k, "ERROR"))
for k, v in sorted(fin.items()):
    m = re.match(r"finish__design__instance__count__class:(.*)", k)
    if m:
        print("class", m.group(1), v, fin.get(k.replace("__count__", "__area__"), 0))
fill = re.findall(r"Total fills: (\d+)", open(os.path.join(logs, "6_1_fill.log")).read()) \
    if os.path.exists(os.path.join(logs, "6_1_fill.log")) else []
print("metal_fill_shapes", fill[-1] if fill else 0)
