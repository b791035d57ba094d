* One device carrying +15 mV
.subckt pair in out vdd vss
Nin out in vss vss nmos_lvt l=20n nfin=4 delvtrand=15m
Rload out vdd 10k
.ends pair
