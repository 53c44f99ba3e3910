"""Count the markers in a KLayout DRC run folder and fail on any."""
import glob
import sys
from collections import Counter

import klayout.rdb as rdb

markers = Counter()
for path in sorted(glob.glob(f"{sys.argv[1]}/*.lyrdb")):
    report = rdb.ReportDatabase()
    report.load(path)
    for item in report.each_item():
        markers[report.category_by_id(item.category_id()).name()] += 1

for rule, count in markers.most_common():
    print(f"{rule}: {count}")
print(f"DRC markers: {sum(markers.values())}")
sys.exit(1 if markers else 0)
