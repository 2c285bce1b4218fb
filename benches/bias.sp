* glass-ear cascode current after power-up
.include benches/board.spice
vsource src 0 dc 0 ac 1
.control
set num_threads=1
save i(vsupply_rf)
tran 10n 16u 0 10n
op
let margin_m1 = @m.xdut.xcascode.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcascode.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_m2 = @m.xdut.xcascode.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcascode.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mb = @m.xdut.xcascode.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcascode.xmb.msky130_fd_pr__nfet_01v8[vdsat]
let margin_mbc = @m.xdut.xcascode.xmbc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcascode.xmbc.msky130_fd_pr__nfet_01v8[vdsat]
.endc
.end
