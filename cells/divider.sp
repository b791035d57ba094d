* Feedback divider
.subckt divider ck div_sel0 div_sel1 fb fb_slow vdd vss

* Halve ck
Nhalf1 half_p1 half vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: divides up to 17 GHz at ss
Nhalf2 half_s1 ck half_p1 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf3 half_s1 half vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf4 half_s2 ck vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf5 half_s2 half_s1 half_n2 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf6 half_n2 ck vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf7 half half_s2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf8 half ck half_n3 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Nhalf9 half_n3 half_s2 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nhalf1
Chalf_p1 half_p1 vss {0.15f*wire_scale}
Chalf_s1 half_s1 vss {0.15f*wire_scale}
Chalf_s2 half_s2 vss {0.15f*wire_scale}
Chalf_n2 half_n2 vss {0.15f*wire_scale}
Chalf_n3 half_n3 vss {0.15f*wire_scale}

* Buffer the counter clock
Nck1 count_ckb half vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: five flops on each phase
Nck2 count_ckb half vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nck1
Nck3 count_ck count_ckb vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nck1
Nck4 count_ck count_ckb vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nck1
Chalf half vss {0.15f*wire_scale}
Ccount_ckb count_ckb vss {0.15f*wire_scale}
Ccount_ck count_ck vss {0.15f*wire_scale}

* Shift bit 1
Nbit1a d1 count_ckb bit1_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum: the counter runs at ck/2
Nbit1b d1 count_ck bit1_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1c bit1_mb bit1_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1d bit1_mb bit1_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1e bit1_mf bit1_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1f bit1_mf bit1_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1g bit1_mf count_ck bit1_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1h bit1_mf count_ckb bit1_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1i bit1_mb count_ck bit1_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1j bit1_mb count_ckb bit1_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1k q1 bit1_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1l q1 bit1_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1m bit1_sf q1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1n bit1_sf q1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1o bit1_sf count_ckb bit1_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit1p bit1_sf count_ck bit1_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cbit1_m bit1_m vss {0.15f*wire_scale}
Cbit1_mb bit1_mb vss {0.15f*wire_scale}
Cbit1_mf bit1_mf vss {0.15f*wire_scale}
Cbit1_s bit1_s vss {0.15f*wire_scale}
Cbit1_sf bit1_sf vss {0.15f*wire_scale}
Cq1 q1 vss {0.15f*wire_scale}

* Shift bit 2
Nbit2a q1 count_ckb bit2_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nbit1a
Nbit2b q1 count_ck bit2_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2c bit2_mb bit2_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2d bit2_mb bit2_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2e bit2_mf bit2_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2f bit2_mf bit2_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2g bit2_mf count_ck bit2_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2h bit2_mf count_ckb bit2_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2i bit2_mb count_ck bit2_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2j bit2_mb count_ckb bit2_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2k q2 bit2_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2l q2 bit2_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2m bit2_sf q2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2n bit2_sf q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2o bit2_sf count_ckb bit2_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit2p bit2_sf count_ck bit2_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cbit2_m bit2_m vss {0.15f*wire_scale}
Cbit2_mb bit2_mb vss {0.15f*wire_scale}
Cbit2_mf bit2_mf vss {0.15f*wire_scale}
Cbit2_s bit2_s vss {0.15f*wire_scale}
Cbit2_sf bit2_sf vss {0.15f*wire_scale}
Cq2 q2 vss {0.15f*wire_scale}

* Shift bit 3
Nbit3a q2 count_ckb bit3_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nbit1a
Nbit3b q2 count_ck bit3_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3c bit3_mb bit3_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3d bit3_mb bit3_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3e bit3_mf bit3_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3f bit3_mf bit3_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3g bit3_mf count_ck bit3_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3h bit3_mf count_ckb bit3_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3i bit3_mb count_ck bit3_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3j bit3_mb count_ckb bit3_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3k q3 bit3_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3l q3 bit3_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3m bit3_sf q3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3n bit3_sf q3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3o bit3_sf count_ckb bit3_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit3p bit3_sf count_ck bit3_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cbit3_m bit3_m vss {0.15f*wire_scale}
Cbit3_mb bit3_mb vss {0.15f*wire_scale}
Cbit3_mf bit3_mf vss {0.15f*wire_scale}
Cbit3_s bit3_s vss {0.15f*wire_scale}
Cbit3_sf bit3_sf vss {0.15f*wire_scale}
Cq3 q3 vss {0.15f*wire_scale}

* Shift bit 4
Nbit4a q3 count_ckb bit4_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nbit1a
Nbit4b q3 count_ck bit4_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4c bit4_mb bit4_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4d bit4_mb bit4_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4e bit4_mf bit4_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4f bit4_mf bit4_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4g bit4_mf count_ck bit4_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4h bit4_mf count_ckb bit4_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4i bit4_mb count_ck bit4_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4j bit4_mb count_ckb bit4_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4k q4 bit4_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4l q4 bit4_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4m bit4_sf q4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4n bit4_sf q4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4o bit4_sf count_ckb bit4_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit4p bit4_sf count_ck bit4_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cbit4_m bit4_m vss {0.15f*wire_scale}
Cbit4_mb bit4_mb vss {0.15f*wire_scale}
Cbit4_mf bit4_mf vss {0.15f*wire_scale}
Cbit4_s bit4_s vss {0.15f*wire_scale}
Cbit4_sf bit4_sf vss {0.15f*wire_scale}
Cq4 q4 vss {0.15f*wire_scale}

* Shift bit 5
Nbit5a q4 count_ckb bit5_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nbit1a
Nbit5b q4 count_ck bit5_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5c bit5_mb bit5_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5d bit5_mb bit5_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5e bit5_mf bit5_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5f bit5_mf bit5_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5g bit5_mf count_ck bit5_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5h bit5_mf count_ckb bit5_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5i bit5_mb count_ck bit5_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5j bit5_mb count_ckb bit5_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5k q5 bit5_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5l q5 bit5_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5m bit5_sf q5 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5n bit5_sf q5 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5o bit5_sf count_ckb bit5_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nbit5p bit5_sf count_ck bit5_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cbit5_m bit5_m vss {0.15f*wire_scale}
Cbit5_mb bit5_mb vss {0.15f*wire_scale}
Cbit5_mf bit5_mf vss {0.15f*wire_scale}
Cbit5_s bit5_s vss {0.15f*wire_scale}
Cbit5_sf bit5_sf vss {0.15f*wire_scale}
Cq5 q5 vss {0.15f*wire_scale}

* Decode the ratio
Nsel1 sel12_p div_sel1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ static select
Nsel2 sel12 div_sel0 sel12_p vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ static select
Nsel3 sel12 div_sel1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ static select
Nsel4 sel12 div_sel0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ static select
Nsel5 gate18 q2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum, off the retimed edge
Nsel6 gate18 div_sel1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nsel5
Nsel7 gate18 div_sel0 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nsel5
Nsel8 gate18 q2 gate18_n1 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nsel5
Nsel9 gate18_n1 div_sel1 gate18_n2 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nsel5
Nsel10 gate18_n2 div_sel0 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nsel5
Csel12_p sel12_p vss {0.15f*wire_scale}
Csel12 sel12 vss {0.15f*wire_scale}
Cgate18 gate18 vss {0.15f*wire_scale}
Cgate18_n1 gate18_n1 vss {0.15f*wire_scale}
Cgate18_n2 gate18_n2 vss {0.15f*wire_scale}

* Feed back d1
* d1 = not(q4 + q3 gate18 + q2 sel12 + q5 div_sel1). Every start state falls into the one
* cycle of length 6, 7, 8 or 9 within six counter clocks, so no reset pin is needed.
Nfb1 d1 q4 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum: 4-high PMOS stack still fits the cycle
Nfb2 d1 q3 d1_n3 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb3 d1_n3 gate18 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb4 d1 q2 d1_n2 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb5 d1_n2 sel12 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb6 d1 q5 d1_n5 vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb7 d1_n5 div_sel1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb8 d1_p1 q4 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb9 d1_p2 q3 d1_p1 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb10 d1_p2 gate18 d1_p1 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb11 d1_p3 q2 d1_p2 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb12 d1_p3 sel12 d1_p2 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb13 d1 q5 d1_p3 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Nfb14 d1 div_sel1 d1_p3 vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nfb1
Cd1 d1 vss {0.15f*wire_scale}
Cd1_n2 d1_n2 vss {0.15f*wire_scale}
Cd1_n3 d1_n3 vss {0.15f*wire_scale}
Cd1_n5 d1_n5 vss {0.15f*wire_scale}
Cd1_p1 d1_p1 vss {0.15f*wire_scale}
Cd1_p2 d1_p2 vss {0.15f*wire_scale}
Cd1_p3 d1_p3 vss {0.15f*wire_scale}

* Retime q1 on ck
* The counter output settles within one ck period of the edge that moved it, and this flop
* takes it on the next ck edge, so the delay to fb is that of this flop alone.
Nretime1 retime_p1 q1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins: same delay as the halving flop
Nretime2 retime_s1 ck retime_p1 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime3 retime_s1 q1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime4 retime_s2 ck vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime5 retime_s2 retime_s1 retime_n2 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime6 retime_n2 ck vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime7 retime_q retime_s2 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime8 retime_q ck retime_n3 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Nretime9 retime_n3 retime_s2 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ as Nretime1
Cretime_p1 retime_p1 vss {0.15f*wire_scale}
Cretime_s1 retime_s1 vss {0.15f*wire_scale}
Cretime_s2 retime_s2 vss {0.15f*wire_scale}
Cretime_n2 retime_n2 vss {0.15f*wire_scale}
Cretime_n3 retime_n3 vss {0.15f*wire_scale}
Cretime_q retime_q vss {0.15f*wire_scale}

* Drive fb
Nout1 fb retime_q vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-07 pdej=2.64e-07 $ 3 fins: PFD input and 0.5 fF wire
Nout2 fb retime_q vdd vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-07 pdej=2.64e-07 $ as Nout1
Nout3 fb_bar fb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ clock phase for the first slow stage
Nout4 fb_bar fb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nout3
Cfb_bar fb_bar vss {0.15f*wire_scale}

* Divide fb by 2, stage 1 of 4
Nslow1a slow1_sf fb_bar slow1_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum: 250 MHz and below
Nslow1b slow1_sf fb slow1_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1c slow1_mb slow1_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1d slow1_mb slow1_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1e slow1_mf slow1_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1f slow1_mf slow1_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1g slow1_mf fb slow1_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1h slow1_mf fb_bar slow1_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1i slow1_mb fb slow1_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1j slow1_mb fb_bar slow1_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1k slow1 slow1_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1l slow1 slow1_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1m slow1_sf slow1 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1n slow1_sf slow1 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1o slow1_sf fb_bar slow1_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow1p slow1_sf fb slow1_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cslow1_m slow1_m vss {0.15f*wire_scale}
Cslow1_mb slow1_mb vss {0.15f*wire_scale}
Cslow1_mf slow1_mf vss {0.15f*wire_scale}
Cslow1_s slow1_s vss {0.15f*wire_scale}
Cslow1_sf slow1_sf vss {0.15f*wire_scale}
Cslow1 slow1 vss {0.15f*wire_scale}

* Divide fb by 2, stage 2 of 4
Nslow2a slow2_sf slow1_sf slow2_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nslow1a
Nslow2b slow2_sf slow1 slow2_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2c slow2_mb slow2_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2d slow2_mb slow2_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2e slow2_mf slow2_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2f slow2_mf slow2_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2g slow2_mf slow1 slow2_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2h slow2_mf slow1_sf slow2_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2i slow2_mb slow1 slow2_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2j slow2_mb slow1_sf slow2_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2k slow2 slow2_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2l slow2 slow2_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2m slow2_sf slow2 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2n slow2_sf slow2 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2o slow2_sf slow1_sf slow2_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow2p slow2_sf slow1 slow2_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cslow2_m slow2_m vss {0.15f*wire_scale}
Cslow2_mb slow2_mb vss {0.15f*wire_scale}
Cslow2_mf slow2_mf vss {0.15f*wire_scale}
Cslow2_s slow2_s vss {0.15f*wire_scale}
Cslow2_sf slow2_sf vss {0.15f*wire_scale}
Cslow2 slow2 vss {0.15f*wire_scale}

* Divide fb by 2, stage 3 of 4
Nslow3a slow3_sf slow2_sf slow3_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nslow1a
Nslow3b slow3_sf slow2 slow3_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3c slow3_mb slow3_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3d slow3_mb slow3_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3e slow3_mf slow3_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3f slow3_mf slow3_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3g slow3_mf slow2 slow3_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3h slow3_mf slow2_sf slow3_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3i slow3_mb slow2 slow3_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3j slow3_mb slow2_sf slow3_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3k slow3 slow3_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3l slow3 slow3_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3m slow3_sf slow3 vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3n slow3_sf slow3 vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3o slow3_sf slow2_sf slow3_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow3p slow3_sf slow2 slow3_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cslow3_m slow3_m vss {0.15f*wire_scale}
Cslow3_mb slow3_mb vss {0.15f*wire_scale}
Cslow3_mf slow3_mf vss {0.15f*wire_scale}
Cslow3_s slow3_s vss {0.15f*wire_scale}
Cslow3_sf slow3_sf vss {0.15f*wire_scale}
Cslow3 slow3 vss {0.15f*wire_scale}

* Divide fb by 2, stage 4 of 4
Nslow4a slow4_sf slow3_sf slow4_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ as Nslow1a
Nslow4b slow4_sf slow3 slow4_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4c slow4_mb slow4_m vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4d slow4_mb slow4_m vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4e slow4_mf slow4_mb vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4f slow4_mf slow4_mb vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4g slow4_mf slow3 slow4_m vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4h slow4_mf slow3_sf slow4_m vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4i slow4_mb slow3 slow4_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4j slow4_mb slow3_sf slow4_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4k fb_slow slow4_s vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4l fb_slow slow4_s vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4m slow4_sf fb_slow vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4n slow4_sf fb_slow vdd vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4o slow4_sf slow3_sf slow4_s vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Nslow4p slow4_sf slow3 slow4_s vdd pmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ minimum
Cslow4_m slow4_m vss {0.15f*wire_scale}
Cslow4_mb slow4_mb vss {0.15f*wire_scale}
Cslow4_mf slow4_mf vss {0.15f*wire_scale}
Cslow4_s slow4_s vss {0.15f*wire_scale}
Cslow4_sf slow4_sf vss {0.15f*wire_scale}
.ends divider
