decap supply impedance at the die through the bonds

.include spice/inductor.spice
.include spice/lna.spice

* HEADS
* As the SPICE top level carries them, beside the cell
xheads vdd_rf vdd decap_rf decap_dd decap_heads
xdecap decap_rf decap_dd vss decap

* BOARD
vsupply supply 0 dc {vdd}
vsupply_rf supply_rf 0 dc {vdd}
xbond_vdd supply vdd inductor l=1n q=40
xbond_vdd_rf supply_rf vdd_rf inductor l=1n q=40
xbond_vss vss 0 inductor l=0.2n q=40

* PROBES
* One ampere into one rail at a time, so that the rail's voltage reads as its impedance
iprobe_rf 0 vdd_rf dc 0 ac 1
iprobe_dd 0 vdd dc 0 ac 0

.control
set num_threads=1
save v(vdd_rf) v(vdd)
* Keep the results in the constants plot, which destroy all leaves alone.
setplot const
let peak = vector(2)*0 - 1
let peak_hz = vector(2)*0 - 1
let at_f0 = vector(2)*0 - 1

* 1 MHz steps from 0.1 to 3 GHz, so that 1.575 GHz is point 1475
let rail = 0
while rail lt 2
  if rail eq 1
    alter iprobe_rf acmag = 0
    alter iprobe_dd acmag = 1
  end
  ac lin 2901 0.1g 3g
  if rail eq 0
    let z = mag(v(vdd_rf))
  else
    let z = mag(v(vdd))
  end
  let hz = real(frequency)
  if length(z) eq 2901
    let top = vecmax(z)
    let point = 0
    while point lt 2901
      if z[point] eq top
        let const.peak_hz[rail] = hz[point]
      end
      let point = point + 1
    end
    let const.peak[rail] = top
    let const.at_f0[rail] = z[1475]
  end
  setplot const
  * Drop the analysis, so that a failed one leaves no old vector to read.
  destroy all
  let rail = rail + 1
end

* CHECKS
let failed = 0
let rail = 0
while rail lt 2
  if peak[rail] le 0
    echo "error: no impedance on rail $&rail"
    let failed = 1
  end
  if peak_hz[rail] le 0
    echo "error: no peak frequency on rail $&rail"
    let failed = 1
  end
  if at_f0[rail] le 0
    echo "error: no impedance at 1.575 GHz on rail $&rail"
    let failed = 1
  end
  let rail = rail + 1
end
if failed gt 0
  quit 1
end

* FIGURES
let z_rf_peak_ohm = peak[0]
let f_rf_peak_ghz = peak_hz[0]/1e9
let z_rf_f0_ohm = at_f0[0]
let z_dd_peak_ohm = peak[1]
let f_dd_peak_ghz = peak_hz[1]/1e9
let z_dd_f0_ohm = at_f0[1]
echo "z_rf_peak_ohm = $&z_rf_peak_ohm"
echo "f_rf_peak_ghz = $&f_rf_peak_ghz"
echo "z_rf_f0_ohm = $&z_rf_f0_ohm"
echo "z_dd_peak_ohm = $&z_dd_peak_ohm"
echo "f_dd_peak_ghz = $&f_dd_peak_ghz"
echo "z_dd_f0_ohm = $&z_dd_f0_ohm"
.endc

.end
