[[spec]]
name = "edge_rise"
max = 3
