* glass-ear tone gain after power-up
.include benches/board.spice

* The bench runner shapes vsource into a -40 dBm available tone from 10 us on,
* as a sampled sine with a vertex every 1/20 period, so that the power-up runs
* on long steps and the tone on short ones.
vsource src 0 dc 0 ac 1 pwl(0 0 1u 0)

.control
set num_threads=1
save v(out) v(rfin) i(vsupply_rf)
tran 10p 10.031u 0 10n
.endc
.end
