* glass-ear match, gain and noise figure over the GNSS band, 1.559 to 1.610 GHz
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
noise v(out) vsource lin 52 1.559g 1.61g
save v(port) v(src) v(out) v(rfin)
ac lin 52 1.559g 1.61g
.endc
.end
