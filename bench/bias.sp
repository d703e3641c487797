Bias cell: reference voltage, sink currents with their compliance, and start-up from enable

* Each sink feeds a diode-connected PMOS, as its consumer will, from a swept bench supply, so the
* current can be read at a pin voltage of 0.30 V and of 0.15 V. EN rises at 50 ns through the
* reference source impedance. FS falls 131 reference cycles (524 ns) after it, the earliest release
* that the controller's start-up counts allow. A release after 32 cycles left the unit sink gate
* 94 mV low at ss -40 C, and the IREF_VCO filter then took microseconds to catch up.

Vdd vdd 0 {vdd}
Vens ens 0 dc {vdd} pwl(0 0 50n 0 {50n+ref_edge_s/0.8} {vdd})
Ren ens en {ref_ohm}
Vfss fss 0 dc 0 pwl(0 0 50n 0 {50n+ref_edge_s/0.8} {vdd} 574n {vdd} {574n+ref_edge_s/0.8} 0)
Rfs fss fs {ref_ohm}
Xbias vdd 0 en fs vref reg1 reg2 cp vco pre bias

* LOADS
* VREF drives two regulator input gates.
Cvref vref 0 10f
Cw_vref vref 0 {cwire*cap_scale}
Vdiode vdiode 0 0.65
Vam1 reg1 reg1m 0
Nd1 reg1m reg1m vdiode vdiode pmos_lvt l=60n nfin=4
Vam2 reg2 reg2m 0
Nd2 reg2m reg2m vdiode vdiode pmos_lvt l=60n nfin=8
Vam3 cp cpm 0
Nd3 cpm cpm vdiode vdiode pmos_lvt l=60n nfin=8
Vam4 vco vcom 0
Nd4 vcom vcom vdiode vdiode pmos_lvt l=60n nfin=4
Vam5 pre prem 0
Nd5 prem prem vdiode vdiode pmos_lvt l=60n nfin=4

.control
set num_threads=1
option method=trap

* OPERATING POINT
* A line figure is a small difference between two operating points. At the default tolerance the
* IREF_VCO filter's gate, behind its resistor, was left 41 uV off (0.08% of the current at ff,
* 125 C and 0.665 V), so both points are solved to reltol 1e-5.
option reltol=1e-5
op
let vref_v = v(vref)
let idd_ua = -i(vdd) * 1e6
let ivco0 = i(vam4)
let supply = v(vdd)
let stepped = 1.01 * supply
set vref0 = "$&vref_v"
set ivco0 = "$&ivco0"
set supply = "$&supply"
set stepped = "$&stepped"
echo "vref_v = $&vref_v"
echo "idd_ua = $&idd_ua"

* LINE
* A 1% supply step, the case of the specification's supply-step row, as a share of each output.
* EN steps with the supply, as its driver on VDD does, because an EN left at the old level lets the
* parking devices leak and reads VREF's line figure low.
alter vdd dc = $stepped
alter vens dc = $stepped
op
let vref_line_pct = (v(vref) / $vref0 - 1) * 100
let ivco_line_pct = (i(vam4) / $ivco0 - 1) * 100
echo "vref_line_pct = $&vref_line_pct"
echo "ivco_line_pct = $&ivco_line_pct"
alter vdd dc = $supply
alter vens dc = $supply
option reltol=1e-3

* COMPLIANCE
dc vdiode 0.3 0.75 0.002
let i1 = -i(vam1) * 1e6
let i2 = -i(vam2) * 1e6
let i3 = -i(vam3) * 1e6
let i4 = -i(vam4) * 1e6
let i5 = -i(vam5) * 1e6
meas dc iref_reg1_ua find i1 when v(reg1)=0.30
meas dc iref_reg2_ua find i2 when v(reg2)=0.30
meas dc iref_cp_ua find i3 when v(cp)=0.30
meas dc iref_vco_ua find i4 when v(vco)=0.30
meas dc iref_pre_ua find i5 when v(pre)=0.30
meas dc iref_reg1_low_ua find i1 when v(reg1)=0.15
meas dc iref_reg2_low_ua find i2 when v(reg2)=0.15
meas dc iref_cp_low_ua find i3 when v(cp)=0.15
meas dc iref_vco_low_ua find i4 when v(vco)=0.15
meas dc iref_pre_low_ua find i5 when v(pre)=0.15

* START-UP
* Settling is the last time either output stands more than 0.1% from its value at 2 us.
tran 0.05n 2u 0 0.1n
let tend = time[length(time) - 1]
if tend lt 1.999u
  echo "start-up run stopped at $&tend s"
else
  linearize
  meas tran vref_release find v(vref) at=570n
  meas tran ivco_release find i(vam4) at=570n
  let vref_end = v(vref)[length(time) - 1]
  let ivco_end = i(vam4)[length(time) - 1]
  let vref_out = abs(v(vref) / vref_end - 1) gt 1e-3
  let ivco_out = abs(i(vam4) / ivco_end - 1) gt 1e-3
  let startup_vref_ns = (vecmax(vref_out * time) - 50n) * 1e9
  let startup_ivco_ns = (vecmax(ivco_out * time) - 50n) * 1e9
  let release_step_uv = abs(vref_end - vref_release) * 1e6
  let ivco_release_pct = (ivco_end / ivco_release - 1) * 100
  echo "startup_vref_ns = $&startup_vref_ns"
  echo "startup_ivco_ns = $&startup_ivco_ns"
  echo "release_step_uv = $&release_step_uv"
  echo "ivco_release_pct = $&ivco_release_pct"
end
.endc

.end
