pfd testbench: charge per cycle and lock window against phase error, lock pulse width

.param perr_ps=0 pfd_en_on=1
.param edge={1.25*ref_edge_s}

* SUPPLIES
Vdd vdd_node 0 {vdd}
Vcp vdd_cp 0 0.60
Vcp_pfd vdd_cp_pfd 0 0.60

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

* DETECTOR ENABLE AND TRIM 21
* EN rises at 0.3 ns, as the controller enables the detector only after the preset.
Vpfd_en pfd_en_src 0 pulse(0 {pfd_en_on*vdd} 0.3n {edge} {edge} 1 2)
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 0
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 0
Vt4 t4_src 0 {vdd}
Rpfd_en pfd_en_src pfd_en {ref_ohm}
Rt0 t0_src t0 {ref_ohm}
Rt1 t1_src t1 {ref_ohm}
Rt2 t2_src t2 {ref_ohm}
Rt3 t3_src t3 {ref_ohm}
Rt4 t4_src t4 {ref_ohm}

* REFERENCE AND FEEDBACK
* Positive phase error means FB late. The second comparison, near 5 ns, is the one measured.
Vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Vfb fb_src 0 pulse(0 {vdd} {1n+perr_ps*1p} {edge} {edge} {2n-edge} 4n)
Rref ref_src ref_in {ref_ohm}
Rfb fb_src fb_in {ref_ohm}
Xrefbuf vdd_node 0 ref_in ref refbuf
Xfbbuf vdd_node 0 fb_in fb refbuf
Cw_ref_in ref_in 0 {cwire*cap_scale}
Cw_fb_in fb_in 0 {cwire*cap_scale}
Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}

* DETECTOR, PUMP AND FILTER
Xpfd vdd_cp_pfd 0 pfd_en ref fb up dn ldw pfd
Xpump vdd_cp 0 up dn iref t0 t1 t2 t3 t4 vctrl pump
Xfilter vctrl vz 0 filter
Vhold vctrl 0 0.30
Cw_up up 0 {cwire*cap_scale}
Cw_dn dn 0 {cwire*cap_scale}
Cw_ldw ldw 0 {cwire*cap_scale}

* CONTROLLER INPUT ON VDD
Nmp_ldwload ldw_seen ldw vdd_node vdd_node pmos_lvt l=20n nfin=1
Nmn_ldwload ldw_seen ldw 0 0 nmos_lvt l=20n nfin=1
Cw_ldw_seen ldw_seen 0 {cwire*cap_scale}

* The compiled FinFET model adds no gmin to its internal nodes, and stack nodes between two off
* devices (the pump's dummies and switched sources, the detector's stacks with EN low) leave the
* DC matrix singular at some corners. A 1 Gohm shunt on every node gives them a path. It lowers
* the pump current by about 2% through the bias cell's high-impedance nodes and moves the
* up-down mismatch by less than 0.05 points.
.options method=trap rshunt=1e9

.control
set num_threads=1
setplot const
let error = 0
let middle = 0
compose errors values (-200) (-100) (-50) (-20) (-10) (-5) 0 5 10 20 50 100 200
set k = 0
set failed = 0
set pos_low = 0
set pos_high = 0
set neg_low = 0
set neg_high = 0

* CHARGE AND LDW AGAINST PHASE ERROR
* A 2 ps step limit moves the charge by 0.1% and a pulse width by 0.2 ps against 1 ps, at a third of the time.
foreach tag n200 n100 n050 n020 n010 n005 0 p005 p010 p020 p050 p100 p200
  let error = errors[$k]
  alterparam perr_ps = $&error
  reset
  tran 1p 8.8n 0 2p
  if time[length(time)-1] lt 8.7e-9
    set failed = 1
  end
  meas tran charge integ i(vhold) from=4.5n to=8.5n
  meas tran ldw_end find v(ldw) at=8.7n
  let charge_fc = 1e15*charge
  let ldw_high = ldw_end gt 0.3
  let size = abs(error)
  echo "charge_fc_$tag = $&charge_fc"
  echo "ldw_$tag = $&ldw_high"
  set charge_$tag = "$&charge_fc"
  if error gt 0
    if ldw_high
      if $pos_high = 0
        set pos_low = "$&size"
      end
    else
      if $pos_high = 0
        set pos_high = "$&size"
      end
    end
  end
  if error lt 0
    if $neg_low = 0
      if ldw_high
        set neg_low = "$&size"
      else
        set neg_high = "$&size"
      end
    end
  end
  if error eq 0
    meas tran up_width trig v(up) val=0.3 rise=1 td=4.5n targ v(up) val=0.3 fall=1 td=4.5n
    meas tran dn_width trig v(dn) val=0.3 rise=1 td=4.5n targ v(dn) val=0.3 fall=1 td=4.5n
    meas tran pfd_charge integ i(vcp_pfd) from=4.5n to=8.5n
    meas tran pump_charge integ i(vcp) from=4.5n to=8.5n
    let lock_up_ps = 1e12*up_width
    let lock_dn_ps = 1e12*dn_width
    let lock_pulse_ps = (lock_up_ps + lock_dn_ps)/2
    let pfd_supply_ua = -1e6*pfd_charge/4e-9
    let pump_supply_ua = -1e6*pump_charge/4e-9
    print lock_pulse_ps lock_up_ps lock_dn_ps pfd_supply_ua pump_supply_ua
  end
  let next = $k + 1
  set k = "$&next"
end
let gain_small_fc_per_ps = ($charge_p005 - $charge_n005)/10
let gain_large_fc_per_ps = ($charge_p100 - $charge_n100)/200
print gain_small_fc_per_ps gain_large_fc_per_ps

* LDW WINDOW EDGES
* The sweep brackets each edge between its last point with LDW high and its first with LDW low.
* Five halvings then find the edge to within 1.6 ps. A missing bracket fails the run.
foreach sign 1 -1
  if $sign = 1
    set low = $pos_low
    set high = $pos_high
  else
    set low = $neg_low
    set high = $neg_high
  end
  set bracket = 1
  if $high = 0
    set bracket = 0
  end
  if $low = 0
    set bracket = 0
  end
  if $bracket = 1
    foreach step 1 2 3 4 5
      let middle = ($low + $high)/2
      let error = $sign*middle
      set middle = "$&middle"
      alterparam perr_ps = $&error
      reset
      tran 1p 8.8n 0 2p
      if time[length(time)-1] lt 8.7e-9
        set failed = 1
      end
      meas tran ldw_end find v(ldw) at=8.7n
      if ldw_end gt 0.3
        set low = $middle
      else
        set high = $middle
      end
    end
    let window = $low
    if $sign = 1
      let ldw_window_pos_ps = window
      print ldw_window_pos_ps
    else
      let ldw_window_neg_ps = window
      print ldw_window_neg_ps
    end
  else
    echo "pfd bench: LDW edge not bracketed for sign $sign"
    set failed = 1
  end
end

* DISABLED DETECTOR
* EN low with FB 100 ps late must leave VCTRL alone.
alterparam pfd_en_on = 0
alterparam perr_ps = 100
reset
tran 1p 8.8n 0 2p
if time[length(time)-1] lt 8.7e-9
  set failed = 1
end
meas tran charge integ i(vhold) from=4.5n to=8.5n
meas tran up_peak max v(up) from=1n to=8.5n
meas tran dn_peak max v(dn) from=1n to=8.5n
let disabled_charge_fc = 1e15*charge
let disabled_up_mv = 1e3*up_peak
let disabled_dn_mv = 1e3*dn_peak
print disabled_charge_fc disabled_up_mv disabled_dn_mv

if $failed = 1
  echo "pfd bench: a transient stopped early or an edge was not found"
  quit 1
end
.endc

.end
