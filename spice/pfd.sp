.subckt pfd VDD_CP VSS EN REF FB UP DN LDW

* UP HALF
* The precharge stack opens only while both REF and RST are low, so it never fights the reset pull-down.
* With EN high and both inputs low the keepers leave a metastable DC state. EN must be low at
* power-up, which resets both halves.
Nmp_uppre1 uptop REF VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; precharge of upa, 2 ns of low reference
Nmp_uppre2 upa rst uptop VDD_CP pmos_lvt l=20n nfin=2 ; blocks precharge during reset
Nmn_uprst upa rst VSS VSS nmos_lvt l=20n nfin=2 ; fast discharge sets the reset delay
Nmp_upeval upb upa VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; ends the pulse
Nmn_upeval1 upb REF upmid VSS nmos_lvt l=20n nfin=2 ; starts the pulse on the REF edge
Nmn_upeval2 upmid upa VSS VSS nmos_lvt l=20n nfin=2 ; evaluates only while precharged
Nmp_upout UP upb VDD_CP VDD_CP pmos_lvt l=20n nfin=4 ; drives the pump switch drivers
Nmn_upout UP upb VSS VSS nmos_lvt l=20n nfin=2 ; drives the pump switch drivers
Nmp_upkeep upb UP VDD_CP VDD_CP pmos_lvt l=60n nfin=1 ; weak keeper, upb floats for up to 2 ns
Nmn_upkeep upb UP VSS VSS nmos_lvt l=60n nfin=1 ; weak keeper, upb floats for up to 2 ns
Cw_uptop uptop VSS {cwire*cap_scale}
Cw_upa upa VSS {cwire*cap_scale}
Cw_upb upb VSS {cwire*cap_scale}
Cw_upmid upmid VSS {cwire*cap_scale}

* DOWN HALF
Nmp_dnpre1 dntop FB VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; precharge of dna, 2 ns of low feedback
Nmp_dnpre2 dna rst dntop VDD_CP pmos_lvt l=20n nfin=2 ; blocks precharge during reset
Nmn_dnrst dna rst VSS VSS nmos_lvt l=20n nfin=2 ; fast discharge sets the reset delay
Nmp_dneval dnb dna VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; ends the pulse
Nmn_dneval1 dnb FB dnmid VSS nmos_lvt l=20n nfin=2 ; starts the pulse on the FB edge
Nmn_dneval2 dnmid dna VSS VSS nmos_lvt l=20n nfin=2 ; evaluates only while precharged
Nmp_dnout DN dnb VDD_CP VDD_CP pmos_lvt l=20n nfin=4 ; drives the pump switch drivers
Nmn_dnout DN dnb VSS VSS nmos_lvt l=20n nfin=2 ; drives the pump switch drivers
Nmp_dnkeep dnb DN VDD_CP VDD_CP pmos_lvt l=60n nfin=1 ; weak keeper, dnb floats for up to 2 ns
Nmn_dnkeep dnb DN VSS VSS nmos_lvt l=60n nfin=1 ; weak keeper, dnb floats for up to 2 ns
Cw_dntop dntop VSS {cwire*cap_scale}
Cw_dna dna VSS {cwire*cap_scale}
Cw_dnb dnb VSS {cwire*cap_scale}
Cw_dnmid dnmid VSS {cwire*cap_scale}

* RESET
* Two NAND delays keep both pulses fully up before the reset, which removes the dead zone.
* A low EN holds the reset on, so neither pulse can start.
Nmp_both1 bothb UP VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; nand of UP and DN
Nmp_both2 bothb DN VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; nand of UP and DN
Nmn_both1 bothb UP bothmid VSS nmos_lvt l=20n nfin=2 ; nand of UP and DN
Nmn_both2 bothmid DN VSS VSS nmos_lvt l=20n nfin=2 ; nand of UP and DN
Nmp_rst1 rst bothb VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; reset when both are up
Nmp_rst2 rst EN VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; reset while disabled, 0.7 V gate turns it off
Nmn_rst1 rst bothb rstmid VSS nmos_lvt l=20n nfin=2 ; nand with EN
Nmn_rst2 rstmid EN VSS VSS nmos_lvt l=20n nfin=2 ; nand with EN
Cw_bothb bothb VSS {cwire*cap_scale}
Cw_bothmid bothmid VSS {cwire*cap_scale}
Cw_rst rst VSS {cwire*cap_scale}
Cw_rstmid rstmid VSS {cwire*cap_scale}

* PULSE OR
Nmp_any1 anytop UP VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; nor of UP and DN
Nmp_any2 anyb DN anytop VDD_CP pmos_lvt l=20n nfin=2 ; nor of UP and DN
Nmn_any1 anyb UP VSS VSS nmos_lvt l=20n nfin=1 ; nor of UP and DN
Nmn_any2 anyb DN VSS VSS nmos_lvt l=20n nfin=1 ; nor of UP and DN
Nmp_any any anyb VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; sampler data and window start
Nmn_any any anyb VSS VSS nmos_lvt l=20n nfin=1 ; sampler data and window start
Cw_anytop anytop VSS {cwire*cap_scale}
Cw_anyb anyb VSS {cwire*cap_scale}
Cw_any any VSS {cwire*cap_scale}

* WINDOW DELAY
* Five slow inverters and the clock buffer delay the pulse start by the 100 ps window. The sram
* flavour keeps the delay within 6% from -40 to 125 C, and the stages pass the shortest lock pulse.
Nmp_win1 win1 any VDD_CP VDD_CP pmos_sram l=50n nfin=2 ; slow stage, flat over temperature
Nmn_win1 win1 any VSS VSS nmos_sram l=50n nfin=1 ; slow stage, flat over temperature
Nmp_win2 win2 win1 VDD_CP VDD_CP pmos_sram l=50n nfin=2 ; slow stage, flat over temperature
Nmn_win2 win2 win1 VSS VSS nmos_sram l=50n nfin=1 ; slow stage, flat over temperature
Nmp_win3 win3 win2 VDD_CP VDD_CP pmos_sram l=50n nfin=2 ; slow stage, flat over temperature
Nmn_win3 win3 win2 VSS VSS nmos_sram l=50n nfin=1 ; slow stage, flat over temperature
Nmp_win4 win4 win3 VDD_CP VDD_CP pmos_sram l=50n nfin=2 ; slow stage, flat over temperature
Nmn_win4 win4 win3 VSS VSS nmos_sram l=50n nfin=1 ; slow stage, flat over temperature
Nmp_win5 win5 win4 VDD_CP VDD_CP pmos_sram l=50n nfin=2 ; slow stage, flat over temperature
Nmn_win5 win5 win4 VSS VSS nmos_sram l=50n nfin=1 ; slow stage, flat over temperature
Nmp_ck ck win5 VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; sampler clock
Nmn_ck ck win5 VSS VSS nmos_lvt l=20n nfin=1 ; sampler clock
Nmp_ckb ckb ck VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; sampler clock
Nmn_ckb ckb ck VSS VSS nmos_lvt l=20n nfin=1 ; sampler clock
Cw_win1 win1 VSS {cwire*cap_scale}
Cw_win2 win2 VSS {cwire*cap_scale}
Cw_win3 win3 VSS {cwire*cap_scale}
Cw_win4 win4 VSS {cwire*cap_scale}
Cw_win5 win5 VSS {cwire*cap_scale}
Cw_ck ck VSS {cwire*cap_scale}
Cw_ckb ckb VSS {cwire*cap_scale}

* LOCK WINDOW SAMPLER
* Static master-slave flip-flop. It takes the pulse OR at the end of the window, so a pulse still
* up then is wider than the window and LDW falls.
Nmn_mpass mst ckb any VSS nmos_lvt l=20n nfin=1 ; master input, open while ck is low
Nmp_mpass mst ck any VDD_CP pmos_lvt l=20n nfin=1 ; master input, open while ck is low
Nmp_minv mstb mst VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; master latch
Nmn_minv mstb mst VSS VSS nmos_lvt l=20n nfin=1 ; master latch
Nmp_mfb mstf mstb VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; master keeper
Nmn_mfb mstf mstb VSS VSS nmos_lvt l=20n nfin=1 ; master keeper
Nmn_mhold mst ck mstf VSS nmos_lvt l=20n nfin=1 ; master keeper, closed while ck is high
Nmp_mhold mst ckb mstf VDD_CP pmos_lvt l=20n nfin=1 ; master keeper, closed while ck is high
Nmn_spass slv ck mstb VSS nmos_lvt l=20n nfin=1 ; slave input, open while ck is high
Nmp_spass slv ckb mstb VDD_CP pmos_lvt l=20n nfin=1 ; slave input, open while ck is high
Nmp_sinv slvb slv VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; slave latch
Nmn_sinv slvb slv VSS VSS nmos_lvt l=20n nfin=1 ; slave latch
Nmp_sfb slvf slvb VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; slave keeper
Nmn_sfb slvf slvb VSS VSS nmos_lvt l=20n nfin=1 ; slave keeper
Nmn_shold slv ckb slvf VSS nmos_lvt l=20n nfin=1 ; slave keeper, closed while ck is low
Nmp_shold slv ck slvf VDD_CP pmos_lvt l=20n nfin=1 ; slave keeper, closed while ck is low
Nmp_ldw LDW slvb VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; output to the controller
Nmn_ldw LDW slvb VSS VSS nmos_lvt l=20n nfin=1 ; output to the controller
Cw_mst mst VSS {cwire*cap_scale}
Cw_mstb mstb VSS {cwire*cap_scale}
Cw_mstf mstf VSS {cwire*cap_scale}
Cw_slv slv VSS {cwire*cap_scale}
Cw_slvb slvb VSS {cwire*cap_scale}
Cw_slvf slvf VSS {cwire*cap_scale}
.ends pfd
