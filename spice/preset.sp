.subckt preset VDD_CP VSS EN SEL0 SEL1 IREF VCTRL

* CONTROL INVERTERS
Nmp_enb enb EN VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_enb enb EN VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_enp enp enb VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_enp enp enb VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_s0b s0b SEL0 VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_s0b s0b SEL0 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_s0 s0 s0b VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_s0 s0 s0b VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_s1b s1b SEL1 VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_s1b s1b SEL1 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nmp_s1 s1 s1b VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; minimum logic
Nmn_s1 s1 s1b VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Cw_enb enb VSS {cwire*cap_scale}
Cw_enp enp VSS {cwire*cap_scale}
Cw_s0b s0b VSS {cwire*cap_scale}
Cw_s0 s0 VSS {cwire*cap_scale}
Cw_s1b s1b VSS {cwire*cap_scale}
Cw_s1 s1 VSS {cwire*cap_scale}

* LADDER
* Six equal steps of VDD_CP, so the levels are a third, a half and two thirds of the rail. The
* ladder stays on when disabled, so the amplifier's input is at its level at the enable edge.
* Switched off with EN, the taps rose to VDD_CP.
Rl1 VDD_CP tap5 {200k*res_scale}
Rl2 tap5 tap4 {200k*res_scale}
Rl3 tap4 tap3 {200k*res_scale}
Rl4 tap3 tap2 {200k*res_scale}
Rl5 tap2 tap1 {200k*res_scale}
Rl6 tap1 VSS {200k*res_scale}
Cw_tap5 tap5 VSS {cwire*cap_scale}
Cw_tap4 tap4 VSS {cwire*cap_scale}
Cw_tap3 tap3 VSS {cwire*cap_scale}
Cw_tap2 tap2 VSS {cwire*cap_scale}
Cw_tap1 tap1 VSS {cwire*cap_scale}

* LEVEL SELECT
* Code 0 takes the half tap, code 1 the third and code 2 or 3 the two-thirds tap. The switches
* feed a gate only, so minimum transmission gates do.
Nmn_mid1 tap3 s0b midsel VSS nmos_lvt l=20n nfin=1 ; gate load only
Nmp_mid1 tap3 s0 midsel VDD_CP pmos_lvt l=20n nfin=1 ; gate load only
Nmn_mid2 midsel s1b level VSS nmos_lvt l=20n nfin=1 ; gate load only
Nmp_mid2 midsel s1 level VDD_CP pmos_lvt l=20n nfin=1 ; gate load only
Nmn_low1 tap2 s0 lowsel VSS nmos_lvt l=20n nfin=1 ; gate load only
Nmp_low1 tap2 s0b lowsel VDD_CP pmos_lvt l=20n nfin=1 ; gate load only
Nmn_low2 lowsel s1b level VSS nmos_lvt l=20n nfin=1 ; gate load only
Nmp_low2 lowsel s1 level VDD_CP pmos_lvt l=20n nfin=1 ; gate load only
Nmn_high tap4 s1 level VSS nmos_lvt l=20n nfin=1 ; gate load only
Nmp_high tap4 s1b level VDD_CP pmos_lvt l=20n nfin=1 ; gate load only
* The gate nodes float for a moment while the code changes over, and the transient stopped there
* at ff, 125 C and a 0.665 V VDD, and then at tt and -40 C. These capacitors hold them and add
* about 3 ns to the tap.
Clevel level VSS {10f*cap_scale}
Cmidsel midsel VSS {10f*cap_scale}
Clowsel lowsel VSS {10f*cap_scale}
Cw_midsel midsel VSS {cwire*cap_scale}
Cw_lowsel lowsel VSS {cwire*cap_scale}
Cw_level level VSS {cwire*cap_scale}

* REFERENCE MIRROR
* IREF keeps flowing when disabled. Switching it made the bias cell's shared sink gate jump at every
* enable, and that line also feeds the regulators, the pump and the ring.
Nmp_ref IREF IREF VDD_CP VDD_CP pmos_lvt l=40n nfin=5 ; 5 uA, 1 uA a fin
Nmp_copysw copysrc enb VDD_CP VDD_CP pmos_lvt l=20n nfin=4 ; cuts the tail copy when disabled
Nmp_copy nbias IREF copysrc VDD_CP pmos_lvt l=40n nfin=10 ; 10 uA for the tail
Nmn_bias nbias nbias VSS VSS nmos_lvt l=40n nfin=10 ; 1 uA a fin
Cw_copysrc copysrc VSS {cwire*cap_scale}
Cw_nbias nbias VSS {cwire*cap_scale}

* AMPLIFIER
* Two stages, so the output devices' drain voltages at the ends of the range no longer set the
* level. A symmetrical OTA left its copies and diodes at different drain voltages there, which made
* the level 5.5 mV low at 0.40 V and 125 C. The sink side still follows the feedback diode, which
* gives the loop a fast path past the high-impedance drive node.
Nmn_tail tail nbias VSS VSS nmos_lvt l=40n nfin=10 ; 10 uA tail
Nmn_inp drive level tail VSS nmos_slvt l=20n nfin=12 ; wide slvt, so the tail keeps its current near a 0.19 V input
Nmn_inn dfb out tail VSS nmos_slvt l=20n nfin=12 ; matches inp
Nmp_lfb dfb dfb VDD_CP VDD_CP pmos_slvt l=40n nfin=5 ; low drop keeps the pair saturated at 0.40 V
Nmp_lref drive dfb VDD_CP VDD_CP pmos_slvt l=40n nfin=5 ; matches lfb, first stage load
Nmp_cfb nsink dfb VDD_CP VDD_CP pmos_slvt l=40n nfin=5 ; 5 uA into the sink diode
Nmn_nsink nsink nsink VSS VSS nmos_lvt l=40n nfin=5 ; 1 uA a fin
* The compensation returns to the source device's drain, ahead of its switch. Returned to OUT it
* hung 0.15 pF on VCTRL through 1 kohm while the cell was off, which moved the loop's ripple
* capacitor.
Ccomp drive psrc {0.15p*cap_scale} ; 83 deg or more of margin, 45 to 106 MHz crossover
* The mirror gates are not switched off. With EN low the tail copy is cut and each node drifts
* off on its own, while the series switches below isolate VCTRL. Switched park devices kicked the
* gates past the rails at every enable. The capacitor and the 100 Mohm resistors hold these nodes,
* without which the transient stopped at the enable edge at tt and at ss, -40 C. The resistors
* take under 0.1% of each branch.
Cdfb dfb VDD_CP {20f*cap_scale}
Rpark_nbias nbias VSS {100meg*res_scale}
Rpark_nsink nsink VSS {100meg*res_scale}
Rpark_copysrc copysrc VDD_CP {100meg*res_scale}
Rpark_dfb dfb VDD_CP {100meg*res_scale}
Rpark_tail tail VSS {100meg*res_scale}
* The drive node has no diode to hold it when the tail is cut. With only a park resistor, the
* input pair's leakage pulled it down until the source device overpowered its own park device, and
* the disabled cell leaked 29 pA into VCTRL at 25 C. A switch parks it high.
Nmp_drivepark drive enp VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; holds the source device off when disabled
Cw_tail tail VSS {cwire*cap_scale}
Cw_drive drive VSS {cwire*cap_scale}
Cw_dfb dfb VSS {cwire*cap_scale}
Cw_nsink nsink VSS {cwire*cap_scale}

* OUTPUT
* Each output device reaches OUT through a series switch. When disabled, the node between them
* is pulled to the far rail, so each switch sees its gate beyond both of its terminals and
* leaks far less than a device with zero gate drive.
Nmp_src psrc drive VDD_CP VDD_CP pmos_slvt l=40n nfin=30 ; six times lfb, so drive sits at dfb in balance
Nmp_srcsw out enb psrc VDD_CP pmos_rvt l=20n nfin=8 ; series switch, rvt for low leakage
Nmn_srcpark psrc enb VSS VSS nmos_lvt l=20n nfin=1 ; pulls the node to VSS when disabled
Nmn_snk nsnk nsink VSS VSS nmos_lvt l=40n nfin=30 ; six times nsink, 30 uA
Nmn_snksw out enp nsnk VSS nmos_rvt l=20n nfin=8 ; series switch, rvt for low leakage
Nmp_snkpark nsnk enp VDD_CP VDD_CP pmos_lvt l=20n nfin=1 ; pulls the node to VDD_CP when disabled
* The switch nodes float for a moment at every enable edge. Without these capacitors the
* transient stopped there at ff and -40 C.
Cpsrc psrc VSS {20f*cap_scale}
Cnsnk nsnk VSS {20f*cap_scale}
Cw_out out VSS {cwire*cap_scale}
Cw_psrc psrc VSS {cwire*cap_scale}
Cw_nsnk nsnk VSS {cwire*cap_scale}
* The loop holds OUT at the level, and no current flows in R once C1 has settled. The resistor gives
* the cell a resistive output while C1 charges, without which the output looked inductive and
* VCTRL passed its level on the way down.
Rseries out VCTRL {1k*res_scale} ; half the former 1/Gm

.ends preset
