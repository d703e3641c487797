glitch counter of the gate bench on ideal waveforms

* STIMULUS
{sources}

.options method=trap

.control
set num_threads=1

* BENCH LINES: STATE

let vh = 0.7
let vvco = 0.55

foreach run {run}
  tran 5p {stop}
  set wr_singlescale
  set wr_vecnames
  wrdata waveform.txt v(clkout)

* BENCH LINES: GLITCH COUNT
end

* BENCH LINES: FIGURES
.endc

.end
