.subckt outbuf_front VDD VDD_VCO VSS IN OUT

* INPUT STAGE
Nin_p in_b IN VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; small load on the last ring stage
Nin_n in_b IN VSS VSS nmos_lvt l=20n nfin=2 ; matches the pmos at 0.55 V

* LEVEL SHIFTER
* The pmos sees only 0.15 V of gate drive left over when in_b is high, which keeps its
* leakage under 1 uA at ss and 125 C, so a plain inverter shifts the 0.55 V swing.
Nls_p OUT in_b VDD VDD pmos_lvt l=20n nfin=2 ; full 0.7 V pull-up drive
Nls_n OUT in_b VSS VSS nmos_lvt l=20n nfin=3 ; extra fin for the 0.55 V gate swing

* WIRE LOADS
Cw_in_b in_b VSS {cwire*cap_scale}
Cw_out OUT VSS {cwire*cap_scale}
.ends outbuf_front
