.subckt pump VDD_CP VSS UP DN IREF T0 T1 T2 T3 T4 VCTRL

* REFERENCE MIRROR
Nmp_ref IREF IREF VDD_CP VDD_CP pmos_lvt l=40n nfin=10 ; 10 uA sink, 1 uA a fin
Nmp_copy nbias IREF VDD_CP VDD_CP pmos_lvt l=40n nfin=5 ; 5 uA into the trim diode
Nmn_bias nbias nbias VSS VSS nmos_lvt l=40n nfin=10 ; 0.5 uA a fin, one fin per trim unit
Cw_nbias nbias VSS {cwire*cap_scale}

* TRIM LEGS
* The switches sit in the leg drains, where their resistance does not set the current.
Nmn_leg0 leg0 nbias VSS VSS nmos_lvt l=40n nfin=1 ; 0.5 uA, LSB
Nmn_leg1 leg1 nbias VSS VSS nmos_lvt l=40n nfin=2 ; 1 uA
Nmn_leg2 leg2 nbias VSS VSS nmos_lvt l=40n nfin=4 ; 2 uA
Nmn_leg3 leg3 nbias VSS VSS nmos_lvt l=40n nfin=8 ; 4 uA
Nmn_leg4 leg4 nbias VSS VSS nmos_lvt l=40n nfin=16 ; 8 uA, MSB
Nmn_trim0 vbp T0 leg0 VSS nmos_lvt l=20n nfin=1 ; drain switch, 0.7 V gate
Nmn_trim1 vbp T1 leg1 VSS nmos_lvt l=20n nfin=1 ; drain switch, 0.7 V gate
Nmn_trim2 vbp T2 leg2 VSS nmos_lvt l=20n nfin=2 ; drain switch, 0.7 V gate
Nmn_trim3 vbp T3 leg3 VSS nmos_lvt l=20n nfin=2 ; drain switch, 0.7 V gate
Nmn_trim4 vbp T4 leg4 VSS nmos_lvt l=20n nfin=4 ; drain switch, 0.7 V gate
Cw_leg0 leg0 VSS {cwire*cap_scale}
Cw_leg1 leg1 VSS {cwire*cap_scale}
Cw_leg2 leg2 VSS {cwire*cap_scale}
Cw_leg3 leg3 VSS {cwire*cap_scale}
Cw_leg4 leg4 VSS {cwire*cap_scale}

* UP BIAS
Nmp_bsw bsrc VSS VDD_CP VDD_CP pmos_lvt l=20n nfin=4 ; on-switch copy, quarter of the up switch
Nmp_bdio vbp vbp bsrc VDD_CP pmos_lvt l=40n nfin=12 ; quarter of the up source, TRIM x 0.5 uA
Cvbp vbp VDD_CP {0.5p*cap_scale}
Cw_bsrc bsrc VSS {cwire*cap_scale}
Cw_vbp vbp VSS {cwire*cap_scale}

* REPLICA BRANCH
* A quarter-size copy of the output branch with both switches on. The amplifier below holds its
* midpoint at VCTRL, so the down source matches the up source at any control voltage.
Nmp_rsw rsrcp VSS VDD_CP VDD_CP pmos_lvt l=20n nfin=4 ; quarter of the up switch
Nmp_rcs rmid vbp rsrcp VDD_CP pmos_lvt l=40n nfin=12 ; quarter of the up source
Nmn_rcs rmid vbn rsrcn VSS nmos_rvt l=40n nfin=5 ; quarter of the down source
Nmn_rsw rsrcn VDD_CP VSS VSS nmos_lvt l=20n nfin=3 ; quarter of the down switch
Cw_rsrcp rsrcp VSS {cwire*cap_scale}
Cw_rmid rmid VSS {cwire*cap_scale}
Cw_rsrcn rsrcn VSS {cwire*cap_scale}

* MATCHING AMPLIFIER
Nmn_atail atail nbias VSS VSS nmos_lvt l=40n nfin=2 ; 1 uA tail
Nmn_ainp amir rmid atail VSS nmos_slvt l=20n nfin=2 ; low threshold for a 0.15 V input
Nmn_ainn vbn VCTRL atail VSS nmos_slvt l=20n nfin=2 ; gate only, no load on the filter
Nmp_amir amir amir VDD_CP VDD_CP pmos_slvt l=40n nfin=1 ; low drop keeps the pair saturated at 0.45 V
Nmp_aload vbn amir VDD_CP VDD_CP pmos_slvt l=40n nfin=1 ; mirror load
Cvbn vbn VSS {1p*cap_scale}
Cw_atail atail VSS {cwire*cap_scale}
Cw_amir amir VSS {cwire*cap_scale}
Cw_vbn vbn VSS {cwire*cap_scale}

* SWITCH DRIVERS
* The inverter and the pass gate have equal delay, so each switch and its dummy move together.
Nmp_upinv upb UP VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; drives the up switch
Nmn_upinv upb UP VSS VSS nmos_lvt l=20n nfin=2 ; drives the up switch
Nmn_uppass upd VDD_CP UP VSS nmos_lvt l=20n nfin=2 ; delay copy for the up dummy
Nmp_uppass upd VSS UP VDD_CP pmos_lvt l=20n nfin=2 ; delay copy for the up dummy
Nmp_dninv dnb DN VDD_CP VDD_CP pmos_lvt l=20n nfin=2 ; drives the down dummy
Nmn_dninv dnb DN VSS VSS nmos_lvt l=20n nfin=2 ; drives the down dummy
Nmn_dnpass dnd VDD_CP DN VSS nmos_lvt l=20n nfin=2 ; delay copy for the down switch
Nmp_dnpass dnd VSS DN VDD_CP pmos_lvt l=20n nfin=2 ; delay copy for the down switch
Cw_upb upb VSS {cwire*cap_scale}
Cw_upd upd VSS {cwire*cap_scale}
Cw_dnb dnb VSS {cwire*cap_scale}
Cw_dnd dnd VSS {cwire*cap_scale}

* OUTPUT BRANCH
Nmp_upsw upsrc upb VDD_CP VDD_CP pmos_lvt l=20n nfin=16 ; source switch, about 30 mV at TRIM 31
Nmp_updum upsrc upd upsrc VDD_CP pmos_lvt l=20n nfin=8 ; half-size dummy takes the switch charge
Nmp_upcs VCTRL vbp upsrc VDD_CP pmos_lvt l=40n nfin=48 ; TRIM x 2 uA, 0.13 V headroom at 0.45 V
Nmn_dncs VCTRL vbn dnsrc VSS nmos_rvt l=40n nfin=20 ; high threshold lifts vbn above the amplifier tail
Nmn_dndum dnsrc dnb dnsrc VSS nmos_lvt l=20n nfin=6 ; half-size dummy takes the switch charge
Nmn_dnsw dnsrc dnd VSS VSS nmos_lvt l=20n nfin=12 ; source switch, about 30 mV at TRIM 31
Cw_upsrc upsrc VSS {cwire*cap_scale}
Cw_dnsrc dnsrc VSS {cwire*cap_scale}

* SOURCE NODE PARKING
* With both switches off, the switched sources are held only by sub-threshold leakage and the
* operating point fails at -40 C. These leaks define them, and the few nA they pass into VCTRL
* roughly cancel between the two sides.
Rpark_up upsrc VDD_CP {100meg*res_scale}
Rpark_dn dnsrc VSS {100meg*res_scale}
.ends pump
