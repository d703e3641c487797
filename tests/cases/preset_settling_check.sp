settling and level check of the preset bench on ideal waveforms

.csparam t1=50n t2=2.05u t3=4.05u t4=4.25u stop_time=6.25u
.csparam rfilter=6k

* STIMULUS
Vcp vdd_cp 0 0.582
Rcp vdd_cp 0 10k
{sources}

.options method=trap

.control
set num_threads=1
let failed = 0
tran 0.5n 6.25u 0 2n

* BENCH LINES: SETTLING

let leak = 0
set leak_015 = 0
set leak_045 = 0
set off_current_na = 0

* BENCH LINES: FIGURES
.endc

.end
