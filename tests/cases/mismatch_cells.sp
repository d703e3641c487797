* two small cells for the threshold draws
.subckt inverter VDD VSS IN OUT
Nmp OUT IN VDD VDD pmos_lvt l=20n nfin=1 ; minimum device
Nmn OUT IN VSS VSS nmos_lvt l=20n nfin=4
Cw_out OUT VSS {cwire*cap_scale}
.ends inverter

.subckt mirror VDD VSS IREF OUT
nmn_ref IREF IREF VSS VSS nmos_rvt l=40n nfin=1
Nmn_copy OUT IREF VSS VSS nmos_rvt l=40n nfin=4 nf=2
Rload OUT VDD {10k*res_scale}
.ends mirror
