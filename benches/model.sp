* glass-ear behavioural model against the transistors
.include benches/board.spice

* Two tone sources in series serve the small-signal runs, the compression
* sweep and the model's two-tone run alike. The bench runner sets them.
vsource src tone2 dc 0 ac 1 sin(0 0 1.57542g 0)
vtone2 tone2 0 dc 0 sin(0 0 1.58g 0)

.control
set num_threads=1
.endc
.end
