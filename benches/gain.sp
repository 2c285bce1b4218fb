* glass-ear voltage gain from RFIN to the mixer load
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
save v(out) v(rfin)
ac lin 3 1.57g 1.58g
.endc
.end
