CEXTRA8 TOP A8 0.47f
CEXTRA3 TOP B3 0.235f
