[[spec]]
min = 72
