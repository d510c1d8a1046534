box 0um 0um 1um 0.15um
paint poly
