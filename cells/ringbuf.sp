* Ring buffer

.subckt ringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss

* Drive the divider
Nfirst_n1 mid1 ph1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ adds under 0.3 fF to the ring node
Nfirst_p1 mid1 ph1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nsecond_n1 ck_div mid1 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ 5 ps edges into 1 fF
Nsecond_p1 ck_div mid1 vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ as above

* Drive the corrector
Nfirst_n2 mid2 ph2 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ adds under 0.3 fF to the ring node
Nfirst_p2 mid2 ph2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nsecond_n2 ck_dcc mid2 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ 5 ps edges into 1 fF
Nsecond_p2 ck_dcc mid2 vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ as above

* Load ph3 like the other phases
Nfirst_n3 mid3 ph3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ adds under 0.3 fF to the ring node
Nfirst_p3 mid3 ph3 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as above
Nsecond_n3 spare mid3 vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ 5 ps edges into 1 fF
Nsecond_p3 spare mid3 vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-07 pdej=3.52e-07 $ as above

* Load internal nets
Cw_mid1 mid1 vss {0.15f*wire_scale}
Cw_mid2 mid2 vss {0.15f*wire_scale}
Cw_mid3 mid3 vss {0.15f*wire_scale}
Cw_spare spare vss {0.15f*wire_scale}

.ends ringbuf
