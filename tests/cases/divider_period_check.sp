period check of the divider bench on ideal waveforms

* STIMULUS
{sources}

.options method=trap

.control
set num_threads=1

* BENCH LINES: STATE

let vh = 0.7
let half = 0.35

* The segment ends follow the modulus steps of the divider bench.
foreach fin {frequency}
  let per = 1/$fin
  let change[0] = 0
  let change[1] = 36*per
  let change[2] = change[1] + 38*per
  let change[3] = change[2] + 50*per
  tran 3p {stop}
  set wr_singlescale
  set wr_vecnames
  wrdata waveform.txt v(fb)

* BENCH LINES: FB PERIODS
end

* BENCH LINES: FIGURES
.endc

.end
