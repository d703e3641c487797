Bias, REG1 and REG2 started together from EN, with the fast-settle window of the controller

* EN rises at 50 ns through the reference source impedance and FS stays high for 32 reference
* cycles. REG1 carries the pump, preset and a 2 kohm resistive share of the PFD. REG2 carries a
* ring-like sink, 400 times IREF_VCO mirrored from its own VOUT, about 2.5 mA.

Vdd vdd 0 {vdd}
Vens ens 0 dc {vdd} pwl(0 0 50n 0 {50n+ref_edge_s/0.8} {vdd})
Ren ens en {ref_ohm}
Vfss fss 0 dc 0 pwl(0 0 50n 0 {50n+ref_edge_s/0.8} {vdd} 178n {vdd} {178n+ref_edge_s/0.8} 0)
Rfs fss fs {ref_ohm}
Xbias vdd 0 en fs vref ir1 ir2 icp ivco ipre bias
Xreg1 vdd 0 en vref ir1 vcp reg1
Xreg2 vdd 0 en vref ir2 vvco reg2

* LOADS
Ncp icp icp vcp vcp pmos_lvt l=60n nfin=8
Npre ipre ipre vcp vcp pmos_lvt l=60n nfin=4
Rpfd vcp 0 {2k*res_scale}
Nvd ivco ivco vvco vvco pmos_lvt l=60n nfin=4
Nvl vvco ivco nring vvco pmos_lvt l=60n nfin=1600
Nring nring nring 0 0 nmos_lvt l=20n nfin=400
Cw_vref vref 0 {cwire*cap_scale}

* The operating point starts with gmin stepping. At -40 C the direct Newton start failed at
* random on this all-off state, and neither more iterations nor node shunts cured it.
.options noopiter

.control
set num_threads=1
option method=trap
tran 0.05n 3u 0 0.2n
let tend = time[length(time) - 1]
if tend lt 2.999u
  echo "start-up run stopped at $&tend s"
else
  linearize
  let vcp_end_v = v(vcp)[length(time) - 1]
  let vvco_end_v = v(vvco)[length(time) - 1]
  let vcp_peak_v = vecmax(v(vcp))
  let vvco_peak_v = vecmax(v(vvco))
  let vcp_out = abs(v(vcp) / vcp_end_v - 1) gt 1e-3
  let vvco_out = abs(v(vvco) / vvco_end_v - 1) gt 1e-3
  let vcp_settle_ns = (vecmax(vcp_out * time) - 50n) * 1e9
  let vvco_settle_ns = (vecmax(vvco_out * time) - 50n) * 1e9
  let supply_ma = -i(vdd)[length(time) - 1] * 1e3
  echo "vcp_end_v = $&vcp_end_v"
  echo "vvco_end_v = $&vvco_end_v"
  echo "vcp_peak_v = $&vcp_peak_v"
  echo "vvco_peak_v = $&vvco_peak_v"
  echo "vcp_settle_ns = $&vcp_settle_ns"
  echo "vvco_settle_ns = $&vvco_settle_ns"
  echo "supply_ma = $&supply_ma"
end
.endc

.end
