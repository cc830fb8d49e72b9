# crossings.py test input: one crossing
[[corner]]
name = "fast_hot_wcs"
process = "ff"
vdd = 1.3
temp = 70
res = "wcs"
cap = "wcs"
