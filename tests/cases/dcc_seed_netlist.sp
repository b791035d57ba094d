* Small corrector bench netlist for the mismatch seed tests
.subckt dcc ck_in dcc_en ib_dcc clk_spine vdd vss
Nin_average mirror sense tail vdd pmos_lvt l=60n nfin=4 nf=24 $ pair device
Nstarve1 starve1 vc vss vss nmos_lvt l=20n nfin=1
Npush6 clk_spine drive2 vss vss nmos_lvt l=20n nfin=7 nf=8
+ asej=6.72e-14 adej=6.72e-14
Rfilter clk_spine filter {25k*res_scale}
.ends dcc
.subckt bias ib_cp ib_lim ib_ring ib_dcc vdd vss
Nmirror_dcc source_dcc gate vss vss nmos_lvt l=2u nfin=4 nf=64
Rref vdd sense {8.75k*res_scale}
.ends bias
.subckt ringbuf ph1 ph2 ph3 ck_div ck_dcc vdd vss
Nsecond_n2 ck_dcc mid2 vss vss nmos_lvt l=20n nfin=4
.ends ringbuf
