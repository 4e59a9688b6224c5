* core_wells case: two isolated wells, one substrate nMOS
.subckt tiny A B VDD VSS
X0 VDD A w1 w1 sg13_hv_nmos w=6.3u l=3u
X1 B A w1 w1 sg13_hv_pmos w=20.3u l=3u
X2 VDD B w2 w2 sg13_hv_nmos w=6.3u l=3u
X3 B A VSS VSS sg13_hv_nmos w=2u l=0.45u
C0 A VSS 1f
.ends
