* glass-ear transistor compression sweep at 1.57542 GHz
.include benches/board.spice

* The bench runner steps the tone's amplitude and the mixer load's return
* (0 V and 1 V) after the trim, and each tone starts from the operating point.
vsource src 0 dc 0 ac 1 sin(0 0 1.57542g 0)

* reltol 1e-5 collapses the time step on the trapezoidal ringing, 1e-4 does not
.control
set num_threads=1
option reltol=1e-4
save v(out) v(rfin)
.endc
.end
