* glass-ear power from both supplies and the reference
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
save i(vsupply_rf) i(vsupply) i(viref)
tran 10n 16u 0 10n
.endc
.end
