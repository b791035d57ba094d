* Reference buffer
.subckt refbuf ref_in ref vdd vss

* Square up ref_in
Ni1 ref_mid ref_in vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ 2 fins: light load on the 1 kOhm source
Ni2 ref_mid ref_in vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as Ni1
Cref_mid ref_mid vss {0.15f*wire_scale}

* Drive the PFD
No1 ref ref_mid vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ 4 fins: edges stay under 20 ps at ss with doubled wire
No2 ref ref_mid vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as No1
.ends refbuf
