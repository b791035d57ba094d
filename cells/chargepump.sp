* Charge pump
.subckt chargepump up dn cp_en pump_out vhold ib_cp vdd vss

* Mirror the bias into the UP source
* The sources run in weak inversion with 256 fins each, for a current mismatch of 4.5 % sigma (UP) and 6 %
* (DN, through the servo) at tt, 7.6 % at most at ff. The normal drop across Rs then keeps its distance
* from the trip point.
Nup_diode ib_cp ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ 10 uA, sets the UP gate
Nup_source up_node ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ 0.04 uA a fin
Nup_replica replica_up ib_cp vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ equal to the UP source
Cup_gate ib_cp vdd {200f*cap_scale} $ holds the gate while a strike pulls up_node above vdd

* Steer UP current
* The steering devices are left small on purpose. Near the window bottom the out device saturates and
* holds up_node, so the source sees less of the swing of pump_out.
Nup_out up_node up_out_b pump_out vdd pmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ small on purpose, see above
Nup_hold up_node up_out vhold vdd pmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ matches the out device

* Steer DN current
Ndn_out dn_node dn_out pump_out vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as the UP pair
Ndn_hold dn_node dn_out_b vhold vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as the UP pair
Ndn_source dn_node dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ as the UP source
Ndn_replica replica_dn dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ equal to the DN source
Cdn_gate dn_gate vss {200f*cap_scale} $ as Cup_gate

* Gate UP with cp_en
Nup_nand_p1 up_out_b up vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ drives one 8-fin gate
Nup_nand_p2 up_out_b cp_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above
Nup_nand_n1 up_out_b up up_stack vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 $ stacked, so wider
Nup_nand_n2 up_stack cp_en vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 $ as above
Nup_inv_p up_out up_out_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ drives one 8-fin gate
Nup_inv_n up_out up_out_b vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as above

* Gate DN with cp_en
Ndn_nand_p1 dn_out_b dn vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP gate
Ndn_nand_p2 dn_out_b cp_en vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP gate
Ndn_nand_n1 dn_out_b dn dn_stack vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 $ as the UP gate
Ndn_nand_n2 dn_stack cp_en vss vss nmos_lvt l=20n nfin=3 asej=3.6e-15 adej=3.6e-15 psej=2.64e-7 pdej=2.64e-7 $ as the UP gate
Ndn_inv_p dn_out dn_out_b vdd vdd pmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP gate
Ndn_inv_n dn_out dn_out_b vss vss nmos_lvt l=20n nfin=2 asej=2.4e-15 adej=2.4e-15 psej=1.76e-7 pdej=1.76e-7 $ as the UP gate

* Replicate the steered path at vhold
Nreplica_up_switch replica_up vss replica vdd pmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ always on, as Nup_out
Nreplica_dn_switch replica_dn vdd replica vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ always on, as Ndn_out

* Servo the DN gate until the replica sits at vhold
* Cservo makes the servo slow, so that the vhold lift after a strike moves the DN gate by a fraction of a
* millivolt. Its resistive tail keeps some current down to the window bottom, where an NMOS pair with a
* transistor tail would starve.
Nservo_replica servo_out replica servo_tail vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ 7.5 mV sigma, under 0.3 % of Ip
Nservo_vhold servo_mirror vhold servo_tail vss nmos_slvt l=20n nfin=8 asej=9.6e-15 adej=9.6e-15 psej=7.04e-7 pdej=7.04e-7 $ as above
Nservo_mirror servo_mirror servo_mirror vdd vdd pmos_lvt l=60n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ a few tenths of a uA
Nservo_load servo_out servo_mirror vdd vdd pmos_lvt l=60n nfin=4 asej=4.8e-15 adej=4.8e-15 psej=3.52e-7 pdej=3.52e-7 $ as above
Rservo_tail servo_tail vss {1meg*res_scale}
Cservo servo_out vdd {2p*cap_scale} $ dominant pole of the servo
Ndn_feed dn_gate servo_out vdd vdd pmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ keeps the servo output near 0.5 V, away from its tail
Ndn_diode dn_gate dn_gate vss vss nmos_lvt l=60n nfin=256 asej=3.072e-13 adej=3.072e-13 psej=2.253e-5 pdej=2.253e-5 $ sets the DN gate

* Add wire loads
Cw_up_node up_node vss {0.15f*wire_scale}
Cw_dn_node dn_node vss {0.15f*wire_scale}
Cw_up_out up_out vss {0.15f*wire_scale}
Cw_up_out_b up_out_b vss {0.15f*wire_scale}
Cw_dn_out dn_out vss {0.15f*wire_scale}
Cw_dn_out_b dn_out_b vss {0.15f*wire_scale}
Cw_up_stack up_stack vss {0.15f*wire_scale}
Cw_dn_stack dn_stack vss {0.15f*wire_scale}
Cw_replica_up replica_up vss {0.15f*wire_scale}
Cw_replica_dn replica_dn vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}
Cw_dn_gate dn_gate vss {0.15f*wire_scale}
Cw_servo_out servo_out vss {0.15f*wire_scale}
Cw_servo_mirror servo_mirror vss {0.15f*wire_scale}
Cw_servo_tail servo_tail vss {0.15f*wire_scale}

.ends chargepump
