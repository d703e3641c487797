.subckt ldwshift VDD VDD_CP VSS IN OUT

* COMPLEMENT ON VDD_CP
Nmp_inb inb IN VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; drives one shifter gate only
Nmn_inb inb IN VSS VSS nmos_lvt l=20n nfin=1 ; drives one shifter gate only

* LEVEL SHIFTER
* Each pull-up gate is driven to VDD or to ground by the other side, so neither pull-up is
* ever half on. The pull-downs see only VDD_CP on their gates and must win against a fully
* on pull-up at the highest VDD.
Nmn_set shb IN VSS VSS nmos_lvt l=20n nfin=2 ; 0.60 V gate overcomes the pull-up
Nmn_clr sh inb VSS VSS nmos_lvt l=20n nfin=2 ; 0.60 V gate overcomes the pull-up
Nmp_set sh shb VDD VDD pmos_lvt l=20n nfin=1 ; weak so the pull-down wins
Nmp_clr shb sh VDD VDD pmos_lvt l=20n nfin=1 ; weak so the pull-down wins

* OUTPUT ON VDD
Nmp_out OUT shb VDD VDD pmos_lvt l=20n nfin=2 ; controller input and its route
Nmn_out OUT shb VSS VSS nmos_lvt l=20n nfin=2 ; controller input and its route

Cw_inb inb VSS {cwire*cap_scale}
Cw_sh sh VSS {cwire*cap_scale}
Cw_shb shb VSS {cwire*cap_scale}
.ends ldwshift
