tank resonance with the lumped Ld

.include spice/inductor.spice

* SUPPLY
vdd vdd_rf 0 dc {vdd}

* TANK
* Ld as in the amplifier's top level, and a test current into DRAIN, so that V(drain) reads |Z| in ohm.
xtank vdd_rf drain 0 tank
xld vdd_rf drain inductor l=13n q=8
idrive 0 drain dc 0 ac 1

.control
set num_threads=1
save v(drain)
ac lin 4001 1g 3g

* PEAK
* A failed meas keeps the value it had, so both start at zero and the peak must lie inside the sweep.
let peak_ohm = 0
let peak_hz = 0
meas ac peak_ohm max vm(drain)
meas ac peak_hz max_at vm(drain)
if peak_ohm le 0 or peak_hz le 1.01e9 or peak_hz ge 2.99e9
  echo "error: no resonance inside 1 to 3 GHz"
  quit 1
end
let resonance_ghz = peak_hz/1e9
echo "resonance_ghz = $&resonance_ghz"
echo "peak_ohm = $&peak_ohm"
.endc

.end
