.subckt ring VDD_VCO VSS VCTRL IREF FS B0 B1 B2 B3 B4 OUT

* REFERENCE MIRROR
Np0 IREF IREF VDD_VCO VDD_VCO pmos_lvt l=160n nfin=6 ; long, so the copies hold their ratio while the pin moves 40 mV over temperature
Np1 NG IREF VDD_VCO VDD_VCO pmos_lvt l=160n nfin=42 ; 33 uA copy, so FS charges Cf quickly
Nn0 NG NG VSS VSS nmos_lvt l=40n nfin=25 ; same density as the main legs

* NOISE FILTER
* R is kept low and C large for the 80 kHz pole, because the resistor's noise above the pole falls as 1/(R C^2).
Rf NG NF {125k*res_scale}
Cf NF VSS {16p*cap_scale}
Nfs NG FS NF VSS nmos_lvt l=20n nfin=4 ; shorts the filter while FS is high

* CONTROL TRANSCONDUCTOR
Nnv PV VCTRL SV VSS nmos_slvt l=20n nfin=320 ; wide so the window starts above the knee
Rv SV VSS {1.875k*res_scale}
Npv PV PV VDD_VCO VDD_VCO pmos_slvt l=20n nfin=192 ; low Vsg keeps the transconductor saturated
Npm NV PV VDD_VCO VDD_VCO pmos_slvt l=20n nfin=192 ; unit copy into the control diode
Nnvd NV NV VSS VSS nmos_lvt l=40n nfin=76 ; nineteen control units

* CENTRE REPLICA
* A copy of the transconductor at 0.30 V takes its own current back out of NV, so the threshold's
* temperature slope cancels at the window centre, where the current then comes mostly from IREF.
Rc1 VDD_VCO VC {100k*res_scale}
Rc2 VC VSS {120k*res_scale} ; VC is 0.30 V from the 0.55 V rail, which follows VREF
Cc VC VSS {4p*cap_scale}
Nnr PR VC SR VSS nmos_slvt l=20n nfin=320 ; as Nnv
Rr SR VSS {1.875k*res_scale}
Npr PR PR VDD_VCO VDD_VCO pmos_slvt l=20n nfin=192 ; as Npv
Npy NQ PR VDD_VCO VDD_VCO pmos_slvt l=20n nfin=192 ; as Npm, so both copies carry the same ratio error
Nqd NQ NQ VSS VSS nmos_lvt l=40n nfin=76 ; as Nnvd, so NQ sits near NV
Nqs NV NQ VSS VSS nmos_lvt l=40n nfin=99 ; 30% above Nqd, so the centre current falls 6% from -40 to 125 C and the band current rises only as far as the delay cells slow

* CENTRE SHARE
Rpf IREF PF {500k*res_scale}
Cpf PF VDD_VCO {4p*cap_scale}
Nps IREF FS PF VSS nmos_lvt l=20n nfin=2 ; shorts the filter while FS is high
Np2 NV PF VDD_VCO VDD_VCO pmos_lvt l=160n nfin=135 ; about 107 uA into NV at tt, the centre current and the replica's excess

* BAND DRIVERS
* The switch gates swing to VDD_VCO, so VDD ripple on B0 to B4 never reaches the leg drains.
Nbn0p BN0 B0 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=1 ; a 0.7 V input holds it off
Nbn0n BN0 B0 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nbd0p BD0 BN0 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbd0n BD0 BN0 VSS VSS nmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbn1p BN1 B1 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=1 ; a 0.7 V input holds it off
Nbn1n BN1 B1 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nbd1p BD1 BN1 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbd1n BD1 BN1 VSS VSS nmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbn2p BN2 B2 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=1 ; a 0.7 V input holds it off
Nbn2n BN2 B2 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nbd2p BD2 BN2 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbd2n BD2 BN2 VSS VSS nmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbn3p BN3 B3 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=1 ; a 0.7 V input holds it off
Nbn3n BN3 B3 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nbd3p BD3 BN3 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbd3n BD3 BN3 VSS VSS nmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbn4p BN4 B4 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=1 ; a 0.7 V input holds it off
Nbn4n BN4 B4 VSS VSS nmos_lvt l=20n nfin=1 ; minimum logic
Nbd4p BD4 BN4 VDD_VCO VDD_VCO pmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO
Nbd4n BD4 BN4 VSS VSS nmos_lvt l=20n nfin=2 ; switch gate at VDD_VCO

* BAND DAC
Nmf PB NF VSS VSS nmos_lvt l=40n nfin=200 ; ten fixed units of 20 fins
Ncf PB NV VSS VSS nmos_lvt l=40n nfin=40 ; ten fixed units of 4 fins
Nm0 D0 NF VSS VSS nmos_lvt l=40n nfin=20 ; one unit
Nc0 D0 NV VSS VSS nmos_lvt l=40n nfin=4 ; one unit
Ns0 PB BD0 D0 VSS nmos_lvt l=20n nfin=8 ; drain switch, wide for the 0.55 V gate
Nm1 D1 NF VSS VSS nmos_lvt l=40n nfin=40 ; two units
Nc1 D1 NV VSS VSS nmos_lvt l=40n nfin=8 ; two units
Ns1 PB BD1 D1 VSS nmos_lvt l=20n nfin=16 ; drain switch, wide for the 0.55 V gate
Nm2 D2 NF VSS VSS nmos_lvt l=40n nfin=80 ; four units
Nc2 D2 NV VSS VSS nmos_lvt l=40n nfin=16 ; four units
Ns2 PB BD2 D2 VSS nmos_lvt l=20n nfin=32 ; drain switch, wide for the 0.55 V gate
Nm3 D3 NF VSS VSS nmos_lvt l=40n nfin=160 ; eight units
Nc3 D3 NV VSS VSS nmos_lvt l=40n nfin=32 ; eight units
Ns3 PB BD3 D3 VSS nmos_lvt l=20n nfin=64 ; drain switch, wide for the 0.55 V gate
Nm4 D4 NF VSS VSS nmos_lvt l=40n nfin=320 ; sixteen units
Nc4 D4 NV VSS VSS nmos_lvt l=40n nfin=64 ; sixteen units
Ns4 PB BD4 D4 VSS nmos_lvt l=20n nfin=128 ; drain switch, wide for the 0.55 V gate

* STAGE BIAS
Npd PB PB VDD_VCO VDD_VCO pmos_lvt l=40n nfin=456 ; four sevenths of a stage source, for low relative noise
Npc NB PB VDD_VCO VDD_VCO pmos_lvt l=20n nfin=280 ; short channel lifts the NMOS current with VDD_VCO, offsets the swing term of S
Nnd NB NB VSS VSS nmos_lvt l=40n nfin=456 ; four sevenths of a stage source, for low relative noise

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
Cw_vc VC VSS {cwire*cap_scale}
Cw_sr SR VSS {cwire*cap_scale}
Cw_pr PR VSS {cwire*cap_scale}
Cw_nq NQ VSS {cwire*cap_scale}
Cw_pf PF VSS {cwire*cap_scale}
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
Cw_b0 B0 VSS {cwire*cap_scale}
Cw_b1 B1 VSS {cwire*cap_scale}
Cw_b2 B2 VSS {cwire*cap_scale}
Cw_b3 B3 VSS {cwire*cap_scale}
Cw_b4 B4 VSS {cwire*cap_scale}
Cw_bn0 BN0 VSS {cwire*cap_scale}
Cw_bd0 BD0 VSS {cwire*cap_scale}
Cw_bn1 BN1 VSS {cwire*cap_scale}
Cw_bd1 BD1 VSS {cwire*cap_scale}
Cw_bn2 BN2 VSS {cwire*cap_scale}
Cw_bd2 BD2 VSS {cwire*cap_scale}
Cw_bn3 BN3 VSS {cwire*cap_scale}
Cw_bd3 BD3 VSS {cwire*cap_scale}
Cw_bn4 BN4 VSS {cwire*cap_scale}
Cw_bd4 BD4 VSS {cwire*cap_scale}

.ends ring
