.subckt ring VDD_VCO VSS VCTRL IREF FS B0 B1 B2 B3 B4 OUT

* REFERENCE MIRROR
Np0 IREF IREF VDD_VCO VDD_VCO pmos_lvt l=40n nfin=6 ; holds the IREF pin near 0.25 V at 5 uA
Np1 NG IREF VDD_VCO VDD_VCO pmos_lvt l=40n nfin=8 ; 6.7 uA copy of the reference
Nn0 NG NG VSS VSS nmos_lvt l=40n nfin=5 ; same density as the main legs

* NOISE FILTER
Rf NG NF {1meg*res_scale}
Cf NF VSS {2p*cap_scale}
Nfs NG FS NF VSS nmos_lvt l=20n nfin=2 ; shorts the filter while FS is high

* CONTROL TRANSCONDUCTOR
Nnv PV VCTRL SV VSS nmos_slvt l=20n nfin=80 ; wide so the window starts above the knee
Rv SV VSS {7.5k*res_scale}
Npv PV PV VDD_VCO VDD_VCO pmos_slvt l=20n nfin=48 ; low Vsg keeps the transconductor saturated
Npm NV PV VDD_VCO VDD_VCO pmos_slvt l=20n nfin=48 ; unit copy into the control diode
Nnvd NV NV VSS VSS nmos_lvt l=40n nfin=19 ; nineteen unit control legs

* BAND DAC
Nmf PB NF VSS VSS nmos_lvt l=40n nfin=50 ; ten fixed units
Ncf PB NV VSS VSS nmos_lvt l=40n nfin=10 ; ten fixed units
Nm0 D0 NF VSS VSS nmos_lvt l=40n nfin=5 ; one unit
Nc0 D0 NV VSS VSS nmos_lvt l=40n nfin=1 ; one unit
Ns0 PB B0 D0 VSS nmos_lvt l=20n nfin=1 ; drain switch
Nm1 D1 NF VSS VSS nmos_lvt l=40n nfin=10 ; two units
Nc1 D1 NV VSS VSS nmos_lvt l=40n nfin=2 ; two units
Ns1 PB B1 D1 VSS nmos_lvt l=20n nfin=2 ; drain switch
Nm2 D2 NF VSS VSS nmos_lvt l=40n nfin=20 ; four units
Nc2 D2 NV VSS VSS nmos_lvt l=40n nfin=4 ; four units
Ns2 PB B2 D2 VSS nmos_lvt l=20n nfin=4 ; drain switch
Nm3 D3 NF VSS VSS nmos_lvt l=40n nfin=40 ; eight units
Nc3 D3 NV VSS VSS nmos_lvt l=40n nfin=8 ; eight units
Ns3 PB B3 D3 VSS nmos_lvt l=20n nfin=8 ; drain switch
Nm4 D4 NF VSS VSS nmos_lvt l=40n nfin=80 ; sixteen units
Nc4 D4 NV VSS VSS nmos_lvt l=40n nfin=16 ; sixteen units
Ns4 PB B4 D4 VSS nmos_lvt l=20n nfin=16 ; drain switch

* STAGE BIAS
Npd PB PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=114 ; a seventh of a stage source
Npc NB PB VDD_VCO VDD_VCO pmos_lvt l=20n nfin=70 ; short channel lifts the NMOS current with VDD_VCO, offsets the swing term of S
Nnd NB NB VSS VSS nmos_lvt l=40n nfin=114 ; a seventh of a stage source

* RING
Nps1 S1 PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=800 ; stage source
Npi1 R2 R1 S1 VDD_VCO pmos_lvt l=20n nfin=1250 ; switch, sets the stage load
Nni1 R2 R1 T1 VSS nmos_lvt l=20n nfin=1250 ; switch, sets the stage load
Nns1 T1 NB VSS VSS nmos_lvt l=40n nfin=800 ; stage source
Nps2 S2 PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=800 ; as stage 1
Npi2 R3 R2 S2 VDD_VCO pmos_lvt l=20n nfin=1250 ; as stage 1
Nni2 R3 R2 T2 VSS nmos_lvt l=20n nfin=1250 ; as stage 1
Nns2 T2 NB VSS VSS nmos_lvt l=40n nfin=800 ; as stage 1
Nps3 S3 PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=800 ; as stage 1
Npi3 R4 R3 S3 VDD_VCO pmos_lvt l=20n nfin=1250 ; as stage 1
Nni3 R4 R3 T3 VSS nmos_lvt l=20n nfin=1250 ; as stage 1
Nns3 T3 NB VSS VSS nmos_lvt l=40n nfin=800 ; as stage 1
Nps4 S4 PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=800 ; as stage 1
Npi4 R5 R4 S4 VDD_VCO pmos_lvt l=20n nfin=1250 ; as stage 1
Nni4 R5 R4 T4 VSS nmos_lvt l=20n nfin=1250 ; as stage 1
Nns4 T4 NB VSS VSS nmos_lvt l=40n nfin=800 ; as stage 1
Nps5 S5 PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=800 ; as stage 1
Npi5 R1 R5 S5 VDD_VCO pmos_lvt l=20n nfin=1250 ; as stage 1
Nni5 R1 R5 T5 VSS nmos_lvt l=20n nfin=1250 ; as stage 1
Nns5 T5 NB VSS VSS nmos_lvt l=40n nfin=800 ; as stage 1

* OUTPUT BUFFER
Npb1 X1 R1 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=8 ; light load on the ring
Nnb1 X1 R1 VSS VSS nmos_lvt l=20n nfin=6 ; light load on the ring
Npb2 OUT X1 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=24 ; drives the level shifter
Nnb2 OUT X1 VSS VSS nmos_lvt l=20n nfin=16 ; drives the level shifter

* WIRE LOAD
Cw_ng NG VSS {cwire*cap_scale}
Cw_nf NF VSS {cwire*cap_scale}
Cw_sv SV VSS {cwire*cap_scale}
Cw_pv PV VSS {cwire*cap_scale}
Cw_nv NV VSS {cwire*cap_scale}
Cw_pb PB VSS {cwire*cap_scale}
Cw_nb NB VSS {cwire*cap_scale}
Cw_d0 D0 VSS {cwire*cap_scale}
Cw_d1 D1 VSS {cwire*cap_scale}
Cw_d2 D2 VSS {cwire*cap_scale}
Cw_d3 D3 VSS {cwire*cap_scale}
Cw_d4 D4 VSS {cwire*cap_scale}
Cw_s1 S1 VSS {cwire*cap_scale}
Cw_s2 S2 VSS {cwire*cap_scale}
Cw_s3 S3 VSS {cwire*cap_scale}
Cw_s4 S4 VSS {cwire*cap_scale}
Cw_s5 S5 VSS {cwire*cap_scale}
Cw_t1 T1 VSS {cwire*cap_scale}
Cw_t2 T2 VSS {cwire*cap_scale}
Cw_t3 T3 VSS {cwire*cap_scale}
Cw_t4 T4 VSS {cwire*cap_scale}
Cw_t5 T5 VSS {cwire*cap_scale}
Cw_r1 R1 VSS {cwire*cap_scale}
Cw_r2 R2 VSS {cwire*cap_scale}
Cw_r3 R3 VSS {cwire*cap_scale}
Cw_r4 R4 VSS {cwire*cap_scale}
Cw_r5 R5 VSS {cwire*cap_scale}
Cw_x1 X1 VSS {cwire*cap_scale}

.ends ring
