[[spec]]
name = "edge_rise"
figure = "edge.rise_ps"
