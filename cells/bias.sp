* Bias reference

.subckt bias ib_cp ib_lim ib_ring ib_dcc vdd vss

* Bias the amplifier tail
* The tail takes its current from its own resistor, not from the reference leg, so the loop has no
* zero-current state and needs no separate start-up circuit.
Rpbias pbias vss {80k*res_scale}
Npbias pbias pbias vdd vdd pmos_lvt l=40n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ about 4 uA through 80 kOhm

* Halve the supply
Rhalf_top vdd half {50k*res_scale} $ 7 uA at tt
Rhalf_bottom half vss {50k*res_scale}

* Hold sense at half the supply
Ntail tail pbias vdd vdd pmos_lvt l=40n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ copies the 4 uA bias
Ninput_sense load sense tail vdd pmos_slvt l=40n nfin=4 nf=16 asej=7.68e-14 adej=7.68e-14 psej=5.632e-06 pdej=5.632e-06 $ slvt keeps the tail saturated with inputs at 0.35 V, 64 fins hold the offset near 1 % of the current
Ninput_half gate half tail vdd pmos_slvt l=40n nfin=4 nf=16 asej=7.68e-14 adej=7.68e-14 psej=5.632e-06 pdej=5.632e-06 $ as above
Nload_diode load load vss vss nmos_lvt l=1u nfin=4 nf=6 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ sits near the mirror gate voltage for low systematic offset, long and wide for matching
Nload gate load vss vss nmos_lvt l=1u nfin=4 nf=6 asej=2.88e-14 adej=2.88e-14 psej=2.112e-06 pdej=2.112e-06 $ as above
Ccomp gate vss {1p*cap_scale} $ dominant pole with the mirror gates, 76 to 85 degrees of phase margin over the corners

* Set the reference current
* The current is half the supply over Rref, so it follows vdd and 1/res_scale. Process and
* temperature move it by under 1 %.
Rref vdd sense {8.75k*res_scale} $ 40 uA across 0.35 V at tt
Ncascode_ref sense cascode source_ref vss nmos_lvt l=20n nfin=4 nf=8 asej=3.84e-14 adej=3.84e-14 psej=2.816e-6 pdej=2.816e-6 $ same current density as the output cascodes
Nref source_ref gate vss vss nmos_lvt l=2u nfin=4 nf=256 asej=1.229e-12 adej=1.229e-12 psej=9.011e-05 pdej=9.011e-05 $ 40 uA, four times each output

* Bias the cascodes
Ncascode_feed cascode pbias vdd vdd pmos_lvt l=40n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ about 4 uA
Ncascode_diode cascode cascode vss vss nmos_lvt l=80n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ long and narrow, puts the mirror drains 0.11 to 0.18 V up

* Mirror to the outputs
Ncascode_cp ib_cp cascode source_cp vss nmos_lvt l=20n nfin=4 nf=2 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ weak inversion for headroom at vdd-0.45
Nmirror_cp source_cp gate vss vss nmos_lvt l=2u nfin=4 nf=64 asej=3.072e-13 adej=3.072e-13 psej=2.253e-05 pdej=2.253e-05 $ 10 uA, the long gate holds gm/I at 17 to 29 per volt, so 256 fins give 2 % to 3 % current sigma
Ncascode_lim ib_lim cascode source_lim vss nmos_lvt l=20n nfin=4 nf=2 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as ib_cp
Nmirror_lim source_lim gate vss vss nmos_lvt l=2u nfin=4 nf=64 asej=3.072e-13 adej=3.072e-13 psej=2.253e-05 pdej=2.253e-05 $ as ib_cp
Ncascode_ring ib_ring cascode source_ring vss nmos_lvt l=20n nfin=4 nf=2 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as ib_cp
Nmirror_ring source_ring gate vss vss nmos_lvt l=2u nfin=4 nf=64 asej=3.072e-13 adej=3.072e-13 psej=2.253e-05 pdej=2.253e-05 $ as ib_cp
Ncascode_dcc ib_dcc cascode source_dcc vss nmos_lvt l=20n nfin=4 nf=2 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as ib_cp
Nmirror_dcc source_dcc gate vss vss nmos_lvt l=2u nfin=4 nf=64 asej=3.072e-13 adej=3.072e-13 psej=2.253e-05 pdej=2.253e-05 $ as ib_cp

* Add wire loads
Cw_pbias pbias vss {0.15f*wire_scale}
Cw_half half vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_load load vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_cascode cascode vss {0.15f*wire_scale}
Cw_source_ref source_ref vss {0.15f*wire_scale}
Cw_source_cp source_cp vss {0.15f*wire_scale}
Cw_source_lim source_lim vss {0.15f*wire_scale}
Cw_source_ring source_ring vss {0.15f*wire_scale}
Cw_source_dcc source_dcc vss {0.15f*wire_scale}

.ends bias
