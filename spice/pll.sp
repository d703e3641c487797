.subckt pll VDD VSS REF EN FS B0 B1 B2 B3 B4 T0 T1 T2 T3 T4 N0 N1 N2 N3 PFD_EN PRE_EN PRE_SEL0
+ PRE_SEL1 CLK_EN RSTB CLKOUT FB LDW VCTRL
* BIAS AND REGULATORS
Xbias VDD VSS EN FS VREF IREF_REG1 IREF_REG2 IREF_CP IREF_VCO IREF_PRE bias
Xreg1 VDD VSS EN VREF IREF_REG1 VDD_CP reg1
Xreg2 VDD VSS EN VREF IREF_REG2 VDD_VCO reg2

* PHASE DETECTION ON VDD_CP
Xrefbuf VDD VSS REF REFB refbuf
Xpfd VDD_CP VSS PFD_EN REFB FB UP DN LDW_CP pfd
Xpump VDD_CP VSS UP DN IREF_CP T0 T1 T2 T3 T4 VCTRL pump
Xfilter VCTRL VZ VSS filter
Xpreset VDD_CP VSS PRE_EN PRE_SEL0 PRE_SEL1 IREF_PRE VCTRL preset

* LOCK FLAG TO VDD
Xldwshift VDD VDD_CP VSS LDW_CP LDW ldwshift

* OSCILLATOR ON VDD_VCO
Xring VDD_VCO VSS VCTRL IREF_VCO FS B0 B1 B2 B3 B4 RING_OUT ring

* OUTPUT AND FEEDBACK ON VDD
Xoutbuf VDD VDD_VCO VSS RING_OUT CLK_EN RSTB CKDIV CLKOUT outbuf
Xdivider VDD VSS CKDIV N0 N1 N2 N3 FB divider

* WIRE LOADS
Cw_vref VREF VSS {cwire*cap_scale}
Cw_ireg1 IREF_REG1 VSS {cwire*cap_scale}
Cw_ireg2 IREF_REG2 VSS {cwire*cap_scale}
Cw_icp IREF_CP VSS {cwire*cap_scale}
Cw_ivco IREF_VCO VSS {cwire*cap_scale}
Cw_ipre IREF_PRE VSS {cwire*cap_scale}
Cw_vddcp VDD_CP VSS {cwire*cap_scale}
Cw_vddvco VDD_VCO VSS {cwire*cap_scale}
Cw_refb REFB VSS {cwire*cap_scale}
Cw_up UP VSS {cwire*cap_scale}
Cw_dn DN VSS {cwire*cap_scale}
Cw_ldwcp LDW_CP VSS {cwire*cap_scale}
Cw_vz VZ VSS {cwire*cap_scale}
Cw_ring RING_OUT VSS {cwire*cap_scale}
Cw_ckdiv CKDIV VSS {cwire*cap_scale}
.ends pll
