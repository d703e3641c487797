pump testbench: up and down currents at the window ends, net charge in lock

.param up_on=0 dn_on=0 vhold=0.30 trim=21
.param pulse_edge={1.25*ref_edge_s}

* SUPPLIES
* VDD_CP sits at the REG1 trough with VREF off.
Vdd vdd_node 0 {vdd}
Vcp vdd_cp 0 0.582
Vdrive vdrive 0 0.582

* BIAS
* The bias cell runs on the bench VDD and sinks IREF_CP from the pump. Its other sinks are
* loaded by diode-connected PMOS, as their own blocks load them.
Ven en_src 0 {vdd}
Vfs fs_src 0 0
Ren en_src en {ref_ohm}
Rfs fs_src fs {ref_ohm}
Xbias vdd_node 0 en fs vref iref_reg1 iref_reg2 iref iref_vco iref_pre bias
Nmp_reg1 iref_reg1 iref_reg1 vdd_node vdd_node pmos_lvt l=40n nfin=4
Nmp_reg2 iref_reg2 iref_reg2 vdd_node vdd_node pmos_lvt l=40n nfin=8
Nmp_vco iref_vco iref_vco vdd_node vdd_node pmos_lvt l=40n nfin=4
Nmp_pre iref_pre iref_pre vdd_node vdd_node pmos_lvt l=40n nfin=4
Cw_en en 0 {cwire*cap_scale}
Cw_fs fs 0 {cwire*cap_scale}
Cw_vref vref 0 {cwire*cap_scale}
Cw_iref iref 0 {cwire*cap_scale}
Cw_iref_reg1 iref_reg1 0 {cwire*cap_scale}
Cw_iref_reg2 iref_reg2 0 {cwire*cap_scale}
Cw_iref_vco iref_vco 0 {cwire*cap_scale}
Cw_iref_pre iref_pre 0 {cwire*cap_scale}


* TRIM
.param bit0={trim-2*floor(trim/2)}
.param bit1={floor(trim/2)-2*floor(trim/4)}
.param bit2={floor(trim/4)-2*floor(trim/8)}
.param bit3={floor(trim/8)-2*floor(trim/16)}
.param bit4={floor(trim/16)-2*floor(trim/32)}
Vt0 t0_src 0 {bit0*vdd}
Vt1 t1_src 0 {bit1*vdd}
Vt2 t2_src 0 {bit2*vdd}
Vt3 t3_src 0 {bit3*vdd}
Vt4 t4_src 0 {bit4*vdd}
Rt0 t0_src t0 {ref_ohm}
Rt1 t1_src t1 {ref_ohm}
Rt2 t2_src t2 {ref_ohm}
Rt3 t3_src t3 {ref_ohm}
Rt4 t4_src t4 {ref_ohm}

* UP AND DOWN DRIVE
* Each source edge is cut into a pulse by a NAND of the edge and its delayed inverse, about as wide
* as the detector's lock pulse. The hold input keeps a switch on for the DC currents.
.subckt pulse_gen VDD VSS IN HOLD OUT
Nmp_in1 inb IN VDD VDD pmos_lvt l=20n nfin=2
Nmn_in1 inb IN VSS VSS nmos_lvt l=20n nfin=1
Nmp_in2 edge inb VDD VDD pmos_lvt l=20n nfin=2
Nmn_in2 edge inb VSS VSS nmos_lvt l=20n nfin=1
Nmp_d1 d1 edge VDD VDD pmos_lvt l=60n nfin=1
Nmn_d1 d1 edge VSS VSS nmos_lvt l=60n nfin=1
Nmp_d2 d2 d1 VDD VDD pmos_lvt l=60n nfin=1
Nmn_d2 d2 d1 VSS VSS nmos_lvt l=60n nfin=1
Nmp_d3 d3 d2 VDD VDD pmos_lvt l=60n nfin=1
Nmn_d3 d3 d2 VSS VSS nmos_lvt l=60n nfin=1
Nmp_nand1 cut edge VDD VDD pmos_lvt l=20n nfin=2
Nmp_nand2 cut d3 VDD VDD pmos_lvt l=20n nfin=2
Nmn_nand1 cut edge mid VSS nmos_lvt l=20n nfin=2
Nmn_nand2 mid d3 VSS VSS nmos_lvt l=20n nfin=2
Nmp_holdb holdb HOLD VDD VDD pmos_lvt l=20n nfin=1
Nmn_holdb holdb HOLD VSS VSS nmos_lvt l=20n nfin=1
Nmp_out1 OUT cut VDD VDD pmos_lvt l=20n nfin=4
Nmp_out2 OUT holdb VDD VDD pmos_lvt l=20n nfin=4
Nmn_out1 OUT cut outmid VSS nmos_lvt l=20n nfin=4
Nmn_out2 outmid holdb VSS VSS nmos_lvt l=20n nfin=4
Cw_inb inb VSS {cwire*cap_scale}
Cw_edge edge VSS {cwire*cap_scale}
Cw_d1 d1 VSS {cwire*cap_scale}
Cw_d2 d2 VSS {cwire*cap_scale}
Cw_d3 d3 VSS {cwire*cap_scale}
Cw_cut cut VSS {cwire*cap_scale}
Cw_mid mid VSS {cwire*cap_scale}
Cw_holdb holdb VSS {cwire*cap_scale}
Cw_outmid outmid VSS {cwire*cap_scale}
.ends pulse_gen

Vup up_src 0 pulse(0 {vdd} 2n {pulse_edge} {pulse_edge} 2n 4n)
Vdn dn_src 0 pulse(0 {vdd} 2n {pulse_edge} {pulse_edge} 2n 4n)
Vuphold uphold_src 0 {up_on*vdd}
Vdnhold dnhold_src 0 {dn_on*vdd}
Rup up_src up_in {ref_ohm}
Rdn dn_src dn_in {ref_ohm}
Ruphold uphold_src uphold {ref_ohm}
Rdnhold dnhold_src dnhold {ref_ohm}
Xupgen vdrive 0 up_in uphold up pulse_gen
Xdngen vdrive 0 dn_in dnhold dn pulse_gen
Cw_up up 0 {cwire*cap_scale}
Cw_dn dn 0 {cwire*cap_scale}

* PUMP AND FILTER
Xpump vdd_cp 0 up dn iref t0 t1 t2 t3 t4 vctrl pump
Xfilter vctrl vz 0 filter
Vhold vctrl 0 {vhold}

* The compiled FinFET model adds no gmin to its internal nodes, and stack nodes between two off
* devices (the pump's dummies and switched sources, the detector's stacks with EN low) leave the
* DC matrix singular at some corners. A 1 Gohm shunt on every node gives them a path. It lowers
* the pump current by about 2% through the bias cell's high-impedance nodes and moves the
* up-down mismatch by less than 0.05 points.
.options method=trap rshunt=1e9

.control
set num_threads=1

* DC CURRENTS
alterparam vhold=0.15
alterparam up_on=1
alterparam dn_on=0
reset
op
let current = 1e6*i(vhold)
set up_015 = "$&current"
alterparam up_on=0
alterparam dn_on=1
reset
op
let current = -1e6*i(vhold)
set dn_015 = "$&current"
alterparam vhold=0.45
alterparam up_on=1
alterparam dn_on=0
reset
op
let current = 1e6*i(vhold)
set up_045 = "$&current"
alterparam up_on=0
alterparam dn_on=1
reset
op
let current = -1e6*i(vhold)
set dn_045 = "$&current"
let up_ua_015 = $up_015
let dn_ua_015 = $dn_015
let up_ua_045 = $up_045
let dn_ua_045 = $dn_045
let mismatch_pct_015 = 200*(up_ua_015-dn_ua_015)/(up_ua_015+dn_ua_015)
let mismatch_pct_045 = 200*(up_ua_045-dn_ua_045)/(up_ua_045+dn_ua_045)
print up_ua_015 dn_ua_015 mismatch_pct_015 up_ua_045 dn_ua_045 mismatch_pct_045

* TRIM STEPS AT MID WINDOW
foreach code 1 21 31
  alterparam trim=$code
  alterparam vhold=0.30
  alterparam up_on=1
  alterparam dn_on=0
  reset
  op
  let current = 1e6*i(vhold)
  set up_mid = "$&current"
  alterparam up_on=0
  alterparam dn_on=1
  reset
  op
  let icp = ($up_mid - 1e6*i(vhold))/2
  echo "icp_ua_trim$code = $&icp"
end
alterparam trim=21

* QUIESCENT CURRENT
alterparam vhold=0.30
alterparam up_on=0
alterparam dn_on=0
reset
op
let quiescent_ua = -1e6*i(vcp)
print quiescent_ua

* LOCK CHARGE
tran 1p 10.5n
let reached = time[length(time)-1]
if reached lt 10.4e-9
  echo "pump bench: transient stopped early"
  quit 1
end
meas tran charge integ i(vhold) from=5.5n to=9.5n
meas tran up_width trig v(up) val=0.291 rise=1 td=5.5n targ v(up) val=0.291 fall=1 td=5.5n
meas tran dn_width trig v(dn) val=0.291 rise=1 td=5.5n targ v(dn) val=0.291 fall=1 td=5.5n
let lock_charge_fc = 1e15*charge
let lock_up_ps = 1e12*up_width
let lock_dn_ps = 1e12*dn_width
print lock_charge_fc lock_up_ps lock_dn_ps
.endc

.end
