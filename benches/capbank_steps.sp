capbank effective step of each bit at 1.57542 GHz

* BANK ALONE
* S, the body and the code sources share one return, as in the capbank bench, so the off switches'
* residue to the body and the bit lines is read in I_S.
xbank g s t0 t1 t2 t3 s capbank
vdrive g 0 dc 0 ac 1
vsense s 0 dc 0
vhigh high 0 dc {vdd}

* BIT LINES
vcode0 c0 s dc 0
vcode1 c1 s dc 0
vcode2 c2 s dc 0
vcode3 c3 s dc 0
rcode0 c0 t0 1k
rcode1 c1 t1 1k
rcode2 c2 t2 1k
rcode3 c3 t3 1k

.control
set num_threads=1
* Keep every vector in the constants plot, which destroy all leaves alone.
setplot const
let omega = 2*pi*1.57542e9
let high = @vhigh[dc]
let cap = vector(5)*0 - 1

* CODE 0, THEN EACH BIT ALONE
let state = 0
while state lt 5
  let level0 = 0
  let level1 = 0
  let level2 = 0
  let level3 = 0
  if state eq 1
    let level0 = high
  end
  if state eq 2
    let level1 = high
  end
  if state eq 3
    let level2 = high
  end
  if state eq 4
    let level3 = high
  end
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  ac lin 1 1.57542e9 1.57542e9
  let cap[state] = imag(i(vsense)/v(g))/omega
  * Drop the plot, so that a failed analysis leaves no old vector to read.
  destroy all
  let state = state + 1
end

* CHECKS
let failed = 0
if high le 0
  echo "error: no supply level"
  let failed = 1
end
let state = 0
while state lt 5
  if cap[state] le 0
    echo "error: state $&state has no result"
    let failed = 1
  end
  let state = state + 1
end
if failed gt 0
  quit 1
end

* FIGURES
let code0_ff = cap[0]*1e15
echo "code0_ff = $&code0_ff"
let bit = 0
while bit lt 4
  let step_ff = (cap[bit + 1] - cap[0])*1e15
  let unit_ff = step_ff/(2^bit)
  echo "bit_step_ff = $&step_ff"
  echo "unit_step_ff = $&unit_ff"
  let bit = bit + 1
end
.endc

.end
