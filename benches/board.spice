* BOARD
.include spice/inductor.spice
.include spice/lna.spice

* The bench runner rewrites temp_c to the corner's temperature, so that the
* source resistor stays at 290 K and the noise figure is referred to 290 K.
.param temp_c=27
.param bias_code=6 cap_code=7
.param bias_b0={bias_code%2} bias_b1={floor(bias_code/2)%2} bias_b2={floor(bias_code/4)%2} bias_b3={floor(bias_code/8)%2}
.param cap_b0={cap_code%2} cap_b1={floor(cap_code/2)%2} cap_b2={floor(cap_code/4)%2} cap_b3={floor(cap_code/8)%2}

xdut rfin out iref en bias0 bias1 bias2 bias3 cap0 cap1 cap2 cap3 vdd_rf vdd vss lna

* SUPPLIES AND BONDS
vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
vsupply_rf supply_rf 0 dc {vdd} pwl(0 0 1u {vdd})
xbond_vdd supply vdd inductor l=1n q=40
xbond_vdd_rf supply_rf vdd_rf inductor l=1n q=40
xbond_vss vss 0 inductor l=0.2n q=40

* REFERENCE
* The chip's reference is a PMOS mirror on its own supply, fed by the ideal
* current, so that it runs out of compliance when the macro opens its pin.
* viref reads the current into the pin. 80 x 4 um keeps the overdrive near
* 0.25 V, so the mirror stays saturated with the pin at 0.73 V at ss and
* -40 C, and its own mismatch adds little to the samples.
vsupply_ref supply_ref 0 dc {vdd} pwl(0 0 1u {vdd})
iref ref_gate 0 dc {iref} pwl(0 0 1u {iref})
xref_in ref_gate ref_gate supply_ref supply_ref sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 mult=1
xref_out iref_pad ref_gate supply_ref supply_ref sky130_fd_pr__pfet_01v8 w=80 l=4 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 mult=1
viref iref_pad iref_bond dc 0
xbond_iref iref_bond iref inductor l=1n q=40

* ENABLE
* A register line like the codes, high from power-up on
ven en_reg 0 dc {vdd} pwl(0 0 1u {vdd})
ren en_reg en 1k

* TRIM REGISTER
vbias0 bias0_reg 0 dc {vdd*bias_b0} pwl(0 0 1u {vdd*bias_b0})
vbias1 bias1_reg 0 dc {vdd*bias_b1} pwl(0 0 1u {vdd*bias_b1})
vbias2 bias2_reg 0 dc {vdd*bias_b2} pwl(0 0 1u {vdd*bias_b2})
vbias3 bias3_reg 0 dc {vdd*bias_b3} pwl(0 0 1u {vdd*bias_b3})
vcap0 cap0_reg 0 dc {vdd*cap_b0} pwl(0 0 1u {vdd*cap_b0})
vcap1 cap1_reg 0 dc {vdd*cap_b1} pwl(0 0 1u {vdd*cap_b1})
vcap2 cap2_reg 0 dc {vdd*cap_b2} pwl(0 0 1u {vdd*cap_b2})
vcap3 cap3_reg 0 dc {vdd*cap_b3} pwl(0 0 1u {vdd*cap_b3})
rbias0 bias0_reg bias0 1k
rbias1 bias1_reg bias1 1k
rbias2 bias2_reg bias2 1k
rbias3 bias3_reg bias3 1k
rcap0 cap0_reg cap0 1k
rcap1 cap1_reg cap1 1k
rcap2 cap2_reg cap2 1k
rcap3 cap3_reg cap3 1k

* INPUT NETWORK
rsource src port 50 dtemp={16.85-temp_c}
cblock port lg_in 20p
xlg lg_in rfin inductor l=20n q=30
cpad rfin vss 100f

* MIXER LOAD
cmixer out vss 300f
rmixer out mixer_return 2k
vmixer_return mixer_return vss dc 0
