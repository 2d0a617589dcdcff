* bench diode
* Outside the IP. The avalanche path is behavioural: once a photon event (photon above 0.5 V) finds the
* diode above breakdown, the state node on rises with a 10 ps time constant and the diode conducts
* (excess bias)/rs from cathode to anode. The state falls again once that current drops below ilatch.
.subckt spad anode cathode photon params: vbd=20 rs=1k ilatch=100u cj=0.5p
cj anode cathode {cj}
bavalanche cathode anode i = v(on) * max(v(cathode, anode) - vbd, 0) / rs
bstate 0 on i = 1m * ((v(photon) > 0.5 && v(cathode, anode) > vbd) || (v(on) > 0.5 && v(cathode, anode) - vbd > ilatch * rs) ? 1 : 0) - 1m * v(on)
cstate on 0 10f
.ends spad

* cathode bias, 20 V breakdown plus an excess bias that follows the quench supply (2.0 V at vq = 2.5 V), so
* the quench lifts the anode past the excess bias at every vq
.param cathode_v = {20 + vq - 0.5}
