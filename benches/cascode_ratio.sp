cascode replica ratio at the trimmed current

* SUPPLIES AND BIAS
* REP takes the replica's share of the trimmed 2.5 mA, and VCAS sits near the bias cell's level.
vdd vdd 0 dc {vdd}
vdrain d 0 dc {vdd}
vcas vcas 0 dc 1.2
vfeed vdd feed dc 0
ifeed feed rep dc {2.5e-3*8/85}

* CELL
* G has no DC path but R_B, as in the amplifier.
xcascode g 0 d vcas rep 0 cascode

.control
set num_threads=1
op
let feed = i(vfeed)
let drain = -i(vdrain)
if feed le 0 or drain le 0
  echo "error: no operating point"
  quit 1
end
let replica_ratio = drain/feed
let icas_ma = drain*1e3
let mid_v = v(xcascode.mid)
let rmid_v = v(xcascode.rmid)
echo "replica_ratio = $&replica_ratio"
echo "icas_ma = $&icas_ma"
echo "mid_v = $&mid_v"
echo "rmid_v = $&rmid_v"
.endc

.end
