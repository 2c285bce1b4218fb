* glass-ear Rollett stability from 0.1 to 10 GHz
.include benches/board.spice
vsource src 0 dc 0 ac 1

* PORT 2
* The 50 ohm port sits beside the mixer load, behind a DC block.
vport2 p2_source 0 dc 0 ac 0
rport2 p2_source p2 50
cport2 p2 out 20p

.control
set num_threads=1
save v(port) v(p2)
ac dec 40 0.1g 10g
alter @vsource[acmag] = 0
alter @vport2[acmag] = 1
ac dec 40 0.1g 10g
.endc
.end
