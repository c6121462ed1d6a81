XGARBLED TOP cap_cmim w=1.2u l=1.2u B8 =
