# A design file that forgot to define specification()
SUPPLY_V = 1.8
