ldw testbench: lock-window flag shifted from VDD_CP to VDD, driven by the PFD into a controller input

.param err1=-20 err2=200 err3=20 err4=-200 err5=0 vdd_cp=0.60
.param edge={1.25*ref_edge_s}

* SUPPLIES
* The shifter, the controller's input inverter and the comparison inverter each have their own
* source, so their static currents are read alone.
Vdd vdd_node 0 {vdd}
Vdd_shift vdd_shift 0 {vdd}
Vdd_control vdd_control 0 {vdd}
Vdd_latch vdd_latch 0 {vdd}
Vdd_direct vdd_direct 0 {vdd}
Vcp_pfd vdd_cp_pfd 0 {vdd_cp}
Vcp_shift vdd_cp_shift 0 {vdd_cp}

* DETECTOR ENABLE
Vpfd_en pfd_en_src 0 pulse(0 {vdd} 0.3n {edge} {edge} 1 2)
Rpfd_en pfd_en_src pfd_en {ref_ohm}

* REFERENCE AND FEEDBACK
* Positive phase error means FB late. FB is the sum of one pulse for each comparison, so every
* comparison has its own error (err1 to err5 at 1, 5, 9, 13 and 17 ns).
Vref ref_src 0 pulse(0 {vdd} 1n {edge} {edge} {2n-edge} 4n)
Vfb1 fb_src fb_sum1 pulse(0 {vdd} {1n+err1*1p} {edge} {edge} {2n-edge} 100n)
Vfb2 fb_sum1 fb_sum2 pulse(0 {vdd} {5n+err2*1p} {edge} {edge} {2n-edge} 100n)
Vfb3 fb_sum2 fb_sum3 pulse(0 {vdd} {9n+err3*1p} {edge} {edge} {2n-edge} 100n)
Vfb4 fb_sum3 fb_sum4 pulse(0 {vdd} {13n+err4*1p} {edge} {edge} {2n-edge} 100n)
Vfb5 fb_sum4 0 pulse(0 {vdd} {17n+err5*1p} {edge} {edge} {2n-edge} 100n)
Rref ref_src ref_in {ref_ohm}
Rfb fb_src fb_in {ref_ohm}
Xrefbuf vdd_node 0 ref_in ref refbuf
Xfbbuf vdd_node 0 fb_in fb refbuf
Cw_ref_in ref_in 0 {cwire*cap_scale}
Cw_fb_in fb_in 0 {cwire*cap_scale}
Cw_ref ref 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}

* DETECTOR
Xpfd vdd_cp_pfd 0 pfd_en ref fb up dn ldw_cp pfd
Cw_up up 0 {cwire*cap_scale}
Cw_dn dn 0 {cwire*cap_scale}
Cw_ldw_cp ldw_cp 0 {cwire*cap_scale}

* PUMP AND FILTER
* The pump at TRIM 21 loads UP and DN as in the loop, so the window is the detector's own. A
* resistor takes the bias cell's place as the sink of the pump's 10 uA reference, since the bias
* cell's filtered start-up is far longer than this run.
Vt0 t0_src 0 {vdd}
Vt1 t1_src 0 0
Vt2 t2_src 0 {vdd}
Vt3 t3_src 0 0
Vt4 t4_src 0 {vdd}
Rt0 t0_src t0 {ref_ohm}
Rt1 t1_src t1 {ref_ohm}
Rt2 t2_src t2 {ref_ohm}
Rt3 t3_src t3 {ref_ohm}
Rt4 t4_src t4 {ref_ohm}
Xpump vdd_cp_pump 0 up dn iref t0 t1 t2 t3 t4 vctrl pump
Xfilter vctrl vz 0 filter
Vhold vctrl 0 0.30
Vcp_pump vdd_cp_pump 0 {vdd_cp}
Riref iref 0 {27k*res_scale}
Cw_iref iref 0 {cwire*cap_scale}

* SHIFTER
Xshift vdd_shift vdd_cp_shift 0 ldw_cp ldw ldwshift
Cw_ldw ldw 0 {cwire*cap_scale}

* CONTROLLER INPUT ON VDD
* An input inverter and a flip-flop's data input, whose master is held transparent.
Nmp_buffer ldw_buffer ldw vdd_control vdd_control pmos_lvt l=20n nfin=1 ; controller input inverter
Nmn_buffer ldw_buffer ldw 0 0 nmos_lvt l=20n nfin=1 ; controller input inverter
Nmn_pass latch pass_on ldw 0 nmos_lvt l=20n nfin=1 ; flip-flop data pass gate
Nmp_pass latch 0 ldw vdd_latch pmos_lvt l=20n nfin=1 ; flip-flop data pass gate
Nmp_latch latch_b latch vdd_latch vdd_latch pmos_lvt l=20n nfin=2 ; flip-flop master inverter
Nmn_latch latch_b latch 0 0 nmos_lvt l=20n nfin=1 ; flip-flop master inverter
Rpass_on vdd_latch pass_on {ref_ohm}
Cw_ldw_buffer ldw_buffer 0 {cwire*cap_scale}
Cw_pass_on pass_on 0 {cwire*cap_scale}
Cw_latch latch 0 {cwire*cap_scale}
Cw_latch_b latch_b 0 {cwire*cap_scale}

* DIRECT DRIVE FOR COMPARISON
* The same input inverter with its gate at VDD_CP, as LDW reached the controller without the shifter.
Nmp_direct direct ldw_direct vdd_direct vdd_direct pmos_lvt l=20n nfin=1 ; controller input inverter
Nmn_direct direct ldw_direct 0 0 nmos_lvt l=20n nfin=1 ; controller input inverter
Rdirect vdd_cp_pfd ldw_direct {ref_ohm}
Cw_direct direct 0 {cwire*cap_scale}

* Every transient starts from zero (uic) with EN low. The pump's dummies and the detector's stacks
* leave the DC matrix singular at some corners, and a node shunt that cures it draws more than the
* leakage read here.
.options method=trap

.control
set num_threads=1
setplot const
let failed = 0
let follow_errors = 0
let vh = @vdd[dc]
let vcp = @vcp_pfd[dc]
let out_mid = vh/2
let middle = 0
let error = 0
let in_low = 0
let in_high = 0
let out_low = 0
let out_high = 0
let in_up = 0
let out_up = 0
let window_pos_ps = 0
let window_neg_ps = 0
let window_pfd_pos_ps = 0
let window_pfd_neg_ps = 0

* ONE RUN THROUGH FIVE COMPARISONS
* -20 and +20 ps are inside the window, +200 and -200 ps outside, then 0 ps. LDW reads high,
* low, high, low and high, each settled just before the next comparison.
tran 1p 18n 0 2p uic
if time[length(time)-1] lt 17.99e-9
  echo "ldw bench: the five-comparison run stopped early"
  let failed = 1
end
meas tran in_at1 find v(ldw_cp) at=4.8n
meas tran in_at2 find v(ldw_cp) at=8.8n
meas tran in_at3 find v(ldw_cp) at=12.7n
meas tran in_at4 find v(ldw_cp) at=16.8n
meas tran in_at5 find v(ldw_cp) at=17.95n
meas tran out_at1 find v(ldw) at=4.8n
meas tran out_at2 find v(ldw) at=8.8n
meas tran out_at3 find v(ldw) at=12.7n
meas tran out_at4 find v(ldw) at=16.8n
meas tran out_at5 find v(ldw) at=17.95n
let in_states = vector(5)
let out_states = vector(5)
let in_states[0] = in_at1 gt vcp/2
let in_states[1] = in_at2 gt vcp/2
let in_states[2] = in_at3 gt vcp/2
let in_states[3] = in_at4 gt vcp/2
let in_states[4] = in_at5 gt vcp/2
let out_states[0] = out_at1 gt vh/2
let out_states[1] = out_at2 gt vh/2
let out_states[2] = out_at3 gt vh/2
let out_states[3] = out_at4 gt vh/2
let out_states[4] = out_at5 gt vh/2
let expected = vector(5)
let expected[0] = 1
let expected[1] = 0
let expected[2] = 1
let expected[3] = 0
let expected[4] = 1
let follow_errors = 5*mean(abs(out_states - in_states))
let pfd_errors = 5*mean(abs(in_states - expected))
print in_states out_states
if pfd_errors gt 0
  echo "ldw bench: the detector's LDW did not give high, low, high, low, high"
  let failed = 1
end

* LEVELS AND DELAYS
* Delays run from VDD_CP/2 at the detector's output to VDD/2 at the shifter's output.
let in_mid = vcp/2
meas tran fall_plus trig v(ldw_cp) val=$&in_mid fall=1 td=5n targ v(ldw) val=$&out_mid fall=1 td=5n
meas tran rise_plus trig v(ldw_cp) val=$&in_mid rise=1 td=9n targ v(ldw) val=$&out_mid rise=1 td=9n
meas tran fall_minus trig v(ldw_cp) val=$&in_mid fall=1 td=12.7n targ v(ldw) val=$&out_mid fall=1 td=12.7n
meas tran rise_zero trig v(ldw_cp) val=$&in_mid rise=1 td=17n targ v(ldw) val=$&out_mid rise=1 td=17n
let delays = vector(4)
let delays[0] = rise_plus
let delays[1] = rise_zero
let delays[2] = fall_plus
let delays[3] = fall_minus
let delay_rise_ps = 1e12*vecmax(delays[0,1])
let delay_fall_ps = 1e12*vecmax(delays[2,3])
let out_high_pct = 100*out_at3/vh
let out_low_pct = 100*out_at2/vh
print delay_rise_ps delay_fall_ps out_high_pct out_low_pct

* STATIC CURRENTS
* Averaged from at least 200 ps after the last input edge, LDW low from 7.5 to 8.8 ns and high
* from 11.5 to 12.7 ns.
meas tran shift_low avg i(vdd_shift) from=7.5n to=8.8n
meas tran shift_high avg i(vdd_shift) from=11.5n to=12.7n
meas tran shift_cp_low avg i(vcp_shift) from=7.5n to=8.8n
meas tran shift_cp_high avg i(vcp_shift) from=11.5n to=12.7n
meas tran control_low avg i(vdd_control) from=7.5n to=8.8n
meas tran control_high avg i(vdd_control) from=11.5n to=12.7n
meas tran direct_current avg i(vdd_direct) from=7.5n to=8.8n
let shift_vdd_low_na = -1e9*shift_low
let shift_vdd_high_na = -1e9*shift_high
let shift_cp_low_na = -1e9*shift_cp_low
let shift_cp_high_na = -1e9*shift_cp_high
let control_low_na = -1e9*control_low
let control_high_na = -1e9*control_high
let direct_input_na = -1e9*direct_current
print shift_vdd_low_na shift_vdd_high_na shift_cp_low_na shift_cp_high_na
print control_low_na control_high_na direct_input_na

* WINDOW EDGES AT BOTH ENDS
* Each edge is bracketed by 20 ps (inside) and 200 ps (outside) from the run above, then halved
* seven times to 1.4 ps. The halving follows the shifter's output, and the detector's output is
* bracketed from the same runs, so any point where the two disagree shows in follow_errors.
foreach sign 1 -1
  let in_low = 20
  let in_high = 200
  let out_low = 20
  let out_high = 200
  foreach step 1 2 3 4 5 6 7
    let middle = (out_low + out_high)/2
    let error = $sign*middle
    alterparam err1 = 0
    alterparam err2 = $&error
    reset
    tran 1p 6n 0 2p uic
    if time[length(time)-1] lt 5.99e-9
      echo "ldw bench: a window run stopped early"
      let failed = 1
    end
    meas tran in_end find v(ldw_cp) at=5.8n
    meas tran out_end find v(ldw) at=5.95n
    let in_up = in_end gt vcp/2
    let out_up = out_end gt vh/2
    if in_up
      let in_low = middle
    else
      let in_high = middle
    end
    if out_up
      let out_low = middle
    else
      let out_high = middle
    end
    if in_up ne out_up
      let follow_errors = follow_errors + 1
    end
  end
  if $sign = 1
    let window_pos_ps = out_low
    let window_pfd_pos_ps = in_low
    print window_pos_ps window_pfd_pos_ps
  else
    let window_neg_ps = out_low
    let window_pfd_neg_ps = in_low
    print window_neg_ps window_pfd_neg_ps
  end
end
let shifts = vector(2)
let shifts[0] = abs(window_pos_ps - window_pfd_pos_ps)
let shifts[1] = abs(window_neg_ps - window_pfd_neg_ps)
let window_shift_ps = vecmax(shifts)
print window_shift_ps

* REG1 AT ITS LOW END
* The five comparisons again with VDD_CP at 0.582 V, where REG1 sits with VREF 3% low.
alterparam vdd_cp = 0.582
alterparam err1 = -20
alterparam err2 = 200
reset
let vcp = 0.582
tran 1p 18n 0 2p uic
if time[length(time)-1] lt 17.99e-9
  echo "ldw bench: the run at low VDD_CP stopped early"
  let failed = 1
end
meas tran in_at2 find v(ldw_cp) at=8.8n
meas tran in_at3 find v(ldw_cp) at=12.7n
meas tran out_at2 find v(ldw) at=8.8n
meas tran out_at3 find v(ldw) at=12.7n
let in_mid = vcp/2
meas tran fall_plus trig v(ldw_cp) val=$&in_mid fall=1 td=5n targ v(ldw) val=$&out_mid fall=1 td=5n
meas tran rise_plus trig v(ldw_cp) val=$&in_mid rise=1 td=9n targ v(ldw) val=$&out_mid rise=1 td=9n
if in_at2 gt vcp/2 or in_at3 lt vcp/2
  echo "ldw bench: the detector's LDW missed a state at low VDD_CP"
  let failed = 1
end
if out_at2 gt vh/2 or out_at3 lt vh/2
  let follow_errors = follow_errors + 1
end
let low_cp_delay_rise_ps = 1e12*rise_plus
let low_cp_delay_fall_ps = 1e12*fall_plus
let low_cp_out_high_pct = 100*out_at3/vh
let low_cp_out_low_pct = 100*out_at2/vh
print low_cp_delay_rise_ps low_cp_delay_fall_ps low_cp_out_high_pct low_cp_out_low_pct
print follow_errors

if failed gt 0
  echo "ldw bench: a run stopped early or the detector missed a window state"
  quit 1
end
.endc

.end
