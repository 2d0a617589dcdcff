bhiqa jitter: an estimate from .noise at the sense node over its slope at the trip point
.include ../build/netlist/sense.spice
.include spad.spice
.param ctrls_v = 0.6

* ngspice has no periodic noise analysis and its devices are silent in transient, so the jitter is
* the sense node's integrated noise at the trip point divided by the node's slope there

vvdd vdd 0 {vdd}
vvqd vqd 0 {vq}
vcathode cathode 0 {cathode_v}
vctrls ctrls_source 0 {ctrls_v}
rctrls ctrls_source ctrls 1k
vpass_n pass_n 0 0
vhold_n hold_n 0 pwl(0 0 2n 0 2.1n {vdd})
xpassdrive pass pass_n vdd 0 sg13g2_inv_1
xholddrive hold hold_n vdd 0 sg13g2_inv_1

* slope: the bench diode into the sense cell, 0.2 pF extra anode load, photon at 10 ns
xspad anode cathode photon spad
canode anode 0 0.2p
vphoton photon 0 pwl(0 0 10n 0 10.02n 1 10.2n 1 10.22n 0)
xdut anode pass hold ctrls det vpass vqd vdd 0 sense
xdetload set1 det hold vdd 0 sg13g2_nor2_1

* noise: a second copy with its anode forced to the trip point, pass on, clamp released
vforce forced 0 dc 0 ac 1
vnhold_n nhold_n 0 {vdd}
xnholddrive nhold nhold_n vdd 0 sg13g2_inv_1
xnoise forced pass nhold ctrls ndet nvpass vqd vdd 0 sense
xndetload nset1 ndet nhold vdd 0 sg13g2_nor2_1

* trip point: a third copy whose anode ramps slowly, because the cell's pump oscillator rules out a DC sweep
vramp ramped 0 pwl(0 0 20n 0 220n 1.2)
xtrip ramped pass nhold ctrls tdet tvpass vqd vdd 0 sense
xtdetload tset1 tdet nhold vdd 0 sg13g2_nor2_1

.control
save v(vdd) v(tdet) v(xtrip.sense) v(ramped)
tran 100p 240n
let half = v(vdd)[0] / 2
meas tran anode_trip find v(ramped) when v(tdet)=$&half fall=1
meas tran trip_v find v(xtrip.sense) when v(tdet)=$&half fall=1
set anode_trip = "$&anode_trip"
set trip = "$&trip_v"

delete all
alter vforce dc = $anode_trip
noise v(xnoise.sense) vforce dec 20 1k 100g
setplot noise2
let noise_v_rms = onoise_total
set noise = "$&noise_v_rms"

save v(xdut.sense)
tran 2p 20n
let below = $trip - 0.02
let above = $trip + 0.02
meas tran below_at when v(xdut.sense)=$&below rise=1
meas tran above_at when v(xdut.sense)=$&above rise=1
let slope_v_per_ns = 0.04 / (above_at - below_at) * 1e-9
let jitter_ps_rms = $noise / slope_v_per_ns * 1e3
let noise_uv_rms = $noise * 1e6
print noise_uv_rms slope_v_per_ns jitter_ps_rms
.endc
.end
