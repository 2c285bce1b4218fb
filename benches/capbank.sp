capbank gate-source capacitance over the cap code

* SUPPLIES AND BIAS
vdd vdd 0 dc {vdd}
vdrain d 0 dc {vdd}
vcas vcas 0 dc 1.25
irep vdd rep dc {iref*2.0833}

* INPUT STAGE WITH THE BANK
* G is driven through a blocking capacitor, so R_B sets its DC level as it does in the amplifier.
xcascode g s d vcas rep 0 cascode
vsense s 0 dc 0
vdrive drive 0 dc 0 ac 1
cblock drive g 10n

* The bank's body and code sources return to S. The off switches leave their residue to the body
* and the code lines, not to S, and it must be read in I_S with the rest of the gate's load.
xbank g s t0 t1 t2 t3 s capbank
vcode0 c0 s dc 0
vcode1 c1 s dc 0
vcode2 c2 s dc 0
vcode3 c3 s dc 0
rcode0 c0 t0 1k
rcode1 c1 t1 1k
rcode2 c2 t2 1k
rcode3 c3 t3 1k

* BANK ALONE
xalone ga sa a0 a1 a2 a3 0 capbank
vdrivealone ga 0 dc 0 ac 1
vsensealone sa 0 dc 0
vcodealone0 e0 0 dc 0
vcodealone1 e1 0 dc 0
vcodealone2 e2 0 dc 0
vcodealone3 e3 0 dc 0
rcodealone0 e0 a0 1k
rcodealone1 e1 a1 1k
rcodealone2 e2 a2 1k
rcodealone3 e3 a3 1k

.control
set num_threads=1
let omega = 2*pi*1.57542e9
let high = @vdd[dc]
let ct = vector(16)*0 - 1
let q = vector(16)*0 - 1
let idc = vector(16)*0 - 1

* CODE SWEEP
let code = 0
while code lt 16
  let level0 = high*(code - 2*floor(code/2))
  let level1 = high*(floor(code/2) - 2*floor(code/4))
  let level2 = high*(floor(code/4) - 2*floor(code/8))
  let level3 = high*floor(code/8)
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcodealone0 dc = $&level0
  alter vcodealone1 dc = $&level1
  alter vcodealone2 dc = $&level2
  alter vcodealone3 dc = $&level3
  op
  let idc[code] = i(vsense)
  ac lin 1 1.57542e9 1.57542e9
  let ct[code] = imag(i(vsense)/v(g))/omega
  let yalone = -i(vdrivealone)/v(ga)
  let q[code] = imag(yalone)/real(yalone)
  * Drop the plots, so that a failed analysis leaves no old vector to read.
  destroy all
  let code = code + 1
end

* CHECKS
* A failed step keeps its -1, and a code that reads exactly as its neighbour is taken as stale.
let failed = 0
let code = 0
while code lt 16
  if ct[code] le 0 or q[code] le 0 or idc[code] le 0
    echo "error: code $&code has no result"
    let failed = 1
  end
  let code = code + 1
end
let steps = vector(15)
let code = 0
while code lt 15
  let steps[code] = ct[code + 1] - ct[code]
  if steps[code] eq 0
    echo "error: code $&code and the next read the same"
    let failed = 1
  end
  let code = code + 1
end
if failed gt 0
  quit 1
end

* FIGURES
let ct0_ff = ct[0]*1e15
let ct_mid_ff = ct[8]*1e15
let ct15_ff = ct[15]*1e15
let span_pct = 100*(ct[15] - ct[0])/ct[8]
let step_min_ff = vecmin(steps)*1e15
let step_max_ff = vecmax(steps)*1e15
let monotonic = 0
if step_min_ff gt 0
  let monotonic = 1
end
let q_min = vecmin(q)
echo "ct0_ff = $&ct0_ff"
echo "ct_mid_ff = $&ct_mid_ff"
echo "ct15_ff = $&ct15_ff"
echo "span_pct = $&span_pct"
echo "step_min_ff = $&step_min_ff"
echo "step_max_ff = $&step_max_ff"
echo "monotonic = $&monotonic"
echo "q_min = $&q_min"
.endc

.end
