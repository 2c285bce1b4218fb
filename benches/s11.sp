* glass-ear input match over the GPS L1 band
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
save v(port) v(src)
ac lin 21 1.565g 1.585g
.endc
.end
