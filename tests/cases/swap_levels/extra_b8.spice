CEXTRA TOP B8 0.47f
