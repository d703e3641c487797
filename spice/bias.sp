.subckt bias VDD VSS EN FS VREF IREF_REG1 IREF_REG2 IREF_CP IREF_VCO IREF_PRE

* CONTROL INVERTERS
Nmp_enb enb EN VDD VDD pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_enb enb EN VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_fsb fsb FS VDD VDD pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_fsb fsb FS VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Cw_enb enb VSS {cwire*cap_scale}
Cw_fsb fsb VSS {cwire*cap_scale}

* DELTA-VGS CORE
Nmp_core1 ntop1 pg VDD VDD pmos_rvt l=60n nfin=4 ; high threshold keeps the mirror gate below the amplifier tail
Nmp_core2 ntop2 pg VDD VDD pmos_rvt l=60n nfin=4 ; matches core1
Rlift1 ntop1 ncore {100k*res_scale}
Rlift2 ntop2 ndeg {100k*res_scale}
Nmn_core1 ncore ncore VSS VSS nmos_rvt l=60n nfin=16 ; high-threshold side of the delta-Vgs, weak inversion at 1 uA
Nmn_core2 ndeg ncore sdeg VSS nmos_lvt l=60n nfin=16 ; low-threshold side, equal size for a flat slope
Rdeg sdeg VSS {67k*res_scale}
Cw_ntop1 ntop1 VSS {cwire*cap_scale}
Cw_ntop2 ntop2 VSS {cwire*cap_scale}
Cw_ncore ncore VSS {cwire*cap_scale}
Cw_ndeg ndeg VSS {cwire*cap_scale}
Cw_sdeg sdeg VSS {cwire*cap_scale}

* CORE AMPLIFIER
* The lift resistors put the sensed drains near 0.4 V, so an NMOS pair fits under 0.66 V.
* Equal PMOS drain voltages keep the core current off the supply.
Nmn_catail catail ncore VSS VSS nmos_lvt l=60n nfin=4 ; 2 uA tail from the core
Nmn_ca2 camir ntop2 catail VSS nmos_lvt l=60n nfin=8 ; input pair
Nmn_ca1 pg ntop1 catail VSS nmos_lvt l=60n nfin=8 ; input pair
Nmp_camir camir camir VDD VDD pmos_lvt l=60n nfin=2 ; mirror load
Nmp_caload pg camir VDD VDD pmos_lvt l=60n nfin=2 ; mirror load
Cpg pg VDD {1p*cap_scale}
Cw_catail catail VSS {cwire*cap_scale}
Cw_camir camir VSS {cwire*cap_scale}
Cw_pg pg VSS {cwire*cap_scale}

* START-UP
Nmp_su su enb VDD VDD pmos_rvt l=120n nfin=1 ; weak pull-up, loses to the sense device once running
Nmn_susense su vraw VSS VSS nmos_lvt l=20n nfin=8 ; trips on the reference branch, strong enough to hold the kick fully off
Nmn_suoff su enb VSS VSS nmos_lvt l=20n nfin=1 ; holds start-up off while disabled
Nmn_sukick pg su VSS VSS nmos_lvt l=60n nfin=1 ; pulls the core mirror on from the zero-current state, long to limit the overshoot
Cw_su su VSS {cwire*cap_scale}

* DISABLE
Nmp_offcore pg EN VDD VDD pmos_lvt l=20n nfin=2 ; parks the core mirror off
Nmn_offncore ncore enb VSS VSS nmos_lvt l=20n nfin=1 ; parks the core sink off

* REFERENCE BRANCH
Nmp_ref vraw pg VDD VDD pmos_rvt l=60n nfin=64 ; 16 times the core current, so the filter charges within the FS window
Rref vraw VSS {25.2k*res_scale}
Cw_vraw vraw VSS {cwire*cap_scale}

* REFERENCE FILTER
Rvf vraw VREF {4.4meg*res_scale}
Cvf VREF VSS {0.5p*cap_scale}
Nmn_vfs vraw FS VREF VSS nmos_lvt l=20n nfin=4 ; fast settle
Nmp_vfs vraw fsb VREF VDD pmos_lvt l=20n nfin=4 ; fast settle near 0.4 V

* VOLTAGE TO CURRENT
Nmn_vitail vitail ncore VSS VSS nmos_lvt l=60n nfin=4 ; 2 uA tail from the core
Nmn_viref viout vraw vitail VSS nmos_lvt l=60n nfin=4 ; input pair
Nmn_vifb vimir vset vitail VSS nmos_lvt l=60n nfin=4 ; input pair
Nmp_vimir vimir vimir VDD VDD pmos_lvt l=60n nfin=4 ; mirror load
Nmp_viload viout vimir VDD VDD pmos_lvt l=60n nfin=4 ; mirror load
Nmp_viset vset viout VDD VDD pmos_lvt l=60n nfin=16 ; 10 uA at 0.26 V headroom
Rset vset VSS {40k*res_scale}
Cvi viout VDD {0.2p*cap_scale}
Nmp_offvi viout EN VDD VDD pmos_lvt l=20n nfin=1 ; parks the converter off
Cw_vitail vitail VSS {cwire*cap_scale}
Cw_vimir vimir VSS {cwire*cap_scale}
Cw_viout viout VSS {cwire*cap_scale}
Cw_vset vset VSS {cwire*cap_scale}

* SINK MIRROR
* The lift resistor puts the copy's drain near the converter's 0.4 V, so both PMOS see the same
* drain-source voltage and a supply step moves them alike.
Nmp_unit nutop viout VDD VDD pmos_lvt l=60n nfin=16 ; 10 uA, enough to charge the filter within the FS window
Rulift nutop nunit {12k*res_scale}
Cw_nutop nutop VSS {cwire*cap_scale}
Nmn_unit nunit nunit VSS VSS nmos_lvt l=60n nfin=16 ; weak inversion so sinks comply at 0.15 V
Nmn_offunit nunit enb VSS VSS nmos_lvt l=20n nfin=1 ; parks the sinks off
Cw_nunit nunit VSS {cwire*cap_scale}

* SINKS
Nmn_reg1 IREF_REG1 nunit VSS VSS nmos_lvt l=60n nfin=8 ; 5 uA
Nmn_reg2 IREF_REG2 nunit VSS VSS nmos_lvt l=60n nfin=16 ; 10 uA
Nmn_cp IREF_CP nunit VSS VSS nmos_lvt l=60n nfin=16 ; 10 uA
Nmn_pre IREF_PRE nunit VSS VSS nmos_lvt l=60n nfin=8 ; 5 uA

* OSCILLATOR SINK FILTER
Rgf nunit nvco {750k*res_scale}
Cgf nvco VSS {3p*cap_scale}
Nmn_gfs nunit FS nvco VSS nmos_lvt l=20n nfin=8 ; fast settle
Nmn_gfd nvco fsb nvco VSS nmos_lvt l=20n nfin=4 ; half-size dummy takes back the switch charge at release
Nmn_vco IREF_VCO nvco VSS VSS nmos_lvt l=60n nfin=8 ; 5 uA
Cw_nvco nvco VSS {cwire*cap_scale}

.ends bias
