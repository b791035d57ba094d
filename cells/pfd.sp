* Phase-frequency detector
.subckt pfd ref fb up dn vdd vss

* Arm the UP flop
Nua1 up_pre up_reset vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ rearm only, off the reset path
Nua2 up_arm ref up_pre vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ rearm only
Nua3 up_arm up_reset vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ 4 fins: fast disarm keeps the reset pulse short
Cua1 up_pre vss {0.15f*wire_scale}
Cua2 up_arm vss {0.15f*wire_scale}

* Set UP on the ref edge
Nub1 up_b up_arm vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ 4 fins: clears up_b inside the reset pulse
Nub2 up_b ref up_eval vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ 4 fins: ref to up near 15 ps
Nub3 up_eval up_arm vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ matches Nub2
Cub1 up_b vss {0.15f*wire_scale}
Cub2 up_eval vss {0.15f*wire_scale}

* Drive UP and hold it
Nuo1 up up_b vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ 6 fins: pump switch, NAND and 0.5 fF wire
Nuo2 up up_b vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as Nuo1
Nuk1 up_b up vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper, lost to Nub1
Nuk2 up_b up vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ weak keeper, lost to Nub2 and Nub3

* Arm the DN flop
Nda1 dn_pre dn_reset vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as Nua1
Nda2 dn_arm fb dn_pre vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as Nua2
Nda3 dn_arm dn_reset vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as Nua3
Cda1 dn_pre vss {0.15f*wire_scale}
Cda2 dn_arm vss {0.15f*wire_scale}

* Set DN on the fb edge
Ndb1 dn_b dn_arm vdd vdd pmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as Nub1
Ndb2 dn_b fb dn_eval vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as Nub2
Ndb3 dn_eval dn_arm vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as Nub3
Cdb1 dn_b vss {0.15f*wire_scale}
Cdb2 dn_eval vss {0.15f*wire_scale}

* Drive DN and hold it
Ndo1 dn dn_b vss vss nmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as Nuo1
Ndo2 dn dn_b vdd vdd pmos_lvt l=20n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as Nuo2
Ndk1 dn_b dn vss vss nmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ as Nuk1
Ndk2 dn_b dn vdd vdd pmos_lvt l=40n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-8 pdej=8.8e-8 $ as Nuk2

* Detect UP and DN both high
Nr1 both_b up vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ release edge only
Nr2 both_b dn vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ release edge only
Nr3 both_b up both_mid vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ 4 fins: stack drives the delay resistor
Nr4 both_mid dn vss vss nmos_lvt l=20n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as Nr3
Cr1 both_b vss {0.15f*wire_scale}
Cr2 both_mid vss {0.15f*wire_scale}

* Delay the reset
* Most of the delay is the resistor into the gates of the two reset drivers. It tracks res_scale while the
* gate delays track the transistor corner, which keeps the pulse inside 40 to 80 ps at every corner.
Rd1 both_b delay {10.5k*res_scale}
Nd1 up_reset delay vss vss nmos_slvt l=40n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ 40 nm gate doubles as the delay capacitor
Nd2 up_reset delay vdd vdd pmos_slvt l=40n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as Nd1
Nd3 dn_reset delay vss vss nmos_slvt l=40n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ own driver so both flops see the same edge
Nd4 dn_reset delay vdd vdd pmos_slvt l=40n nfin=6 asej=7.2e-15 adej=7.2e-15 psej=5.28e-7 pdej=5.28e-7 $ as Nd3
Cd1 delay vss {0.15f*wire_scale}
Cd2 up_reset vss {0.15f*wire_scale}
Cd3 dn_reset vss {0.15f*wire_scale}
.ends pfd
