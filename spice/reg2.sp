.subckt reg2 VDD VSS EN VREF IREF VOUT

* ENABLE
Nmp_enb enb EN VDD VDD pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_enb enb EN VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Cw_enb enb VSS {cwire*cap_scale}

* BIAS
Nmp_ref IREF IREF VDD VDD pmos_lvt l=60n nfin=8 ; takes the 10 uA reference sink
Nmp_tcopy ntb IREF VDD VDD pmos_lvt l=60n nfin=32 ; 40 uA copy
Nmn_tbias ntb ntb VSS VSS nmos_lvt l=60n nfin=32 ; tail mirror input
Nmn_offtb ntb enb VSS VSS nmos_lvt l=20n nfin=1 ; parks the tail off
Cw_ntb ntb VSS {cwire*cap_scale}

* ERROR AMPLIFIER
Nmn_tail tail ntb VSS VSS nmos_lvt l=60n nfin=96 ; 120 uA tail sets the first-stage bandwidth
Nmn_infb dmir fb tail VSS nmos_rvt l=60n nfin=64 ; high threshold lowers the tail and widens the output swing
Nmn_inref amp1 VREF tail VSS nmos_rvt l=60n nfin=64 ; matches infb
Nmp_mir dmir dmir VDD VDD pmos_lvt l=60n nfin=32 ; mirror load
Nmp_load amp1 dmir VDD VDD pmos_lvt l=60n nfin=32 ; mirror load
* Above a few MHz the capacitor hands the first-stage output to a diode load, so the mid-band
* gain is a ratio of currents and holds over process and temperature, while the full gain holds
* at DC. The diode returns to VDD because the mirror-loaded output rides on VDD.
Czero amp1 zmid {3p*cap_scale}
Nmp_zdio zmid zmid VDD VDD pmos_lvt l=60n nfin=4 ; mid-band load, sets the gain against the pair current
Nmn_zbias zmid ntb VSS VSS nmos_lvt l=90n nfin=1 ; about 0.9 uA for the mid-band load
Nmp_offamp amp1 EN VDD VDD pmos_lvt l=20n nfin=1 ; parks the second stage off
Cw_tail tail VSS {cwire*cap_scale}
Cw_dmir dmir VSS {cwire*cap_scale}
Cw_amp1 amp1 VSS {cwire*cap_scale}
Cw_zmid zmid VSS {cwire*cap_scale}

* SECOND STAGE
* Every stage from here on is a current, with its gate voltages taken from VDD, so that supply
* ripple leaves the pass device's gate-source voltage alone.
Nmp_drive nsink amp1 VDD VDD pmos_rvt l=40n nfin=64 ; 75 uA at 1.5 times full load, high threshold centres the first-stage swing
Nmn_sink nsink nsink VSS VSS nmos_lvt l=40n nfin=40 ; mirror input
Nmn_copy amp2 nsink VSS VSS nmos_lvt l=40n nfin=160 ; 4 times the drive current, long against supply feedthrough
Nmp_dio amp2 amp2 VDD VDD pmos_rvt l=20n nfin=1280 ; one 25th of the pass device
* The pull-up holds the pass device off at no load against the drive chain's leakage.
Roff VDD amp2 {20k*res_scale}
Nmp_offamp2 amp2 EN VDD VDD pmos_lvt l=20n nfin=2 ; parks the pass device off
Cw_nsink nsink VSS {cwire*cap_scale}
Cw_amp2 amp2 VSS {cwire*cap_scale}

* GATE LOW-PASS
* The capacitor is an NMOS with its channel on VDD. A PMOS with drain, source and bulk all on VDD
* made the -40 C operating point fail to converge.
Nmp_gres amp2 VSS pgate VDD pmos_lvt l=20n nfin=400 ; about 60 ohm, pole just above the amplifier poles
Nmn_gcap VDD pgate VDD VSS nmos_lvt l=200n nfin=4000 ; gate capacitance returned to VDD
Nmp_offgate pgate EN VDD VDD pmos_lvt l=20n nfin=2 ; parks the pass device off
Cw_pgate pgate VSS {cwire*cap_scale}

* PASS DEVICE
Nmp_pass VOUT pgate VDD VDD pmos_rvt l=20n nfin=32000 ; weak inversion at 5 mA for low gds at 94 mV

* DIVIDER
Rtop VOUT fb {1.5k*res_scale}
Rbot fb VSS {4k*res_scale}
Cw_fb fb VSS {cwire*cap_scale}

* DECOUPLING
Cout VOUT VSS {1n*cap_scale}

.ends reg2
