* Duty-cycle corrector
.subckt dcc ck_in dcc_en ib_dcc clk_spine vdd vss

* Mirror the bias current
Nbias ib_dcc ib_dcc vdd vdd pmos_lvt l=60n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-06 pdej=1.408e-06 $ 16 fins at 60n: diode for the 10 uA sink
Ntail tail ib_dcc vdd vdd pmos_lvt l=60n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-06 pdej=1.408e-06 $ 10 uA tail, copy of Nbias
Nsource vc ib_dcc vdd vdd pmos_lvt l=60n nfin=16 asej=1.92e-14 adej=1.92e-14 psej=1.408e-06 pdej=1.408e-06 $ 10 uA load of the gain stage, copy of Nbias

* Compare the spine average with half supply
Nin_average mirror sense tail vdd pmos_lvt l=60n nfin=4 nf=24 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ 96 fins: pair offset 6.5 mV at 3 sigma
Nin_half pair_out vref tail vdd pmos_lvt l=60n nfin=4 nf=24 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ matches Nin_average

* Load the pair
* The mirror and the gain stage drop 0.1 V on their source resistors. This shrinks the mirror's share of the
* input offset and lets the gain stage track the mirror at every corner.
Nload_average mirror mirror foot_average vss nmos_slvt l=60n nfin=4 nf=16 asej=7.68e-14 adej=7.68e-14 psej=5.632e-06 pdej=5.632e-06 $ 64 fins: small share of the offset
Nload_half pair_out mirror foot_half vss nmos_slvt l=60n nfin=4 nf=16 asej=7.68e-14 adej=7.68e-14 psej=5.632e-06 pdej=5.632e-06 $ matches Nload_average
Rfoot_average foot_average vss {20k*res_scale} $ 0.1 V at 5 uA
Rfoot_half foot_half vss {20k*res_scale} $ matches Rfoot_average

* Integrate into vc
Ngain vc pair_out foot_gain vss nmos_slvt l=60n nfin=4 nf=32 asej=1.536e-13 adej=1.536e-13 psej=1.126e-05 pdej=1.126e-05 $ twice Nload_half at twice its current
Rfoot_gain foot_gain vss {10k*res_scale} $ half of Rfoot_half
* Keep Cmiller small. While the clock is stopped pair_out winds up to the supply, and the loop
* recovers only once pair_out has slewed back across Cmiller on the tail current.
Cmiller pair_out miller {0.7p*cap_scale} $ windup recovery in 90 ns at ss and 3.0 GHz
* Set Rmiller a little above 1/gm of the degenerated gain stage. At 12 kOhm the zero stays in the right
* half plane near crossover and a 15-point duty step overshoots by a third.
Rmiller miller vc {14k*res_scale} $ 13 % overshoot on that step at tt and 4.5 GHz

* Hold vc at half supply
* With dcc_en low the amplifier becomes a follower of vref, so vc rests at half supply without another
* reference and the loop restarts from there when dcc_en rises.
Nhold sense dcc_en vc vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ closes the follower while dcc_en is low
Npass sense dcc_en average vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ passes the average while dcc_en is high

* Average the spine
* Use two RC sections to keep the clock ripple at the pair gate small, because the weak-inversion
* pair rectifies ripple into a duty error.
Rfilter clk_spine filter {25k*res_scale} $ 0.5 ns with Cfilter
Cfilter filter vss {20f*cap_scale} $ 0.5 ns with Rfilter
Raverage filter average {25k*res_scale} $ about 1 ns with Caverage and the pair gate
Caverage average vss {20f*cap_scale} $ ripple at most 20 mV peak to peak, at ff and 3.0 GHz
Rtop vdd vref {200k*res_scale} $ half supply at 1.75 uA
Rbottom vref vss {200k*res_scale} $ matches Rtop
Cref vref vss {50f*cap_scale} $ holds vref against kickback from the pair

* Adjust the duty cycle
* Stages 1 and 3 see the clock in the same polarity and are starved on opposite rails, so a rising vc
* lengthens the spine high time in both. The floor resistors keep a weak path when the starving device is
* off, so a clock still passes and the loop recovers from either end of vc.
Npull1 stage1 ck_in vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins keep the load on ck_in light
Npush1 stage1 ck_in starve1 vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Npull1
Nstarve1 starve1 vc vss vss nmos_lvt l=20n nfin=1 asej=1.2e-15 adej=1.2e-15 psej=8.8e-08 pdej=8.8e-08 $ sets the fall of stage1
Rfloor1 starve1 vss {200k*res_scale} $ bounds the slowest fall
Npull2 stage2 stage1 vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ restores the edge between the starved stages
Npush2 stage2 stage1 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Npull2
Npull3 stage3 stage2 starve3 vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ matches Npush3
Nstarve3 starve3 vc vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins put the neutral point near half supply
Rfloor3 vdd starve3 {200k*res_scale} $ bounds the slowest rise
Npush3 stage3 stage2 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ 2 fins, same as stage1

* Drive the spine
* The output PMOS is 1.7 times the NMOS so that the two edges are close in shape. The RC average then
* agrees with the duty cycle at half supply within 0.1 % at every corner.
Npull4 drive1 stage3 vdd vdd pmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-07 pdej=2.64e-07 $ light load on stage3
Npush4 drive1 stage3 vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-07 pdej=1.76e-07 $ light load on stage3
Npull5 drive2 drive1 vdd vdd pmos_lvt l=20n nfin=14 asej=1.68e-14 adej=1.68e-14 psej=1.232e-06 pdej=1.232e-06 $ taper of about 5
Npush5 drive2 drive1 vss vss nmos_lvt l=20n nfin=10 asej=1.2e-14 adej=1.2e-14 psej=8.8e-07 pdej=8.8e-07 $ taper of about 5
Npull6 clk_spine drive2 vdd vdd pmos_lvt l=20n nfin=8 nf=12 asej=1.152e-13 adej=1.152e-13 psej=8.448e-06 pdej=8.448e-06 $ 26 ps rise (10 to 90 %) into 50 fF at ss
Npush6 clk_spine drive2 vss vss nmos_lvt l=20n nfin=7 nf=8 asej=6.72e-14 adej=6.72e-14 psej=4.928e-06 pdej=4.928e-06 $ 30 ps fall (10 to 90 %) into 50 fF at ss

* Add wire loads
Cw_tail tail vss {0.15f*wire_scale}
Cw_mirror mirror vss {0.15f*wire_scale}
Cw_pair_out pair_out vss {0.15f*wire_scale}
Cw_foot_average foot_average vss {0.15f*wire_scale}
Cw_foot_half foot_half vss {0.15f*wire_scale}
Cw_foot_gain foot_gain vss {0.15f*wire_scale}
Cw_vc vc vss {0.15f*wire_scale}
Cw_miller miller vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_average average vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_stage1 stage1 vss {0.15f*wire_scale}
Cw_starve1 starve1 vss {0.15f*wire_scale}
Cw_stage2 stage2 vss {0.15f*wire_scale}
Cw_stage3 stage3 vss {0.15f*wire_scale}
Cw_starve3 starve3 vss {0.15f*wire_scale}
Cw_drive1 drive1 vss {0.15f*wire_scale}
Cw_drive2 drive2 vss {0.15f*wire_scale}
Cw_filter filter vss {0.15f*wire_scale}
.ends dcc
