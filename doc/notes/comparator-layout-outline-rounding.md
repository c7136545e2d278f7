# Comparator layout: outline check and rounding

`Cell.write` in `layout/kit.py` refuses a layout whose shapes reach outside the outline, by testing the drawn bounding box against a box built from the width and height in um. With a height of 22.4 um the comparator failed that test although nothing stuck out. The bounding box comes back from the database units as 22400 x 0.001 = 22.400000000000002 in floating point, which lies just outside 22.4. The comparator's outline is 22.2 um by 22.5 um, both of which convert exactly. A tolerance of one database unit in the test, or a comparison in database units, would remove the trap for any other cell.
