[[corner]]
name = "ss"
process = "ss"
vdd = 1.2
temp = 27
res = "medium"
cap = "low"
