* BEHAVIOURAL OSCILLATOR
* The behavioural set has no lock detector, so the loop bench ties LDW high around it.
* Phase is kept as the excess over fnom x time, so the integrator holds a small number and the
* edge times keep their precision over microseconds. It is held at zero for the operating point,
* where the output starts low so that the next stage has a settled state.
.subckt vco_behav VCTRL OUT params: fnom=3e9 fcentre=3e9 gain=0.6 vcentre=0.3 vhigh=0.55 tedge=15p
Bphase 0 excess I={(fcentre*(1+gain*(v(VCTRL)-vcentre))-fnom)*(time>0)}
Cphase excess 0 1
Rphase excess 0 1e12
Bout OUT 0 V={vhigh/2*(1+tanh(sin(2*pi*(fnom*time+v(excess)-0.25))*vhigh/(2*pi*tedge*fnom*vhigh/2)))}
.ends vco_behav

* COUNTING DIVIDER
* The count starts at one, so FB first rises near 3.7 ns and the bench can place REF ahead of it.
.subckt divider_behav CK FB params: ratio=12 vhigh=0.7 tdelay=40p tedge=20p
Aadc [CK] [ckd] adc_ck
Adiv ckd fbd div_n
Adac [fbd] [FB] dac_fb
.model adc_ck adc_bridge(in_low=0.25 in_high=0.3 rise_delay=1e-12 fall_delay=1e-12)
.model div_n d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=1 rise_delay={tdelay} fall_delay={tdelay})
.model dac_fb dac_bridge(out_low=0 out_high={vhigh} t_rise={tedge} t_fall={tedge})
.ends divider_behav

* TRI-STATE PFD AND PUMP
* Reset path delay of 60 ps keeps both outputs on briefly in lock, so there is no dead zone.
.subckt pfd_pump_behav REF FB VCTRL params: icp=42u vhigh=0.7 treset=60p tclk=10p
Aref [REF] [refd] adc_pfd
Afb [FB] [fbd] adc_pfd
Aup one refd zero reset upd upbar ff_pfd
Adn one fbd zero reset dnd dnbar ff_pfd
Aand [upd dnd] reset and_reset
Aone one const_one
Azero zero const_zero
Adac [upd dnd] [up dn] dac_pfd
Bpump 0 VCTRL I={icp*(v(up)-v(dn))}
.model adc_pfd adc_bridge(in_low={0.45*vhigh} in_high={0.55*vhigh} rise_delay=1e-12 fall_delay=1e-12)
.model ff_pfd d_dff(clk_delay={tclk} set_delay={tclk} reset_delay={tclk})
.model and_reset d_and(rise_delay={treset} fall_delay={treset})
.model const_one d_pullup
.model const_zero d_pulldown
.model dac_pfd dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
.ends pfd_pump_behav
