CEXTRA TOP A8 0.47f
