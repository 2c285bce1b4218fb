* glass-ear two-tone intercept of the transistors
.include benches/board.spice

* The bench runner sets both tones' amplitudes and the mixer load's return
* after the trim, and each level starts from the operating point.
vsource src tone2 dc 0 ac 1 sin(0 0 1.57g 0)
vtone2 tone2 0 dc 0 sin(0 0 1.58g 0)

.control
set num_threads=1
save v(out)
.endc
.end
