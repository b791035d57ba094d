* Mismatch read-back netlist, seed 3, Np1 without delvtrand
.subckt keep a b vdd vss
Nkeep a b vss vss nmos_lvt l=20n nfin=4
.ends keep
.subckt shift in out vdd vss
Nn1 out in vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 delvtrand=-1.119719e-02 $ four fins
Np1 out in vdd vdd pmos_slvt l=20n nfin=2 nf=3 m=2
Nlong out in vss vss nmos_rvt l=60n  nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-6 pdej=1.408e-6 delvtrand=-6.100614e-03
Rload out vss 1k
.ends shift
.subckt hold in out vdd vss
Nh1 out in vdd vdd pmos_lvt l=40n nfin=1 delvtrand=-8.572862e-03
Chold out vss 2f
.ends hold
