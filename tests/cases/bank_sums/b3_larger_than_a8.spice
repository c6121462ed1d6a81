CEXTRA8 TOP A8 0.235f
CEXTRA3 TOP B3 0.47f
