CEXTRA TOP A0 0.47f
