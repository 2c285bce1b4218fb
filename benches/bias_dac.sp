bias trim DAC steps into the replica line

* CELL
* REP is held near its level in the amplifier, and VCAS and VB4 load only the cell's own stacks.
xbias iref en t0 t1 t2 t3 rep vcas vb4 enb vdd 0 bias
ven en 0 dc {vdd}
vdd vdd 0 dc {vdd}
iref vdd iref dc {iref}
vrep rep 0 dc 0.7
vhigh high 0 dc {vdd}

* CODE LINES
vt0 t0 0 dc 0
vt1 t1 0 dc 0
vt2 t2 0 dc 0
vt3 t3 0 dc 0

.control
set num_threads=1
let high = @vhigh[dc]
let current = vector(16)*0

* CODES 0 TO 15
let code = 0
while code lt 16
  let level0 = high*(code % 2)
  let level1 = high*(floor(code/2) % 2)
  let level2 = high*(floor(code/4) % 2)
  let level3 = high*(floor(code/8) % 2)
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  op
  let current[code] = i(vrep)
  * Drop the plot, so that a failed analysis leaves no old vector to read.
  destroy all
  let code = code + 1
end

* STEPS OVER CODES 2 TO 13
let step = vector(12)*0
let index = 0
while index lt 12
  let step[index] = 100*(current[index + 3] - current[index + 2])/current[index + 2]
  let index = index + 1
end
if current[2] le 0
  echo "error: no current into REP at code 2"
  quit 1
end
let dac_step_pct = maximum(step)
let dac_step_least_pct = minimum(step)
let irep_code0_ua = current[0]*1e6
let irep_code15_ua = current[15]*1e6
echo "dac_step_pct = $&dac_step_pct"
echo "dac_step_least_pct = $&dac_step_least_pct"
echo "irep_code0_ua = $&irep_code0_ua"
echo "irep_code15_ua = $&irep_code15_ua"
.endc

.end
