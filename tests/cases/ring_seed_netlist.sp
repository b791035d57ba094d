* Small ring bench netlist for the mismatch seed tests
.subckt ring vctrl ib_ring ph1 vdd vss
Nbias_pdiode bias_in bias_in vdd vdd pmos_slvt l=2u nfin=36 $ long copy device
Nfixed_n1 sn1 vbn vss vss nmos_lvt l=40n nfin=47
+ asej=5.64e-14 adej=5.64e-14
Rbias_filter bias_in vbp {1.2meg*res_scale}
Cbias_filter vbp vdd {2.2p*cap_scale}
.ends ring
.subckt ringbuf ph1 ck_div vdd vss
Nbuf_n ck_div ph1 vss vss nmos_rvt l=20n nfin=8
.ends ringbuf
.subckt dcc ck_in clk_spine vdd vss
Ndrive_n clk_spine ck_in vss vss nmos_lvt l=20n nfin=16
.ends dcc
.subckt bias ib_ring vdd vss
Nmirror_ring source_ring gate vss vss nmos_lvt l=2u nfin=4 nf=64
Rref vdd sense {8.75k*res_scale}
.ends bias
