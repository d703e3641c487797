.subckt reg1 VDD VSS EN VREF IREF VOUT

* ENABLE
Nmp_enb enb EN VDD VDD pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_enb enb EN VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Cw_enb enb VSS {cwire*cap_scale}

* BIAS
Nmp_ref IREF IREF VDD VDD pmos_lvt l=60n nfin=4 ; takes the 5 uA reference sink
Nmp_tcopy ntb IREF VDD VDD pmos_lvt l=60n nfin=8 ; 10 uA copy
Nmn_tbias ntb ntb VSS VSS nmos_lvt l=60n nfin=4 ; tail mirror input
Nmn_offtb ntb enb VSS VSS nmos_lvt l=20n nfin=1 ; parks the tail off
Cw_ntb ntb VSS {cwire*cap_scale}

* ERROR AMPLIFIER
Nmn_tail tail ntb VSS VSS nmos_lvt l=60n nfin=4 ; 10 uA tail
Nmn_infb dmir fb tail VSS nmos_rvt l=60n nfin=8 ; high threshold lowers the tail and widens the output swing
Nmn_inref amp1 VREF tail VSS nmos_rvt l=60n nfin=8 ; matches infb
Nmp_mir dmir dmir VDD VDD pmos_lvt l=60n nfin=4 ; mirror load
Nmp_load amp1 dmir VDD VDD pmos_lvt l=60n nfin=4 ; mirror load
* The series RC sets a flat mid-band gain above a few MHz, while the full gain holds at DC.
* It returns to VDD because the mirror-loaded output rides on VDD.
Rzero amp1 zmid {30k*res_scale}
Czero zmid VDD {2p*cap_scale}
Nmp_offamp amp1 EN VDD VDD pmos_lvt l=20n nfin=1 ; parks the second stage off
Cw_tail tail VSS {cwire*cap_scale}
Cw_dmir dmir VSS {cwire*cap_scale}
Cw_amp1 amp1 VSS {cwire*cap_scale}
Cw_zmid zmid VSS {cwire*cap_scale}

* SECOND STAGE
Nmp_drive nsink amp1 VDD VDD pmos_rvt l=40n nfin=12 ; 4.5 uA at 1.5 times full load in weak inversion for gain
Nmn_sink nsink nsink VSS VSS nmos_lvt l=40n nfin=3 ; mirror input
Nmn_copy pgate nsink VSS VSS nmos_lvt l=40n nfin=12 ; 4 times the drive current
Nmp_dio pgate pgate VDD VDD pmos_rvt l=20n nfin=96 ; one 25th of the pass device
* The pull-up holds the pass device off at no load against the drive chain's leakage.
Roff VDD pgate {80k*res_scale}
Nmp_offgate pgate EN VDD VDD pmos_lvt l=20n nfin=1 ; parks the pass device off
Cw_nsink nsink VSS {cwire*cap_scale}
Cw_pgate pgate VSS {cwire*cap_scale}

* PASS DEVICE
Nmp_pass VOUT pgate VDD VDD pmos_rvt l=20n nfin=2400 ; weak inversion at 450 uA and 42 mV

* DIVIDER
Rtop VOUT fb {10k*res_scale}
Rbot fb VSS {20k*res_scale}
Cw_fb fb VSS {cwire*cap_scale}

* DECOUPLING
Cout VOUT VSS {50p*cap_scale}

.ends reg1
