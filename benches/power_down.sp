* glass-ear power-down current and wake-up
.include benches/board.spice

* The bench runner writes vsource as a -40 dBm tone in two windows of 48
* cycles, one 3 us after EN rises and one once the amplifier has settled.
vsource src 0 dc 0 ac 1 pwl(0 0 1u 0)

.control
set num_threads=1
save v(out) v(rfin) v(en) v(vdd) v(vdd_rf) i(vsupply_rf) i(vsupply) i(viref)
.endc
.end
