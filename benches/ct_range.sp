* glass-ear cap trim range against the Ct that the input match takes
.include benches/board.spice
vsource src 0 dc 0 ac 1

* HELD INPUT STAGE
* A second cascode and bank, each node held by a DC source that the bench runner sets to the
* trimmed amplifier's operating point. S is driven, and Ct is read in the current of the held gate.
xheld_cascode held_g held_s held_d held_vcas held_rep held_vss cascode
xheld_bank held_g held_s held_t0 held_t1 held_t2 held_t3 held_vss capbank
vheld_g held_g 0 dc 0
vheld_s held_s 0 dc 0 ac 1
vheld_d held_d 0 dc 0
vheld_vcas held_vcas 0 dc 0
vheld_rep held_rep 0 dc 0
vheld_vss held_vss 0 dc 0
vheld_t0 held_t0 0 dc 0
vheld_t1 held_t1 0 dc 0
vheld_t2 held_t2 0 dc 0
vheld_t3 held_t3 0 dc 0

.control
set num_threads=1
save v(port) v(src) v(rfin) v(vss) v(xdut.source) v(xdut.drain) v(xdut.vcas) v(xdut.rep) i(vheld_g)
.endc
.end
