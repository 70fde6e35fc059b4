#!/usr/bin/env python3
"""Count the markers in a KLayout report database (.lyrdb).
usage: count_lyrdb.py REPORT.lyrdb   -> "  <category>: n" lines, then "TOTAL n"; exit 2 if unreadable."""
import collections
import sys
import xml.etree.ElementTree as ET

try:
    root = ET.parse(sys.argv[1]).getroot()
except (OSError, ET.ParseError, IndexError) as e:
    print(f"ERROR: cannot read report: {e}")
    sys.exit(2)
if root.tag != "report-database":
    print(f"ERROR: {sys.argv[1]} is not a report database")
    sys.exit(2)
c = collections.Counter((i.findtext("category") or "?").strip("'") for i in root.iter("item"))
for k, v in sorted(c.items()):
    print(f"  {k}: {v}")
print("TOTAL", sum(c.values()))
