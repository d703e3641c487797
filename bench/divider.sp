divider bench: programmable divider clocked from outbuf, N = 6, 9 and 12 at 1.2 and 4.5 GHz

* SUPPLIES
Vdd vdd 0 {vdd}
Vvco vdd_vco 0 0.55

* RING OUTPUT
* a 0.55 V clock through a source resistance, in place of the ring's output stage
.param period=833p
Vck clock_src 0 pulse(0 0.55 0 {ref_edge_s} {ref_edge_s} {period/2-ref_edge_s} {period})
Rck clock_src ring_out {ref_ohm}

* LOGIC DRIVERS
* Each modulus bit is driven by an inverter on VDD, so every source holds the complement.
Vn0 n0_src 0 pwl(0 {vdd} 1 {vdd})
Nn0_p n0 n0_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nn0_n n0 n0_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vn1 n1_src 0 pwl(0 {vdd} 1 {vdd})
Nn1_p n1 n1_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nn1_n n1 n1_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vn2 n2_src 0 pwl(0 {vdd} 1 {vdd})
Nn2_p n2 n2_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nn2_n n2 n2_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage
Vn3 n3_src 0 pwl(0 {vdd} 1 {vdd})
Nn3_p n3 n3_src vdd vdd pmos_lvt l=20n nfin=2 ; controller output stage
Nn3_n n3 n3_src 0 0 nmos_lvt l=20n nfin=2 ; controller output stage

* STATIC INPUTS
* output enabled, reset released
Ren en vdd {ref_ohm}
Rrstb rstb vdd {ref_ohm}

* BLOCKS
Xout vdd vdd_vco 0 ring_out en rstb ckdiv clkout outbuf
Xdiv vdd 0 ckdiv n0 n1 n2 n3 fb divider

* LOADS
Cspine clkout 0 {spine_f*cap_scale}
Nspine_p spine clkout vdd vdd pmos_lvt l=20n nfin={spine_fins} ; next spine stage
Nspine_n spine clkout 0 0 nmos_lvt l=20n nfin={spine_fins} ; next spine stage
Cspine_next spine 0 {spine_f*cap_scale}
Npfd_p pfd_in fb vdd vdd pmos_lvt l=20n nfin=1 ; PFD input, about 1 fF
Npfd_n pfd_in fb 0 0 nmos_lvt l=20n nfin=1 ; PFD input, about 1 fF
Cw_ring ring_out 0 {cwire*cap_scale}
Cw_ckdiv ckdiv 0 {cwire*cap_scale}
Cw_fb fb 0 {cwire*cap_scale}
Cw_pfd pfd_in 0 {cwire*cap_scale}

* CORNER VALUE READ BY THE SCRIPT
Vedge edge_value 0 {ref_edge_s}

* Every node gets a 10 Gohm shunt so that the operating point converges at ff and -40 C.
.options method=trap rshunt=1e10

.control
set num_threads=1

* RESULTS KEPT ACROSS RUNS
setplot const
let failed = 0
let wrong = 0
let duty_min = 1
let weight = 1
let modulus = 0
let delay_max = 0
let vh = 0
let half = 0
let tedge = 0
let moduli = 0*vector(3)
let moduli[0] = 6
let moduli[1] = 9
let moduli[2] = 12
let change = 0*vector(4)

let vh = @vdd[dc]
let half = vh/2
let tedge = @vedge[dc]

* N steps 6, 9, 12 in one run. The first FB period after each step may use the old
* modulus, so it is skipped, and every later period must be exactly N clock periods.
* The FB delay is taken from the last CKDIV rising edge before each FB rising edge.
foreach fin 1.2e9 4.5e9
  if failed > 0
    break
  end
  let per = 1/$fin
  alterparam period = $&per
  reset
  destroy all

  * MODULUS STEPS
  let change[0] = 0
  let change[1] = 36*per
  let change[2] = change[1] + 38*per
  let change[3] = change[2] + 50*per
  let weight = 1
  foreach bit 0 1 2 3
    let pw = 0*vector(14)
    let q = 0
    let level_before = floor(moduli[0]/weight) % 2
    while q < 3
      let level = floor(moduli[q]/weight) % 2
      let pw[4*q] = change[q] - tedge/2
      let pw[4*q+1] = vh*(1 - level_before)
      let pw[4*q+2] = change[q] + tedge/2
      let pw[4*q+3] = vh*(1 - level)
      let level_before = level
      let q = q + 1
    end
    let pw[0] = 0
    let pw[12] = change[3]
    let pw[13] = pw[11]
    alter vn$bit pwl = pw
    let weight = 2*weight
  end

  let tstep = per/50
  if tstep > 3p
    let tstep = 3p
  end
  let tstop = change[3]
  tran $&tstep $&tstop
  if time[length(time)-1] < tstop - 1p
    echo "divider bench: run at $fin Hz stopped early"
    let failed = failed + 1
    break
  end

  * FB AND CLOCK EDGES
  foreach sig 1 2
    if $sig = 1
      let sv = v(fb)
    else
      let sv = v(ckdiv)
    end
    let bb = sv gt half
    let nn = length(bb)
    let dd = bb[1,nn-1] - bb[0,nn-2]
    let key = vector(nn-1) - 1e9*abs(dd)
    let ord = sortorder(key)
    let nedges = floor(mean(abs(dd))*(nn-1) + 0.5)
    let et = 0*vector(nedges+1)
    let es = 0*vector(nedges+1)
    let k = 0
    while k < nedges
      let i = ord[k]
      let et[k] = time[i] + (half - sv[i])*(time[i+1] - time[i])/(sv[i+1] - sv[i])
      let es[k] = dd[i]
      let k = k + 1
    end
    if $sig = 1
      let fb_t = et
      let fb_s = es
      let fb_n = nedges
    else
      let ck_t = et
      let ck_s = es
      let ck_n = nedges
    end
  end

  * FB PERIODS AND DUTY
  let q = 0
  while q < 3
    let periods = 0
    let seen = 0
    let last_rise = -1
    let last_fall = -1
    let j = 0
    let k = 0
    while k < fb_n
      let t = fb_t[k]
      if t > change[q] and t < change[q+1]
        if fb_s[k] < 0
          let last_fall = t
        else
          if seen > 1
            let ratio = (t - last_rise)/per
            if abs(ratio - moduli[q]) > 0.05
              let wrong = wrong + 1
              let modulus = moduli[q]
              echo "divider bench: N = $&modulus at $fin Hz gave $&ratio clock periods"
            end
            let duty = (last_fall - last_rise)/(t - last_rise)
            if duty < duty_min
              let duty_min = duty
            end
            let periods = periods + 1
          end
          while j + 1 < ck_n
            if ck_t[j+1] > t
              break
            end
            let j = j + 1
          end
          if ck_s[j] > 0 and ck_t[j] < t
            if t - ck_t[j] > delay_max
              let delay_max = t - ck_t[j]
            end
          end
          let last_rise = t
          let seen = seen + 1
        end
      end
      let k = k + 1
    end
    if periods < 2
      let modulus = moduli[q]
      echo "divider bench: fewer than two FB periods at N = $&modulus, $fin Hz"
      let wrong = wrong + 1
    end
    let q = q + 1
  end
end

* FIGURES
if failed > 0
  echo "divider bench: simulation failed, no figures"
else
  let div_ok = 1
  if wrong > 0
    let div_ok = 0
  end
  let fb_duty_pct = 100*duty_min
  let fb_delay_ps = 1e12*delay_max
  echo "div_ok = $&div_ok"
  echo "fb_duty_pct = $&fb_duty_pct"
  echo "fb_delay_ps = $&fb_delay_ps"
end
.endc

.end
