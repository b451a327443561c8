"""Print the markers of KLayout report databases, one line each."""

import sys

import klayout.rdb as rdb

for path in sys.argv[1:]:
    db = rdb.ReportDatabase("")
    db.load(path)
    for item in db.each_item():
        category = db.category_by_id(item.category_id()).name()
        for value in item.each_value():
            print(category, str(value)[:160])
