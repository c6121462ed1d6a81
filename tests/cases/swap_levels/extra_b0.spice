CEXTRA TOP B0 0.47f
