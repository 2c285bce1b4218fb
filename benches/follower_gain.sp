follower gain from IN to OUT at 1.575 GHz into the mixer load, returned to 0 V and to 1 V
.include spice/lna.spice

* SUPPLIES AND BIAS
* VB from a diode of the bias cell's size, one finger of 5 x 0.5 um fed 2.4 IREF (48 uA at
* 20 uA). ENB is held low through the board's 1 kohm, so the drain switch is on.
vdd vdd 0 dc {vdd}
ivb vdd vb dc {iref*2.4}
xdiode vb vb 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 m=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
venb enbd 0 dc 0
renb enbd enb 1k

* DRIVE
* IN sits at the drain's DC level, VDD_RF through Ld, which the corner's vdd gives. The
* drive comes through the tank's 350 ohm at f0, and the gain is read from the IN pin.
vin drive 0 dc {vdd} ac 1
rdrive drive in 350

* FOLLOWERS
* One copy for each return of the mixer load, 300 fF || 2 kohm. Each VSS returns through
* its own 0 V source, which reads the sink's current.
xa in outa vb enb vdd vssa follower
vssa vssa 0 dc 0
cla outa 0 300f
rla outa 0 2k

xb in outb vb enb vdd vssb follower
vssb vssb 0 dc 0
vret ret 0 dc 1
clb outb ret 300f
rlb outb ret 2k

* WELL DIODES
* As the SPICE top level carries them, beside each copy
xwellsa outa vdd 0 follower_wells
xwellsb outb vdd 0 follower_wells

.control
set num_threads=1
op
let sink_a = i(vssa)
let sink_b = i(vssb)
let out_0v_v = v(outa)
let out_1v_v = v(outb)
if sink_a le 0 or sink_b le 0
  echo "error: no operating point"
  quit 1
end
let sink_0v_ma = sink_a*1e3
let sink_1v_ma = sink_b*1e3
echo "sink_0v_ma = $&sink_0v_ma"
echo "sink_1v_ma = $&sink_1v_ma"
echo "out_0v_v = $&out_0v_v"
echo "out_1v_v = $&out_1v_v"
ac lin 1 1.575e9 1.575e9
* A failed ac leaves the operating point's plot, whose ratio is no gain
if length(frequency) ne 1
  echo "error: no ac analysis"
  quit 1
end
let gain_0v_db = db(v(outa)/v(in))
let gain_1v_db = db(v(outb)/v(in))
let gain_db = gain_0v_db
if gain_1v_db lt gain_0v_db
  let gain_db = gain_1v_db
end
echo "gain_0v_db = $&gain_0v_db"
echo "gain_1v_db = $&gain_1v_db"
echo "gain_db = $&gain_db"
.endc

.end
