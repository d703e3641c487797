* TYPICAL CORNER PARAMETERS
.param vdd=0.7 res_scale=1.0 cap_scale=1.0 cwire=0.15e-15 ref_ohm=200 ref_edge_s=50e-12
.param spine_f=20e-15 spine_fins=8
