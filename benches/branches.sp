* glass-ear supply and bias branch currents at fixed codes
.include benches/board.spice
.param bias_code=8 cap_code=5
vsource src 0 dc 0 ac 1
.control
set num_threads=1
save i(vsupply) i(vsupply_rf) i(viref) @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmpv.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xfollower.xm3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmholdp.msky130_fd_pr__pfet_01v8[id]
tran 10n 16u 0 10n
meas tran ivdd avg i(vsupply) from=15u to=16u
meas tran ivdd_rf avg i(vsupply_rf) from=15u to=16u
meas tran iref avg i(viref) from=15u to=16u
meas tran replica avg @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran vcas_stack avg @m.xdut.xbias.xmpv.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran dac avg @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran sink_reference avg @m.xdut.xbias.xmps.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran sink_diode avg @m.xdut.xbias.xmp4.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
meas tran follower avg @m.xdut.xfollower.xm3.msky130_fd_pr__nfet_01v8[id] from=15u to=16u
meas tran vcas_detector avg @m.xdut.xbias.xmholdp.msky130_fd_pr__pfet_01v8[id] from=15u to=16u
let ivdd_ma = -1e3*ivdd
let ivdd_rf_ma = -1e3*ivdd_rf
let iref_ua = 1e6*iref
let replica_ua = 1e6*replica
let vcas_stack_ua = 1e6*vcas_stack
let dac_ua = 1e6*dac
let sink_reference_ua = 1e6*sink_reference
let sink_diode_ua = 1e6*sink_diode
let follower_ma = 1e3*follower
let vcas_detector_ua = 1e6*vcas_detector
print ivdd_ma ivdd_rf_ma iref_ua replica_ua vcas_stack_ua dac_ua sink_reference_ua sink_diode_ua follower_ma vcas_detector_ua
.endc
.end
