.subckt filter VCTRL VZ VSS
R1 VCTRL VZ {6k*res_scale} ; zero at 1.2 MHz with C1, Icp x R near 0.25 V
C1 VZ VSS {22p*cap_scale} ; integrating cap, about 130 ns with R
C2 VCTRL VSS {1p*cap_scale} ; ripple cap, pole near 27 MHz
.ends filter
