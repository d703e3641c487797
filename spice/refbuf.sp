.subckt refbuf VDD VSS IN OUT
* SQUARING STAGE
Nmp1 mid IN VDD VDD pmos_lvt l=20n nfin=2 ; small input, 200 ohm source sees little load
Nmn1 mid IN VSS VSS nmos_lvt l=20n nfin=1 ; ratio 2:1 puts the trip point near VDD/2

* DRIVER
Nmp2 OUT mid VDD VDD pmos_lvt l=20n nfin=4 ; 20 ps edges into the PFD input and wire
Nmn2 OUT mid VSS VSS nmos_lvt l=20n nfin=2 ; matched to the PMOS for equal edges

Cw_mid mid VSS {cwire*cap_scale}
.ends refbuf
