# a poly resistor body beside the ring, painted in the cell itself
standard
fill xhrpoly -1300 0 -1230 400
