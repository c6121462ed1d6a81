.subckt cdac_half TOP A8 A7 A6 A5 A4 A3 A2 A1 A0 B8 B7 B6 B5 B4 B3 B2 B1 B0 VSS
XCA8_0 TOP A8 cap_cmim w=1.2u l=1.2u
XCA8_1 TOP A8 cap_cmim w=1.2u l=
XCA8_2 TOP cap_cmim w=1.2u l=1.2u
