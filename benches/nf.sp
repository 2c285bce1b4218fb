* glass-ear noise figure at 1.57542 GHz
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
noise v(out) vsource lin 1 1.57542g 1.57542g
ac lin 1 1.57542g 1.57542g
.endc
.end
